v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {slices in their layout order; tracks 1 and 2 join neighbours, so every ordered pair of slices that a legal circuit can hold meets at least once} -600 -420 0 0 0.25 0.25 {}
N -260 0 -240 0 {lab=VB}
N -340 -80 -340 -100 {lab=VCC}
N -340 80 -340 100 {lab=VEE}
N -160 -40 -180 -40 {lab=A}
N -160 -20 -180 -20 {lab=A_N}
N 0 -40 20 -40 {lab=CLOCK1}
N 0 -20 20 -20 {lab=CLOCK1_N}
N -160 20 -180 20 {lab=VB}
N -80 -80 -80 -100 {lab=VCC}
N -80 80 -80 100 {lab=VEE}
N 100 -40 80 -40 {lab=CLOCK1}
N 100 -20 80 -20 {lab=CLOCK1_N}
N 260 -40 280 -40 {lab=HALF1}
N 260 -20 280 -20 {lab=HALF1_N}
N 260 0 280 0 {lab=HALF1_Q}
N 260 20 280 20 {lab=HALF1_Q_N}
N 100 40 80 40 {lab=VB}
N 180 -80 180 -100 {lab=VCC}
N 180 80 180 100 {lab=VEE}
N 360 -40 340 -40 {lab=HALF1}
N 360 -20 340 -20 {lab=HALF1_N}
N 520 -40 540 -40 {lab=CLOCK2}
N 520 -20 540 -20 {lab=CLOCK2_N}
N 360 20 340 20 {lab=VB}
N 440 -80 440 -100 {lab=VCC}
N 440 80 440 100 {lab=VEE}
N 620 -40 600 -40 {lab=CLOCK2}
N 620 -20 600 -20 {lab=CLOCK2_N}
N 780 -40 800 -40 {lab=HALF2}
N 780 -20 800 -20 {lab=HALF2_N}
N 780 0 800 0 {lab=HALF2_Q}
N 780 20 800 20 {lab=HALF2_Q_N}
N 620 40 600 40 {lab=VB}
N 700 -80 700 -100 {lab=VCC}
N 700 80 700 100 {lab=VEE}
N 1040 0 1060 0 {lab=VB}
N 960 -80 960 -100 {lab=VCC}
N 960 80 960 100 {lab=VEE}
N 1140 -40 1120 -40 {lab=HALF2}
N 1140 -20 1120 -20 {lab=HALF2_N}
N 1300 -40 1320 -40 {lab=CLOCK3}
N 1300 -20 1320 -20 {lab=CLOCK3_N}
N 1140 20 1120 20 {lab=VB}
N 1220 -80 1220 -100 {lab=VCC}
N 1220 80 1220 100 {lab=VEE}
N 1400 -40 1380 -40 {lab=CLOCK3}
N 1400 -20 1380 -20 {lab=CLOCK3_N}
N 1560 -40 1580 -40 {lab=HALF3}
N 1560 -20 1580 -20 {lab=HALF3_N}
N 1560 0 1580 0 {lab=HALF3_Q}
N 1560 20 1580 20 {lab=HALF3_Q_N}
N 1400 40 1380 40 {lab=VB}
N 1480 -80 1480 -100 {lab=VCC}
N 1480 80 1480 100 {lab=VEE}
N 1660 -40 1640 -40 {lab=HALF3}
N 1660 -20 1640 -20 {lab=HALF3_N}
N 1820 -40 1840 -40 {lab=CLOCK4}
N 1820 -20 1840 -20 {lab=CLOCK4_N}
N 1660 20 1640 20 {lab=VB}
N 1740 -80 1740 -100 {lab=VCC}
N 1740 80 1740 100 {lab=VEE}
N 2080 0 2100 0 {lab=VB}
N 2000 -80 2000 -100 {lab=VCC}
N 2000 80 2000 100 {lab=VEE}
N 2180 -40 2160 -40 {lab=HALF3_Q}
N 2180 -20 2160 -20 {lab=HALF3_Q_N}
N 2180 20 2160 20 {lab=CLOCK4}
N 2180 40 2160 40 {lab=CLOCK4_N}
N 2340 -40 2360 -40 {lab=STAGE1}
N 2340 -20 2360 -20 {lab=STAGE1_N}
N 2180 60 2160 60 {lab=VB}
N 2260 -80 2260 -100 {lab=VCC}
N 2260 100 2260 120 {lab=VEE}
N 2440 -40 2420 -40 {lab=CLOCK4}
N 2440 -20 2420 -20 {lab=CLOCK4_N}
N 2600 -40 2620 -40 {lab=HALF4}
N 2600 -20 2620 -20 {lab=HALF4_N}
N 2600 0 2620 0 {lab=HALF4_Q}
N 2600 20 2620 20 {lab=HALF4_Q_N}
N 2440 40 2420 40 {lab=VB}
N 2520 -80 2520 -100 {lab=VCC}
N 2520 80 2520 100 {lab=VEE}
N 2700 -40 2680 -40 {lab=HALF4}
N 2700 -20 2680 -20 {lab=HALF4_N}
N 2860 -40 2880 -40 {lab=CLOCK5}
N 2860 -20 2880 -20 {lab=CLOCK5_N}
N 2700 20 2680 20 {lab=VB}
N 2780 -80 2780 -100 {lab=VCC}
N 2780 80 2780 100 {lab=VEE}
N 2960 -40 2940 -40 {lab=HALF4_Q}
N 2960 -20 2940 -20 {lab=HALF4_Q_N}
N 2960 20 2940 20 {lab=CLOCK5}
N 2960 40 2940 40 {lab=CLOCK5_N}
N 3120 -40 3140 -40 {lab=STAGE2}
N 3120 -20 3140 -20 {lab=STAGE2_N}
N 2960 60 2940 60 {lab=VB}
N 3040 -80 3040 -100 {lab=VCC}
N 3040 100 3040 120 {lab=VEE}
N 3220 -40 3200 -40 {lab=CLOCK5}
N 3220 -20 3200 -20 {lab=CLOCK5_N}
N 3380 -40 3400 -40 {lab=HALF5}
N 3380 -20 3400 -20 {lab=HALF5_N}
N 3380 0 3400 0 {lab=HALF5_Q}
N 3380 20 3400 20 {lab=HALF5_Q_N}
N 3220 40 3200 40 {lab=VB}
N 3300 -80 3300 -100 {lab=VCC}
N 3300 80 3300 100 {lab=VEE}
N 3480 -40 3460 -40 {lab=HALF5}
N 3480 -20 3460 -20 {lab=HALF5_N}
N 3640 -40 3660 -40 {lab=CLOCK6}
N 3640 -20 3660 -20 {lab=CLOCK6_N}
N 3480 20 3460 20 {lab=VB}
N 3560 -80 3560 -100 {lab=VCC}
N 3560 80 3560 100 {lab=VEE}
N 3900 0 3920 0 {lab=VB}
N 3820 -80 3820 -100 {lab=VCC}
N 3820 80 3820 100 {lab=VEE}
N 4000 -40 3980 -40 {lab=HALF5_Q}
N 4000 -20 3980 -20 {lab=HALF5_Q_N}
N 4000 20 3980 20 {lab=CLOCK6}
N 4000 40 3980 40 {lab=CLOCK6_N}
N 4160 -40 4180 -40 {lab=STAGE3}
N 4160 -20 4180 -20 {lab=STAGE3_N}
N 4000 60 3980 60 {lab=VB}
N 4080 -80 4080 -100 {lab=VCC}
N 4080 100 4080 120 {lab=VEE}
N 4420 0 4440 0 {lab=VB}
N 4340 -80 4340 -100 {lab=VCC}
N 4340 80 4340 100 {lab=VEE}
N 4520 -40 4500 -40 {lab=CLOCK6}
N 4520 -20 4500 -20 {lab=CLOCK6_N}
N 4680 -40 4700 -40 {lab=HALF6}
N 4680 -20 4700 -20 {lab=HALF6_N}
N 4680 0 4700 0 {lab=HALF6_Q}
N 4680 20 4700 20 {lab=HALF6_Q_N}
N 4520 40 4500 40 {lab=VB}
N 4600 -80 4600 -100 {lab=VCC}
N 4600 80 4600 100 {lab=VEE}
N 4780 -40 4760 -40 {lab=HALF6}
N 4780 -20 4760 -20 {lab=HALF6_N}
N 4940 -40 4960 -40 {lab=CLOCK7}
N 4940 -20 4960 -20 {lab=CLOCK7_N}
N 4780 20 4760 20 {lab=VB}
N 4860 -80 4860 -100 {lab=VCC}
N 4860 80 4860 100 {lab=VEE}
N 5040 -40 5020 -40 {lab=HALF6_Q}
N 5040 -20 5020 -20 {lab=HALF6_Q_N}
N 5040 20 5020 20 {lab=CLOCK7}
N 5040 40 5020 40 {lab=CLOCK7_N}
N 5200 -40 5220 -40 {lab=STAGE4}
N 5200 -20 5220 -20 {lab=STAGE4_N}
N 5040 60 5020 60 {lab=VB}
N 5120 -80 5120 -100 {lab=VCC}
N 5120 100 5120 120 {lab=VEE}
N 5300 -40 5280 -40 {lab=STAGE4}
N 5300 -20 5280 -20 {lab=STAGE4_N}
N 5300 20 5280 20 {lab=CLOCK7}
N 5300 40 5280 40 {lab=CLOCK7_N}
N 5460 -40 5480 -40 {lab=STAGE5}
N 5460 -20 5480 -20 {lab=STAGE5_N}
N 5300 60 5280 60 {lab=VB}
N 5380 -80 5380 -100 {lab=VCC}
N 5380 100 5380 120 {lab=VEE}
N 5560 -40 5540 -40 {lab=CLOCK7}
N 5560 -20 5540 -20 {lab=CLOCK7_N}
N 5720 -40 5740 -40 {lab=HALF7}
N 5720 -20 5740 -20 {lab=HALF7_N}
N 5720 0 5740 0 {lab=HALF7_Q}
N 5720 20 5740 20 {lab=HALF7_Q_N}
N 5560 40 5540 40 {lab=VB}
N 5640 -80 5640 -100 {lab=VCC}
N 5640 80 5640 100 {lab=VEE}
N 5820 -40 5800 -40 {lab=HALF7}
N 5820 -20 5800 -20 {lab=HALF7_N}
N 5980 -40 6000 -40 {lab=CLOCK8}
N 5980 -20 6000 -20 {lab=CLOCK8_N}
N 5820 20 5800 20 {lab=VB}
N 5900 -80 5900 -100 {lab=VCC}
N 5900 80 5900 100 {lab=VEE}
N 6080 -40 6060 -40 {lab=HALF7_Q}
N 6080 -20 6060 -20 {lab=HALF7_Q_N}
N 6080 20 6060 20 {lab=CLOCK8}
N 6080 40 6060 40 {lab=CLOCK8_N}
N 6240 -40 6260 -40 {lab=STAGE6}
N 6240 -20 6260 -20 {lab=STAGE6_N}
N 6080 60 6060 60 {lab=VB}
N 6160 -80 6160 -100 {lab=VCC}
N 6160 100 6160 120 {lab=VEE}
N 6340 -40 6320 -40 {lab=CLOCK8}
N 6340 -20 6320 -20 {lab=CLOCK8_N}
N 6500 -40 6520 -40 {lab=HALF8}
N 6500 -20 6520 -20 {lab=HALF8_N}
N 6500 0 6520 0 {lab=HALF8_Q}
N 6500 20 6520 20 {lab=HALF8_Q_N}
N 6340 40 6320 40 {lab=VB}
N 6420 -80 6420 -100 {lab=VCC}
N 6420 80 6420 100 {lab=VEE}
N 6760 0 6780 0 {lab=VB}
N 6680 -80 6680 -100 {lab=VCC}
N 6680 80 6680 100 {lab=VEE}
N 7020 0 7040 0 {lab=VB}
N 6940 -80 6940 -100 {lab=VCC}
N 6940 80 6940 100 {lab=VEE}
N 7120 -40 7100 -40 {lab=HALF8}
N 7120 -20 7100 -20 {lab=HALF8_N}
N 7280 -40 7300 -40 {lab=CLOCK9}
N 7280 -20 7300 -20 {lab=CLOCK9_N}
N 7120 20 7100 20 {lab=VB}
N 7200 -80 7200 -100 {lab=VCC}
N 7200 80 7200 100 {lab=VEE}
N 7380 -40 7360 -40 {lab=CLOCK9}
N 7380 -20 7360 -20 {lab=CLOCK9_N}
N 7540 -40 7560 -40 {lab=HALF9}
N 7540 -20 7560 -20 {lab=HALF9_N}
N 7540 0 7560 0 {lab=HALF9_Q}
N 7540 20 7560 20 {lab=HALF9_Q_N}
N 7380 40 7360 40 {lab=VB}
N 7460 -80 7460 -100 {lab=VCC}
N 7460 80 7460 100 {lab=VEE}
N 7640 -40 7620 -40 {lab=HALF9}
N 7640 -20 7620 -20 {lab=HALF9_N}
N 7800 -40 7820 -40 {lab=CLOCK10}
N 7800 -20 7820 -20 {lab=CLOCK10_N}
N 7640 20 7620 20 {lab=VB}
N 7720 -80 7720 -100 {lab=VCC}
N 7720 80 7720 100 {lab=VEE}
N 7900 -40 7880 -40 {lab=HALF9_Q}
N 7900 -20 7880 -20 {lab=HALF9_Q_N}
N 7900 20 7880 20 {lab=CLOCK10}
N 7900 40 7880 40 {lab=CLOCK10_N}
N 8060 -40 8080 -40 {lab=STAGE7}
N 8060 -20 8080 -20 {lab=STAGE7_N}
N 7900 60 7880 60 {lab=VB}
N 7980 -80 7980 -100 {lab=VCC}
N 7980 100 7980 120 {lab=VEE}
N 8160 -40 8140 -40 {lab=STAGE7}
N 8160 -20 8140 -20 {lab=STAGE7_N}
N 8160 20 8140 20 {lab=CLOCK10}
N 8160 40 8140 40 {lab=CLOCK10_N}
N 8320 -40 8340 -40 {lab=STAGE8}
N 8320 -20 8340 -20 {lab=STAGE8_N}
N 8160 60 8140 60 {lab=VB}
N 8240 -80 8240 -100 {lab=VCC}
N 8240 100 8240 120 {lab=VEE}
N 8420 -40 8400 -40 {lab=STAGE8}
N 8420 -20 8400 -20 {lab=STAGE8_N}
N 8420 20 8400 20 {lab=CLOCK10}
N 8420 40 8400 40 {lab=CLOCK10_N}
N 8580 -40 8600 -40 {lab=STAGE9}
N 8580 -20 8600 -20 {lab=STAGE9_N}
N 8420 60 8400 60 {lab=VB}
N 8500 -80 8500 -100 {lab=VCC}
N 8500 100 8500 120 {lab=VEE}
N 8680 -40 8660 -40 {lab=STAGE9}
N 8680 -20 8660 -20 {lab=STAGE9_N}
N 8680 20 8660 20 {lab=CLOCK10}
N 8680 40 8660 40 {lab=CLOCK10_N}
N 8840 -40 8860 -40 {lab=STAGE10}
N 8840 -20 8860 -20 {lab=STAGE10_N}
N 8680 60 8660 60 {lab=VB}
N 8760 -80 8760 -100 {lab=VCC}
N 8760 100 8760 120 {lab=VEE}
N 9100 0 9120 0 {lab=VB}
N 9020 -80 9020 -100 {lab=VCC}
N 9020 80 9020 100 {lab=VEE}
N 9200 -40 9180 -40 {lab=CLOCK10}
N 9200 -20 9180 -20 {lab=CLOCK10_N}
N 9360 -40 9380 -40 {lab=I}
N 9360 -20 9380 -20 {lab=I_N}
N 9360 0 9380 0 {lab=HALF10_Q}
N 9360 20 9380 20 {lab=HALF10_Q_N}
N 9200 40 9180 40 {lab=VB}
N 9280 -80 9280 -100 {lab=VCC}
N 9280 80 9280 100 {lab=VEE}
C {cml_bias_2.sym} -340 0 0 0 {name=xbias1}
C {lab_pin.sym} -240 0 0 1 {name=l1 sig_type=std_logic lab=VB}
C {lab_pin.sym} -340 -100 0 1 {name=l2 sig_type=std_logic lab=VCC}
C {lab_pin.sym} -340 100 0 1 {name=l3 sig_type=std_logic lab=VEE}
C {cml_ef_2.sym} -80 0 0 0 {name=xef1}
C {lab_pin.sym} -180 -40 0 0 {name=l4 sig_type=std_logic lab=A}
C {lab_pin.sym} -180 -20 0 0 {name=l5 sig_type=std_logic lab=A_N}
C {lab_pin.sym} 20 -40 0 1 {name=l6 sig_type=std_logic lab=CLOCK1}
C {lab_pin.sym} 20 -20 0 1 {name=l7 sig_type=std_logic lab=CLOCK1_N}
C {lab_pin.sym} -180 20 0 0 {name=l8 sig_type=std_logic lab=VB}
C {lab_pin.sym} -80 -100 0 1 {name=l9 sig_type=std_logic lab=VCC}
C {lab_pin.sym} -80 100 0 1 {name=l10 sig_type=std_logic lab=VEE}
C {cml_div2_2.sym} 180 0 0 0 {name=xdiv1}
C {lab_pin.sym} 80 -40 0 0 {name=l11 sig_type=std_logic lab=CLOCK1}
C {lab_pin.sym} 80 -20 0 0 {name=l12 sig_type=std_logic lab=CLOCK1_N}
C {lab_pin.sym} 280 -40 0 1 {name=l13 sig_type=std_logic lab=HALF1}
C {lab_pin.sym} 280 -20 0 1 {name=l14 sig_type=std_logic lab=HALF1_N}
C {lab_pin.sym} 280 0 0 1 {name=l15 sig_type=std_logic lab=HALF1_Q}
C {lab_pin.sym} 280 20 0 1 {name=l16 sig_type=std_logic lab=HALF1_Q_N}
C {lab_pin.sym} 80 40 0 0 {name=l17 sig_type=std_logic lab=VB}
C {lab_pin.sym} 180 -100 0 1 {name=l18 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 180 100 0 1 {name=l19 sig_type=std_logic lab=VEE}
C {cml_ef_2.sym} 440 0 0 0 {name=xef2}
C {lab_pin.sym} 340 -40 0 0 {name=l20 sig_type=std_logic lab=HALF1}
C {lab_pin.sym} 340 -20 0 0 {name=l21 sig_type=std_logic lab=HALF1_N}
C {lab_pin.sym} 540 -40 0 1 {name=l22 sig_type=std_logic lab=CLOCK2}
C {lab_pin.sym} 540 -20 0 1 {name=l23 sig_type=std_logic lab=CLOCK2_N}
C {lab_pin.sym} 340 20 0 0 {name=l24 sig_type=std_logic lab=VB}
C {lab_pin.sym} 440 -100 0 1 {name=l25 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 440 100 0 1 {name=l26 sig_type=std_logic lab=VEE}
C {cml_div2_4.sym} 700 0 0 0 {name=xdiv2}
C {lab_pin.sym} 600 -40 0 0 {name=l27 sig_type=std_logic lab=CLOCK2}
C {lab_pin.sym} 600 -20 0 0 {name=l28 sig_type=std_logic lab=CLOCK2_N}
C {lab_pin.sym} 800 -40 0 1 {name=l29 sig_type=std_logic lab=HALF2}
C {lab_pin.sym} 800 -20 0 1 {name=l30 sig_type=std_logic lab=HALF2_N}
C {lab_pin.sym} 800 0 0 1 {name=l31 sig_type=std_logic lab=HALF2_Q}
C {lab_pin.sym} 800 20 0 1 {name=l32 sig_type=std_logic lab=HALF2_Q_N}
C {lab_pin.sym} 600 40 0 0 {name=l33 sig_type=std_logic lab=VB}
C {lab_pin.sym} 700 -100 0 1 {name=l34 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 700 100 0 1 {name=l35 sig_type=std_logic lab=VEE}
C {cml_bias_2.sym} 960 0 0 0 {name=xbias2}
C {lab_pin.sym} 1060 0 0 1 {name=l36 sig_type=std_logic lab=VB}
C {lab_pin.sym} 960 -100 0 1 {name=l37 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 960 100 0 1 {name=l38 sig_type=std_logic lab=VEE}
C {cml_ef_4.sym} 1220 0 0 0 {name=xef3}
C {lab_pin.sym} 1120 -40 0 0 {name=l39 sig_type=std_logic lab=HALF2}
C {lab_pin.sym} 1120 -20 0 0 {name=l40 sig_type=std_logic lab=HALF2_N}
C {lab_pin.sym} 1320 -40 0 1 {name=l41 sig_type=std_logic lab=CLOCK3}
C {lab_pin.sym} 1320 -20 0 1 {name=l42 sig_type=std_logic lab=CLOCK3_N}
C {lab_pin.sym} 1120 20 0 0 {name=l43 sig_type=std_logic lab=VB}
C {lab_pin.sym} 1220 -100 0 1 {name=l44 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1220 100 0 1 {name=l45 sig_type=std_logic lab=VEE}
C {cml_div2_2.sym} 1480 0 0 0 {name=xdiv3}
C {lab_pin.sym} 1380 -40 0 0 {name=l46 sig_type=std_logic lab=CLOCK3}
C {lab_pin.sym} 1380 -20 0 0 {name=l47 sig_type=std_logic lab=CLOCK3_N}
C {lab_pin.sym} 1580 -40 0 1 {name=l48 sig_type=std_logic lab=HALF3}
C {lab_pin.sym} 1580 -20 0 1 {name=l49 sig_type=std_logic lab=HALF3_N}
C {lab_pin.sym} 1580 0 0 1 {name=l50 sig_type=std_logic lab=HALF3_Q}
C {lab_pin.sym} 1580 20 0 1 {name=l51 sig_type=std_logic lab=HALF3_Q_N}
C {lab_pin.sym} 1380 40 0 0 {name=l52 sig_type=std_logic lab=VB}
C {lab_pin.sym} 1480 -100 0 1 {name=l53 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1480 100 0 1 {name=l54 sig_type=std_logic lab=VEE}
C {cml_ef_2.sym} 1740 0 0 0 {name=xef4}
C {lab_pin.sym} 1640 -40 0 0 {name=l55 sig_type=std_logic lab=HALF3}
C {lab_pin.sym} 1640 -20 0 0 {name=l56 sig_type=std_logic lab=HALF3_N}
C {lab_pin.sym} 1840 -40 0 1 {name=l57 sig_type=std_logic lab=CLOCK4}
C {lab_pin.sym} 1840 -20 0 1 {name=l58 sig_type=std_logic lab=CLOCK4_N}
C {lab_pin.sym} 1640 20 0 0 {name=l59 sig_type=std_logic lab=VB}
C {lab_pin.sym} 1740 -100 0 1 {name=l60 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1740 100 0 1 {name=l61 sig_type=std_logic lab=VEE}
C {cml_bias_2.sym} 2000 0 0 0 {name=xbias3}
C {lab_pin.sym} 2100 0 0 1 {name=l62 sig_type=std_logic lab=VB}
C {lab_pin.sym} 2000 -100 0 1 {name=l63 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 2000 100 0 1 {name=l64 sig_type=std_logic lab=VEE}
C {cml_latch_4.sym} 2260 0 0 0 {name=xlatch1}
C {lab_pin.sym} 2160 -40 0 0 {name=l65 sig_type=std_logic lab=HALF3_Q}
C {lab_pin.sym} 2160 -20 0 0 {name=l66 sig_type=std_logic lab=HALF3_Q_N}
C {lab_pin.sym} 2160 20 0 0 {name=l67 sig_type=std_logic lab=CLOCK4}
C {lab_pin.sym} 2160 40 0 0 {name=l68 sig_type=std_logic lab=CLOCK4_N}
C {lab_pin.sym} 2360 -40 0 1 {name=l69 sig_type=std_logic lab=STAGE1}
C {lab_pin.sym} 2360 -20 0 1 {name=l70 sig_type=std_logic lab=STAGE1_N}
C {lab_pin.sym} 2160 60 0 0 {name=l71 sig_type=std_logic lab=VB}
C {lab_pin.sym} 2260 -100 0 1 {name=l72 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 2260 120 0 1 {name=l73 sig_type=std_logic lab=VEE}
C {cml_div2_4.sym} 2520 0 0 0 {name=xdiv4}
C {lab_pin.sym} 2420 -40 0 0 {name=l74 sig_type=std_logic lab=CLOCK4}
C {lab_pin.sym} 2420 -20 0 0 {name=l75 sig_type=std_logic lab=CLOCK4_N}
C {lab_pin.sym} 2620 -40 0 1 {name=l76 sig_type=std_logic lab=HALF4}
C {lab_pin.sym} 2620 -20 0 1 {name=l77 sig_type=std_logic lab=HALF4_N}
C {lab_pin.sym} 2620 0 0 1 {name=l78 sig_type=std_logic lab=HALF4_Q}
C {lab_pin.sym} 2620 20 0 1 {name=l79 sig_type=std_logic lab=HALF4_Q_N}
C {lab_pin.sym} 2420 40 0 0 {name=l80 sig_type=std_logic lab=VB}
C {lab_pin.sym} 2520 -100 0 1 {name=l81 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 2520 100 0 1 {name=l82 sig_type=std_logic lab=VEE}
C {cml_ef_4.sym} 2780 0 0 0 {name=xef5}
C {lab_pin.sym} 2680 -40 0 0 {name=l83 sig_type=std_logic lab=HALF4}
C {lab_pin.sym} 2680 -20 0 0 {name=l84 sig_type=std_logic lab=HALF4_N}
C {lab_pin.sym} 2880 -40 0 1 {name=l85 sig_type=std_logic lab=CLOCK5}
C {lab_pin.sym} 2880 -20 0 1 {name=l86 sig_type=std_logic lab=CLOCK5_N}
C {lab_pin.sym} 2680 20 0 0 {name=l87 sig_type=std_logic lab=VB}
C {lab_pin.sym} 2780 -100 0 1 {name=l88 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 2780 100 0 1 {name=l89 sig_type=std_logic lab=VEE}
C {cml_latch_2.sym} 3040 0 0 0 {name=xlatch2}
C {lab_pin.sym} 2940 -40 0 0 {name=l90 sig_type=std_logic lab=HALF4_Q}
C {lab_pin.sym} 2940 -20 0 0 {name=l91 sig_type=std_logic lab=HALF4_Q_N}
C {lab_pin.sym} 2940 20 0 0 {name=l92 sig_type=std_logic lab=CLOCK5}
C {lab_pin.sym} 2940 40 0 0 {name=l93 sig_type=std_logic lab=CLOCK5_N}
C {lab_pin.sym} 3140 -40 0 1 {name=l94 sig_type=std_logic lab=STAGE2}
C {lab_pin.sym} 3140 -20 0 1 {name=l95 sig_type=std_logic lab=STAGE2_N}
C {lab_pin.sym} 2940 60 0 0 {name=l96 sig_type=std_logic lab=VB}
C {lab_pin.sym} 3040 -100 0 1 {name=l97 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 3040 120 0 1 {name=l98 sig_type=std_logic lab=VEE}
C {cml_div2_4.sym} 3300 0 0 0 {name=xdiv5}
C {lab_pin.sym} 3200 -40 0 0 {name=l99 sig_type=std_logic lab=CLOCK5}
C {lab_pin.sym} 3200 -20 0 0 {name=l100 sig_type=std_logic lab=CLOCK5_N}
C {lab_pin.sym} 3400 -40 0 1 {name=l101 sig_type=std_logic lab=HALF5}
C {lab_pin.sym} 3400 -20 0 1 {name=l102 sig_type=std_logic lab=HALF5_N}
C {lab_pin.sym} 3400 0 0 1 {name=l103 sig_type=std_logic lab=HALF5_Q}
C {lab_pin.sym} 3400 20 0 1 {name=l104 sig_type=std_logic lab=HALF5_Q_N}
C {lab_pin.sym} 3200 40 0 0 {name=l105 sig_type=std_logic lab=VB}
C {lab_pin.sym} 3300 -100 0 1 {name=l106 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 3300 100 0 1 {name=l107 sig_type=std_logic lab=VEE}
C {cml_ef_4.sym} 3560 0 0 0 {name=xef6}
C {lab_pin.sym} 3460 -40 0 0 {name=l108 sig_type=std_logic lab=HALF5}
C {lab_pin.sym} 3460 -20 0 0 {name=l109 sig_type=std_logic lab=HALF5_N}
C {lab_pin.sym} 3660 -40 0 1 {name=l110 sig_type=std_logic lab=CLOCK6}
C {lab_pin.sym} 3660 -20 0 1 {name=l111 sig_type=std_logic lab=CLOCK6_N}
C {lab_pin.sym} 3460 20 0 0 {name=l112 sig_type=std_logic lab=VB}
C {lab_pin.sym} 3560 -100 0 1 {name=l113 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 3560 100 0 1 {name=l114 sig_type=std_logic lab=VEE}
C {cml_bias_2.sym} 3820 0 0 0 {name=xbias4}
C {lab_pin.sym} 3920 0 0 1 {name=l115 sig_type=std_logic lab=VB}
C {lab_pin.sym} 3820 -100 0 1 {name=l116 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 3820 100 0 1 {name=l117 sig_type=std_logic lab=VEE}
C {cml_latch_2.sym} 4080 0 0 0 {name=xlatch3}
C {lab_pin.sym} 3980 -40 0 0 {name=l118 sig_type=std_logic lab=HALF5_Q}
C {lab_pin.sym} 3980 -20 0 0 {name=l119 sig_type=std_logic lab=HALF5_Q_N}
C {lab_pin.sym} 3980 20 0 0 {name=l120 sig_type=std_logic lab=CLOCK6}
C {lab_pin.sym} 3980 40 0 0 {name=l121 sig_type=std_logic lab=CLOCK6_N}
C {lab_pin.sym} 4180 -40 0 1 {name=l122 sig_type=std_logic lab=STAGE3}
C {lab_pin.sym} 4180 -20 0 1 {name=l123 sig_type=std_logic lab=STAGE3_N}
C {lab_pin.sym} 3980 60 0 0 {name=l124 sig_type=std_logic lab=VB}
C {lab_pin.sym} 4080 -100 0 1 {name=l125 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 4080 120 0 1 {name=l126 sig_type=std_logic lab=VEE}
C {cml_bias_2.sym} 4340 0 0 0 {name=xbias5}
C {lab_pin.sym} 4440 0 0 1 {name=l127 sig_type=std_logic lab=VB}
C {lab_pin.sym} 4340 -100 0 1 {name=l128 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 4340 100 0 1 {name=l129 sig_type=std_logic lab=VEE}
C {cml_div2_4.sym} 4600 0 0 0 {name=xdiv6}
C {lab_pin.sym} 4500 -40 0 0 {name=l130 sig_type=std_logic lab=CLOCK6}
C {lab_pin.sym} 4500 -20 0 0 {name=l131 sig_type=std_logic lab=CLOCK6_N}
C {lab_pin.sym} 4700 -40 0 1 {name=l132 sig_type=std_logic lab=HALF6}
C {lab_pin.sym} 4700 -20 0 1 {name=l133 sig_type=std_logic lab=HALF6_N}
C {lab_pin.sym} 4700 0 0 1 {name=l134 sig_type=std_logic lab=HALF6_Q}
C {lab_pin.sym} 4700 20 0 1 {name=l135 sig_type=std_logic lab=HALF6_Q_N}
C {lab_pin.sym} 4500 40 0 0 {name=l136 sig_type=std_logic lab=VB}
C {lab_pin.sym} 4600 -100 0 1 {name=l137 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 4600 100 0 1 {name=l138 sig_type=std_logic lab=VEE}
C {cml_ef_2.sym} 4860 0 0 0 {name=xef7}
C {lab_pin.sym} 4760 -40 0 0 {name=l139 sig_type=std_logic lab=HALF6}
C {lab_pin.sym} 4760 -20 0 0 {name=l140 sig_type=std_logic lab=HALF6_N}
C {lab_pin.sym} 4960 -40 0 1 {name=l141 sig_type=std_logic lab=CLOCK7}
C {lab_pin.sym} 4960 -20 0 1 {name=l142 sig_type=std_logic lab=CLOCK7_N}
C {lab_pin.sym} 4760 20 0 0 {name=l143 sig_type=std_logic lab=VB}
C {lab_pin.sym} 4860 -100 0 1 {name=l144 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 4860 100 0 1 {name=l145 sig_type=std_logic lab=VEE}
C {cml_latch_4.sym} 5120 0 0 0 {name=xlatch4}
C {lab_pin.sym} 5020 -40 0 0 {name=l146 sig_type=std_logic lab=HALF6_Q}
C {lab_pin.sym} 5020 -20 0 0 {name=l147 sig_type=std_logic lab=HALF6_Q_N}
C {lab_pin.sym} 5020 20 0 0 {name=l148 sig_type=std_logic lab=CLOCK7}
C {lab_pin.sym} 5020 40 0 0 {name=l149 sig_type=std_logic lab=CLOCK7_N}
C {lab_pin.sym} 5220 -40 0 1 {name=l150 sig_type=std_logic lab=STAGE4}
C {lab_pin.sym} 5220 -20 0 1 {name=l151 sig_type=std_logic lab=STAGE4_N}
C {lab_pin.sym} 5020 60 0 0 {name=l152 sig_type=std_logic lab=VB}
C {lab_pin.sym} 5120 -100 0 1 {name=l153 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 5120 120 0 1 {name=l154 sig_type=std_logic lab=VEE}
C {cml_latch_2.sym} 5380 0 0 0 {name=xlatch5}
C {lab_pin.sym} 5280 -40 0 0 {name=l155 sig_type=std_logic lab=STAGE4}
C {lab_pin.sym} 5280 -20 0 0 {name=l156 sig_type=std_logic lab=STAGE4_N}
C {lab_pin.sym} 5280 20 0 0 {name=l157 sig_type=std_logic lab=CLOCK7}
C {lab_pin.sym} 5280 40 0 0 {name=l158 sig_type=std_logic lab=CLOCK7_N}
C {lab_pin.sym} 5480 -40 0 1 {name=l159 sig_type=std_logic lab=STAGE5}
C {lab_pin.sym} 5480 -20 0 1 {name=l160 sig_type=std_logic lab=STAGE5_N}
C {lab_pin.sym} 5280 60 0 0 {name=l161 sig_type=std_logic lab=VB}
C {lab_pin.sym} 5380 -100 0 1 {name=l162 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 5380 120 0 1 {name=l163 sig_type=std_logic lab=VEE}
C {cml_div2_2.sym} 5640 0 0 0 {name=xdiv7}
C {lab_pin.sym} 5540 -40 0 0 {name=l164 sig_type=std_logic lab=CLOCK7}
C {lab_pin.sym} 5540 -20 0 0 {name=l165 sig_type=std_logic lab=CLOCK7_N}
C {lab_pin.sym} 5740 -40 0 1 {name=l166 sig_type=std_logic lab=HALF7}
C {lab_pin.sym} 5740 -20 0 1 {name=l167 sig_type=std_logic lab=HALF7_N}
C {lab_pin.sym} 5740 0 0 1 {name=l168 sig_type=std_logic lab=HALF7_Q}
C {lab_pin.sym} 5740 20 0 1 {name=l169 sig_type=std_logic lab=HALF7_Q_N}
C {lab_pin.sym} 5540 40 0 0 {name=l170 sig_type=std_logic lab=VB}
C {lab_pin.sym} 5640 -100 0 1 {name=l171 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 5640 100 0 1 {name=l172 sig_type=std_logic lab=VEE}
C {cml_ef_4.sym} 5900 0 0 0 {name=xef8}
C {lab_pin.sym} 5800 -40 0 0 {name=l173 sig_type=std_logic lab=HALF7}
C {lab_pin.sym} 5800 -20 0 0 {name=l174 sig_type=std_logic lab=HALF7_N}
C {lab_pin.sym} 6000 -40 0 1 {name=l175 sig_type=std_logic lab=CLOCK8}
C {lab_pin.sym} 6000 -20 0 1 {name=l176 sig_type=std_logic lab=CLOCK8_N}
C {lab_pin.sym} 5800 20 0 0 {name=l177 sig_type=std_logic lab=VB}
C {lab_pin.sym} 5900 -100 0 1 {name=l178 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 5900 100 0 1 {name=l179 sig_type=std_logic lab=VEE}
C {cml_latch_4.sym} 6160 0 0 0 {name=xlatch6}
C {lab_pin.sym} 6060 -40 0 0 {name=l180 sig_type=std_logic lab=HALF7_Q}
C {lab_pin.sym} 6060 -20 0 0 {name=l181 sig_type=std_logic lab=HALF7_Q_N}
C {lab_pin.sym} 6060 20 0 0 {name=l182 sig_type=std_logic lab=CLOCK8}
C {lab_pin.sym} 6060 40 0 0 {name=l183 sig_type=std_logic lab=CLOCK8_N}
C {lab_pin.sym} 6260 -40 0 1 {name=l184 sig_type=std_logic lab=STAGE6}
C {lab_pin.sym} 6260 -20 0 1 {name=l185 sig_type=std_logic lab=STAGE6_N}
C {lab_pin.sym} 6060 60 0 0 {name=l186 sig_type=std_logic lab=VB}
C {lab_pin.sym} 6160 -100 0 1 {name=l187 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 6160 120 0 1 {name=l188 sig_type=std_logic lab=VEE}
C {cml_div2_2.sym} 6420 0 0 0 {name=xdiv8}
C {lab_pin.sym} 6320 -40 0 0 {name=l189 sig_type=std_logic lab=CLOCK8}
C {lab_pin.sym} 6320 -20 0 0 {name=l190 sig_type=std_logic lab=CLOCK8_N}
C {lab_pin.sym} 6520 -40 0 1 {name=l191 sig_type=std_logic lab=HALF8}
C {lab_pin.sym} 6520 -20 0 1 {name=l192 sig_type=std_logic lab=HALF8_N}
C {lab_pin.sym} 6520 0 0 1 {name=l193 sig_type=std_logic lab=HALF8_Q}
C {lab_pin.sym} 6520 20 0 1 {name=l194 sig_type=std_logic lab=HALF8_Q_N}
C {lab_pin.sym} 6320 40 0 0 {name=l195 sig_type=std_logic lab=VB}
C {lab_pin.sym} 6420 -100 0 1 {name=l196 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 6420 100 0 1 {name=l197 sig_type=std_logic lab=VEE}
C {cml_bias_2.sym} 6680 0 0 0 {name=xbias6}
C {lab_pin.sym} 6780 0 0 1 {name=l198 sig_type=std_logic lab=VB}
C {lab_pin.sym} 6680 -100 0 1 {name=l199 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 6680 100 0 1 {name=l200 sig_type=std_logic lab=VEE}
C {cml_bias_2.sym} 6940 0 0 0 {name=xbias7}
C {lab_pin.sym} 7040 0 0 1 {name=l201 sig_type=std_logic lab=VB}
C {lab_pin.sym} 6940 -100 0 1 {name=l202 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 6940 100 0 1 {name=l203 sig_type=std_logic lab=VEE}
C {cml_ef_4.sym} 7200 0 0 0 {name=xef9}
C {lab_pin.sym} 7100 -40 0 0 {name=l204 sig_type=std_logic lab=HALF8}
C {lab_pin.sym} 7100 -20 0 0 {name=l205 sig_type=std_logic lab=HALF8_N}
C {lab_pin.sym} 7300 -40 0 1 {name=l206 sig_type=std_logic lab=CLOCK9}
C {lab_pin.sym} 7300 -20 0 1 {name=l207 sig_type=std_logic lab=CLOCK9_N}
C {lab_pin.sym} 7100 20 0 0 {name=l208 sig_type=std_logic lab=VB}
C {lab_pin.sym} 7200 -100 0 1 {name=l209 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 7200 100 0 1 {name=l210 sig_type=std_logic lab=VEE}
C {cml_div2_4.sym} 7460 0 0 0 {name=xdiv9}
C {lab_pin.sym} 7360 -40 0 0 {name=l211 sig_type=std_logic lab=CLOCK9}
C {lab_pin.sym} 7360 -20 0 0 {name=l212 sig_type=std_logic lab=CLOCK9_N}
C {lab_pin.sym} 7560 -40 0 1 {name=l213 sig_type=std_logic lab=HALF9}
C {lab_pin.sym} 7560 -20 0 1 {name=l214 sig_type=std_logic lab=HALF9_N}
C {lab_pin.sym} 7560 0 0 1 {name=l215 sig_type=std_logic lab=HALF9_Q}
C {lab_pin.sym} 7560 20 0 1 {name=l216 sig_type=std_logic lab=HALF9_Q_N}
C {lab_pin.sym} 7360 40 0 0 {name=l217 sig_type=std_logic lab=VB}
C {lab_pin.sym} 7460 -100 0 1 {name=l218 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 7460 100 0 1 {name=l219 sig_type=std_logic lab=VEE}
C {cml_ef_2.sym} 7720 0 0 0 {name=xef10}
C {lab_pin.sym} 7620 -40 0 0 {name=l220 sig_type=std_logic lab=HALF9}
C {lab_pin.sym} 7620 -20 0 0 {name=l221 sig_type=std_logic lab=HALF9_N}
C {lab_pin.sym} 7820 -40 0 1 {name=l222 sig_type=std_logic lab=CLOCK10}
C {lab_pin.sym} 7820 -20 0 1 {name=l223 sig_type=std_logic lab=CLOCK10_N}
C {lab_pin.sym} 7620 20 0 0 {name=l224 sig_type=std_logic lab=VB}
C {lab_pin.sym} 7720 -100 0 1 {name=l225 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 7720 100 0 1 {name=l226 sig_type=std_logic lab=VEE}
C {cml_latch_2.sym} 7980 0 0 0 {name=xlatch7}
C {lab_pin.sym} 7880 -40 0 0 {name=l227 sig_type=std_logic lab=HALF9_Q}
C {lab_pin.sym} 7880 -20 0 0 {name=l228 sig_type=std_logic lab=HALF9_Q_N}
C {lab_pin.sym} 7880 20 0 0 {name=l229 sig_type=std_logic lab=CLOCK10}
C {lab_pin.sym} 7880 40 0 0 {name=l230 sig_type=std_logic lab=CLOCK10_N}
C {lab_pin.sym} 8080 -40 0 1 {name=l231 sig_type=std_logic lab=STAGE7}
C {lab_pin.sym} 8080 -20 0 1 {name=l232 sig_type=std_logic lab=STAGE7_N}
C {lab_pin.sym} 7880 60 0 0 {name=l233 sig_type=std_logic lab=VB}
C {lab_pin.sym} 7980 -100 0 1 {name=l234 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 7980 120 0 1 {name=l235 sig_type=std_logic lab=VEE}
C {cml_latch_2.sym} 8240 0 0 0 {name=xlatch8}
C {lab_pin.sym} 8140 -40 0 0 {name=l236 sig_type=std_logic lab=STAGE7}
C {lab_pin.sym} 8140 -20 0 0 {name=l237 sig_type=std_logic lab=STAGE7_N}
C {lab_pin.sym} 8140 20 0 0 {name=l238 sig_type=std_logic lab=CLOCK10}
C {lab_pin.sym} 8140 40 0 0 {name=l239 sig_type=std_logic lab=CLOCK10_N}
C {lab_pin.sym} 8340 -40 0 1 {name=l240 sig_type=std_logic lab=STAGE8}
C {lab_pin.sym} 8340 -20 0 1 {name=l241 sig_type=std_logic lab=STAGE8_N}
C {lab_pin.sym} 8140 60 0 0 {name=l242 sig_type=std_logic lab=VB}
C {lab_pin.sym} 8240 -100 0 1 {name=l243 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 8240 120 0 1 {name=l244 sig_type=std_logic lab=VEE}
C {cml_latch_4.sym} 8500 0 0 0 {name=xlatch9}
C {lab_pin.sym} 8400 -40 0 0 {name=l245 sig_type=std_logic lab=STAGE8}
C {lab_pin.sym} 8400 -20 0 0 {name=l246 sig_type=std_logic lab=STAGE8_N}
C {lab_pin.sym} 8400 20 0 0 {name=l247 sig_type=std_logic lab=CLOCK10}
C {lab_pin.sym} 8400 40 0 0 {name=l248 sig_type=std_logic lab=CLOCK10_N}
C {lab_pin.sym} 8600 -40 0 1 {name=l249 sig_type=std_logic lab=STAGE9}
C {lab_pin.sym} 8600 -20 0 1 {name=l250 sig_type=std_logic lab=STAGE9_N}
C {lab_pin.sym} 8400 60 0 0 {name=l251 sig_type=std_logic lab=VB}
C {lab_pin.sym} 8500 -100 0 1 {name=l252 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 8500 120 0 1 {name=l253 sig_type=std_logic lab=VEE}
C {cml_latch_4.sym} 8760 0 0 0 {name=xlatch10}
C {lab_pin.sym} 8660 -40 0 0 {name=l254 sig_type=std_logic lab=STAGE9}
C {lab_pin.sym} 8660 -20 0 0 {name=l255 sig_type=std_logic lab=STAGE9_N}
C {lab_pin.sym} 8660 20 0 0 {name=l256 sig_type=std_logic lab=CLOCK10}
C {lab_pin.sym} 8660 40 0 0 {name=l257 sig_type=std_logic lab=CLOCK10_N}
C {lab_pin.sym} 8860 -40 0 1 {name=l258 sig_type=std_logic lab=STAGE10}
C {lab_pin.sym} 8860 -20 0 1 {name=l259 sig_type=std_logic lab=STAGE10_N}
C {lab_pin.sym} 8660 60 0 0 {name=l260 sig_type=std_logic lab=VB}
C {lab_pin.sym} 8760 -100 0 1 {name=l261 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 8760 120 0 1 {name=l262 sig_type=std_logic lab=VEE}
C {cml_bias_2.sym} 9020 0 0 0 {name=xbias8}
C {lab_pin.sym} 9120 0 0 1 {name=l263 sig_type=std_logic lab=VB}
C {lab_pin.sym} 9020 -100 0 1 {name=l264 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 9020 100 0 1 {name=l265 sig_type=std_logic lab=VEE}
C {cml_div2_2.sym} 9280 0 0 0 {name=xdiv10}
C {lab_pin.sym} 9180 -40 0 0 {name=l266 sig_type=std_logic lab=CLOCK10}
C {lab_pin.sym} 9180 -20 0 0 {name=l267 sig_type=std_logic lab=CLOCK10_N}
C {lab_pin.sym} 9380 -40 0 1 {name=l268 sig_type=std_logic lab=I}
C {lab_pin.sym} 9380 -20 0 1 {name=l269 sig_type=std_logic lab=I_N}
C {lab_pin.sym} 9380 0 0 1 {name=l270 sig_type=std_logic lab=HALF10_Q}
C {lab_pin.sym} 9380 20 0 1 {name=l271 sig_type=std_logic lab=HALF10_Q_N}
C {lab_pin.sym} 9180 40 0 0 {name=l272 sig_type=std_logic lab=VB}
C {lab_pin.sym} 9280 -100 0 1 {name=l273 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 9280 100 0 1 {name=l274 sig_type=std_logic lab=VEE}
C {ipin.sym} -800 -340 0 0 {name=p275 lab=A}
C {ipin.sym} -800 -300 0 0 {name=p276 lab=A_N}
C {opin.sym} -700 -340 0 0 {name=p277 lab=I}
C {opin.sym} -700 -300 0 0 {name=p278 lab=I_N}
C {iopin.sym} -800 -260 2 0 {name=p279 lab=VB}
C {iopin.sym} -800 -220 2 0 {name=p280 lab=VCC}
C {iopin.sym} -800 -180 2 0 {name=p281 lab=VEE}
