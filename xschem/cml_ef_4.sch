v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {VB passes through this cell unused} -120 -440 0 0 0.25 0.25 {}
N -120 -380 -60 -380 {lab=VB}
N -120 -300 20 -300 {lab=VCC}
N 20 -300 180 -300 {lab=VCC}
N 180 -300 460 -300 {lab=VCC}
N 460 -300 620 -300 {lab=VCC}
N 20 -300 20 -230 {lab=VCC}
N 180 -300 180 -230 {lab=VCC}
N 460 -300 460 -230 {lab=VCC}
N 620 -300 620 -230 {lab=VCC}
N -120 -200 -20 -200 {lab=A}
N 20 -200 60 -200 {lab=VEE}
N 20 -170 20 -140 {lab=Y}
N 20 -140 20 -110 {lab=Y}
N 20 -50 20 -20 {lab=VEE}
N 100 -200 140 -200 {lab=A}
N 180 -200 220 -200 {lab=VEE}
N 180 -170 180 -140 {lab=Y}
N 180 -140 180 -110 {lab=Y}
N 180 -50 180 -20 {lab=VEE}
N 340 -200 420 -200 {lab=A_N}
N 460 -200 500 -200 {lab=VEE}
N 460 -170 460 -140 {lab=Y_N}
N 460 -140 460 -110 {lab=Y_N}
N 460 -50 460 -20 {lab=VEE}
N 540 -200 580 -200 {lab=A_N}
N 620 -200 660 -200 {lab=VEE}
N 620 -170 620 -140 {lab=Y_N}
N 620 -140 620 -110 {lab=Y_N}
N 620 -50 620 -20 {lab=VEE}
N 20 -140 180 -140 {lab=Y}
N 180 -140 260 -140 {lab=Y}
N 460 -140 620 -140 {lab=Y_N}
N 620 -140 720 -140 {lab=Y_N}
N -120 -20 20 -20 {lab=VEE}
N 20 -20 180 -20 {lab=VEE}
N 180 -20 460 -20 {lab=VEE}
N 460 -20 620 -20 {lab=VEE}
C {iopin.sym} -120 -380 2 0 {name=p1 lab=VB}
C {lab_pin.sym} -60 -380 0 1 {name=p2 sig_type=std_logic lab=VB}
C {iopin.sym} -120 -300 2 0 {name=p3 lab=VCC}
C {iopin.sym} -120 -20 2 0 {name=p4 lab=VEE}
C {ipin.sym} -120 -200 0 0 {name=p5 lab=A}
C {ipin.sym} 340 -200 0 0 {name=p6 lab=A_N}
C {opin.sym} 260 -140 0 0 {name=p7 lab=Y}
C {opin.sym} 720 -140 0 0 {name=p8 lab=Y_N}
C {lab_pin.sym} 60 -200 0 1 {name=p9 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 220 -200 0 1 {name=p10 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 500 -200 0 1 {name=p11 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 660 -200 0 1 {name=p12 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 100 -200 0 0 {name=p13 sig_type=std_logic lab=A}
C {lab_pin.sym} 540 -200 0 0 {name=p14 sig_type=std_logic lab=A_N}
C {sg13g2_pr/npn13G2.sym} 0 -200 0 0 {name=Q1A
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 160 -200 0 0 {name=Q1B
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 440 -200 0 0 {name=Q2A
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 600 -200 0 0 {name=Q2B
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/rppd.sym} 20 -80 0 0 {name=R1A
w=3.2e-6
l=13.3e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 180 -80 0 0 {name=R1B
w=3.2e-6
l=13.3e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 460 -80 0 0 {name=R2A
w=3.2e-6
l=13.3e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 620 -80 0 0 {name=R2B
w=3.2e-6
l=13.3e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
