# Parameter fits of the Verilog-A model from the block benches' outputs

package require Tcl 8.6

source [file join [file dirname [info script]] measure.tcl]

namespace eval fit {
    variable pi [expr {acos(-1)}]
}

# complex numbers as {re im}
proc fit::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc fit::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {$d == 0} {
        error "fit: division by a complex zero"
    }
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}

proc fit::cabs {a} {
    lassign $a re im
    expr {hypot($re, $im)}
}

proc fit::carg {a} {
    lassign $a re im
    expr {atan2($im, $re)}
}

# A0 (1 + s/wz) / ((1 + s A0/wgbw)(1 + s/wp2)), frequencies in Hz; z < 0 is a
# right-half-plane zero
proc fit::two_pole {a0 gbw p2 z f} {
    set numerator [list $a0 [expr {$a0 * $f / $z}]]
    set first [list 1.0 [expr {$f * $a0 / $gbw}]]
    set second [list 1.0 [expr {$f / $p2}]]
    cdiv $numerator [cmul $first $second]
}

# Rows of a wrdata table with one complex vector: frequencies, real, imaginary
proc fit::complex_column {table name} {
    set names [dict get $table names]
    list [measure::column $table [lindex $names 0]] \
        [measure::column $table $name 0] [measure::column $table $name 1]
}

# Gain log error of the two-pole form against the data, magnitude (neper) and
# phase (rad) in turn, phase wrapped to the nearest turn, each point weighted
proc fit::residuals {a0 gbw p2 z points} {
    set result {}
    foreach {f measured weight} $points {
        set ratio [cdiv [two_pole $a0 $gbw $p2 $z $f] $measured]
        lappend result [expr {$weight * log([cabs $ratio])}] [expr {$weight * [carg $ratio]}]
    }
    return $result
}

# Solves the small system m x = v in place by Gaussian elimination with pivoting
proc fit::solve {m v} {
    set n [llength $v]
    for {set k 0} {$k < $n} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            if {abs([lindex $m $i $k]) > abs([lindex $m $pivot $k])} {
                set pivot $i
            }
        }
        if {abs([lindex $m $pivot $k]) < 1e-300} {
            error "fit: singular normal equations"
        }
        if {$pivot != $k} {
            set row [lindex $m $k]
            lset m $k [lindex $m $pivot]
            lset m $pivot $row
            set value [lindex $v $k]
            lset v $k [lindex $v $pivot]
            lset v $pivot $value
        }
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            set factor [expr {[lindex $m $i $k] / [lindex $m $k $k]}]
            for {set j $k} {$j < $n} {incr j} {
                lset m $i $j [expr {[lindex $m $i $j] - $factor * [lindex $m $k $j]}]
            }
            lset v $i [expr {[lindex $v $i] - $factor * [lindex $v $k]}]
        }
    }
    set x [lrepeat $n 0.0]
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $v $i]
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            set sum [expr {$sum - [lindex $m $i $j] * [lindex $x $j]}]
        }
        lset x $i [expr {$sum / [lindex $m $i $i]}]
    }
    return $x
}

