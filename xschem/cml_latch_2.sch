v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
N 200 -750 200 -780 {lab=VCC}
N 200 -690 200 -660 {lab=Q}
N 600 -750 600 -780 {lab=VCC}
N 600 -690 600 -660 {lab=Q_N}
N 120 -550 120 -580 {lab=Q_N}
N 80 -520 40 -520 {lab=D}
N 120 -490 120 -460 {lab=DATA}
N 120 -520 160 -520 {lab=VEE}
N 320 -550 320 -580 {lab=Q}
N 280 -520 240 -520 {lab=D_N}
N 320 -490 320 -460 {lab=DATA}
N 320 -520 360 -520 {lab=VEE}
N 520 -550 520 -580 {lab=Q_N}
N 480 -520 440 -520 {lab=Q}
N 520 -490 520 -460 {lab=HOLD}
N 520 -520 560 -520 {lab=VEE}
N 720 -550 720 -580 {lab=Q}
N 680 -520 640 -520 {lab=Q_N}
N 720 -490 720 -460 {lab=HOLD}
N 720 -520 760 -520 {lab=VEE}
N 220 -370 220 -400 {lab=DATA}
N 180 -340 140 -340 {lab=CLK}
N 220 -310 220 -280 {lab=TAIL}
N 220 -340 260 -340 {lab=VEE}
N 620 -370 620 -400 {lab=HOLD}
N 580 -340 540 -340 {lab=CLK_N}
N 620 -310 620 -280 {lab=TAIL}
N 620 -340 660 -340 {lab=VEE}
N 420 -190 420 -220 {lab=TAIL}
N 380 -160 340 -160 {lab=VB}
N 420 -130 420 -100 {lab=EMITTER}
N 420 -160 460 -160 {lab=VEE}
N 420 -70 420 -100 {lab=EMITTER}
N 420 -10 420 20 {lab=VEE}
C {sg13g2_pr/rppd.sym} 200 -720 0 0 {name=R1
w=3.4e-6
l=1.72e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 200 -780 0 1 {name=l1 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 200 -660 0 1 {name=l2 sig_type=std_logic lab=Q}
C {sg13g2_pr/rppd.sym} 600 -720 0 0 {name=R2
w=3.4e-6
l=1.72e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 -780 0 1 {name=l3 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 600 -660 0 1 {name=l4 sig_type=std_logic lab=Q_N}
C {sg13g2_pr/npn13G2.sym} 100 -520 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 120 -580 0 1 {name=l5 sig_type=std_logic lab=Q_N}
C {lab_pin.sym} 40 -520 0 0 {name=l6 sig_type=std_logic lab=D}
C {lab_pin.sym} 120 -460 0 1 {name=l7 sig_type=std_logic lab=DATA}
C {lab_pin.sym} 160 -520 0 1 {name=l8 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 300 -520 0 0 {name=Q2
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 320 -580 0 1 {name=l9 sig_type=std_logic lab=Q}
C {lab_pin.sym} 240 -520 0 0 {name=l10 sig_type=std_logic lab=D_N}
C {lab_pin.sym} 320 -460 0 1 {name=l11 sig_type=std_logic lab=DATA}
C {lab_pin.sym} 360 -520 0 1 {name=l12 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 500 -520 0 0 {name=Q3
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 520 -580 0 1 {name=l13 sig_type=std_logic lab=Q_N}
C {lab_pin.sym} 440 -520 0 0 {name=l14 sig_type=std_logic lab=Q}
C {lab_pin.sym} 520 -460 0 1 {name=l15 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 560 -520 0 1 {name=l16 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 700 -520 0 0 {name=Q4
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 720 -580 0 1 {name=l17 sig_type=std_logic lab=Q}
C {lab_pin.sym} 640 -520 0 0 {name=l18 sig_type=std_logic lab=Q_N}
C {lab_pin.sym} 720 -460 0 1 {name=l19 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 760 -520 0 1 {name=l20 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 200 -340 0 0 {name=Q5
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 220 -400 0 1 {name=l21 sig_type=std_logic lab=DATA}
C {lab_pin.sym} 140 -340 0 0 {name=l22 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 220 -280 0 1 {name=l23 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 260 -340 0 1 {name=l24 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 600 -340 0 0 {name=Q6
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 620 -400 0 1 {name=l25 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 540 -340 0 0 {name=l26 sig_type=std_logic lab=CLK_N}
C {lab_pin.sym} 620 -280 0 1 {name=l27 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 660 -340 0 1 {name=l28 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 400 -160 0 0 {name=Q7
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 420 -220 0 1 {name=l29 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 340 -160 0 0 {name=l30 sig_type=std_logic lab=VB}
C {lab_pin.sym} 420 -100 0 1 {name=l31 sig_type=std_logic lab=EMITTER}
C {lab_pin.sym} 460 -160 0 1 {name=l32 sig_type=std_logic lab=VEE}
C {sg13g2_pr/rppd.sym} 420 -40 0 0 {name=R3
w=3.2e-6
l=2.2e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 420 20 0 1 {name=l34 sig_type=std_logic lab=VEE}
C {ipin.sym} -300 -760 0 0 {name=p35 lab=D}
C {ipin.sym} -300 -720 0 0 {name=p36 lab=D_N}
C {ipin.sym} -300 -680 0 0 {name=p37 lab=CLK}
C {ipin.sym} -300 -640 0 0 {name=p38 lab=CLK_N}
C {opin.sym} -180 -600 0 0 {name=p39 lab=Q}
C {opin.sym} -180 -560 0 0 {name=p40 lab=Q_N}
C {iopin.sym} -300 -520 2 0 {name=p41 lab=VB}
C {iopin.sym} -300 -480 2 0 {name=p42 lab=VCC}
C {iopin.sym} -300 -440 2 0 {name=p43 lab=VEE}
T {the clock pair takes L1 levels, the data and hold pairs L0} -300 -860 0 0 0.25 0.25 {}
