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
L 4 60 0 80 0 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 77.5 -2.5 82.5 2.5 {name=VB dir=out sim_pinnumber=1}
B 5 -2.5 -82.5 2.5 -77.5 {name=VCC dir=inout sim_pinnumber=2}
B 5 -2.5 77.5 2.5 82.5 {name=VEE dir=inout sim_pinnumber=3}
P 4 5 -60 -60 60 -60 60 60 -60 60 -60 -60 {}
T {VB} 55 -6 0 1 0.2 0.2 {}
T {VCC} -12 -56 0 0 0.2 0.2 {}
T {VEE} -12 44 0 0 0.2 0.2 {}
T {@symname} -50 64 0 0 0.25 0.25 {}
T {@name} 4 -96 0 0 0.25 0.25 {}