# Levenberg-Marquardt on a residual function of a parameter list
#
# residual is a command prefix that takes the parameter list and returns the
# residual list. Returns a dict: params cost iterations, or an error if the
# cost still falls after the given number of iterations.
proc fit::levenberg {residual params iterations} {
    set size [llength $params]
    set indices [lsearch -all $params *]
    set r [{*}$residual $params]
    set present 0.0
    foreach e $r {set present [expr {$present + $e * $e}]}
    set lambda 1e-3
    for {set step 1} {$step <= $iterations} {incr step} {
        # Jacobian by central differences
        set columns {}
        foreach k $indices {
            set h [expr {1e-6 * max(1.0, abs([lindex $params $k]))}]
            set up $params
            lset up $k [expr {[lindex $params $k] + $h}]
            set down $params
            lset down $k [expr {[lindex $params $k] - $h}]
            lappend columns [lmap a [{*}$residual $up] b [{*}$residual $down] {expr {($a - $b) / (2 * $h)}}]
        }
        set normal {}
        set gradient {}
        set trace 0.0
        foreach i $indices {
            set row {}
            foreach j $indices {
                set s 0.0
                foreach a [lindex $columns $i] b [lindex $columns $j] {set s [expr {$s + $a * $b}]}
                lappend row $s
            }
            lappend normal $row
            set trace [expr {$trace + [lindex $row $i]}]
            set s 0.0
            foreach a [lindex $columns $i] e $r {set s [expr {$s - $a * $e}]}
            lappend gradient $s
        }

        # damped step, the damping raised until the cost falls
        set accepted 0
        while {$lambda < 1e12} {
            set damped $normal
            foreach i $indices {
                lset damped $i $i [expr {[lindex $normal $i $i] + $lambda * ([lindex $normal $i $i] + 1e-9 * $trace)}]
            }
            set trial [lmap p $params d [solve $damped $gradient] {expr {$p + $d}}]
            set rt [{*}$residual $trial]
            set trial_cost 0.0
            foreach e $rt {set trial_cost [expr {$trial_cost + $e * $e}]}
            if {$trial_cost <= $present} {
                set accepted 1
                break
            }
            set lambda [expr {$lambda * 10}]
        }
        if {!$accepted} {
            return [dict create params $params cost $present iterations $step]
        }
        set change [expr {($present - $trial_cost) / max($present, 1e-300)}]
        set params $trial
        set r $rt
        set present $trial_cost
        set lambda [expr {max($lambda / 10, 1e-9)}]
        if {$change < 1e-10} {
            return [dict create params $params cost $present iterations $step]
        }
    }
    error "fit: no convergence in $iterations iterations"
}

# Two-pole residual over the fit's points, in the fitted coordinates: log GBW,
# p2 between its bounds through a logistic, and 1/z in 1/GHz
proc fit::amplifier_residual {a0 points bounds params} {
    lassign [amplifier_values $params $bounds] gbw p2 z
    residuals $a0 $gbw $p2 $z $points
}

proc fit::amplifier_values {params bounds} {
    lassign $params lg u iz
    lassign $bounds low high
    set p2 [expr {exp(log($low) + (log($high) - log($low)) / (1 + exp(-$u)))}]
    if {abs($iz) < 1e-9} {set iz [expr {$iz < 0 ? -1e-9 : 1e-9}]}
    list [expr {exp($lg)}] $p2 [expr {1e9 / $iz}]
}

