v {xschem version=3.4.8RC file_version=1.3}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -60 -100 0 0 0.3 0.3 {}
T {@name} -60 100 0 0 0.2 0.2 {}
L 4 -100 -80 100 -80 {}
L 4 -100 130 100 130 {}
L 4 -100 -80 -100 130 {}
L 4 100 -80 100 130 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout sim_pinnumber=1}
L 4 0 -100 0 -80 {}
T {VDD} 5 -78 0 0 0.2 0.2 {}
B 5 -2.5 147.5 2.5 152.5 {name=VSS dir=inout sim_pinnumber=2}
L 4 0 130 0 150 {}
T {VSS} 5 115 0 0 0.2 0.2 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=inn dir=inout sim_pinnumber=3}
L 4 -120 -60 -100 -60 {}
T {inn} -95 -64 0 0 0.2 0.2 {}
B 5 117.5 -62.5 122.5 -57.5 {name=out dir=inout sim_pinnumber=4}
L 4 100 -60 120 -60 {}
T {out} 95 -64 0 1 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=sel_a dir=in sim_pinnumber=5}
L 4 -120 0 -100 0 {}
T {sel_a} -95 -4 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=sel_a_n dir=in sim_pinnumber=6}
L 4 -120 20 -100 20 {}
T {sel_a_n} -95 16 0 0 0.2 0.2 {}
B 5 -122.5 47.5 -117.5 52.5 {name=sel_b dir=in sim_pinnumber=7}
L 4 -120 50 -100 50 {}
T {sel_b} -95 46 0 0 0.2 0.2 {}
B 5 -122.5 67.5 -117.5 72.5 {name=sel_b_n dir=in sim_pinnumber=8}
L 4 -120 70 -100 70 {}
T {sel_b_n} -95 66 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=sel_c dir=in sim_pinnumber=9}
L 4 -120 100 -100 100 {}
T {sel_c} -95 96 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=sel_c_n dir=in sim_pinnumber=10}
L 4 -120 120 -100 120 {}
T {sel_c_n} -95 116 0 0 0.2 0.2 {}
