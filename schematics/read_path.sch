v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Read path} 0 -1500 0 0 0.6 0.6 {}
T {Data column: clamp, mirror with three copies to A1 to A3} 0 -1100 0 0 0.3 0.3 {}
T {Reference columns: same clamp and mirror, one copy to Bk,
OUT2 and OUT3 tied to VDD as gate-load dummies} 0 -300 0 0 0.3 0.3 {}
T {Integrating capacitance per comparator, I x 5 ns / 0.45 V
at its threshold: 167, 83 and 42 fF} 1300 -1100 0 0 0.3 0.3 {}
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
C {bias_gen.sym} 200 -700 0 0 {name=xbias}
C {lab_pin.sym} 120 -750 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 -710 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 -670 0 0 {name=l3 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 280 -750 0 1 {name=l4 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 280 -710 0 1 {name=l5 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 280 -670 0 1 {name=l6 sig_type=std_logic lab=VMIR}
C {bitline_clamp.sym} 500 -900 0 0 {name=xclamp0}
C {lab_pin.sym} 420 -970 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 -930 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -890 0 0 {name=l9 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 580 -970 0 1 {name=l10 sig_type=std_logic lab=BL}
C {lab_pin.sym} 580 -930 0 1 {name=l11 sig_type=std_logic lab=DRAIN0}
C {lab_pin.sym} 420 -850 0 0 {name=l12 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 420 -830 0 0 {name=l13 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 580 -850 0 1 {name=l14 sig_type=std_logic lab=RST_N}
C {column_mirror.sym} 900 -900 0 0 {name=xmirror0}
C {lab_pin.sym} 810 -990 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 810 -950 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 810 -910 0 0 {name=l17 sig_type=std_logic lab=DRAIN0}
C {lab_pin.sym} 810 -870 0 0 {name=l18 sig_type=std_logic lab=VMIR}
C {lab_pin.sym} 810 -830 0 0 {name=l19 sig_type=std_logic lab=PRECHARGE}
C {lab_pin.sym} 990 -950 0 1 {name=l20 sig_type=std_logic lab=A1}
C {lab_pin.sym} 990 -910 0 1 {name=l21 sig_type=std_logic lab=A2}
C {lab_pin.sym} 990 -870 0 1 {name=l22 sig_type=std_logic lab=A3}
C {bitline_clamp.sym} 500 -50 0 0 {name=xclamp1}
C {lab_pin.sym} 420 -120 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 -80 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -40 0 0 {name=l25 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 580 -120 0 1 {name=l26 sig_type=std_logic lab=RBL1}
C {lab_pin.sym} 580 -80 0 1 {name=l27 sig_type=std_logic lab=DRAIN1}
C {lab_pin.sym} 420 0 0 0 {name=l28 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 420 20 0 0 {name=l29 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 580 0 0 1 {name=l30 sig_type=std_logic lab=RST_N}
C {column_mirror.sym} 900 -50 0 0 {name=xmirror1}
C {lab_pin.sym} 810 -140 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 810 -100 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 810 -60 0 0 {name=l33 sig_type=std_logic lab=DRAIN1}
C {lab_pin.sym} 810 -20 0 0 {name=l34 sig_type=std_logic lab=VMIR}
C {lab_pin.sym} 810 20 0 0 {name=l35 sig_type=std_logic lab=PRECHARGE}
C {lab_pin.sym} 990 -100 0 1 {name=l36 sig_type=std_logic lab=B1}
C {lab_pin.sym} 990 -60 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 990 -20 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {bitline_clamp.sym} 500 200 0 0 {name=xclamp2}
C {lab_pin.sym} 420 130 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 170 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 210 0 0 {name=l41 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 580 130 0 1 {name=l42 sig_type=std_logic lab=RBL2}
C {lab_pin.sym} 580 170 0 1 {name=l43 sig_type=std_logic lab=DRAIN2}
C {lab_pin.sym} 420 250 0 0 {name=l44 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 420 270 0 0 {name=l45 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 580 250 0 1 {name=l46 sig_type=std_logic lab=RST_N}
C {column_mirror.sym} 900 200 0 0 {name=xmirror2}
C {lab_pin.sym} 810 110 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 810 150 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 810 190 0 0 {name=l49 sig_type=std_logic lab=DRAIN2}
C {lab_pin.sym} 810 230 0 0 {name=l50 sig_type=std_logic lab=VMIR}
C {lab_pin.sym} 810 270 0 0 {name=l51 sig_type=std_logic lab=PRECHARGE}
C {lab_pin.sym} 990 150 0 1 {name=l52 sig_type=std_logic lab=B2}
C {lab_pin.sym} 990 190 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 990 230 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {bitline_clamp.sym} 500 450 0 0 {name=xclamp3}
C {lab_pin.sym} 420 380 0 0 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 420 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 460 0 0 {name=l57 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 580 380 0 1 {name=l58 sig_type=std_logic lab=RBL3}
C {lab_pin.sym} 580 420 0 1 {name=l59 sig_type=std_logic lab=DRAIN3}
C {lab_pin.sym} 420 500 0 0 {name=l60 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 420 520 0 0 {name=l61 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 580 500 0 1 {name=l62 sig_type=std_logic lab=RST_N}
C {column_mirror.sym} 900 450 0 0 {name=xmirror3}
C {lab_pin.sym} 810 360 0 0 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 810 400 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 810 440 0 0 {name=l65 sig_type=std_logic lab=DRAIN3}
C {lab_pin.sym} 810 480 0 0 {name=l66 sig_type=std_logic lab=VMIR}
C {lab_pin.sym} 810 520 0 0 {name=l67 sig_type=std_logic lab=PRECHARGE}
C {lab_pin.sym} 990 400 0 1 {name=l68 sig_type=std_logic lab=B3}
C {lab_pin.sym} 990 440 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 990 480 0 1 {name=l70 sig_type=std_logic lab=VDD}
C {current_comparator.sym} 1400 -900 0 0 {name=xcomparator1 cap_width=16e-6}
C {lab_pin.sym} 1310 -990 0 0 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1310 -950 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1310 -910 0 0 {name=l73 sig_type=std_logic lab=A1}
C {lab_pin.sym} 1310 -870 0 0 {name=l74 sig_type=std_logic lab=B1}
C {lab_pin.sym} 1310 -830 0 0 {name=l75 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 1310 -790 0 0 {name=l76 sig_type=std_logic lab=LATCH}
C {lab_pin.sym} 1490 -910 0 1 {name=l77 sig_type=std_logic lab=T1}
C {lab_pin.sym} 1490 -870 0 1 {name=l78 sig_type=std_logic lab=DONE1}
C {current_comparator.sym} 1400 -600 0 0 {name=xcomparator2 cap_width=6.9e-6}
C {lab_pin.sym} 1310 -690 0 0 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1310 -650 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1310 -610 0 0 {name=l81 sig_type=std_logic lab=A2}
C {lab_pin.sym} 1310 -570 0 0 {name=l82 sig_type=std_logic lab=B2}
C {lab_pin.sym} 1310 -530 0 0 {name=l83 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 1310 -490 0 0 {name=l84 sig_type=std_logic lab=LATCH}
C {lab_pin.sym} 1490 -610 0 1 {name=l85 sig_type=std_logic lab=T2}
C {lab_pin.sym} 1490 -570 0 1 {name=l86 sig_type=std_logic lab=DONE2}
C {current_comparator.sym} 1400 -300 0 0 {name=xcomparator3 cap_width=2.4e-6}
C {lab_pin.sym} 1310 -390 0 0 {name=l87 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1310 -350 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1310 -310 0 0 {name=l89 sig_type=std_logic lab=A3}
C {lab_pin.sym} 1310 -270 0 0 {name=l90 sig_type=std_logic lab=B3}
C {lab_pin.sym} 1310 -230 0 0 {name=l91 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 1310 -190 0 0 {name=l92 sig_type=std_logic lab=LATCH}
C {lab_pin.sym} 1490 -310 0 1 {name=l93 sig_type=std_logic lab=T3}
C {lab_pin.sym} 1490 -270 0 1 {name=l94 sig_type=std_logic lab=DONE3}
C {read_sequencer.sym} 1900 -700 0 0 {name=xsequencer}
C {lab_pin.sym} 1800 -800 0 0 {name=l95 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1800 -780 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1800 -760 0 0 {name=l97 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1800 -740 0 0 {name=l98 sig_type=std_logic lab=RST_N}
C {lab_pin.sym} 1800 -720 0 0 {name=l99 sig_type=std_logic lab=SE}
C {lab_pin.sym} 1800 -700 0 0 {name=l100 sig_type=std_logic lab=T1}
C {lab_pin.sym} 1800 -680 0 0 {name=l101 sig_type=std_logic lab=T2}
C {lab_pin.sym} 1800 -660 0 0 {name=l102 sig_type=std_logic lab=T3}
C {lab_pin.sym} 1800 -640 0 0 {name=l103 sig_type=std_logic lab=DONE1}
C {lab_pin.sym} 1800 -620 0 0 {name=l104 sig_type=std_logic lab=DONE2}
C {lab_pin.sym} 1800 -600 0 0 {name=l105 sig_type=std_logic lab=DONE3}
C {lab_pin.sym} 2000 -800 0 1 {name=l106 sig_type=std_logic lab=WLEN}
C {lab_pin.sym} 2000 -780 0 1 {name=l107 sig_type=std_logic lab=PRECHARGE}
C {lab_pin.sym} 2000 -760 0 1 {name=l108 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 2000 -740 0 1 {name=l109 sig_type=std_logic lab=LATCH}
C {lab_pin.sym} 2000 -720 0 1 {name=l110 sig_type=std_logic lab=D0}
C {lab_pin.sym} 2000 -700 0 1 {name=l111 sig_type=std_logic lab=D1}
C {lab_pin.sym} 2000 -680 0 1 {name=l112 sig_type=std_logic lab=VALID}
C {supply_decap.sym} 200 -400 0 0 {name=xdecap}
C {lab_pin.sym} 120 -420 0 0 {name=l200 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 -380 0 0 {name=l201 sig_type=std_logic lab=VSS}
