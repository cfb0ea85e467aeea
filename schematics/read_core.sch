v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Read core} 0 -1500 0 0 0.6 0.6 {}
C {iopin.sym} 20 -1440 0 0 {name=p1 lab=VDD}
C {iopin.sym} 20 -1415 0 0 {name=p2 lab=VSS}
C {ipin.sym} 20 -1390 0 0 {name=p3 lab=VREF}
C {iopin.sym} 20 -1365 0 0 {name=p4 lab=IBIAS}
C {ipin.sym} 20 -1340 0 0 {name=p5 lab=RST_N}
C {iopin.sym} 20 -1315 0 0 {name=p6 lab=BL}
C {iopin.sym} 20 -1290 0 0 {name=p7 lab=RBL1}
C {iopin.sym} 20 -1265 0 0 {name=p8 lab=RBL2}
C {iopin.sym} 20 -1240 0 0 {name=p9 lab=RBL3}
C {ipin.sym} 20 -1215 0 0 {name=p10 lab=PRECHARGE}
C {ipin.sym} 20 -1190 0 0 {name=p11 lab=HOLD}
C {ipin.sym} 20 -1165 0 0 {name=p12 lab=LATCH}
C {opin.sym} 20 -1140 0 0 {name=p13 lab=T1}
C {opin.sym} 20 -1115 0 0 {name=p14 lab=T2}
C {opin.sym} 20 -1090 0 0 {name=p15 lab=T3}
C {opin.sym} 20 -1065 0 0 {name=p16 lab=DONE1}
C {opin.sym} 20 -1040 0 0 {name=p17 lab=DONE2}
C {opin.sym} 20 -1015 0 0 {name=p18 lab=DONE3}
T {Data column: clamp, mirror with three copies to A1 to A3} 0 -1100 0 0 0.3 0.3 {}
T {Reference columns: same clamp and mirror. Mirror k drives Bk from OUTk, and its other two
outputs drive the spare inputs of the comparators of the same index, so that every mirror's
OUTj always sees comparator j's load. Net REFERENCEk_COPYj is mirror k's copy j.} 0 -300 0 0 0.3 0.3 {}
T {Integrating nodes: each comparator's own capacitor array, 266, 133 and 66 fF
per node at tt, so B sits near 0.22 V at LATCH after a 3.85 ns effective window} 1300 -1150 0 0 0.3 0.3 {}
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
C {lab_pin.sym} 990 -60 0 1 {name=l37 sig_type=std_logic lab=REFERENCE1_COPY2}
C {lab_pin.sym} 990 -20 0 1 {name=l38 sig_type=std_logic lab=REFERENCE1_COPY3}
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
C {lab_pin.sym} 990 150 0 1 {name=l52 sig_type=std_logic lab=REFERENCE2_COPY1}
C {lab_pin.sym} 990 190 0 1 {name=l53 sig_type=std_logic lab=B2}
C {lab_pin.sym} 990 230 0 1 {name=l54 sig_type=std_logic lab=REFERENCE2_COPY3}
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
C {lab_pin.sym} 990 400 0 1 {name=l68 sig_type=std_logic lab=REFERENCE3_COPY1}
C {lab_pin.sym} 990 440 0 1 {name=l69 sig_type=std_logic lab=REFERENCE3_COPY2}
C {lab_pin.sym} 990 480 0 1 {name=l70 sig_type=std_logic lab=B3}
C {current_comparator.sym} 1400 -900 0 0 {name=xcomparator1}
C {lab_pin.sym} 1310 -990 0 0 {name=l401 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1310 -950 0 0 {name=l402 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1310 -910 0 0 {name=l403 sig_type=std_logic lab=A1}
C {lab_pin.sym} 1310 -870 0 0 {name=l404 sig_type=std_logic lab=B1}
C {lab_pin.sym} 1310 -830 0 0 {name=l405 sig_type=std_logic lab=REFERENCE2_COPY1}
C {lab_pin.sym} 1310 -790 0 0 {name=l406 sig_type=std_logic lab=REFERENCE3_COPY1}
C {lab_pin.sym} 1310 -750 0 0 {name=l407 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 1310 -710 0 0 {name=l408 sig_type=std_logic lab=LATCH}
C {lab_pin.sym} 1490 -910 0 1 {name=l409 sig_type=std_logic lab=T1}
C {lab_pin.sym} 1490 -870 0 1 {name=l410 sig_type=std_logic lab=DONE1}
C {lab_pin.sym} 1490 -990 0 1 {name=l500 sig_type=std_logic lab=SHIFT1}
C {lab_pin.sym} 1490 -830 0 1 {name=l501 sig_type=std_logic lab=INTEGRATE_A1}
C {lab_pin.sym} 1490 -790 0 1 {name=l502 sig_type=std_logic lab=INTEGRATE_B1}
C {lab_pin.sym} 1490 -750 0 1 {name=l503 sig_type=std_logic lab=INTEGRATE_SPARE1_1}
C {lab_pin.sym} 1490 -710 0 1 {name=l504 sig_type=std_logic lab=INTEGRATE_SPARE2_1}
C {integrating_capacitors_15u.sym} 1750 -860 0 0 {name=xcapacitors1}
C {lab_pin.sym} 1660 -910 0 0 {name=l505 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1660 -870 0 0 {name=l506 sig_type=std_logic lab=SHIFT1}
C {lab_pin.sym} 1840 -910 0 1 {name=l507 sig_type=std_logic lab=INTEGRATE_A1}
C {lab_pin.sym} 1840 -870 0 1 {name=l508 sig_type=std_logic lab=INTEGRATE_B1}
C {lab_pin.sym} 1840 -830 0 1 {name=l509 sig_type=std_logic lab=INTEGRATE_SPARE1_1}
C {lab_pin.sym} 1840 -810 0 1 {name=l510 sig_type=std_logic lab=INTEGRATE_SPARE2_1}
C {current_comparator.sym} 1400 -500 0 0 {name=xcomparator2}
C {lab_pin.sym} 1310 -590 0 0 {name=l411 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1310 -550 0 0 {name=l412 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1310 -510 0 0 {name=l413 sig_type=std_logic lab=A2}
C {lab_pin.sym} 1310 -470 0 0 {name=l414 sig_type=std_logic lab=B2}
C {lab_pin.sym} 1310 -430 0 0 {name=l415 sig_type=std_logic lab=REFERENCE1_COPY2}
C {lab_pin.sym} 1310 -390 0 0 {name=l416 sig_type=std_logic lab=REFERENCE3_COPY2}
C {lab_pin.sym} 1310 -350 0 0 {name=l417 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 1310 -310 0 0 {name=l418 sig_type=std_logic lab=LATCH}
C {lab_pin.sym} 1490 -510 0 1 {name=l419 sig_type=std_logic lab=T2}
C {lab_pin.sym} 1490 -470 0 1 {name=l420 sig_type=std_logic lab=DONE2}
C {lab_pin.sym} 1490 -590 0 1 {name=l511 sig_type=std_logic lab=SHIFT2}
C {lab_pin.sym} 1490 -430 0 1 {name=l512 sig_type=std_logic lab=INTEGRATE_A2}
C {lab_pin.sym} 1490 -390 0 1 {name=l513 sig_type=std_logic lab=INTEGRATE_B2}
C {lab_pin.sym} 1490 -350 0 1 {name=l514 sig_type=std_logic lab=INTEGRATE_SPARE1_2}
C {lab_pin.sym} 1490 -310 0 1 {name=l515 sig_type=std_logic lab=INTEGRATE_SPARE2_2}
C {integrating_capacitors_7u5.sym} 1750 -460 0 0 {name=xcapacitors2}
C {lab_pin.sym} 1660 -510 0 0 {name=l516 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1660 -470 0 0 {name=l517 sig_type=std_logic lab=SHIFT2}
C {lab_pin.sym} 1840 -510 0 1 {name=l518 sig_type=std_logic lab=INTEGRATE_A2}
C {lab_pin.sym} 1840 -470 0 1 {name=l519 sig_type=std_logic lab=INTEGRATE_B2}
C {lab_pin.sym} 1840 -430 0 1 {name=l520 sig_type=std_logic lab=INTEGRATE_SPARE1_2}
C {lab_pin.sym} 1840 -410 0 1 {name=l521 sig_type=std_logic lab=INTEGRATE_SPARE2_2}
C {current_comparator.sym} 1400 -100 0 0 {name=xcomparator3}
C {lab_pin.sym} 1310 -190 0 0 {name=l421 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1310 -150 0 0 {name=l422 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1310 -110 0 0 {name=l423 sig_type=std_logic lab=A3}
C {lab_pin.sym} 1310 -70 0 0 {name=l424 sig_type=std_logic lab=B3}
C {lab_pin.sym} 1310 -30 0 0 {name=l425 sig_type=std_logic lab=REFERENCE1_COPY3}
C {lab_pin.sym} 1310 10 0 0 {name=l426 sig_type=std_logic lab=REFERENCE2_COPY3}
C {lab_pin.sym} 1310 50 0 0 {name=l427 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 1310 90 0 0 {name=l428 sig_type=std_logic lab=LATCH}
C {lab_pin.sym} 1490 -110 0 1 {name=l429 sig_type=std_logic lab=T3}
C {lab_pin.sym} 1490 -70 0 1 {name=l430 sig_type=std_logic lab=DONE3}
C {lab_pin.sym} 1490 -190 0 1 {name=l522 sig_type=std_logic lab=SHIFT3}
C {lab_pin.sym} 1490 -30 0 1 {name=l523 sig_type=std_logic lab=INTEGRATE_A3}
C {lab_pin.sym} 1490 10 0 1 {name=l524 sig_type=std_logic lab=INTEGRATE_B3}
C {lab_pin.sym} 1490 50 0 1 {name=l525 sig_type=std_logic lab=INTEGRATE_SPARE1_3}
C {lab_pin.sym} 1490 90 0 1 {name=l526 sig_type=std_logic lab=INTEGRATE_SPARE2_3}
C {integrating_capacitors_3u75.sym} 1750 -60 0 0 {name=xcapacitors3}
C {lab_pin.sym} 1660 -110 0 0 {name=l527 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1660 -70 0 0 {name=l528 sig_type=std_logic lab=SHIFT3}
C {lab_pin.sym} 1840 -110 0 1 {name=l529 sig_type=std_logic lab=INTEGRATE_A3}
C {lab_pin.sym} 1840 -70 0 1 {name=l530 sig_type=std_logic lab=INTEGRATE_B3}
C {lab_pin.sym} 1840 -30 0 1 {name=l531 sig_type=std_logic lab=INTEGRATE_SPARE1_3}
C {lab_pin.sym} 1840 -10 0 1 {name=l532 sig_type=std_logic lab=INTEGRATE_SPARE2_3}
C {supply_decap.sym} 200 -400 0 0 {name=xdecap}
C {lab_pin.sym} 120 -420 0 0 {name=l200 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 -380 0 0 {name=l201 sig_type=std_logic lab=VSS}
