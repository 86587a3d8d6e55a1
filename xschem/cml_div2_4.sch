v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {the master is open while CLK is low, the slave while CLK is high; the slave's inverted output feeds the master} -600 -420 0 0 0.25 0.25 {}
N -280 -40 -300 -40 {lab=I_N}
N -280 -20 -300 -20 {lab=I}
N -280 20 -300 20 {lab=CLK_N}
N -280 40 -300 40 {lab=CLK}
N -120 -40 -100 -40 {lab=Q}
N -120 -20 -100 -20 {lab=Q_N}
N -280 60 -300 60 {lab=VB}
N -200 -80 -200 -100 {lab=VCC}
N -200 100 -200 120 {lab=VEE}
N 120 -40 100 -40 {lab=Q}
N 120 -20 100 -20 {lab=Q_N}
N 120 20 100 20 {lab=CLK}
N 120 40 100 40 {lab=CLK_N}
N 280 -40 300 -40 {lab=I}
N 280 -20 300 -20 {lab=I_N}
N 120 60 100 60 {lab=VB}
N 200 -80 200 -100 {lab=VCC}
N 200 100 200 120 {lab=VEE}
C {cml_latch_4.sym} -200 0 0 0 {name=xmaster}
C {lab_pin.sym} -300 -40 0 0 {name=l1 sig_type=std_logic lab=I_N}
C {lab_pin.sym} -300 -20 0 0 {name=l2 sig_type=std_logic lab=I}
C {lab_pin.sym} -300 20 0 0 {name=l3 sig_type=std_logic lab=CLK_N}
C {lab_pin.sym} -300 40 0 0 {name=l4 sig_type=std_logic lab=CLK}
C {lab_pin.sym} -100 -40 0 1 {name=l5 sig_type=std_logic lab=Q}
C {lab_pin.sym} -100 -20 0 1 {name=l6 sig_type=std_logic lab=Q_N}
C {lab_pin.sym} -300 60 0 0 {name=l7 sig_type=std_logic lab=VB}
C {lab_pin.sym} -200 -100 0 1 {name=l8 sig_type=std_logic lab=VCC}
C {lab_pin.sym} -200 120 0 1 {name=l9 sig_type=std_logic lab=VEE}
C {cml_latch_4.sym} 200 0 0 0 {name=xslave}
C {lab_pin.sym} 100 -40 0 0 {name=l10 sig_type=std_logic lab=Q}
C {lab_pin.sym} 100 -20 0 0 {name=l11 sig_type=std_logic lab=Q_N}
C {lab_pin.sym} 100 20 0 0 {name=l12 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 100 40 0 0 {name=l13 sig_type=std_logic lab=CLK_N}
C {lab_pin.sym} 300 -40 0 1 {name=l14 sig_type=std_logic lab=I}
C {lab_pin.sym} 300 -20 0 1 {name=l15 sig_type=std_logic lab=I_N}
C {lab_pin.sym} 100 60 0 0 {name=l16 sig_type=std_logic lab=VB}
C {lab_pin.sym} 200 -100 0 1 {name=l17 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 200 120 0 1 {name=l18 sig_type=std_logic lab=VEE}
C {ipin.sym} -800 -340 0 0 {name=p19 lab=CLK}
C {ipin.sym} -800 -300 0 0 {name=p20 lab=CLK_N}
C {opin.sym} -700 -340 0 0 {name=p21 lab=I}
C {opin.sym} -700 -300 0 0 {name=p22 lab=I_N}
C {opin.sym} -700 -260 0 0 {name=p23 lab=Q}
C {opin.sym} -700 -220 0 0 {name=p24 lab=Q_N}
C {iopin.sym} -800 -180 2 0 {name=p25 lab=VB}
C {iopin.sym} -800 -140 2 0 {name=p26 lab=VCC}
C {iopin.sym} -800 -100 2 0 {name=p27 lab=VEE}