# Open-loop gain of an inverting amplifier, read as -out/in so that it is
# positive and real at low frequency
#
# A0 is the gain at the lowest frequency. GBW, p2 and z come from a
# Levenberg-Marquardt fit of log gain over the band low to high; p2 is held
# between low/4 and 100 high, and z is fitted as 1/z, so that it may come out
# negative, as a right-half-plane zero does. weights, one for each frequency,
# set how much each point counts (all 1 if empty). The fit starts from four
# points and keeps the best. Returns a dict: a0 gbw p2 z rms_db rms_deg
# iterations, the rms errors unweighted over the band.
proc fit::amplifier {frequencies real imaginary low high {weights {}} {iterations 200}} {
    variable pi
    set count [llength $frequencies]
    if {$count < 10 || [llength $real] != $count || [llength $imaginary] != $count} {
        error "fit: the gain needs matching frequency, real and imaginary lists of 10 points or more"
    }
    set first [list [lindex $real 0] [lindex $imaginary 0]]
    if {[lindex $first 0] <= 0 || abs([carg $first]) > 10 * $pi / 180} {
        error "fit: gain [format %.3g [lindex $first 0]] at [format %.1f [expr {[carg $first] * 180 / $pi}]] deg at [lindex $frequencies 0] Hz: not the gain of an inverting amplifier"
    }
    set a0 [cabs $first]
    if {$a0 <= 1} {
        error "fit: low-frequency gain $a0 is not above 1"
    }

    if {[llength $weights] == 0} {
        set weights [lrepeat $count 1.0]
    } elseif {[llength $weights] != $count} {
        error "fit: [llength $weights] weights for $count frequencies"
    }
    set points {}
    set plain {}
    foreach f $frequencies re $real im $imaginary weight $weights {
        if {$f >= $low && $f <= $high} {
            lappend points $f [list $re $im] $weight
            lappend plain $f [list $re $im] 1.0
        }
    }
    if {[llength $points] < 24} {
        error "fit: fewer than 8 points between $low and $high Hz"
    }
    set bounds [list [expr {$low / 4.0}] [expr {100.0 * $high}]]

    # gain-bandwidth from the band's low end; p2 at 2 and 10 times the band's
    # top, z at its bottom and top
    lassign [lrange $points 0 1] f0 g0
    set lg [expr {log($f0 * [cabs $g0])}]
    set best {}
    foreach p2 [list [expr {2.0 * $high}] [expr {10.0 * $high}]] {
        foreach z [list $low $high] {
            lassign $bounds b0 b1
            set share [expr {(log($p2) - log($b0)) / (log($b1) - log($b0))}]
            set start [list $lg [expr {log($share / (1 - $share))}] [expr {1e9 / $z}]]
            set result [levenberg [list fit::amplifier_residual $a0 $points $bounds] $start $iterations]
            if {$best eq "" || [dict get $result cost] < [dict get $best cost]} {
                set best $result
            }
        }
    }

    lassign [amplifier_values [dict get $best params] $bounds] gbw p2 z
    set r [residuals $a0 $gbw $p2 $z $plain]
    set n [expr {[llength $r] / 2}]
    set sum_db 0.0
    set sum_deg 0.0
    foreach {em ep} $r {
        set sum_db [expr {$sum_db + (20 / log(10) * $em) ** 2}]
        set sum_deg [expr {$sum_deg + ($ep * 180 / $pi) ** 2}]
    }
    dict create a0 $a0 gbw $gbw p2 $p2 z $z rms_db [expr {sqrt($sum_db / $n)}] \
        rms_deg [expr {sqrt($sum_deg / $n)}] iterations [dict get $best iterations]
}

# Gate and resistor of a branch at the lowest frequency, from its through
# admittance and the gate's share of the voltage. Returns {ron rf}.
proc fit::gate_and_resistor {frequencies y_re y_im mid_re mid_im} {
    set count [llength $frequencies]
    if {$count < 3} {
        error "fit: the feedback branch needs 3 points or more"
    }
    set y0 [list [lindex $y_re 0] [lindex $y_im 0]]
    set m0 [list [lindex $mid_re 0] [lindex $mid_im 0]]
    if {[lindex $y0 0] <= 0} {
        error "fit: feedback admittance [lindex $y0 0] S at [lindex $frequencies 0] Hz is not positive"
    }
    set ron [lindex [cdiv $m0 $y0] 0]
    set rf [lindex [cdiv [list [expr {1 - [lindex $m0 0]}] [expr {-[lindex $m0 1]}]] $y0] 0]
    if {$ron <= 0 || $rf <= 0} {
        error "fit: gate [format %.4g $ron] Ohm or resistor [format %.4g $rf] Ohm is not positive"
    }
    list $ron $rf
}

# Feedback branch from its through admittance y = i(inn)/v(out) and the gate's
# share mid/v(out): Ron and Rf at the lowest frequency, Cf where the branch's
# capacitive current equals its resistive one. Returns a dict: ron rf cf fcf.
proc fit::feedback {frequencies y_re y_im mid_re mid_im} {
    variable pi
    lassign [gate_and_resistor $frequencies $y_re $y_im $mid_re $mid_im] ron rf

    # admittance of Rf || Cf alone
    set previous {}
    foreach f $frequencies yr $y_re yi $y_im mr $mid_re mi $mid_im {
        set y [cdiv [list $yr $yi] [list [expr {1 - $mr}] [expr {-$mi}]]]
        lassign $y g b
        set excess [expr {log(max($b, 1e-300) / $g)}]
        if {$previous ne "" && [lindex $previous 1] < 0 && $excess >= 0} {
            lassign $previous f0 e0 c0
            set c1 [expr {$b / (2 * $pi * $f)}]
            set share [expr {-$e0 / ($excess - $e0)}]
            set at [expr {exp(log($f0) + $share * (log($f) - log($f0)))}]
            return [dict create ron $ron rf $rf cf [expr {$c0 + $share * ($c1 - $c0)}] fcf $at]
        }
        set previous [list $f $excess [expr {$b / (2 * $pi * $f)}]]
    }
    error "fit: the feedback branch's capacitive current never reaches its resistive one below [lindex $frequencies end] Hz"
}

