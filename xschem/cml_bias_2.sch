v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
N -440 -760 -320 -760 {lab=VCC}
N -320 -760 0 -760 {lab=VCC}
N 0 -760 420 -760 {lab=VCC}
N -320 -760 -320 -720 {lab=VCC}
N 0 -760 0 -720 {lab=VCC}
N 420 -760 420 -720 {lab=VCC}
N -320 -660 -320 -650 {lab=K1}
N -320 -650 -320 -640 {lab=K1}
N -320 -580 -320 -570 {lab=K2}
N -320 -570 -320 -560 {lab=K2}
N -320 -500 -320 -490 {lab=K3}
N -320 -490 -320 -480 {lab=K3}
N -320 -420 -320 -380 {lab=B}
N -320 -380 0 -380 {lab=B}
N 0 -660 0 -620 {lab=S}
N 0 -620 0 -590 {lab=S}
N -40 -560 -80 -560 {lab=S}
N -80 -560 -80 -620 {lab=S}
N -80 -620 0 -620 {lab=S}
N 0 -560 60 -560 {lab=VEE}
N 0 -530 0 -500 {lab=M}
N 0 -500 0 -480 {lab=M}
N 0 -500 180 -500 {lab=M}
N 180 -500 180 -430 {lab=M}
N 0 -420 0 -400 {lab=B}
N 0 -400 0 -380 {lab=B}
N 0 -380 0 -370 {lab=B}
N 0 -400 140 -400 {lab=B}
N 180 -400 240 -400 {lab=VEE}
N 0 -310 0 -260 {lab=VEE}
N 180 -370 180 -260 {lab=VEE}
N 420 -660 420 -640 {lab=HC}
N 420 -640 420 -620 {lab=HC}
N 420 -590 480 -590 {lab=VEE}
N 380 -590 320 -590 {lab=S}
N 420 -560 420 -540 {lab=VB}
N 420 -540 420 -520 {lab=VB}
N 420 -520 420 -510 {lab=VB}
N 420 -540 560 -540 {lab=VB}
N 380 -480 360 -480 {lab=VB}
N 360 -480 360 -520 {lab=VB}
N 360 -520 420 -520 {lab=VB}
N 420 -480 480 -480 {lab=VEE}
N 420 -450 420 -410 {lab=ER}
N 420 -410 420 -380 {lab=ER}
N 420 -320 420 -260 {lab=VEE}
N -440 -260 0 -260 {lab=VEE}
N 0 -260 180 -260 {lab=VEE}
N 180 -260 420 -260 {lab=VEE}
C {iopin.sym} -440 -760 2 0 {name=p1 lab=VCC}
C {iopin.sym} -440 -260 2 0 {name=p2 lab=VEE}
C {opin.sym} 560 -540 0 0 {name=p3 lab=VB}
C {lab_pin.sym} -320 -650 0 0 {name=p4 sig_type=std_logic lab=K1}
C {lab_pin.sym} -320 -570 0 0 {name=p5 sig_type=std_logic lab=K2}
C {lab_pin.sym} -320 -490 0 0 {name=p6 sig_type=std_logic lab=K3}
C {lab_pin.sym} -320 -380 0 0 {name=p7 sig_type=std_logic lab=B}
C {lab_pin.sym} -80 -620 0 0 {name=p8 sig_type=std_logic lab=S}
C {lab_pin.sym} 60 -560 0 1 {name=p9 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 180 -500 0 1 {name=p10 sig_type=std_logic lab=M}
C {lab_pin.sym} 240 -400 0 1 {name=p11 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 420 -640 0 0 {name=p12 sig_type=std_logic lab=HC}
C {lab_pin.sym} 480 -590 0 1 {name=p13 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 320 -590 0 0 {name=p14 sig_type=std_logic lab=S}
C {lab_pin.sym} 480 -480 0 1 {name=p15 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 420 -410 0 1 {name=p16 sig_type=std_logic lab=ER}
C {sg13g2_pr/npn13G2.sym} -20 -560 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 160 -400 0 0 {name=Q2
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 400 -590 0 0 {name=Q3
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 400 -480 0 0 {name=Q4
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/rppd.sym} 0 -690 0 0 {name=R1
w=1.5e-6
l=8.4e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 0 -450 0 0 {name=R2
w=0.85e-6
l=9.8e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 0 -340 0 0 {name=R3
w=0.85e-6
l=8.6e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} -320 -690 0 0 {name=R4
w=0.5e-6
l=9.65e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} -320 -610 0 0 {name=R5
w=0.5e-6
l=9.65e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} -320 -530 0 0 {name=R6
w=0.5e-6
l=9.65e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} -320 -450 0 0 {name=R7
w=0.5e-6
l=9.65e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 420 -690 0 0 {name=R8
w=3.2e-6
l=5.3e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 420 -350 0 0 {name=R9
w=3.2e-6
l=2.2e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
