v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 -40 80 -40 {}
L 4 60 -20 80 -20 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=A dir=in sim_pinnumber=1}
B 5 -82.5 -22.5 -77.5 -17.5 {name=A_N dir=in sim_pinnumber=2}
B 5 77.5 -42.5 82.5 -37.5 {name=I dir=out sim_pinnumber=3}
B 5 77.5 -22.5 82.5 -17.5 {name=I_N dir=out sim_pinnumber=4}
B 5 -82.5 17.5 -77.5 22.5 {name=VB dir=inout sim_pinnumber=5}
B 5 -2.5 -82.5 2.5 -77.5 {name=VCC dir=inout sim_pinnumber=6}
B 5 -2.5 77.5 2.5 82.5 {name=VEE dir=inout sim_pinnumber=7}
P 4 5 -60 -60 60 -60 60 60 -60 60 -60 -60 {}
T {A} -55 -46 0 0 0.2 0.2 {}
T {A_N} -55 -26 0 0 0.2 0.2 {}
T {VB} -55 14 0 0 0.2 0.2 {}
T {I} 55 -46 0 1 0.2 0.2 {}
T {I_N} 55 -26 0 1 0.2 0.2 {}
T {VCC} -12 -56 0 0 0.2 0.2 {}
T {VEE} -12 44 0 0 0.2 0.2 {}
T {@symname} -50 64 0 0 0.25 0.25 {}
T {@name} 4 -96 0 0 0.25 0.25 {}