# Through admittance of a string branch (ranges B and C), inn held and out
# driven: the gate ron into node mid, Cf from mid to out, and from mid to out
# the string of resistance rf with cstr to substrate, as the ten sections of
# the model. Returns {re im}.
proc fit::string_admittance {f ron cf rf cstr} {
    variable pi
    set w [expr {2 * $pi * $f}]
    set sections 10
    set g [expr {$sections / $rf}]
    set b [expr {$w * $cstr / $sections}]

    # tridiagonal nodal equations of mid and the nine inner nodes
    set diagonal [list [list [expr {1.0 / $ron + $g}] [expr {$w * $cf + 0.5 * $b}]]]
    set source [list [list 0.0 [expr {$w * $cf}]]]
    for {set k 1} {$k < $sections} {incr k} {
        lappend diagonal [list [expr {2 * $g}] $b]
        lappend source [expr {$k == $sections - 1 ? [list $g 0.0] : {0.0 0.0}}]
    }
    set off [list [expr {-$g}] 0.0]

    # forward sweep, then back to mid
    set upper [list [cdiv $off [lindex $diagonal 0]]]
    set right [list [cdiv [lindex $source 0] [lindex $diagonal 0]]]
    for {set k 1} {$k < $sections} {incr k} {
        lassign [cmul $off [lindex $upper end]] pr pi_
        lassign [lindex $diagonal $k] dr di
        set pivot [list [expr {$dr - $pr}] [expr {$di - $pi_}]]
        lappend upper [cdiv $off $pivot]
        lassign [cmul $off [lindex $right end]] qr qi
        lassign [lindex $source $k] sr si
        lappend right [cdiv [list [expr {$sr - $qr}] [expr {$si - $qi}]] $pivot]
    }
    set v [lindex $right end]
    for {set k [expr {$sections - 2}]} {$k >= 0} {incr k -1} {
        lassign [cmul [lindex $upper $k] $v] ur ui
        lassign [lindex $right $k] rr ri
        set v [list [expr {$rr - $ur}] [expr {$ri - $ui}]]
    }
    list [expr {[lindex $v 0] / $ron}] [expr {[lindex $v 1] / $ron}]
}

proc fit::string_residual {ron rf points params} {
    lassign [lmap value $params {expr {min(max($value, -37.0), -23.0)}}] lcf lcstr
    set result {}
    foreach {f measured} $points {
        set ratio [cdiv [string_admittance $f $ron [expr {exp($lcf)}] $rf [expr {exp($lcstr)}]] $measured]
        lappend result [expr {log([cabs $ratio])}] [carg $ratio]
    }
    return $result
}

# A string branch from its through admittance and the gate's share, as
# fit::feedback takes them: Ron and Rf at the lowest frequency, then Cf and
# the string's capacitance cstr by a fit of log admittance between low and
# high. cf_eff is the feedback capacitance that the pair gives to first
# order, Cf - cstr/6. Returns a dict: ron rf cf cstr cf_eff rms_db rms_deg.
proc fit::feedback_string {frequencies y_re y_im mid_re mid_im low high} {
    variable pi
    lassign [gate_and_resistor $frequencies $y_re $y_im $mid_re $mid_im] ron rf
    set points {}
    foreach f $frequencies yr $y_re yi $y_im {
        if {$f >= $low && $f <= $high} {
            lappend points $f [list $yr $yi]
        }
    }
    if {[llength $points] < 16} {
        error "fit: fewer than 8 points of the string's branch between $low and $high Hz"
    }
    set best {}
    foreach cf {0.1e-12 0.3e-12} {
        foreach cstr {0.3e-12 1.5e-12} {
            set result [levenberg [list fit::string_residual $ron $rf $points] \
                [list [expr {log($cf)}] [expr {log($cstr)}]] 200]
            if {$best eq "" || [dict get $result cost] < [dict get $best cost]} {
                set best $result
            }
        }
    }
    lassign [lmap value [dict get $best params] {expr {min(max($value, -37.0), -23.0)}}] lcf lcstr
    set cf [expr {exp($lcf)}]
    set cstr [expr {exp($lcstr)}]
    set sum_db 0.0
    set sum_deg 0.0
    set r [string_residual $ron $rf $points [list $lcf $lcstr]]
    foreach {em ep} $r {
        set sum_db [expr {$sum_db + (20 / log(10) * $em) ** 2}]
        set sum_deg [expr {$sum_deg + ($ep * 180 / $pi) ** 2}]
    }
    set n [expr {[llength $r] / 2}]
    dict create ron $ron rf $rf cf $cf cstr $cstr cf_eff [expr {$cf - $cstr / 6}] \
        rms_db [expr {sqrt($sum_db / $n)}] rms_deg [expr {sqrt($sum_deg / $n)}]
}

