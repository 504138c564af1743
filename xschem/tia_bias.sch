v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Beta multiplier, bulk of MN2 at VSS, so Iu Rs is close to UT ln K (K = 6) and Iu follows T/Rs.
Rs is two rhigh units in parallel (5 kOhm) and the string is three in series, so vref = 6 Iu Rs,
about 0.24 V at slow_cold, 0.31 V at tt and 0.36 V at fast_hot. Iu is 10 uA at tt.
MN3 and MN4 cascode the pair so that MN1 and MN2 see the same drain voltage, which holds Iu
within 1.3% from 1.08 V to 1.32 V. Start-up sense MSN and MSP draw about 0.4 uA at rest.
vbp is a copy of Iu (MN5, MN6) into its own diode MP4, outside the multiplier loop. The loop
node vbm has a high impedance, and OUT coupled onto it through the core's gate capacitance
put a resonance near 1 MHz into the amplifier's loop gain.} 0 -760 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -500 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 400 0 0 {name=p2 lab=VSS}
C {devices/opin.sym} 1200 -500 0 0 {name=p3 lab=vbp}
C {devices/opin.sym} 1200 -440 0 0 {name=p4 lab=vref}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -400 0 0 {name=MP1 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {multiplier diode, node vbm} 120 -470 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l1 sig_type=std_logic lab=vbm}
C {devices/lab_pin.sym} 220 -370 0 0 {name=l2 sig_type=std_logic lab=vbm}
C {devices/lab_pin.sym} 220 -430 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 -400 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=MP2 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {unit, feeds MN1 stack} 340 -470 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l5 sig_type=std_logic lab=vbm}
C {devices/lab_pin.sym} 420 -370 0 0 {name=l6 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 420 -430 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 -400 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=MP3 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {unit, feeds the string} 540 -470 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l9 sig_type=std_logic lab=vbm}
C {devices/lab_pin.sym} 620 -370 0 0 {name=l10 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 620 -430 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 -400 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -400 0 0 {name=MSP l=40u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak pull-up of st, 0.3 to 0.5 uA} 840 -470 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 880 -400 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 -370 0 0 {name=l14 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 920 -430 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 -400 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=MN4 l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cascode, holds d2 at ng} 240 -230 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l17 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l18 sig_type=std_logic lab=vbm}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l19 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=MN3 l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cascode bias diode, same as MN4} 440 -230 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l21 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 420 -230 0 0 {name=l22 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 420 -170 0 0 {name=l23 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -200 0 0 {name=MSI l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {injector, vbm to nc while st is high} 940 -230 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l25 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 920 -230 0 0 {name=l26 sig_type=std_logic lab=vbm}
C {devices/lab_pin.sym} 920 -170 0 0 {name=l27 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 920 -200 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MN2 l=1u w=960u ng=96 m=1 model=sg13_lv_nmos spiceprefix=X}
T {K = 6 units of MN1, weak inversion} 240 -30 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 180 0 0 0 {name=l29 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l30 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 220 30 0 0 {name=l31 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 220 0 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN1 l=1u w=160u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
T {W/L 160 keeps gm/Id near 27 at 10 uA} 440 -30 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 380 0 0 0 {name=l33 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l34 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 420 30 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 0 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MSN l=1u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sense, a quarter of MN1, pulls st low once Iu flows} 940 -30 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 880 0 0 0 {name=l37 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l38 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 920 30 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 0 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 200 200 0 0 {name=RS1 w=3e-6 l=21.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 170 0 0 {name=l41 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 200 230 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 300 200 0 0 {name=RS2 w=3e-6 l=21.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {Rs, two units in parallel} 160 260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 300 170 0 0 {name=l43 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 300 230 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 640 -100 0 0 {name=R1 w=3e-6 l=21.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 640 -130 0 0 {name=l45 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 640 -70 0 0 {name=l46 sig_type=std_logic lab=s1}
C {sg13g2_pr/rhigh.sym} 640 50 0 0 {name=R2 w=3e-6 l=21.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 640 20 0 0 {name=l47 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 640 80 0 0 {name=l48 sig_type=std_logic lab=s2}
C {sg13g2_pr/rhigh.sym} 640 200 0 0 {name=R3 w=3e-6 l=21.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {string, three units in series, drawn in one array with Rs} 600 260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 640 170 0 0 {name=l49 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 640 230 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1100 -200 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
T {vbp wire to the other blocks} 1060 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1100 -230 0 0 {name=l51 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1100 -170 0 0 {name=l52 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 1100 0 0 0 {name=C2 model=cparasitic C=30f spiceprefix=X}
T {ng across the MN1 and MN2 arrays} 1060 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=l53 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 1100 30 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1100 200 0 0 {name=C3 model=cparasitic C=20f spiceprefix=X}
T {vref wire to the follower} 1060 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1100 170 0 0 {name=l55 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1100 230 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -400 0 0 {name=MP4 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {vbp diode, the shared unit} 1320 -470 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1380 -400 0 0 {name=l57 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1420 -370 0 0 {name=l58 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1420 -430 0 0 {name=l59 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 -400 0 0 {name=l60 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -200 0 0 {name=MN6 l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cascode as MN3, so MN5 sits at MN1's drain voltage} 1440 -230 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l61 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 1420 -230 0 0 {name=l62 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1420 -170 0 0 {name=l63 sig_type=std_logic lab=d5}
C {devices/lab_pin.sym} 1420 -200 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MN5 l=1u w=160u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
T {copy of MN1, Iu into vbp} 1440 -30 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l65 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l66 sig_type=std_logic lab=d5}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l68 sig_type=std_logic lab=VSS}
