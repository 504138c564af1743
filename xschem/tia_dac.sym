v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -200 100 -200 {}
L 4 100 -200 100 200 {}
L 4 100 200 -100 200 {}
L 4 -100 200 -100 -200 {}
T {@symname} -60 -240 0 0 0.3 0.3 {}
T {@name} -60 210 0 0 0.2 0.2 {}
L 4 0 -220 0 -200 {}
B 5 -2.5 -222.5 2.5 -217.5 {name=VDD dir=inout sim_pinnumber=1}
T {VDD} 5 -198 0 0 0.2 0.2 {}
L 4 0 200 0 220 {}
B 5 -2.5 217.5 2.5 222.5 {name=VSS dir=inout sim_pinnumber=2}
T {VSS} 5 178 0 0 0.2 0.2 {}
L 4 -120 -180 -100 -180 {}
B 5 -122.5 -182.5 -117.5 -177.5 {name=vbp dir=in sim_pinnumber=3}
T {vbp} -95 -184 0 0 0.2 0.2 {}
L 4 100 0 120 0 {}
B 5 117.5 -2.5 122.5 2.5 {name=iout dir=inout sim_pinnumber=4}
T {iout} 95 -4 0 1 0.2 0.2 {}
L 4 -120 -160 -100 -160 {}
B 5 -122.5 -162.5 -117.5 -157.5 {name=d5 dir=in sim_pinnumber=5}
T {d5} -95 -164 0 0 0.2 0.2 {}
L 4 -120 -140 -100 -140 {}
B 5 -122.5 -142.5 -117.5 -137.5 {name=d4 dir=in sim_pinnumber=6}
T {d4} -95 -144 0 0 0.2 0.2 {}
L 4 -120 -120 -100 -120 {}
B 5 -122.5 -122.5 -117.5 -117.5 {name=d3 dir=in sim_pinnumber=7}
T {d3} -95 -124 0 0 0.2 0.2 {}
L 4 -120 -100 -100 -100 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=d2 dir=in sim_pinnumber=8}
T {d2} -95 -104 0 0 0.2 0.2 {}
L 4 -120 -80 -100 -80 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=d1 dir=in sim_pinnumber=9}
T {d1} -95 -84 0 0 0.2 0.2 {}
L 4 -120 -60 -100 -60 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=d0 dir=in sim_pinnumber=10}
T {d0} -95 -64 0 0 0.2 0.2 {}
L 4 -120 -40 -100 -40 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=d5_n dir=in sim_pinnumber=11}
T {d5_n} -95 -44 0 0 0.2 0.2 {}
L 4 -120 -20 -100 -20 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=d4_n dir=in sim_pinnumber=12}
T {d4_n} -95 -24 0 0 0.2 0.2 {}
L 4 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=d3_n dir=in sim_pinnumber=13}
T {d3_n} -95 -4 0 0 0.2 0.2 {}
L 4 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=d2_n dir=in sim_pinnumber=14}
T {d2_n} -95 16 0 0 0.2 0.2 {}
L 4 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=d1_n dir=in sim_pinnumber=15}
T {d1_n} -95 36 0 0 0.2 0.2 {}
L 4 -120 60 -100 60 {}
B 5 -122.5 57.5 -117.5 62.5 {name=d0_n dir=in sim_pinnumber=16}
T {d0_n} -95 56 0 0 0.2 0.2 {}
L 4 -120 80 -100 80 {}
B 5 -122.5 77.5 -117.5 82.5 {name=pd dir=in sim_pinnumber=17}
T {pd} -95 76 0 0 0.2 0.2 {}
L 4 -120 100 -100 100 {}
B 5 -122.5 97.5 -117.5 102.5 {name=byp dir=in sim_pinnumber=18}
T {byp} -95 96 0 0 0.2 0.2 {}