# Capacitance of an admittance y at the frequency nearest above at
proc fit::capacitance {frequencies y_im at} {
    variable pi
    foreach f $frequencies b $y_im {
        if {$f >= $at} {
            return [expr {$b / (2 * $pi * $f)}]
        }
    }
    error "fit: no admittance point at or above $at Hz"
}

# Input-referred noise density as white plus 1/f, through two frequencies:
# en^2 = white^2 + flicker / f. Returns a dict: white flicker.
proc fit::noise {frequencies densities low high} {
    set en_low {}
    set en_high {}
    foreach f $frequencies en $densities {
        if {$en <= 0} {
            error "fit: noise density $en at $f Hz is not positive"
        }
        if {$en_low eq "" && $f >= $low} {set en_low [list $f $en]}
        if {$en_high eq "" && $f >= $high} {set en_high [list $f $en]}
    }
    if {$en_low eq "" || $en_high eq ""} {
        error "fit: the noise data do not reach $low and $high Hz"
    }
    lassign $en_low fl el
    lassign $en_high fh eh
    set flicker [expr {($el * $el - $eh * $eh) / (1.0 / $fl - 1.0 / $fh)}]
    if {$flicker < 0} {
        error "fit: noise rises with frequency between $fl and $fh Hz"
    }
    set white2 [expr {$eh * $eh - $flicker / $fh}]
    if {$white2 <= 0} {
        error "fit: the 1/f part exceeds the whole noise at $fh Hz"
    }
    dict create white [expr {sqrt($white2)}] flicker $flicker
}

# Slew rate of a step from the rest level towards its end level, between 20%
# and 80% of the swing; the end level is the mean of the last tenth of the window
proc fit::slew {times values start stop} {
    set window_t {}
    set window_v {}
    foreach t $times v $values {
        if {$t >= $start && $t <= $stop} {
            lappend window_t $t
            lappend window_v $v
        }
    }
    if {[llength $window_t] < 20} {
        error "fit: fewer than 20 samples between $start and $stop s"
    }
    set begin [measure::value_at $times $values $start]
    set tail_start [expr {$stop - 0.1 * ($stop - $start)}]
    set sum 0.0
    set count 0
    foreach t $window_t v $window_v {
        if {$t >= $tail_start} {
            set sum [expr {$sum + $v}]
            incr count
        }
    }
    set final [expr {$sum / $count}]
    set swing [expr {$final - $begin}]
    if {abs($swing) < 0.1} {
        error "fit: the output moved [format %.3g $swing] V in the step, too little to read a slew"
    }
    set direction [expr {$swing > 0 ? "rise" : "fall"}]
    set low [measure::crossings $window_t $window_v [expr {$begin + 0.2 * $swing}] $direction]
    set high [measure::crossings $window_t $window_v [expr {$begin + 0.8 * $swing}] $direction]
    if {[llength $low] == 0 || [llength $high] == 0} {
        error "fit: the step never crossed 20% and 80% of its swing"
    }
    set span [expr {[lindex $high 0] - [lindex $low 0]}]
    if {$span <= 0} {
        error "fit: the step crossed 80% before 20% of its swing"
    }
    dict create rate [expr {0.6 * abs($swing) / $span}] final $final begin $begin
}

