v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Five-transistor PMOS-input follower, fb is the inverting input and is tied to vcm at the top level.
vref reaches the + input through RF (80 rhigh units, 800 kOhm) and CF (8 pF), a pole near 25 kHz,
because the string and the beta multiplier put about 110 nV/rtHz on vref at 1 MHz.
That pole would take tens of us to settle at start-up, so MS shorts RF until the timer MT, CT
runs out. MT only conducts once vbp is up, so the timer counts from the start of the bias.
The timer runs 18 us (fast_hot) to 72 us (slow_cold), so a supply ramp of up to 50 us has
ended, and vref with it, before the filter takes over. MTR empties CT in power-down, so a
wake from EN restarts the timer as a power-up does. byp also shorts the DAC's gate filter.
The pair bulk is tied to its source to keep headroom at slow_cold.} -100 -760 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 -500 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 200 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 -440 0 0 {name=p3 lab=vbp}
C {devices/ipin.sym} -300 -380 0 0 {name=p4 lab=vref}
C {devices/opin.sym} 1700 -500 0 0 {name=p5 lab=vcm}
C {devices/ipin.sym} -300 -320 0 0 {name=p6 lab=fb}
C {devices/ipin.sym} -300 -260 0 0 {name=p7 lab=pd}
C {devices/opin.sym} 1700 -440 0 0 {name=p8 lab=byp}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -400 0 0 {name=M5 l=1u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
T {tail, 3 units, 30 uA at tt} 290 -430 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 230 -400 0 0 {name=l1 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 270 -370 0 0 {name=l2 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 270 -430 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 270 -400 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -200 0 0 {name=M1 l=0.5u w=160u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
T {+ input, W/L 320 for gm, noise sets it} -60 -250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l5 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 120 -170 0 0 {name=l6 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 120 -230 0 0 {name=l7 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 120 -200 0 0 {name=l8 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=M2 l=0.5u w=160u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
T {- input, matched to M1} 440 -250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l9 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 420 -170 0 0 {name=l10 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 420 -230 0 0 {name=l11 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l12 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=M3 l=4u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {long load, low gm for noise, Vdsat below vcm} -100 60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 80 0 0 0 {name=l13 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l14 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 120 30 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M4 l=4u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {mirror of M3} 440 -30 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 380 0 0 0 {name=l17 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l18 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 420 30 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 700 -300 0 0 {name=RF w=3e-6 l=21.7e-6 model=rhigh body=VSS spiceprefix=X b=79 m=1}
T {filter R, 80 units folded in one device} 730 -320 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 700 -330 0 0 {name=l21 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 700 -270 0 0 {name=l22 sig_type=std_logic lab=inp}
C {sg13g2_pr/cap_cmim.sym} 700 -100 0 0 {name=CF model=cap_cmim w=36.5e-6 l=36.5e-6 m=4 spiceprefix=X}
T {filter C, 4 x 2 pF} 730 -120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 700 -130 0 0 {name=l23 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 700 -70 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 950 -100 0 0 {name=CD model=cap_cmim w=45e-6 l=45e-6 m=1 spiceprefix=X}
T {vcm decap, 3 pF, sets the dominant pole} 980 -120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 950 -130 0 0 {name=l25 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 950 -70 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -400 0 0 {name=MT l=80u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {timer source, a few nA from vbp} 1140 -430 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1080 -400 0 0 {name=l27 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1120 -370 0 0 {name=l28 sig_type=std_logic lab=tmr}
C {devices/lab_pin.sym} 1120 -430 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1120 -400 0 0 {name=l30 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1100 -200 0 0 {name=CT model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
T {timer C, 0.6 pF} 1130 -220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1100 -230 0 0 {name=l31 sig_type=std_logic lab=tmr}
C {devices/lab_pin.sym} 1100 -170 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 -400 0 0 {name=MIP l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {inverter, byp high until tmr rises} 1390 -430 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1330 -400 0 0 {name=l33 sig_type=std_logic lab=tmr}
C {devices/lab_pin.sym} 1370 -370 0 0 {name=l34 sig_type=std_logic lab=byp}
C {devices/lab_pin.sym} 1370 -430 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1370 -400 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 -200 0 0 {name=MIN l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {inverter pull-down} 1390 -230 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1330 -200 0 0 {name=l37 sig_type=std_logic lab=tmr}
C {devices/lab_pin.sym} 1370 -230 0 0 {name=l38 sig_type=std_logic lab=byp}
C {devices/lab_pin.sym} 1370 -170 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1370 -200 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -300 0 0 {name=MS l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {RF bypass, small to keep charge injection near 0.1 mV} 1640 -330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1580 -300 0 0 {name=l41 sig_type=std_logic lab=byp}
C {devices/lab_pin.sym} 1620 -330 0 0 {name=l42 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1620 -270 0 0 {name=l43 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1620 -300 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1600 -100 0 0 {name=C1 model=cparasitic C=30f spiceprefix=X}
T {vcm wire to the core input} 1630 -120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1600 -130 0 0 {name=l45 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1600 -70 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1750 -100 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
T {d1 across the pair} 1780 -120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1750 -130 0 0 {name=l47 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1750 -70 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 100 0 0 {name=MTR l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {timer reset in power-down} 1140 70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1080 100 0 0 {name=l101 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1120 70 0 0 {name=l102 sig_type=std_logic lab=tmr}
C {devices/lab_pin.sym} 1120 100 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 130 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1900 -100 0 0 {name=C3 model=cparasitic C=20f spiceprefix=X}
T {byp wire to the DAC} 1930 -120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1900 -130 0 0 {name=l105 sig_type=std_logic lab=byp}
C {devices/lab_pin.sym} 1900 -70 0 0 {name=l106 sig_type=std_logic lab=VSS}
