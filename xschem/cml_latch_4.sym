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
L 4 -80 40 -60 40 {}
L 4 -80 60 -60 60 {}
L 4 60 -40 80 -40 {}
L 4 60 -20 80 -20 {}
L 4 0 -80 0 -60 {}
L 4 0 80 0 100 {}
L 4 -60 10 -50 20 {}
L 4 -60 30 -50 20 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=D dir=in sim_pinnumber=1}
B 5 -82.5 -22.5 -77.5 -17.5 {name=D_N dir=in sim_pinnumber=2}
B 5 -82.5 17.5 -77.5 22.5 {name=CLK dir=in sim_pinnumber=3}
B 5 -82.5 37.5 -77.5 42.5 {name=CLK_N dir=in sim_pinnumber=4}
B 5 77.5 -42.5 82.5 -37.5 {name=Q dir=out sim_pinnumber=5}
B 5 77.5 -22.5 82.5 -17.5 {name=Q_N dir=out sim_pinnumber=6}
B 5 -82.5 57.5 -77.5 62.5 {name=VB dir=inout sim_pinnumber=7}
B 5 -2.5 -82.5 2.5 -77.5 {name=VCC dir=inout sim_pinnumber=8}
B 5 -2.5 97.5 2.5 102.5 {name=VEE dir=inout sim_pinnumber=9}
P 4 5 -60 -60 60 -60 60 80 -60 80 -60 -60 {}
T {D} -55 -46 0 0 0.2 0.2 {}
T {D_N} -55 -26 0 0 0.2 0.2 {}
T {CLK} -45 14 0 0 0.2 0.2 {}
T {CLK_N} -45 34 0 0 0.2 0.2 {}
T {VB} -55 54 0 0 0.2 0.2 {}
T {Q} 55 -46 0 1 0.2 0.2 {}
T {Q_N} 55 -26 0 1 0.2 0.2 {}
T {VCC} -12 -56 0 0 0.2 0.2 {}
T {VEE} -12 64 0 0 0.2 0.2 {}
T {@symname} -50 84 0 0 0.25 0.25 {}
T {@name} 4 -96 0 0 0.25 0.25 {}
