v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -140 -120 140 {}
L 4 -120 -140 140 0 {}
L 4 -120 140 140 0 {}
L 4 -160 -40 -120 -40 {}
L 4 -160 40 -120 40 {}
L 4 140 0 180 0 {}
L 4 0 -160 0 -70 {}
L 4 0 70 0 160 {}
L 4 -40 -160 -40 -90 {}
L 4 40 -160 40 -50 {}
L 4 80 -160 80 -30 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=VDD dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=VSS dir=inout}
B 5 -42.5 -162.5 -37.5 -157.5 {name=vbp dir=in}
B 5 -162.5 -42.5 -157.5 -37.5 {name=inp dir=in}
B 5 -162.5 37.5 -157.5 42.5 {name=inn dir=in}
B 5 177.5 -2.5 182.5 2.5 {name=out dir=out}
B 5 37.5 -162.5 42.5 -157.5 {name=sel_a dir=in}
B 5 77.5 -162.5 82.5 -157.5 {name=sel_a_n dir=in}
T {@symname} -60 -10 0 0 0.25 0.25 {}
T {@name} 140 -60 0 0 0.2 0.2 {}
T {+} -110 -50 0 0 0.25 0.25 {}
T {-} -110 30 0 0 0.25 0.25 {}
T {VDD} 5 -150 0 0 0.15 0.15 {}
T {VSS} 5 135 0 0 0.15 0.15 {}
T {vbp} -37 -150 0 0 0.15 0.15 {}
T {sel_a} 43 -150 0 0 0.15 0.15 {}
T {sel_a_n} 83 -150 0 0 0.15 0.15 {}
T {out} 150 -15 0 0 0.15 0.15 {}
