v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
N 200 -750 200 -780 {lab=VCC}
N 200 -690 200 -660 {lab=Q}
N 400 -750 400 -780 {lab=VCC}
N 400 -690 400 -660 {lab=Q}
N 1000 -750 1000 -780 {lab=VCC}
N 1000 -690 1000 -660 {lab=Q_N}
N 1200 -750 1200 -780 {lab=VCC}
N 1200 -690 1200 -660 {lab=Q_N}
N 120 -550 120 -580 {lab=Q_N}
N 80 -520 40 -520 {lab=D}
N 120 -490 120 -460 {lab=DATA}
N 120 -520 160 -520 {lab=VEE}
N 320 -550 320 -580 {lab=Q_N}
N 280 -520 240 -520 {lab=D}
N 320 -490 320 -460 {lab=DATA}
N 320 -520 360 -520 {lab=VEE}
N 520 -550 520 -580 {lab=Q}
N 480 -520 440 -520 {lab=D_N}
N 520 -490 520 -460 {lab=DATA}
N 520 -520 560 -520 {lab=VEE}
N 720 -550 720 -580 {lab=Q}
N 680 -520 640 -520 {lab=D_N}
N 720 -490 720 -460 {lab=DATA}
N 720 -520 760 -520 {lab=VEE}
N 920 -550 920 -580 {lab=Q_N}
N 880 -520 840 -520 {lab=Q}
N 920 -490 920 -460 {lab=HOLD}
N 920 -520 960 -520 {lab=VEE}
N 1120 -550 1120 -580 {lab=Q_N}
N 1080 -520 1040 -520 {lab=Q}
N 1120 -490 1120 -460 {lab=HOLD}
N 1120 -520 1160 -520 {lab=VEE}
N 1320 -550 1320 -580 {lab=Q}
N 1280 -520 1240 -520 {lab=Q_N}
N 1320 -490 1320 -460 {lab=HOLD}
N 1320 -520 1360 -520 {lab=VEE}
N 1520 -550 1520 -580 {lab=Q}
N 1480 -520 1440 -520 {lab=Q_N}
N 1520 -490 1520 -460 {lab=HOLD}
N 1520 -520 1560 -520 {lab=VEE}
N 320 -370 320 -400 {lab=DATA}
N 280 -340 240 -340 {lab=CLK}
N 320 -310 320 -280 {lab=TAIL}
N 320 -340 360 -340 {lab=VEE}
N 520 -370 520 -400 {lab=DATA}
N 480 -340 440 -340 {lab=CLK}
N 520 -310 520 -280 {lab=TAIL}
N 520 -340 560 -340 {lab=VEE}
N 1120 -370 1120 -400 {lab=HOLD}
N 1080 -340 1040 -340 {lab=CLK_N}
N 1120 -310 1120 -280 {lab=TAIL}
N 1120 -340 1160 -340 {lab=VEE}
N 1320 -370 1320 -400 {lab=HOLD}
N 1280 -340 1240 -340 {lab=CLK_N}
N 1320 -310 1320 -280 {lab=TAIL}
N 1320 -340 1360 -340 {lab=VEE}
N 720 -190 720 -220 {lab=TAIL}
N 680 -160 640 -160 {lab=VB}
N 720 -130 720 -100 {lab=EMITTER_A}
N 720 -160 760 -160 {lab=VEE}
N 920 -190 920 -220 {lab=TAIL}
N 880 -160 840 -160 {lab=VB}
N 920 -130 920 -100 {lab=EMITTER_B}
N 920 -160 960 -160 {lab=VEE}
N 720 -70 720 -100 {lab=EMITTER_A}
N 720 -10 720 20 {lab=VEE}
N 920 -70 920 -100 {lab=EMITTER_B}
N 920 -10 920 20 {lab=VEE}
C {sg13g2_pr/rppd.sym} 200 -720 0 0 {name=R1A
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
C {sg13g2_pr/rppd.sym} 400 -720 0 0 {name=R1B
w=3.4e-6
l=1.72e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 400 -780 0 1 {name=l3 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 400 -660 0 1 {name=l4 sig_type=std_logic lab=Q}
C {sg13g2_pr/rppd.sym} 1000 -720 0 0 {name=R2A
w=3.4e-6
l=1.72e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1000 -780 0 1 {name=l5 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1000 -660 0 1 {name=l6 sig_type=std_logic lab=Q_N}
C {sg13g2_pr/rppd.sym} 1200 -720 0 0 {name=R2B
w=3.4e-6
l=1.72e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1200 -780 0 1 {name=l7 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1200 -660 0 1 {name=l8 sig_type=std_logic lab=Q_N}
C {sg13g2_pr/npn13G2.sym} 100 -520 0 0 {name=Q1A
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 120 -580 0 1 {name=l9 sig_type=std_logic lab=Q_N}
C {lab_pin.sym} 40 -520 0 0 {name=l10 sig_type=std_logic lab=D}
C {lab_pin.sym} 120 -460 0 1 {name=l11 sig_type=std_logic lab=DATA}
C {lab_pin.sym} 160 -520 0 1 {name=l12 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 300 -520 0 0 {name=Q1B
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 320 -580 0 1 {name=l13 sig_type=std_logic lab=Q_N}
C {lab_pin.sym} 240 -520 0 0 {name=l14 sig_type=std_logic lab=D}
C {lab_pin.sym} 320 -460 0 1 {name=l15 sig_type=std_logic lab=DATA}
C {lab_pin.sym} 360 -520 0 1 {name=l16 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 500 -520 0 0 {name=Q2A
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 520 -580 0 1 {name=l17 sig_type=std_logic lab=Q}
C {lab_pin.sym} 440 -520 0 0 {name=l18 sig_type=std_logic lab=D_N}
C {lab_pin.sym} 520 -460 0 1 {name=l19 sig_type=std_logic lab=DATA}
C {lab_pin.sym} 560 -520 0 1 {name=l20 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 700 -520 0 0 {name=Q2B
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 720 -580 0 1 {name=l21 sig_type=std_logic lab=Q}
C {lab_pin.sym} 640 -520 0 0 {name=l22 sig_type=std_logic lab=D_N}
C {lab_pin.sym} 720 -460 0 1 {name=l23 sig_type=std_logic lab=DATA}
C {lab_pin.sym} 760 -520 0 1 {name=l24 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 900 -520 0 0 {name=Q3A
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 920 -580 0 1 {name=l25 sig_type=std_logic lab=Q_N}
C {lab_pin.sym} 840 -520 0 0 {name=l26 sig_type=std_logic lab=Q}
C {lab_pin.sym} 920 -460 0 1 {name=l27 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 960 -520 0 1 {name=l28 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 1100 -520 0 0 {name=Q3B
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1120 -580 0 1 {name=l29 sig_type=std_logic lab=Q_N}
C {lab_pin.sym} 1040 -520 0 0 {name=l30 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1120 -460 0 1 {name=l31 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 1160 -520 0 1 {name=l32 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 1300 -520 0 0 {name=Q4A
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1320 -580 0 1 {name=l33 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1240 -520 0 0 {name=l34 sig_type=std_logic lab=Q_N}
C {lab_pin.sym} 1320 -460 0 1 {name=l35 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 1360 -520 0 1 {name=l36 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 1500 -520 0 0 {name=Q4B
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1520 -580 0 1 {name=l37 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1440 -520 0 0 {name=l38 sig_type=std_logic lab=Q_N}
C {lab_pin.sym} 1520 -460 0 1 {name=l39 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 1560 -520 0 1 {name=l40 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 300 -340 0 0 {name=Q5A
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 320 -400 0 1 {name=l41 sig_type=std_logic lab=DATA}
C {lab_pin.sym} 240 -340 0 0 {name=l42 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 320 -280 0 1 {name=l43 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 360 -340 0 1 {name=l44 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 500 -340 0 0 {name=Q5B
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 520 -400 0 1 {name=l45 sig_type=std_logic lab=DATA}
C {lab_pin.sym} 440 -340 0 0 {name=l46 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 520 -280 0 1 {name=l47 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 560 -340 0 1 {name=l48 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 1100 -340 0 0 {name=Q6A
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1120 -400 0 1 {name=l49 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 1040 -340 0 0 {name=l50 sig_type=std_logic lab=CLK_N}
C {lab_pin.sym} 1120 -280 0 1 {name=l51 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1160 -340 0 1 {name=l52 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 1300 -340 0 0 {name=Q6B
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1320 -400 0 1 {name=l53 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 1240 -340 0 0 {name=l54 sig_type=std_logic lab=CLK_N}
C {lab_pin.sym} 1320 -280 0 1 {name=l55 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1360 -340 0 1 {name=l56 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 700 -160 0 0 {name=Q7A
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 720 -220 0 1 {name=l57 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 640 -160 0 0 {name=l58 sig_type=std_logic lab=VB}
C {lab_pin.sym} 720 -100 0 1 {name=l59 sig_type=std_logic lab=EMITTER_A}
C {lab_pin.sym} 760 -160 0 1 {name=l60 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 900 -160 0 0 {name=Q7B
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 920 -220 0 1 {name=l61 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 840 -160 0 0 {name=l62 sig_type=std_logic lab=VB}
C {lab_pin.sym} 920 -100 0 1 {name=l63 sig_type=std_logic lab=EMITTER_B}
C {lab_pin.sym} 960 -160 0 1 {name=l64 sig_type=std_logic lab=VEE}
C {sg13g2_pr/rppd.sym} 720 -40 0 0 {name=R3A
w=3.2e-6
l=2.2e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 720 20 0 1 {name=l65 sig_type=std_logic lab=VEE}
C {sg13g2_pr/rppd.sym} 920 -40 0 0 {name=R3B
w=3.2e-6
l=2.2e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 920 20 0 1 {name=l66 sig_type=std_logic lab=VEE}
C {ipin.sym} -300 -760 0 0 {name=p67 lab=D}
C {ipin.sym} -300 -720 0 0 {name=p68 lab=D_N}
C {ipin.sym} -300 -680 0 0 {name=p69 lab=CLK}
C {ipin.sym} -300 -640 0 0 {name=p70 lab=CLK_N}
C {opin.sym} -180 -600 0 0 {name=p71 lab=Q}
C {opin.sym} -180 -560 0 0 {name=p72 lab=Q_N}
C {iopin.sym} -300 -520 2 0 {name=p73 lab=VB}
C {iopin.sym} -300 -480 2 0 {name=p74 lab=VCC}
C {iopin.sym} -300 -440 2 0 {name=p75 lab=VEE}
T {the clock pair takes L1 levels, the data and hold pairs L0} -300 -900 0 0 0.25 0.25 {}
T {each device of the drive 2 latch is two in parallel (A and B), and each tail device has a degeneration of its own} -300 -860 0 0 0.25 0.25 {}
