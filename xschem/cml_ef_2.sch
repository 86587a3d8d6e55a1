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
N 20 -300 380 -300 {lab=VCC}
N 20 -300 20 -230 {lab=VCC}
N 380 -300 380 -230 {lab=VCC}
N -120 -200 -20 -200 {lab=A}
N 240 -200 340 -200 {lab=A_N}
N 20 -200 60 -200 {lab=VEE}
N 380 -200 420 -200 {lab=VEE}
N 20 -170 20 -140 {lab=Y}
N 20 -140 20 -110 {lab=Y}
N 20 -140 140 -140 {lab=Y}
N 380 -170 380 -140 {lab=Y_N}
N 380 -140 380 -110 {lab=Y_N}
N 380 -140 500 -140 {lab=Y_N}
N 20 -50 20 -20 {lab=VEE}
N 380 -50 380 -20 {lab=VEE}
N -120 -20 20 -20 {lab=VEE}
N 20 -20 380 -20 {lab=VEE}
C {iopin.sym} -120 -380 2 0 {name=p1 lab=VB}
C {lab_pin.sym} -60 -380 0 1 {name=p2 sig_type=std_logic lab=VB}
C {iopin.sym} -120 -300 2 0 {name=p3 lab=VCC}
C {iopin.sym} -120 -20 2 0 {name=p4 lab=VEE}
C {ipin.sym} -120 -200 0 0 {name=p5 lab=A}
C {ipin.sym} 240 -200 0 0 {name=p6 lab=A_N}
C {opin.sym} 140 -140 0 0 {name=p7 lab=Y}
C {opin.sym} 500 -140 0 0 {name=p8 lab=Y_N}
C {lab_pin.sym} 60 -200 0 1 {name=p9 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 420 -200 0 1 {name=p10 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 0 -200 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 360 -200 0 0 {name=Q2
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/rppd.sym} 20 -80 0 0 {name=R1
w=3.2e-6
l=13.3e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 380 -80 0 0 {name=R2
w=3.2e-6
l=13.3e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