# Loop gain that an amplifier gain closes through a feedback branch (ron in
# series with rf || cf) into a summing node with capacitance cin and
# resistance rin to ground, as lists of real and imaginary parts
proc fit::loop_gain {frequencies real imaginary ron rf cf cin rin} {
    variable pi
    set loop_re {}
    set loop_im {}
    foreach f $frequencies re $real im $imaginary {
        set w [expr {2 * $pi * $f}]
        set zf [cdiv [list $rf 0.0] [list 1.0 [expr {$w * $rf * $cf}]]]
        set yf [cdiv {1.0 0.0} [list [expr {[lindex $zf 0] + $ron}] [lindex $zf 1]]]
        set total [list [expr {[lindex $yf 0] + 1.0 / $rin}] [expr {[lindex $yf 1] + $w * $cin}]]
        lassign [cmul [list $re $im] [cdiv $yf $total]] tr ti
        lappend loop_re $tr
        lappend loop_im $ti
    }
    list $loop_re $loop_im
}

# Weights for the amplifier fit: how much a relative error of the gain moves
# the closed-loop response, as a share of its low-frequency value. That is
# |1/(1 + T)| times |T/(1 + T)| times the branch's own roll-off, which is
# largest between the closed loop's bandwidth and the crossover.
proc fit::closed_loop_weights {frequencies loop_re loop_im rf cf} {
    variable pi
    set weights {}
    foreach f $frequencies tr $loop_re ti $loop_im {
        set one_plus [list [expr {1 + $tr}] $ti]
        set sensitivity [expr {1.0 / [cabs $one_plus]}]
        set closed [expr {[cabs [list $tr $ti]] * $sensitivity}]
        set branch [expr {1.0 / hypot(1.0, 2 * $pi * $f * $rf * $cf)}]
        lappend weights [expr {$sensitivity * $closed * $branch}]
    }
    return $weights
}

# DAC step from the DC run of tia_dac: the output current at code zero and
# at full code 63, and the output's capacitance. Returns a dict: lsb leak (A)
# cout (F).
proc fit::dac {folder} {
    set levels [measure::read_levels [file join $folder dac_levels.txt] {zero full cout}]
    set zero [dict get $levels zero]
    set full [dict get $levels full]
    set lsb [expr {($full - $zero) / 63.0}]
    if {$lsb <= 0} {
        error "fit: the DAC gives [format %.4g $full] A at full code against [format %.4g $zero] A at zero"
    }
    dict create lsb $lsb leak $zero cout [dict get $levels cout]
}

proc fit::table {folder file} {
    measure::read_table [file join $folder $file]
}

