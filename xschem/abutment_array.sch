v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {slices in their layout order, each junction met once} -560 -260 0 0 0.25 0.25 {}
N -720 -140 560 -140 {lab=VCC}
N -560 -140 -560 -80 {lab=VCC}
N -280 -140 -280 -80 {lab=VCC}
N 0 -140 0 -80 {lab=VCC}
N 280 -140 280 -80 {lab=VCC}
N 560 -140 560 -80 {lab=VCC}
N -720 140 560 140 {lab=VEE}
N -560 80 -560 140 {lab=VEE}
N -280 80 -280 140 {lab=VEE}
N 0 80 0 140 {lab=VEE}
N 280 80 280 140 {lab=VEE}
N 560 80 560 140 {lab=VEE}
N 80 -40 200 -40 {lab=MIDDLE}
N 80 -20 200 -20 {lab=MIDDLE_N}
C {iopin.sym} -720 -140 2 0 {name=p1 lab=VCC}
C {iopin.sym} -720 140 2 0 {name=p2 lab=VEE}
C {iopin.sym} -720 200 2 0 {name=p3 lab=VB}
C {ipin.sym} -720 -220 0 0 {name=p4 lab=A}
C {ipin.sym} -720 -200 0 0 {name=p5 lab=A_N}
C {opin.sym} 680 -220 0 0 {name=p6 lab=Y}
C {opin.sym} 680 -200 0 0 {name=p7 lab=Y_N}
C {cml_bias_2.sym} -560 0 0 0 {name=xbias1}
C {cml_bias_2.sym} -280 0 0 0 {name=xbias2}
C {cml_ef_2.sym} 0 0 0 0 {name=xef1}
C {cml_ef_2.sym} 280 0 0 0 {name=xef2}
C {cml_bias_2.sym} 560 0 0 0 {name=xbias3}
C {lab_pin.sym} -480 0 0 1 {name=p8 sig_type=std_logic lab=VB}
C {lab_pin.sym} -200 0 0 1 {name=p9 sig_type=std_logic lab=VB}
C {lab_pin.sym} 640 0 0 1 {name=p10 sig_type=std_logic lab=VB}
C {lab_pin.sym} -80 20 0 0 {name=p11 sig_type=std_logic lab=VB}
C {lab_pin.sym} 200 20 0 0 {name=p12 sig_type=std_logic lab=VB}
C {lab_pin.sym} -80 -40 0 0 {name=p13 sig_type=std_logic lab=A}
C {lab_pin.sym} -80 -20 0 0 {name=p14 sig_type=std_logic lab=A_N}
C {lab_pin.sym} 80 -40 0 1 {name=p15 sig_type=std_logic lab=MIDDLE}
C {lab_pin.sym} 80 -20 0 1 {name=p16 sig_type=std_logic lab=MIDDLE_N}
C {lab_pin.sym} 360 -40 0 1 {name=p17 sig_type=std_logic lab=Y}
C {lab_pin.sym} 360 -20 0 1 {name=p18 sig_type=std_logic lab=Y_N}
