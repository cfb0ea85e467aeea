v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Read path} 0 -1500 0 0 0.6 0.6 {}
C {iopin.sym} 20 -1440 0 0 {name=p1 lab=VDD}
C {iopin.sym} 20 -1415 0 0 {name=p2 lab=VSS}
C {ipin.sym} 20 -1390 0 0 {name=p3 lab=VREF}
C {iopin.sym} 20 -1365 0 0 {name=p4 lab=IBIAS}
C {ipin.sym} 20 -1340 0 0 {name=p5 lab=CLK}
C {ipin.sym} 20 -1315 0 0 {name=p6 lab=RST_N}
C {ipin.sym} 20 -1290 0 0 {name=p7 lab=SE}
C {iopin.sym} 20 -1265 0 0 {name=p8 lab=BL}
C {iopin.sym} 20 -1240 0 0 {name=p9 lab=RBL1}
C {iopin.sym} 20 -1215 0 0 {name=p10 lab=RBL2}
C {iopin.sym} 20 -1190 0 0 {name=p11 lab=RBL3}
C {opin.sym} 20 -1165 0 0 {name=p12 lab=WLEN}
C {opin.sym} 20 -1140 0 0 {name=p13 lab=D1}
C {opin.sym} 20 -1115 0 0 {name=p14 lab=D0}
C {opin.sym} 20 -1090 0 0 {name=p15 lab=VALID}
T {The analog read core and the synthesised sequencer that runs it} 0 -1000 0 0 0.3 0.3 {}
C {read_core.sym} 400 -700 0 0 {name=xcore}
C {lab_pin.sym} 300 -700 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 -660 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 -620 0 0 {name=l3 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 300 -580 0 0 {name=l4 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 300 -540 0 0 {name=l5 sig_type=std_logic lab=RST_N}
C {lab_pin.sym} 300 -500 0 0 {name=l6 sig_type=std_logic lab=BL}
C {lab_pin.sym} 300 -460 0 0 {name=l7 sig_type=std_logic lab=RBL1}
C {lab_pin.sym} 300 -420 0 0 {name=l8 sig_type=std_logic lab=RBL2}
C {lab_pin.sym} 300 -380 0 0 {name=l9 sig_type=std_logic lab=RBL3}
C {lab_pin.sym} 300 -340 0 0 {name=l10 sig_type=std_logic lab=PRECHARGE}
C {lab_pin.sym} 300 -300 0 0 {name=l11 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 300 -260 0 0 {name=l12 sig_type=std_logic lab=LATCH}
C {lab_pin.sym} 500 -700 0 1 {name=l13 sig_type=std_logic lab=T1}
C {lab_pin.sym} 500 -660 0 1 {name=l14 sig_type=std_logic lab=T2}
C {lab_pin.sym} 500 -620 0 1 {name=l15 sig_type=std_logic lab=T3}
C {lab_pin.sym} 500 -580 0 1 {name=l16 sig_type=std_logic lab=DONE1}
C {lab_pin.sym} 500 -540 0 1 {name=l17 sig_type=std_logic lab=DONE2}
C {lab_pin.sym} 500 -500 0 1 {name=l18 sig_type=std_logic lab=DONE3}
C {read_sequencer.sym} 1900 -700 0 0 {name=xsequencer}
C {lab_pin.sym} 1800 -800 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1800 -780 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1800 -760 0 0 {name=l21 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1800 -740 0 0 {name=l22 sig_type=std_logic lab=RST_N}
C {lab_pin.sym} 1800 -720 0 0 {name=l23 sig_type=std_logic lab=SE}
C {lab_pin.sym} 1800 -700 0 0 {name=l24 sig_type=std_logic lab=T1}
C {lab_pin.sym} 1800 -680 0 0 {name=l25 sig_type=std_logic lab=T2}
C {lab_pin.sym} 1800 -660 0 0 {name=l26 sig_type=std_logic lab=T3}
C {lab_pin.sym} 1800 -640 0 0 {name=l27 sig_type=std_logic lab=DONE1}
C {lab_pin.sym} 1800 -620 0 0 {name=l28 sig_type=std_logic lab=DONE2}
C {lab_pin.sym} 1800 -600 0 0 {name=l29 sig_type=std_logic lab=DONE3}
C {lab_pin.sym} 2000 -800 0 1 {name=l30 sig_type=std_logic lab=WLEN}
C {lab_pin.sym} 2000 -780 0 1 {name=l31 sig_type=std_logic lab=PRECHARGE}
C {lab_pin.sym} 2000 -760 0 1 {name=l32 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 2000 -740 0 1 {name=l33 sig_type=std_logic lab=LATCH}
C {lab_pin.sym} 2000 -720 0 1 {name=l34 sig_type=std_logic lab=D0}
C {lab_pin.sym} 2000 -700 0 1 {name=l35 sig_type=std_logic lab=D1}
C {lab_pin.sym} 2000 -680 0 1 {name=l36 sig_type=std_logic lab=VALID}
