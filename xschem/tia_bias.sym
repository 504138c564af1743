v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 40 -80 40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 80 40 100 40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=VDD dir=inout sim_pinnumber=1}
B 5 -102.5 37.5 -97.5 42.5 {name=VSS dir=inout sim_pinnumber=2}
B 5 97.5 -22.5 102.5 -17.5 {name=vbp dir=out sim_pinnumber=3}
B 5 97.5 17.5 102.5 22.5 {name=vref dir=out sim_pinnumber=4}
B 5 -102.5 -22.5 -97.5 -17.5 {name=pd dir=in sim_pinnumber=5}
B 5 -102.5 -2.5 -97.5 2.5 {name=pd_n dir=in sim_pinnumber=6}
B 5 97.5 37.5 102.5 42.5 {name=ready_n dir=out sim_pinnumber=7}
T {VDD} -75 -48 0 0 0.2 0.2 {}
T {VSS} -75 32 0 0 0.2 0.2 {}
T {vbp} 75 -28 0 1 0.2 0.2 {}
T {vref} 75 12 0 1 0.2 0.2 {}
T {pd} -75 -28 0 0 0.2 0.2 {}
T {pd_n} -75 -8 0 0 0.2 0.2 {}
T {ready_n} 75 32 0 1 0.2 0.2 {}
T {@symname} -40 -6 0 0 0.25 0.25 {}
T {@name} -80 -80 0 0 0.2 0.2 {}
