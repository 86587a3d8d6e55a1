v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {slices in their layout order; tracks 1 and 2 join neighbours, so every ordered pair of slices meets once, but a divider never stands left of a latch or a divider, whose clock pair would take its L0 output} -600 -420 0 0 0.25 0.25 {}
N -260 0 -240 0 {lab=VB}
N -340 -80 -340 -100 {lab=VCC}
N -340 80 -340 100 {lab=VEE}
N 0 0 20 0 {lab=VB}
N -80 -80 -80 -100 {lab=VCC}
N -80 80 -80 100 {lab=VEE}
N 100 -40 80 -40 {lab=A}
N 100 -20 80 -20 {lab=A_N}
N 260 -40 280 -40 {lab=CLOCK1}
N 260 -20 280 -20 {lab=CLOCK1_N}
N 100 20 80 20 {lab=VB}
N 180 -80 180 -100 {lab=VCC}
N 180 80 180 100 {lab=VEE}
N 360 -40 340 -40 {lab=D}
N 360 -20 340 -20 {lab=D_N}
N 360 20 340 20 {lab=CLOCK1}
N 360 40 340 40 {lab=CLOCK1_N}
N 520 -40 540 -40 {lab=STAGE1}
N 520 -20 540 -20 {lab=STAGE1_N}
N 360 60 340 60 {lab=VB}
N 440 -80 440 -100 {lab=VCC}
N 440 100 440 120 {lab=VEE}
N 620 -40 600 -40 {lab=STAGE1}
N 620 -20 600 -20 {lab=STAGE1_N}
N 620 20 600 20 {lab=CLOCK1}
N 620 40 600 40 {lab=CLOCK1_N}
N 780 -40 800 -40 {lab=STAGE2}
N 780 -20 800 -20 {lab=STAGE2_N}
N 620 60 600 60 {lab=VB}
N 700 -80 700 -100 {lab=VCC}
N 700 100 700 120 {lab=VEE}
N 1040 0 1060 0 {lab=VB}
N 960 -80 960 -100 {lab=VCC}
N 960 80 960 100 {lab=VEE}
N 1140 -40 1120 -40 {lab=STAGE2}
N 1140 -20 1120 -20 {lab=STAGE2_N}
N 1140 20 1120 20 {lab=CLOCK1}
N 1140 40 1120 40 {lab=CLOCK1_N}
N 1300 -40 1320 -40 {lab=STAGE3}
N 1300 -20 1320 -20 {lab=STAGE3_N}
N 1140 60 1120 60 {lab=VB}
N 1220 -80 1220 -100 {lab=VCC}
N 1220 100 1220 120 {lab=VEE}
N 1400 -40 1380 -40 {lab=CLOCK1}
N 1400 -20 1380 -20 {lab=CLOCK1_N}
N 1560 -40 1580 -40 {lab=HALF1}
N 1560 -20 1580 -20 {lab=HALF1_N}
N 1560 0 1580 0 {lab=HALF1_Q}
N 1560 20 1580 20 {lab=HALF1_Q_N}
N 1400 40 1380 40 {lab=VB}
N 1480 -80 1480 -100 {lab=VCC}
N 1480 80 1480 100 {lab=VEE}
N 1660 -40 1640 -40 {lab=HALF1}
N 1660 -20 1640 -20 {lab=HALF1_N}
N 1820 -40 1840 -40 {lab=CLOCK2}
N 1820 -20 1840 -20 {lab=CLOCK2_N}
N 1660 20 1640 20 {lab=VB}
N 1740 -80 1740 -100 {lab=VCC}
N 1740 80 1740 100 {lab=VEE}
N 1920 -40 1900 -40 {lab=CLOCK2}
N 1920 -20 1900 -20 {lab=CLOCK2_N}
N 2080 -40 2100 -40 {lab=HALF2}
N 2080 -20 2100 -20 {lab=HALF2_N}
N 2080 0 2100 0 {lab=HALF2_Q}
N 2080 20 2100 20 {lab=HALF2_Q_N}
N 1920 40 1900 40 {lab=VB}
N 2000 -80 2000 -100 {lab=VCC}
N 2000 80 2000 100 {lab=VEE}
N 2340 0 2360 0 {lab=VB}
N 2260 -80 2260 -100 {lab=VCC}
N 2260 80 2260 100 {lab=VEE}
N 2440 -40 2420 -40 {lab=HALF2}
N 2440 -20 2420 -20 {lab=HALF2_N}
N 2600 -40 2620 -40 {lab=CLOCK3}
N 2600 -20 2620 -20 {lab=CLOCK3_N}
N 2440 20 2420 20 {lab=VB}
N 2520 -80 2520 -100 {lab=VCC}
N 2520 80 2520 100 {lab=VEE}
N 2860 0 2880 0 {lab=VB}
N 2780 -80 2780 -100 {lab=VCC}
N 2780 80 2780 100 {lab=VEE}
N 2960 -40 2940 -40 {lab=CLOCK3}
N 2960 -20 2940 -20 {lab=CLOCK3_N}
N 3120 -40 3140 -40 {lab=HALF3}
N 3120 -20 3140 -20 {lab=HALF3_N}
N 3120 0 3140 0 {lab=HALF3_Q}
N 3120 20 3140 20 {lab=HALF3_Q_N}
N 2960 40 2940 40 {lab=VB}
N 3040 -80 3040 -100 {lab=VCC}
N 3040 80 3040 100 {lab=VEE}
N 3220 -40 3200 -40 {lab=HALF3}
N 3220 -20 3200 -20 {lab=HALF3_N}
N 3380 -40 3400 -40 {lab=CLOCK4}
N 3380 -20 3400 -20 {lab=CLOCK4_N}
N 3220 20 3200 20 {lab=VB}
N 3300 -80 3300 -100 {lab=VCC}
N 3300 80 3300 100 {lab=VEE}
N 3480 -40 3460 -40 {lab=HALF3_Q}
N 3480 -20 3460 -20 {lab=HALF3_Q_N}
N 3480 20 3460 20 {lab=CLOCK4}
N 3480 40 3460 40 {lab=CLOCK4_N}
N 3640 -40 3660 -40 {lab=Q}
N 3640 -20 3660 -20 {lab=Q_N}
N 3480 60 3460 60 {lab=VB}
N 3560 -80 3560 -100 {lab=VCC}
N 3560 100 3560 120 {lab=VEE}
N 3740 -40 3720 -40 {lab=CLOCK4}
N 3740 -20 3720 -20 {lab=CLOCK4_N}
N 3900 -40 3920 -40 {lab=SHIFTED}
N 3900 -20 3920 -20 {lab=SHIFTED_N}
N 3740 20 3720 20 {lab=VB}
N 3820 -80 3820 -100 {lab=VCC}
N 3820 80 3820 100 {lab=VEE}
N 4000 -40 3980 -40 {lab=SHIFTED}
N 4000 -20 3980 -20 {lab=SHIFTED_N}
N 4160 -40 4180 -40 {lab=Y}
N 4160 -20 4180 -20 {lab=Y_N}
N 4000 20 3980 20 {lab=VB}
N 4080 -80 4080 -100 {lab=VCC}
N 4080 80 4080 100 {lab=VEE}
N 4420 0 4440 0 {lab=VB}
N 4340 -80 4340 -100 {lab=VCC}
N 4340 80 4340 100 {lab=VEE}
C {cml_bias_2.sym} -340 0 0 0 {name=xbias1}
C {lab_pin.sym} -240 0 0 1 {name=l1 sig_type=std_logic lab=VB}
C {lab_pin.sym} -340 -100 0 1 {name=l2 sig_type=std_logic lab=VCC}
C {lab_pin.sym} -340 100 0 1 {name=l3 sig_type=std_logic lab=VEE}
C {cml_bias_2.sym} -80 0 0 0 {name=xbias2}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VB}
C {lab_pin.sym} -80 -100 0 1 {name=l5 sig_type=std_logic lab=VCC}
C {lab_pin.sym} -80 100 0 1 {name=l6 sig_type=std_logic lab=VEE}
C {cml_ef_2.sym} 180 0 0 0 {name=xef1}
C {lab_pin.sym} 80 -40 0 0 {name=l7 sig_type=std_logic lab=A}
C {lab_pin.sym} 80 -20 0 0 {name=l8 sig_type=std_logic lab=A_N}
C {lab_pin.sym} 280 -40 0 1 {name=l9 sig_type=std_logic lab=CLOCK1}
C {lab_pin.sym} 280 -20 0 1 {name=l10 sig_type=std_logic lab=CLOCK1_N}
C {lab_pin.sym} 80 20 0 0 {name=l11 sig_type=std_logic lab=VB}
C {lab_pin.sym} 180 -100 0 1 {name=l12 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 180 100 0 1 {name=l13 sig_type=std_logic lab=VEE}
C {cml_latch_2.sym} 440 0 0 0 {name=xlatch1}
C {lab_pin.sym} 340 -40 0 0 {name=l14 sig_type=std_logic lab=D}
C {lab_pin.sym} 340 -20 0 0 {name=l15 sig_type=std_logic lab=D_N}
C {lab_pin.sym} 340 20 0 0 {name=l16 sig_type=std_logic lab=CLOCK1}
C {lab_pin.sym} 340 40 0 0 {name=l17 sig_type=std_logic lab=CLOCK1_N}
C {lab_pin.sym} 540 -40 0 1 {name=l18 sig_type=std_logic lab=STAGE1}
C {lab_pin.sym} 540 -20 0 1 {name=l19 sig_type=std_logic lab=STAGE1_N}
C {lab_pin.sym} 340 60 0 0 {name=l20 sig_type=std_logic lab=VB}
C {lab_pin.sym} 440 -100 0 1 {name=l21 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 440 120 0 1 {name=l22 sig_type=std_logic lab=VEE}
C {cml_latch_2.sym} 700 0 0 0 {name=xlatch2}
C {lab_pin.sym} 600 -40 0 0 {name=l23 sig_type=std_logic lab=STAGE1}
C {lab_pin.sym} 600 -20 0 0 {name=l24 sig_type=std_logic lab=STAGE1_N}
C {lab_pin.sym} 600 20 0 0 {name=l25 sig_type=std_logic lab=CLOCK1}
C {lab_pin.sym} 600 40 0 0 {name=l26 sig_type=std_logic lab=CLOCK1_N}
C {lab_pin.sym} 800 -40 0 1 {name=l27 sig_type=std_logic lab=STAGE2}
C {lab_pin.sym} 800 -20 0 1 {name=l28 sig_type=std_logic lab=STAGE2_N}
C {lab_pin.sym} 600 60 0 0 {name=l29 sig_type=std_logic lab=VB}
C {lab_pin.sym} 700 -100 0 1 {name=l30 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 700 120 0 1 {name=l31 sig_type=std_logic lab=VEE}
C {cml_bias_2.sym} 960 0 0 0 {name=xbias3}
C {lab_pin.sym} 1060 0 0 1 {name=l32 sig_type=std_logic lab=VB}
C {lab_pin.sym} 960 -100 0 1 {name=l33 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 960 100 0 1 {name=l34 sig_type=std_logic lab=VEE}
C {cml_latch_2.sym} 1220 0 0 0 {name=xlatch3}
C {lab_pin.sym} 1120 -40 0 0 {name=l35 sig_type=std_logic lab=STAGE2}
C {lab_pin.sym} 1120 -20 0 0 {name=l36 sig_type=std_logic lab=STAGE2_N}
C {lab_pin.sym} 1120 20 0 0 {name=l37 sig_type=std_logic lab=CLOCK1}
C {lab_pin.sym} 1120 40 0 0 {name=l38 sig_type=std_logic lab=CLOCK1_N}
C {lab_pin.sym} 1320 -40 0 1 {name=l39 sig_type=std_logic lab=STAGE3}
C {lab_pin.sym} 1320 -20 0 1 {name=l40 sig_type=std_logic lab=STAGE3_N}
C {lab_pin.sym} 1120 60 0 0 {name=l41 sig_type=std_logic lab=VB}
C {lab_pin.sym} 1220 -100 0 1 {name=l42 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1220 120 0 1 {name=l43 sig_type=std_logic lab=VEE}
C {cml_div2_2.sym} 1480 0 0 0 {name=xdiv1}
C {lab_pin.sym} 1380 -40 0 0 {name=l44 sig_type=std_logic lab=CLOCK1}
C {lab_pin.sym} 1380 -20 0 0 {name=l45 sig_type=std_logic lab=CLOCK1_N}
C {lab_pin.sym} 1580 -40 0 1 {name=l46 sig_type=std_logic lab=HALF1}
C {lab_pin.sym} 1580 -20 0 1 {name=l47 sig_type=std_logic lab=HALF1_N}
C {lab_pin.sym} 1580 0 0 1 {name=l48 sig_type=std_logic lab=HALF1_Q}
C {lab_pin.sym} 1580 20 0 1 {name=l49 sig_type=std_logic lab=HALF1_Q_N}
C {lab_pin.sym} 1380 40 0 0 {name=l50 sig_type=std_logic lab=VB}
C {lab_pin.sym} 1480 -100 0 1 {name=l51 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1480 100 0 1 {name=l52 sig_type=std_logic lab=VEE}
C {cml_ef_2.sym} 1740 0 0 0 {name=xef2}
C {lab_pin.sym} 1640 -40 0 0 {name=l53 sig_type=std_logic lab=HALF1}
C {lab_pin.sym} 1640 -20 0 0 {name=l54 sig_type=std_logic lab=HALF1_N}
C {lab_pin.sym} 1840 -40 0 1 {name=l55 sig_type=std_logic lab=CLOCK2}
C {lab_pin.sym} 1840 -20 0 1 {name=l56 sig_type=std_logic lab=CLOCK2_N}
C {lab_pin.sym} 1640 20 0 0 {name=l57 sig_type=std_logic lab=VB}
C {lab_pin.sym} 1740 -100 0 1 {name=l58 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1740 100 0 1 {name=l59 sig_type=std_logic lab=VEE}
C {cml_div2_2.sym} 2000 0 0 0 {name=xdiv2}
C {lab_pin.sym} 1900 -40 0 0 {name=l60 sig_type=std_logic lab=CLOCK2}
C {lab_pin.sym} 1900 -20 0 0 {name=l61 sig_type=std_logic lab=CLOCK2_N}
C {lab_pin.sym} 2100 -40 0 1 {name=l62 sig_type=std_logic lab=HALF2}
C {lab_pin.sym} 2100 -20 0 1 {name=l63 sig_type=std_logic lab=HALF2_N}
C {lab_pin.sym} 2100 0 0 1 {name=l64 sig_type=std_logic lab=HALF2_Q}
C {lab_pin.sym} 2100 20 0 1 {name=l65 sig_type=std_logic lab=HALF2_Q_N}
C {lab_pin.sym} 1900 40 0 0 {name=l66 sig_type=std_logic lab=VB}
C {lab_pin.sym} 2000 -100 0 1 {name=l67 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 2000 100 0 1 {name=l68 sig_type=std_logic lab=VEE}
C {cml_bias_2.sym} 2260 0 0 0 {name=xbias4}
C {lab_pin.sym} 2360 0 0 1 {name=l69 sig_type=std_logic lab=VB}
C {lab_pin.sym} 2260 -100 0 1 {name=l70 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 2260 100 0 1 {name=l71 sig_type=std_logic lab=VEE}
C {cml_ef_2.sym} 2520 0 0 0 {name=xef3}
C {lab_pin.sym} 2420 -40 0 0 {name=l72 sig_type=std_logic lab=HALF2}
C {lab_pin.sym} 2420 -20 0 0 {name=l73 sig_type=std_logic lab=HALF2_N}
C {lab_pin.sym} 2620 -40 0 1 {name=l74 sig_type=std_logic lab=CLOCK3}
C {lab_pin.sym} 2620 -20 0 1 {name=l75 sig_type=std_logic lab=CLOCK3_N}
C {lab_pin.sym} 2420 20 0 0 {name=l76 sig_type=std_logic lab=VB}
C {lab_pin.sym} 2520 -100 0 1 {name=l77 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 2520 100 0 1 {name=l78 sig_type=std_logic lab=VEE}
C {cml_bias_2.sym} 2780 0 0 0 {name=xbias5}
C {lab_pin.sym} 2880 0 0 1 {name=l79 sig_type=std_logic lab=VB}
C {lab_pin.sym} 2780 -100 0 1 {name=l80 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 2780 100 0 1 {name=l81 sig_type=std_logic lab=VEE}
C {cml_div2_2.sym} 3040 0 0 0 {name=xdiv3}
C {lab_pin.sym} 2940 -40 0 0 {name=l82 sig_type=std_logic lab=CLOCK3}
C {lab_pin.sym} 2940 -20 0 0 {name=l83 sig_type=std_logic lab=CLOCK3_N}
C {lab_pin.sym} 3140 -40 0 1 {name=l84 sig_type=std_logic lab=HALF3}
C {lab_pin.sym} 3140 -20 0 1 {name=l85 sig_type=std_logic lab=HALF3_N}
C {lab_pin.sym} 3140 0 0 1 {name=l86 sig_type=std_logic lab=HALF3_Q}
C {lab_pin.sym} 3140 20 0 1 {name=l87 sig_type=std_logic lab=HALF3_Q_N}
C {lab_pin.sym} 2940 40 0 0 {name=l88 sig_type=std_logic lab=VB}
C {lab_pin.sym} 3040 -100 0 1 {name=l89 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 3040 100 0 1 {name=l90 sig_type=std_logic lab=VEE}
C {cml_ef_2.sym} 3300 0 0 0 {name=xef4}
C {lab_pin.sym} 3200 -40 0 0 {name=l91 sig_type=std_logic lab=HALF3}
C {lab_pin.sym} 3200 -20 0 0 {name=l92 sig_type=std_logic lab=HALF3_N}
C {lab_pin.sym} 3400 -40 0 1 {name=l93 sig_type=std_logic lab=CLOCK4}
C {lab_pin.sym} 3400 -20 0 1 {name=l94 sig_type=std_logic lab=CLOCK4_N}
C {lab_pin.sym} 3200 20 0 0 {name=l95 sig_type=std_logic lab=VB}
C {lab_pin.sym} 3300 -100 0 1 {name=l96 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 3300 100 0 1 {name=l97 sig_type=std_logic lab=VEE}
C {cml_latch_2.sym} 3560 0 0 0 {name=xlatch4}
C {lab_pin.sym} 3460 -40 0 0 {name=l98 sig_type=std_logic lab=HALF3_Q}
C {lab_pin.sym} 3460 -20 0 0 {name=l99 sig_type=std_logic lab=HALF3_Q_N}
C {lab_pin.sym} 3460 20 0 0 {name=l100 sig_type=std_logic lab=CLOCK4}
C {lab_pin.sym} 3460 40 0 0 {name=l101 sig_type=std_logic lab=CLOCK4_N}
C {lab_pin.sym} 3660 -40 0 1 {name=l102 sig_type=std_logic lab=Q}
C {lab_pin.sym} 3660 -20 0 1 {name=l103 sig_type=std_logic lab=Q_N}
C {lab_pin.sym} 3460 60 0 0 {name=l104 sig_type=std_logic lab=VB}
C {lab_pin.sym} 3560 -100 0 1 {name=l105 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 3560 120 0 1 {name=l106 sig_type=std_logic lab=VEE}
C {cml_ef_2.sym} 3820 0 0 0 {name=xef5}
C {lab_pin.sym} 3720 -40 0 0 {name=l107 sig_type=std_logic lab=CLOCK4}
C {lab_pin.sym} 3720 -20 0 0 {name=l108 sig_type=std_logic lab=CLOCK4_N}
C {lab_pin.sym} 3920 -40 0 1 {name=l109 sig_type=std_logic lab=SHIFTED}
C {lab_pin.sym} 3920 -20 0 1 {name=l110 sig_type=std_logic lab=SHIFTED_N}
C {lab_pin.sym} 3720 20 0 0 {name=l111 sig_type=std_logic lab=VB}
C {lab_pin.sym} 3820 -100 0 1 {name=l112 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 3820 100 0 1 {name=l113 sig_type=std_logic lab=VEE}
C {cml_ef_2.sym} 4080 0 0 0 {name=xef6}
C {lab_pin.sym} 3980 -40 0 0 {name=l114 sig_type=std_logic lab=SHIFTED}
C {lab_pin.sym} 3980 -20 0 0 {name=l115 sig_type=std_logic lab=SHIFTED_N}
C {lab_pin.sym} 4180 -40 0 1 {name=l116 sig_type=std_logic lab=Y}
C {lab_pin.sym} 4180 -20 0 1 {name=l117 sig_type=std_logic lab=Y_N}
C {lab_pin.sym} 3980 20 0 0 {name=l118 sig_type=std_logic lab=VB}
C {lab_pin.sym} 4080 -100 0 1 {name=l119 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 4080 100 0 1 {name=l120 sig_type=std_logic lab=VEE}
C {cml_bias_2.sym} 4340 0 0 0 {name=xbias6}
C {lab_pin.sym} 4440 0 0 1 {name=l121 sig_type=std_logic lab=VB}
C {lab_pin.sym} 4340 -100 0 1 {name=l122 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 4340 100 0 1 {name=l123 sig_type=std_logic lab=VEE}
C {ipin.sym} -800 -340 0 0 {name=p124 lab=A}
C {ipin.sym} -800 -300 0 0 {name=p125 lab=A_N}
C {ipin.sym} -800 -260 0 0 {name=p126 lab=D}
C {ipin.sym} -800 -220 0 0 {name=p127 lab=D_N}
C {opin.sym} -700 -340 0 0 {name=p128 lab=Y}
C {opin.sym} -700 -300 0 0 {name=p129 lab=Y_N}
C {opin.sym} -700 -260 0 0 {name=p130 lab=Q}
C {opin.sym} -700 -220 0 0 {name=p131 lab=Q_N}
C {iopin.sym} -800 -180 2 0 {name=p132 lab=VB}
C {iopin.sym} -800 -140 2 0 {name=p133 lab=VCC}
C {iopin.sym} -800 -100 2 0 {name=p134 lab=VEE}
