v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {slices in their layout order; track 1 and track 2 join neighbours, so each junction is met once} -600 -420 0 0 0.25 0.25 {}
N -520 0 -500 0 {lab=VB}
N -600 -80 -600 -100 {lab=VCC}
N -600 80 -600 100 {lab=VEE}
N -260 0 -240 0 {lab=VB}
N -340 -80 -340 -100 {lab=VCC}
N -340 80 -340 100 {lab=VEE}
N -160 -40 -180 -40 {lab=A}
N -160 -20 -180 -20 {lab=A_N}
N 0 -40 20 -40 {lab=CLOCK}
N 0 -20 20 -20 {lab=CLOCK_N}
N -160 20 -180 20 {lab=VB}
N -80 -80 -80 -100 {lab=VCC}
N -80 80 -80 100 {lab=VEE}
N 100 -40 80 -40 {lab=D}
N 100 -20 80 -20 {lab=D_N}
N 100 20 80 20 {lab=CLOCK}
N 100 40 80 40 {lab=CLOCK_N}
N 260 -40 280 -40 {lab=STAGE1}
N 260 -20 280 -20 {lab=STAGE1_N}
N 100 60 80 60 {lab=VB}
N 180 -80 180 -100 {lab=VCC}
N 180 100 180 120 {lab=VEE}
N 360 -40 340 -40 {lab=STAGE1}
N 360 -20 340 -20 {lab=STAGE1_N}
N 360 20 340 20 {lab=CLOCK}
N 360 40 340 40 {lab=CLOCK_N}
N 520 -40 540 -40 {lab=STAGE2}
N 520 -20 540 -20 {lab=STAGE2_N}
N 360 60 340 60 {lab=VB}
N 440 -80 440 -100 {lab=VCC}
N 440 100 440 120 {lab=VEE}
N 780 0 800 0 {lab=VB}
N 700 -80 700 -100 {lab=VCC}
N 700 80 700 100 {lab=VEE}
N 880 -40 860 -40 {lab=STAGE2}
N 880 -20 860 -20 {lab=STAGE2_N}
N 880 20 860 20 {lab=CLOCK}
N 880 40 860 40 {lab=CLOCK_N}
N 1040 -40 1060 -40 {lab=Q}
N 1040 -20 1060 -20 {lab=Q_N}
N 880 60 860 60 {lab=VB}
N 960 -80 960 -100 {lab=VCC}
N 960 100 960 120 {lab=VEE}
N 1140 -40 1120 -40 {lab=CLOCK}
N 1140 -20 1120 -20 {lab=CLOCK_N}
N 1300 -40 1320 -40 {lab=SHIFTED}
N 1300 -20 1320 -20 {lab=SHIFTED_N}
N 1140 20 1120 20 {lab=VB}
N 1220 -80 1220 -100 {lab=VCC}
N 1220 80 1220 100 {lab=VEE}
N 1400 -40 1380 -40 {lab=SHIFTED}
N 1400 -20 1380 -20 {lab=SHIFTED_N}
N 1560 -40 1580 -40 {lab=Y}
N 1560 -20 1580 -20 {lab=Y_N}
N 1400 20 1380 20 {lab=VB}
N 1480 -80 1480 -100 {lab=VCC}
N 1480 80 1480 100 {lab=VEE}
N 1820 0 1840 0 {lab=VB}
N 1740 -80 1740 -100 {lab=VCC}
N 1740 80 1740 100 {lab=VEE}
C {cml_bias_2.sym} -600 0 0 0 {name=xbias1}
C {lab_pin.sym} -500 0 0 1 {name=l1 sig_type=std_logic lab=VB}
C {lab_pin.sym} -600 -100 0 1 {name=l2 sig_type=std_logic lab=VCC}
C {lab_pin.sym} -600 100 0 1 {name=l3 sig_type=std_logic lab=VEE}
C {cml_bias_2.sym} -340 0 0 0 {name=xbias2}
C {lab_pin.sym} -240 0 0 1 {name=l4 sig_type=std_logic lab=VB}
C {lab_pin.sym} -340 -100 0 1 {name=l5 sig_type=std_logic lab=VCC}
C {lab_pin.sym} -340 100 0 1 {name=l6 sig_type=std_logic lab=VEE}
C {cml_ef_2.sym} -80 0 0 0 {name=xef1}
C {lab_pin.sym} -180 -40 0 0 {name=l7 sig_type=std_logic lab=A}
C {lab_pin.sym} -180 -20 0 0 {name=l8 sig_type=std_logic lab=A_N}
C {lab_pin.sym} 20 -40 0 1 {name=l9 sig_type=std_logic lab=CLOCK}
C {lab_pin.sym} 20 -20 0 1 {name=l10 sig_type=std_logic lab=CLOCK_N}
C {lab_pin.sym} -180 20 0 0 {name=l11 sig_type=std_logic lab=VB}
C {lab_pin.sym} -80 -100 0 1 {name=l12 sig_type=std_logic lab=VCC}
C {lab_pin.sym} -80 100 0 1 {name=l13 sig_type=std_logic lab=VEE}
C {cml_latch_2.sym} 180 0 0 0 {name=xlatch1}
C {lab_pin.sym} 80 -40 0 0 {name=l14 sig_type=std_logic lab=D}
C {lab_pin.sym} 80 -20 0 0 {name=l15 sig_type=std_logic lab=D_N}
C {lab_pin.sym} 80 20 0 0 {name=l16 sig_type=std_logic lab=CLOCK}
C {lab_pin.sym} 80 40 0 0 {name=l17 sig_type=std_logic lab=CLOCK_N}
C {lab_pin.sym} 280 -40 0 1 {name=l18 sig_type=std_logic lab=STAGE1}
C {lab_pin.sym} 280 -20 0 1 {name=l19 sig_type=std_logic lab=STAGE1_N}
C {lab_pin.sym} 80 60 0 0 {name=l20 sig_type=std_logic lab=VB}
C {lab_pin.sym} 180 -100 0 1 {name=l21 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 180 120 0 1 {name=l22 sig_type=std_logic lab=VEE}
C {cml_latch_2.sym} 440 0 0 0 {name=xlatch2}
C {lab_pin.sym} 340 -40 0 0 {name=l23 sig_type=std_logic lab=STAGE1}
C {lab_pin.sym} 340 -20 0 0 {name=l24 sig_type=std_logic lab=STAGE1_N}
C {lab_pin.sym} 340 20 0 0 {name=l25 sig_type=std_logic lab=CLOCK}
C {lab_pin.sym} 340 40 0 0 {name=l26 sig_type=std_logic lab=CLOCK_N}
C {lab_pin.sym} 540 -40 0 1 {name=l27 sig_type=std_logic lab=STAGE2}
C {lab_pin.sym} 540 -20 0 1 {name=l28 sig_type=std_logic lab=STAGE2_N}
C {lab_pin.sym} 340 60 0 0 {name=l29 sig_type=std_logic lab=VB}
C {lab_pin.sym} 440 -100 0 1 {name=l30 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 440 120 0 1 {name=l31 sig_type=std_logic lab=VEE}
C {cml_bias_2.sym} 700 0 0 0 {name=xbias3}
C {lab_pin.sym} 800 0 0 1 {name=l32 sig_type=std_logic lab=VB}
C {lab_pin.sym} 700 -100 0 1 {name=l33 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 700 100 0 1 {name=l34 sig_type=std_logic lab=VEE}
C {cml_latch_2.sym} 960 0 0 0 {name=xlatch3}
C {lab_pin.sym} 860 -40 0 0 {name=l35 sig_type=std_logic lab=STAGE2}
C {lab_pin.sym} 860 -20 0 0 {name=l36 sig_type=std_logic lab=STAGE2_N}
C {lab_pin.sym} 860 20 0 0 {name=l37 sig_type=std_logic lab=CLOCK}
C {lab_pin.sym} 860 40 0 0 {name=l38 sig_type=std_logic lab=CLOCK_N}
C {lab_pin.sym} 1060 -40 0 1 {name=l39 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1060 -20 0 1 {name=l40 sig_type=std_logic lab=Q_N}
C {lab_pin.sym} 860 60 0 0 {name=l41 sig_type=std_logic lab=VB}
C {lab_pin.sym} 960 -100 0 1 {name=l42 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 960 120 0 1 {name=l43 sig_type=std_logic lab=VEE}
C {cml_ef_2.sym} 1220 0 0 0 {name=xef2}
C {lab_pin.sym} 1120 -40 0 0 {name=l44 sig_type=std_logic lab=CLOCK}
C {lab_pin.sym} 1120 -20 0 0 {name=l45 sig_type=std_logic lab=CLOCK_N}
C {lab_pin.sym} 1320 -40 0 1 {name=l46 sig_type=std_logic lab=SHIFTED}
C {lab_pin.sym} 1320 -20 0 1 {name=l47 sig_type=std_logic lab=SHIFTED_N}
C {lab_pin.sym} 1120 20 0 0 {name=l48 sig_type=std_logic lab=VB}
C {lab_pin.sym} 1220 -100 0 1 {name=l49 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1220 100 0 1 {name=l50 sig_type=std_logic lab=VEE}
C {cml_ef_2.sym} 1480 0 0 0 {name=xef3}
C {lab_pin.sym} 1380 -40 0 0 {name=l51 sig_type=std_logic lab=SHIFTED}
C {lab_pin.sym} 1380 -20 0 0 {name=l52 sig_type=std_logic lab=SHIFTED_N}
C {lab_pin.sym} 1580 -40 0 1 {name=l53 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1580 -20 0 1 {name=l54 sig_type=std_logic lab=Y_N}
C {lab_pin.sym} 1380 20 0 0 {name=l55 sig_type=std_logic lab=VB}
C {lab_pin.sym} 1480 -100 0 1 {name=l56 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1480 100 0 1 {name=l57 sig_type=std_logic lab=VEE}
C {cml_bias_2.sym} 1740 0 0 0 {name=xbias4}
C {lab_pin.sym} 1840 0 0 1 {name=l58 sig_type=std_logic lab=VB}
C {lab_pin.sym} 1740 -100 0 1 {name=l59 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1740 100 0 1 {name=l60 sig_type=std_logic lab=VEE}
C {ipin.sym} -800 -340 0 0 {name=p61 lab=A}
C {ipin.sym} -800 -300 0 0 {name=p62 lab=A_N}
C {ipin.sym} -800 -260 0 0 {name=p63 lab=D}
C {ipin.sym} -800 -220 0 0 {name=p64 lab=D_N}
C {opin.sym} -700 -340 0 0 {name=p65 lab=Y}
C {opin.sym} -700 -300 0 0 {name=p66 lab=Y_N}
C {opin.sym} -700 -260 0 0 {name=p67 lab=Q}
C {opin.sym} -700 -220 0 0 {name=p68 lab=Q_N}
C {iopin.sym} -800 -180 2 0 {name=p69 lab=VB}
C {iopin.sym} -800 -140 2 0 {name=p70 lab=VCC}
C {iopin.sym} -800 -100 2 0 {name=p71 lab=VEE}
