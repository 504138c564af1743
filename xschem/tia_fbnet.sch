v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Three-range feedback network: Rf_A = one rhigh unit, Rf_B = ten units in series, Rf_C = a hundred, each behind a transmission gate on the inn side} 0 -520 0 0 0.4 0.4 {}
T {Unit trimmed from l=21.7u to 21.2u so that U + Ron(TG_A) is 10.0 kOhm at tt (U alone was 10.16 kOhm)} 0 -480 0 0 0.3 0.3 {}
T {TG_A unit NMOS, ten in parallel: 2u gives Ron(TG_A) 0.7% of U at slow_cold (limit 1%)} 80 -380 0 0 0.25 0.25 {}
T {TG_A unit PMOS, ten in parallel: minimum size, it only conducts if inn leaves VCM (start-up, overload)} 380 -380 0 0 0.25 0.25 {}
T {Rf_A: one unit, about 9.93 kOhm at tt} 640 -380 0 0 0.25 0.25 {}
T {Cf_A 0.31 pF at tt, 0.34 pF at slow_cold; a single unit adds no transfer capacitance} 820 -380 0 0 0.25 0.25 {}
T {TG_B: one unit gate, so Ron_B = 10 Ron_A at every corner} 80 120 0 0 0.25 0.25 {}
T {Rf_B: ten units in series, one array} 640 120 0 0 0.25 0.25 {}
T {Cf_B drawn 9.6u square. The string's distributed capacitance to substrate takes about 12 fF off the transfer, leaving 0.126 pF at tt} 820 120 0 0 0.25 0.25 {}
T {Top plates on the inn side, bottom plates on out} 820 160 0 0 0.25 0.25 {}
T {Wire loads, summing node and output} 1100 -380 0 0 0.25 0.25 {}
T {The network adds about 70 fF at inn besides Cf (gates, junctions, wire, resistor ends)} 0 -440 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 -600 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 -570 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} 200 -600 0 0 {name=p3 lab=inn}
C {devices/iopin.sym} 200 -570 0 0 {name=p4 lab=out}
C {devices/ipin.sym} 400 -600 0 0 {name=p5 lab=sel_a}
C {devices/ipin.sym} 400 -570 0 0 {name=p6 lab=sel_a_n}
C {devices/ipin.sym} 600 -600 0 0 {name=p7 lab=sel_b}
C {devices/ipin.sym} 600 -570 0 0 {name=p8 lab=sel_b_n}
C {devices/ipin.sym} 800 -600 0 0 {name=p9 lab=sel_c}
C {devices/ipin.sym} 800 -570 0 0 {name=p10 lab=sel_c_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -250 0 0 {name=MNA[9:0] l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -280 0 0 {name=l1 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 180 -250 0 0 {name=l2 sig_type=std_logic lab=sel_a}
C {devices/lab_pin.sym} 220 -220 0 0 {name=l3 sig_type=std_logic lab=mid_a}
C {devices/lab_pin.sym} 220 -250 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 -250 0 0 {name=MPA[9:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 470 -220 0 0 {name=l5 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 430 -250 0 0 {name=l6 sig_type=std_logic lab=sel_a_n}
C {devices/lab_pin.sym} 470 -280 0 0 {name=l7 sig_type=std_logic lab=mid_a}
C {devices/lab_pin.sym} 470 -250 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rhigh.sym} 700 -250 0 0 {name=RA w=3e-6 l=21.2e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 700 -280 0 0 {name=l9 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 700 -220 0 0 {name=l10 sig_type=std_logic lab=mid_a}
C {sg13g2_pr/cap_cmim.sym} 900 -250 0 0 {name=CFA model=cap_cmim w=14.5e-6 l=14.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -280 0 0 {name=l11 sig_type=std_logic lab=mid_a}
C {devices/lab_pin.sym} 900 -220 0 0 {name=l12 sig_type=std_logic lab=out}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 250 0 0 {name=MNB l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 220 0 0 {name=l13 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 180 250 0 0 {name=l14 sig_type=std_logic lab=sel_b}
C {devices/lab_pin.sym} 220 280 0 0 {name=l15 sig_type=std_logic lab=mid_b}
C {devices/lab_pin.sym} 220 250 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 250 0 0 {name=MPB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 470 280 0 0 {name=l17 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 430 250 0 0 {name=l18 sig_type=std_logic lab=sel_b_n}
C {devices/lab_pin.sym} 470 220 0 0 {name=l19 sig_type=std_logic lab=mid_b}
C {devices/lab_pin.sym} 470 250 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rhigh.sym} 700 250 0 0 {name=RB[9:0] w=3e-6 l=21.2e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 700 220 0 0 {name=l21 sig_type=std_logic lab=out,nb[1:9]}
C {devices/lab_pin.sym} 700 280 0 0 {name=l22 sig_type=std_logic lab=nb[1:9],mid_b}
C {sg13g2_pr/cap_cmim.sym} 900 250 0 0 {name=CFB model=cap_cmim w=9.6e-6 l=9.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 220 0 0 {name=l23 sig_type=std_logic lab=mid_b}
C {devices/lab_pin.sym} 900 280 0 0 {name=l24 sig_type=std_logic lab=out}
C {sg13g2_pr/cap_cpara.sym} 1150 -250 0 0 {name=CWI model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1150 -280 0 0 {name=l25 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1150 -220 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1300 -250 0 0 {name=CWO model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 1300 -280 0 0 {name=l27 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1300 -220 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {TG_C: one unit gate on sel_c, so Cf_C sees a single unit's Ron} 80 620 0 0 0.25 0.25 {}
T {Nine always-on unit gates in series to the string, so the range's gate resistance is 10 Ron and Z_C/Z_B stays at 10} 80 920 0 0 0.25 0.25 {}
T {Rf_C: a hundred separate units in series, so the string's capacitance stays distributed} 640 620 0 0 0.25 0.25 {}
T {Cf_C from the gate's far side to out, no plate under the string. Its size sits in the window set by the string's own capacitance (see note)} 820 620 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 750 0 0 {name=MNC l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 720 0 0 {name=l29 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 180 750 0 0 {name=l30 sig_type=std_logic lab=sel_c}
C {devices/lab_pin.sym} 220 780 0 0 {name=l31 sig_type=std_logic lab=mid_c}
C {devices/lab_pin.sym} 220 750 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 750 0 0 {name=MPC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 470 780 0 0 {name=l33 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 430 750 0 0 {name=l34 sig_type=std_logic lab=sel_c_n}
C {devices/lab_pin.sym} 470 720 0 0 {name=l35 sig_type=std_logic lab=mid_c}
C {devices/lab_pin.sym} 470 750 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1050 0 0 {name=MNS[8:0] l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1020 0 0 {name=l37 sig_type=std_logic lab=mid_c,ns[1:8]}
C {devices/lab_pin.sym} 180 1050 0 0 {name=l38 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 1080 0 0 {name=l39 sig_type=std_logic lab=ns[1:8],str_c}
C {devices/lab_pin.sym} 220 1050 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 1050 0 0 {name=MPS[8:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 470 1080 0 0 {name=l41 sig_type=std_logic lab=mid_c,ns[1:8]}
C {devices/lab_pin.sym} 430 1050 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 470 1020 0 0 {name=l43 sig_type=std_logic lab=ns[1:8],str_c}
C {devices/lab_pin.sym} 470 1050 0 0 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rhigh.sym} 700 750 0 0 {name=RC[99:0] w=3e-6 l=21.2e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 700 720 0 0 {name=l45 sig_type=std_logic lab=out,nc[1:99]}
C {devices/lab_pin.sym} 700 780 0 0 {name=l46 sig_type=std_logic lab=nc[1:99],str_c}
C {sg13g2_pr/cap_cmim.sym} 900 750 0 0 {name=CFC model=cap_cmim w=11e-6 l=11e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 720 0 0 {name=l47 sig_type=std_logic lab=mid_c}
C {devices/lab_pin.sym} 900 780 0 0 {name=l48 sig_type=std_logic lab=out}
