v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Beta multiplier, bulk of MN2 at VSS, so Iu Rs is close to UT ln K (K = 6) and Iu follows T/Rs.
K is MN2 against MN1 and MN7 together, which share ng and carry Iu between them.
Rs is two rhigh units in parallel (5 kOhm) and the string is three in series, so vref = 6 Iu Rs,
about 0.24 V at slow_cold, 0.31 V at tt and 0.38 V at fast_hot. Iu is 10 uA at tt.
MN1 is not a plain diode. MN7 draws a fifth of Iu through RD, so ng sits about 5 UT below MN1's
drain d1, and MN3 on d1 sets the gate of the cascodes MN4 and MN6. MN1 and MN2 then keep at least
5 UT of Vds where ng falls to 2 UT (ff, 85 C). RD I7 is PTAT like the law, so the step is about
the same number of UT at every corner. CB holds d1 to ng for fast disturbances. Without it the
d1-ng loop (gain gm1/gm7 = 4) makes vref's response to a current into ng peak by 4 to 8 dB near
10 MHz, and with shorter PMOS the multiplier fell into an oscillation with the start-up circuit.
MP3C cascodes MP3 from vcp, two Vsg below VDD (MPB1, MPB2), so MP3's drain follows VDD as MP1's
does. MP1 to MP3 are 2 um long against the drain-voltage error that is left on MP2.
Start-up sense MSN and MSP draw about 0.4 uA at rest.
vbp is a copy of Iu into its own diode MP4, outside the multiplier loop. The loop node vbm has a
high impedance, and OUT coupled onto it through the core's gate capacitance put a resonance near
1 MHz into the amplifier's loop gain. MN5, RD5 and MN8 repeat MN1, RD and MN7, and MN6 matches MN3,
so the copy sits at MN1's drain voltage and carries what MN1 and MN7 carry.} 0 -1080 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -500 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 500 0 0 {name=p2 lab=VSS}
C {devices/opin.sym} 2200 -500 0 0 {name=p3 lab=vbp}
C {devices/opin.sym} 2200 -440 0 0 {name=p4 lab=vref}
C {devices/ipin.sym} -200 -440 0 0 {name=p5 lab=pd}
C {devices/ipin.sym} -200 -380 0 0 {name=p6 lab=pd_n}
C {devices/opin.sym} 2200 -380 0 0 {name=p7 lab=ready_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -400 0 0 {name=MP1 l=2u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {multiplier diode, node vbm} 140 -470 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l1 sig_type=std_logic lab=vbm}
C {devices/lab_pin.sym} 220 -370 0 0 {name=l2 sig_type=std_logic lab=vbm}
C {devices/lab_pin.sym} 220 -430 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 -400 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=MP2 l=2u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {unit, feeds MN3 and MN1} 340 -470 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l5 sig_type=std_logic lab=vbm}
C {devices/lab_pin.sym} 420 -370 0 0 {name=l6 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 420 -430 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 -400 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=MP3 l=2u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {unit, feeds the string} 540 -470 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l9 sig_type=std_logic lab=vbm}
C {devices/lab_pin.sym} 620 -370 0 0 {name=l10 sig_type=std_logic lab=p3}
C {devices/lab_pin.sym} 620 -430 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 -400 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -400 0 0 {name=MPB1 l=2u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {quarter of MP1, y at vbm} 740 -470 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l13 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 820 -370 0 0 {name=l14 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 820 -430 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 -400 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -400 0 0 {name=MSP l=40u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak pull-up of st, 0.3 to 0.5 uA, off in power-down} 940 -470 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 -400 0 0 {name=l17 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1020 -370 0 0 {name=l18 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 1020 -430 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 -400 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -400 0 0 {name=MP4 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {vbp diode, the shared unit} 1340 -470 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1380 -400 0 0 {name=l21 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1420 -370 0 0 {name=l22 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1420 -430 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 -400 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -250 0 0 {name=MP3C l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {cascode, bulk at its source} 640 -280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 580 -250 0 0 {name=l25 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 620 -220 0 0 {name=l26 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 620 -280 0 0 {name=l27 sig_type=std_logic lab=p3}
C {devices/lab_pin.sym} 620 -250 0 0 {name=l28 sig_type=std_logic lab=p3}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -250 0 0 {name=MPB2 l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {quarter of MP3C, vcp} 840 -280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 780 -250 0 0 {name=l29 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 820 -220 0 0 {name=l30 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 820 -280 0 0 {name=l31 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 820 -250 0 0 {name=l32 sig_type=std_logic lab=y}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -100 0 0 {name=MN4 l=1u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cascode, twice MN3} 240 -130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l33 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 220 -130 0 0 {name=l34 sig_type=std_logic lab=vbm}
C {devices/lab_pin.sym} 220 -70 0 0 {name=l35 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 220 -100 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=MN3 l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cascode bias diode on d1} 440 -130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l37 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 420 -130 0 0 {name=l38 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 420 -70 0 0 {name=l39 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -100 0 0 {name=MNB l=1u w=50u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Iu/4 for vcp} 840 -130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l41 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 820 -130 0 0 {name=l42 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 820 -70 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 -100 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -100 0 0 {name=MSI l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {injector, vbm to nc while st is high} 1040 -130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l45 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 1020 -130 0 0 {name=l46 sig_type=std_logic lab=vbm}
C {devices/lab_pin.sym} 1020 -70 0 0 {name=l47 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 1020 -100 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -100 0 0 {name=MN6 l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cascode as MN3, d5 at d1} 1440 -130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1380 -100 0 0 {name=l49 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 1420 -130 0 0 {name=l50 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1420 -70 0 0 {name=l51 sig_type=std_logic lab=d5}
C {devices/lab_pin.sym} 1420 -100 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MN2 l=1u w=1200u ng=120 m=1 model=sg13_lv_nmos spiceprefix=X}
T {K = 6, weak inversion} 240 70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 180 100 0 0 {name=l53 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 220 70 0 0 {name=l54 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 220 130 0 0 {name=l55 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 220 100 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MN1 l=1u w=160u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
T {W/L 160 keeps gm/Id near 27} 440 70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 380 100 0 0 {name=l57 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 420 70 0 0 {name=l58 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 420 130 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 100 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MN7 l=1u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {quarter of MN1, draws Iu/5 through RD} 640 70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 580 100 0 0 {name=l61 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 620 70 0 0 {name=l62 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 620 130 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 100 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=MSN l=1u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sense, a quarter of MN1, pulls st low once Iu flows} 1040 70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 100 0 0 {name=l65 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 1020 70 0 0 {name=l66 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 1020 130 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 100 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 100 0 0 {name=MN5 l=1u w=160u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
T {copy of MN1} 1440 70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l69 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 1420 70 0 0 {name=l70 sig_type=std_logic lab=d5}
C {devices/lab_pin.sym} 1420 130 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 100 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 100 0 0 {name=MN8 l=1u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {copy of MN7} 1640 70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l73 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 1620 70 0 0 {name=l74 sig_type=std_logic lab=n5}
C {devices/lab_pin.sym} 1620 130 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 100 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 500 300 0 0 {name=RD w=3e-6 l=21.7e-6 model=rhigh body=VSS spiceprefix=X b=5 m=1}
T {RD, six units, 60 kOhm} 420 360 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 500 270 0 0 {name=l77 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 500 330 0 0 {name=l78 sig_type=std_logic lab=ng}
C {sg13g2_pr/cap_cmim.sym} 700 300 0 0 {name=CB model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
T {CB, 1 pF across RD} 640 360 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 700 270 0 0 {name=l79 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 700 330 0 0 {name=l80 sig_type=std_logic lab=ng}
C {sg13g2_pr/rhigh.sym} 1500 300 0 0 {name=RD5 w=3e-6 l=21.7e-6 model=rhigh body=VSS spiceprefix=X b=5 m=1}
T {RD5, as RD} 1440 360 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1500 270 0 0 {name=l81 sig_type=std_logic lab=d5}
C {devices/lab_pin.sym} 1500 330 0 0 {name=l82 sig_type=std_logic lab=n5}
C {sg13g2_pr/rhigh.sym} 200 450 0 0 {name=RS1 w=3e-6 l=21.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 420 0 0 {name=l83 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 200 480 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 300 450 0 0 {name=RS2 w=3e-6 l=21.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {Rs, two units in parallel} 160 510 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 300 420 0 0 {name=l85 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 300 480 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 900 250 0 0 {name=R1 w=3e-6 l=21.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 220 0 0 {name=l87 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 900 280 0 0 {name=l88 sig_type=std_logic lab=s1}
C {sg13g2_pr/rhigh.sym} 900 400 0 0 {name=R2 w=3e-6 l=21.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 370 0 0 {name=l89 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 900 430 0 0 {name=l90 sig_type=std_logic lab=s2}
C {sg13g2_pr/rhigh.sym} 900 550 0 0 {name=R3 w=3e-6 l=21.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {string, three units in series, drawn in one array with Rs} 860 610 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 900 520 0 0 {name=l91 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 900 580 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1900 -200 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
T {vbp wire to the other blocks} 1860 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1900 -230 0 0 {name=l93 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1900 -170 0 0 {name=l94 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 1900 100 0 0 {name=C2 model=cparasitic C=30f spiceprefix=X}
T {ng across the MN1 and MN2 arrays} 1860 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1900 70 0 0 {name=l95 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 1900 130 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1900 400 0 0 {name=C3 model=cparasitic C=20f spiceprefix=X}
T {vref wire to the follower} 1860 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1900 370 0 0 {name=l97 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1900 430 0 0 {name=l98 sig_type=std_logic lab=VSS}
T {Power-down: vbm and vbp pulled to VDD and ng to VSS, so no branch conducts, and st held low
so the start-up injector stays off. The switches carry no current while they are on.} 2400 -1080 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -400 0 0 {name=MPD1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {vbm to VDD} 2440 -430 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2380 -400 0 0 {name=l101 sig_type=std_logic lab=pd_n}
C {devices/lab_pin.sym} 2420 -430 0 0 {name=l102 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2420 -400 0 0 {name=l103 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2420 -370 0 0 {name=l104 sig_type=std_logic lab=vbm}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -400 0 0 {name=MPD2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {vbp to VDD, every PMOS source in the IP off} 2640 -430 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2580 -400 0 0 {name=l105 sig_type=std_logic lab=pd_n}
C {devices/lab_pin.sym} 2620 -430 0 0 {name=l106 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2620 -400 0 0 {name=l107 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2620 -370 0 0 {name=l108 sig_type=std_logic lab=vbp}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 100 0 0 {name=MND1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {ng to VSS} 2440 70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2380 100 0 0 {name=l109 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 2420 70 0 0 {name=l110 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 2420 100 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2420 130 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 100 0 0 {name=MND2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {st to VSS, start-up held off} 2640 70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2580 100 0 0 {name=l113 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 2620 70 0 0 {name=l114 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 2620 100 0 0 {name=l115 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2620 130 0 0 {name=l116 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2800 100 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
T {pd and pd_n wires} 2760 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2800 70 0 0 {name=l117 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 2800 130 0 0 {name=l118 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2950 100 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 2950 70 0 0 {name=l119 sig_type=std_logic lab=pd_n}
C {devices/lab_pin.sym} 2950 130 0 0 {name=l120 sig_type=std_logic lab=VSS}
T {Ready: in power-down MRR holds ready_n at VDD. Once the bias runs after EN's rise, MRP copies
Iu/80 from vbp into MRD, and MRT empties CRT with it. The control takes ready_n into a single
gate, and lets IIN and OUT off their switches to VSS when it falls past that gate's threshold,
two to six microseconds after EN's rise. By then the core's gate filters have settled far
enough for the loop to take over a lit photodiode's current at once. The timer goes as C/Iu and
the filters as R C, so both are slowest at slow_cold. ready_n is low in DC whatever the bias
does, and gmin pulls it the same way, so the operating point's stepping never holds the
switches on. CRT goes to VDD so that ready_n rises with the supply at power-up and the switches
hold there too.} 3200 -1080 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -400 0 0 {name=MRP l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {timer current, Iu/80 from vbp} 3240 -430 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3180 -400 0 0 {name=l121 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 3220 -370 0 0 {name=l122 sig_type=std_logic lab=rm}
C {devices/lab_pin.sym} 3220 -430 0 0 {name=l123 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3220 -400 0 0 {name=l124 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 100 0 0 {name=MRD l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {mirror diode} 3240 70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3180 100 0 0 {name=l125 sig_type=std_logic lab=rm}
C {devices/lab_pin.sym} 3220 70 0 0 {name=l126 sig_type=std_logic lab=rm}
C {devices/lab_pin.sym} 3220 130 0 0 {name=l127 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3220 100 0 0 {name=l128 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 100 0 0 {name=MRT l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {timer sink, as MRD} 3440 70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3380 100 0 0 {name=l129 sig_type=std_logic lab=rm}
C {devices/lab_pin.sym} 3420 70 0 0 {name=l130 sig_type=std_logic lab=ready_n}
C {devices/lab_pin.sym} 3420 130 0 0 {name=l131 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3420 100 0 0 {name=l132 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 -400 0 0 {name=MRR l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {timer reset to VDD in power-down} 3440 -430 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3380 -400 0 0 {name=l133 sig_type=std_logic lab=pd_n}
C {devices/lab_pin.sym} 3420 -370 0 0 {name=l134 sig_type=std_logic lab=ready_n}
C {devices/lab_pin.sym} 3420 -430 0 0 {name=l135 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3420 -400 0 0 {name=l136 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 3600 -250 0 0 {name=CRT model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
T {timer C, 0.49 pF to VDD} 3640 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3800 100 0 0 {name=C6 model=cparasitic C=10f spiceprefix=X}
T {ready_n wire to the control} 3760 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3800 70 0 0 {name=l200 sig_type=std_logic lab=ready_n}
C {devices/lab_pin.sym} 3800 130 0 0 {name=l201 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3600 -280 0 0 {name=l137 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3600 -220 0 0 {name=l138 sig_type=std_logic lab=ready_n}