# Every parameter of the model from the block benches' outputs in their
# folders, with the photodiode that the whole-IP benches put on IIN. Without
# a DAC folder the DAC step is left out, so the model keeps its default.
# Returns a dict: parameters, fit_a and fit_b (the amplifier fits with their
# crossover fc), string_b and string_c (the strings' fits), slew_a and slew_b
# (V/s).
proc fit::blocks {amp_folder slew_folder fbnet_folder photodiode_c photodiode_r {dac_folder ""}} {
    # feedback network of each range
    set through [table $fbnet_folder fbnet_through.txt]
    set input [table $fbnet_folder fbnet_input.txt]
    # Range A is one unit and lumped. Ranges B and C are strings, so Cf and the
    # string's own capacitance are fitted together, up to a few times the
    # closed loop's bandwidth.
    set parameters [dict create]
    foreach range {a b c} {
        lassign [fit::complex_column $through y_$range] frequencies y_re y_im
        lassign [fit::complex_column $through mid_$range] - mid_re mid_im
        switch $range {
            a {set branch [fit::feedback $frequencies $y_re $y_im $mid_re $mid_im]}
            b {set branch [fit::feedback_string $frequencies $y_re $y_im $mid_re $mid_im 1e4 100e6]}
            c {set branch [fit::feedback_string $frequencies $y_re $y_im $mid_re $mid_im 1e4 10e6]}
        }
        foreach key {rf cf ron cstr} {
            if {[dict exists $branch $key]} {
                dict set parameters ${key}_$range [dict get $branch $key]
            }
        }
        set branch_$range $branch
        set shunt_$range [expr {[fit::capacitance $frequencies [lindex [fit::complex_column $input y_$range] 2] 10e6]
            - [fit::capacitance $frequencies $y_im 10e6]}]
    }

    # amplifier: input capacitance, then the gain from a tenth of each range's
    # crossover to four times it, weighted by its effect on the closed loop
    set rest [measure::read_levels [file join $amp_folder amp_rest.txt] {vcm out supply}]
    foreach range {a b} {
        set table [table $amp_folder amp_ol_$range.txt]
        lassign [fit::complex_column $table gain] frequencies gain_re gain_im
        set cin_$range [fit::capacitance $frequencies [lindex [fit::complex_column $table yin] 2] 10e6]
        set rf [dict get $parameters rf_$range]
        set cf [dict get [set branch_$range] cf]
        if {[dict exists [set branch_$range] cf_eff]} {
            set cf [dict get [set branch_$range] cf_eff]
        }
        lassign [fit::loop_gain $frequencies $gain_re $gain_im [dict get $parameters ron_$range] $rf $cf \
            [expr {$photodiode_c + [set cin_$range] + [set shunt_$range]}] $photodiode_r] loop_re loop_im
        set crossover [dict get [measure::loop_margin $frequencies $loop_re $loop_im] fc]
        set weights [fit::closed_loop_weights $frequencies $loop_re $loop_im $rf $cf]
        set amplifier [fit::amplifier $frequencies $gain_re $gain_im [expr {$crossover / 10}] \
            [expr {$crossover * 4}] $weights]
        foreach key {a0 gbw p2 z} {
            dict set parameters ${key}_$range [dict get $amplifier $key]
        }
        set fit_$range [dict merge $amplifier [dict create fc $crossover]]
    }
    dict set parameters cin [expr {$cin_a + $shunt_a}]
    dict set parameters vcm [dict get $rest vcm]
    dict set parameters idd [expr {[dict get $rest supply] * 1e-3}]

    # slew and reach: the tail current from range A's slew over the drawn Cc_B
    # and Cc_X (0.975 pF at typical), and range B's Cc so that its slew is met too
    set times [measure::read_levels [file join $slew_folder amp_slew_times.txt] {fall rise end}]
    foreach range {a b} {
        set table [table $slew_folder amp_slew_$range.txt]
        set t [measure::column $table time]
        set v [measure::column $table v(out)]
        set falling [fit::slew $t $v [dict get $times fall] [expr {[dict get $times rise] - 0.2e-9}]]
        set rising [fit::slew $t $v [dict get $times rise] [dict get $times end]]
        set slew_$range [expr {0.5 * ([dict get $falling rate] + [dict get $rising rate])}]
        if {$range eq "a"} {
            dict set parameters vout_low [dict get $falling final]
            dict set parameters vout_high [dict get $rising final]
        }
    }
    set cc_a 0.975e-12
    dict set parameters itail [expr {$slew_a * $cc_a}]
    dict set parameters cc_a $cc_a
    dict set parameters cc_b [expr {$slew_a * $cc_a / $slew_b}]

    # input noise
    set table [table $amp_folder amp_noise.txt]
    set noise [fit::noise [measure::column $table frequency] [measure::column $table en] 1e5 1e7]
    dict set parameters en_white [dict get $noise white]
    dict set parameters en_flicker [dict get $noise flicker]

    # DAC step, and its output's capacitance on the summing node
    if {$dac_folder ne ""} {
        set dac [fit::dac $dac_folder]
        dict set parameters lsb [dict get $dac lsb]
        dict set parameters cin [expr {[dict get $parameters cin] + [dict get $dac cout]}]
    }

    dict create parameters $parameters fit_a $fit_a fit_b $fit_b string_b $branch_b string_c $branch_c \
        slew_a $slew_a slew_b $slew_b
}
