v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {slices in their layout order: bias, follower, divider, follower, divider} -600 -460 0 0 0.25 0.25 {}
T {the first follower and divider are drive 4, and the first divider's Q is left open} -600 -420 0 0 0.25 0.25 {}
N -320 0 -300 0 {lab=VB}
N -400 -80 -400 -100 {lab=VCC}
N -400 80 -400 100 {lab=VEE}
N -230 -40 -250 -40 {lab=A}
N -230 -20 -250 -20 {lab=A_N}
N -70 -40 -50 -40 {lab=CLOCK1}
N -70 -20 -50 -20 {lab=CLOCK1_N}
N -230 20 -250 20 {lab=VB}
N -150 -80 -150 -100 {lab=VCC}
N -150 80 -150 100 {lab=VEE}
N 20 -40 0 -40 {lab=CLOCK1}
N 20 -20 0 -20 {lab=CLOCK1_N}
N 180 -40 200 -40 {lab=HALF}
N 180 -20 200 -20 {lab=HALF_N}
N 180 0 200 0 {lab=HALF_Q}
N 180 20 200 20 {lab=HALF_Q_N}
N 20 40 0 40 {lab=VB}
N 100 -80 100 -100 {lab=VCC}
N 100 80 100 100 {lab=VEE}
N 270 -40 250 -40 {lab=HALF}
N 270 -20 250 -20 {lab=HALF_N}
N 430 -40 450 -40 {lab=CLOCK2}
N 430 -20 450 -20 {lab=CLOCK2_N}
N 270 20 250 20 {lab=VB}
N 350 -80 350 -100 {lab=VCC}
N 350 80 350 100 {lab=VEE}
N 520 -40 500 -40 {lab=CLOCK2}
N 520 -20 500 -20 {lab=CLOCK2_N}
N 680 -40 700 -40 {lab=I}
N 680 -20 700 -20 {lab=I_N}
N 680 0 700 0 {lab=Q}
N 680 20 700 20 {lab=Q_N}
N 520 40 500 40 {lab=VB}
N 600 -80 600 -100 {lab=VCC}
N 600 80 600 100 {lab=VEE}
C {cml_bias_2.sym} -400 0 0 0 {name=xbias}
C {lab_pin.sym} -300 0 0 1 {name=l1 sig_type=std_logic lab=VB}
C {lab_pin.sym} -400 -100 0 1 {name=l2 sig_type=std_logic lab=VCC}
C {lab_pin.sym} -400 100 0 1 {name=l3 sig_type=std_logic lab=VEE}
C {cml_ef_4.sym} -150 0 0 0 {name=xef1}
C {lab_pin.sym} -250 -40 0 0 {name=l4 sig_type=std_logic lab=A}
C {lab_pin.sym} -250 -20 0 0 {name=l5 sig_type=std_logic lab=A_N}
C {lab_pin.sym} -50 -40 0 1 {name=l6 sig_type=std_logic lab=CLOCK1}
C {lab_pin.sym} -50 -20 0 1 {name=l7 sig_type=std_logic lab=CLOCK1_N}
C {lab_pin.sym} -250 20 0 0 {name=l8 sig_type=std_logic lab=VB}
C {lab_pin.sym} -150 -100 0 1 {name=l9 sig_type=std_logic lab=VCC}
C {lab_pin.sym} -150 100 0 1 {name=l10 sig_type=std_logic lab=VEE}
C {cml_div2_4.sym} 100 0 0 0 {name=xdiv1}
C {lab_pin.sym} 0 -40 0 0 {name=l11 sig_type=std_logic lab=CLOCK1}
C {lab_pin.sym} 0 -20 0 0 {name=l12 sig_type=std_logic lab=CLOCK1_N}
C {lab_pin.sym} 200 -40 0 1 {name=l13 sig_type=std_logic lab=HALF}
C {lab_pin.sym} 200 -20 0 1 {name=l14 sig_type=std_logic lab=HALF_N}
C {lab_pin.sym} 200 0 0 1 {name=l15 sig_type=std_logic lab=HALF_Q}
C {lab_pin.sym} 200 20 0 1 {name=l16 sig_type=std_logic lab=HALF_Q_N}
C {lab_pin.sym} 0 40 0 0 {name=l17 sig_type=std_logic lab=VB}
C {lab_pin.sym} 100 -100 0 1 {name=l18 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 100 100 0 1 {name=l19 sig_type=std_logic lab=VEE}
C {cml_ef_2.sym} 350 0 0 0 {name=xef2}
C {lab_pin.sym} 250 -40 0 0 {name=l20 sig_type=std_logic lab=HALF}
C {lab_pin.sym} 250 -20 0 0 {name=l21 sig_type=std_logic lab=HALF_N}
C {lab_pin.sym} 450 -40 0 1 {name=l22 sig_type=std_logic lab=CLOCK2}
C {lab_pin.sym} 450 -20 0 1 {name=l23 sig_type=std_logic lab=CLOCK2_N}
C {lab_pin.sym} 250 20 0 0 {name=l24 sig_type=std_logic lab=VB}
C {lab_pin.sym} 350 -100 0 1 {name=l25 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 350 100 0 1 {name=l26 sig_type=std_logic lab=VEE}
C {cml_div2_2.sym} 600 0 0 0 {name=xdiv2}
C {lab_pin.sym} 500 -40 0 0 {name=l27 sig_type=std_logic lab=CLOCK2}
C {lab_pin.sym} 500 -20 0 0 {name=l28 sig_type=std_logic lab=CLOCK2_N}
C {lab_pin.sym} 700 -40 0 1 {name=l29 sig_type=std_logic lab=I}
C {lab_pin.sym} 700 -20 0 1 {name=l30 sig_type=std_logic lab=I_N}
C {lab_pin.sym} 700 0 0 1 {name=l31 sig_type=std_logic lab=Q}
C {lab_pin.sym} 700 20 0 1 {name=l32 sig_type=std_logic lab=Q_N}
C {lab_pin.sym} 500 40 0 0 {name=l33 sig_type=std_logic lab=VB}
C {lab_pin.sym} 600 -100 0 1 {name=l34 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 600 100 0 1 {name=l35 sig_type=std_logic lab=VEE}
C {ipin.sym} -800 -340 0 0 {name=p36 lab=A}
C {ipin.sym} -800 -300 0 0 {name=p37 lab=A_N}
C {opin.sym} -700 -340 0 0 {name=p38 lab=I}
C {opin.sym} -700 -300 0 0 {name=p39 lab=I_N}
C {opin.sym} -700 -260 0 0 {name=p40 lab=Q}
C {opin.sym} -700 -220 0 0 {name=p41 lab=Q_N}
C {iopin.sym} -800 -180 2 0 {name=p42 lab=VB}
C {iopin.sym} -800 -140 2 0 {name=p43 lab=VCC}
C {iopin.sym} -800 -100 2 0 {name=p44 lab=VEE}
