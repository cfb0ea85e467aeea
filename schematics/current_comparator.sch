v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Current comparator} 40 -1000 0 0 0.5 0.5 {}
C {iopin.sym} 60 -900 0 0 {name=p1 lab=VDD}
C {iopin.sym} 60 -870 0 0 {name=p2 lab=VSS}
C {ipin.sym} 60 -840 0 0 {name=p3 lab=A}
C {ipin.sym} 60 -810 0 0 {name=p4 lab=B}
C {ipin.sym} 60 -780 0 0 {name=p5 lab=HOLD}
C {ipin.sym} 60 -750 0 0 {name=p6 lab=LATCH}
C {opin.sym} 220 -900 0 0 {name=p7 lab=T}
C {opin.sym} 220 -870 0 0 {name=p8 lab=DONE}
T {The instance parameter cap_width sets the width of both integrating capacitors.
Node capacitance is 9.08 fF/um x cap_width + 0.5 fF of MIM plus 20 fF of devices and wire.
Use 16e-6, 6.9e-6 and 2.4e-6 for the 15, 7.5 and 3.75 uA thresholds (167, 83 and 42 fF).} 40 -700 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -500 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -530 0 1 {name=l1 sig_type=std_logic lab=A}
C {lab_pin.sym} 180 -500 0 0 {name=l2 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 220 -470 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 -500 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {Hold switches, full VDD on the gate.
W = 1u holds 22 uA within 25 mV at ss, -40 C, 1.03 V.} 140 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -500 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -530 0 1 {name=l5 sig_type=std_logic lab=B}
C {lab_pin.sym} 480 -500 0 0 {name=l6 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 520 -470 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 -500 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 800 -500 0 0 {name=C1 model=cap_cmim w='cap_width' l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -530 0 0 {name=l9 sig_type=std_logic lab=A}
C {lab_pin.sym} 800 -470 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {Integrating capacitors, kit MIM,
width from the instance parameter} 740 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 -500 0 0 {name=C2 model=cap_cmim w='cap_width' l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -530 0 0 {name=l11 sig_type=std_logic lab=B}
C {lab_pin.sym} 1000 -470 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 -500 0 0 {name=CW1 model=cap_cmim w=2e-6 l=2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -530 0 0 {name=l13 sig_type=std_logic lab=A}
C {lab_pin.sym} 1200 -470 0 0 {name=l14 sig_type=std_logic lab=VSS}
T {wire load estimate,
6 fF on A and on B} 1140 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 -500 0 0 {name=CW2 model=cap_cmim w=2e-6 l=2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -530 0 0 {name=l15 sig_type=std_logic lab=B}
C {lab_pin.sym} 1400 -470 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -250 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -280 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 -250 0 0 {name=l18 sig_type=std_logic lab=LATCH}
C {lab_pin.sym} 220 -220 0 1 {name=l19 sig_type=std_logic lab=LATCH_B}
C {lab_pin.sym} 220 -250 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {LATCH inverter, drives the tail
and the four reset switches} 140 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -250 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -280 0 1 {name=l21 sig_type=std_logic lab=LATCH_B}
C {lab_pin.sym} 480 -250 0 0 {name=l22 sig_type=std_logic lab=LATCH}
C {lab_pin.sym} 520 -220 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 -250 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l26 sig_type=std_logic lab=LATCH_B}
C {lab_pin.sym} 220 30 0 1 {name=l27 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 220 0 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {Tail, off while LATCH is low} 140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=M6 l=0.25u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l29 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 480 0 0 0 {name=l30 sig_type=std_logic lab=A}
C {lab_pin.sym} 520 30 0 1 {name=l31 sig_type=std_logic lab=SIDE_A}
C {lab_pin.sym} 520 0 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {Input pair, WL = 3 um2 for 1.8 mV pair sigma.
W/L = 48 because the inputs sit at 0.4 to 0.6 V,
so the pair has little overdrive when it fires.} 440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M7 l=0.25u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l33 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 780 0 0 0 {name=l34 sig_type=std_logic lab=B}
C {lab_pin.sym} 820 30 0 1 {name=l35 sig_type=std_logic lab=SIDE_B}
C {lab_pin.sym} 820 0 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=M8 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l37 sig_type=std_logic lab=SIDE_A}
C {lab_pin.sym} 180 300 0 0 {name=l38 sig_type=std_logic lab=OUT_B}
C {lab_pin.sym} 220 330 0 1 {name=l39 sig_type=std_logic lab=OUT_A}
C {lab_pin.sym} 220 300 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {Cross-coupled PMOS, 0.30 mV/mV of
their mismatch reaches the input} 140 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 300 0 0 {name=M9 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 270 0 1 {name=l41 sig_type=std_logic lab=SIDE_B}
C {lab_pin.sym} 480 300 0 0 {name=l42 sig_type=std_logic lab=OUT_A}
C {lab_pin.sym} 520 330 0 1 {name=l43 sig_type=std_logic lab=OUT_B}
C {lab_pin.sym} 520 300 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l45 sig_type=std_logic lab=OUT_A}
C {lab_pin.sym} 780 300 0 0 {name=l46 sig_type=std_logic lab=OUT_B}
C {lab_pin.sym} 820 330 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 300 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {Cross-coupled NMOS, 0.11 mV/mV of
their mismatch reaches the input} 740 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 300 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 270 0 1 {name=l49 sig_type=std_logic lab=OUT_B}
C {lab_pin.sym} 1080 300 0 0 {name=l50 sig_type=std_logic lab=OUT_A}
C {lab_pin.sym} 1120 330 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 300 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l53 sig_type=std_logic lab=SIDE_A}
C {lab_pin.sym} 180 600 0 0 {name=l54 sig_type=std_logic lab=LATCH_B}
C {lab_pin.sym} 220 630 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 600 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {Reset switches, all four nodes to VSS
while LATCH is low. Minimum width keeps
their load and gate kick off the nodes.} 140 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 600 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 570 0 1 {name=l57 sig_type=std_logic lab=SIDE_B}
C {lab_pin.sym} 480 600 0 0 {name=l58 sig_type=std_logic lab=LATCH_B}
C {lab_pin.sym} 520 630 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 600 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l61 sig_type=std_logic lab=OUT_A}
C {lab_pin.sym} 780 600 0 0 {name=l62 sig_type=std_logic lab=LATCH_B}
C {lab_pin.sym} 820 630 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 600 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 600 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 570 0 1 {name=l65 sig_type=std_logic lab=OUT_B}
C {lab_pin.sym} 1080 600 0 0 {name=l66 sig_type=std_logic lab=LATCH_B}
C {lab_pin.sym} 1120 630 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 600 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 900 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 870 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 900 0 0 {name=l70 sig_type=std_logic lab=OUT_A}
C {lab_pin.sym} 220 930 0 1 {name=l71 sig_type=std_logic lab=SET_B}
C {lab_pin.sym} 220 900 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {Output inverters, equal loads on both sides} 140 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 900 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 870 0 1 {name=l73 sig_type=std_logic lab=SET_B}
C {lab_pin.sym} 480 900 0 0 {name=l74 sig_type=std_logic lab=OUT_A}
C {lab_pin.sym} 520 930 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 900 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 900 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 900 0 0 {name=l78 sig_type=std_logic lab=OUT_B}
C {lab_pin.sym} 820 930 0 1 {name=l79 sig_type=std_logic lab=RESET_B}
C {lab_pin.sym} 820 900 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 900 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 870 0 1 {name=l81 sig_type=std_logic lab=RESET_B}
C {lab_pin.sym} 1080 900 0 0 {name=l82 sig_type=std_logic lab=OUT_B}
C {lab_pin.sym} 1120 930 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 900 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {SR latch of two NAND gates holds T between reads} 40 1110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1200 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 1 {name=l85 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 1200 0 0 {name=l86 sig_type=std_logic lab=SET_B}
C {lab_pin.sym} 220 1230 0 1 {name=l87 sig_type=std_logic lab=T}
C {lab_pin.sym} 220 1200 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1200 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1170 0 1 {name=l89 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 1200 0 0 {name=l90 sig_type=std_logic lab=T_B}
C {lab_pin.sym} 520 1230 0 1 {name=l91 sig_type=std_logic lab=T}
C {lab_pin.sym} 520 1200 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l93 sig_type=std_logic lab=T}
C {lab_pin.sym} 780 1200 0 0 {name=l94 sig_type=std_logic lab=T_B}
C {lab_pin.sym} 820 1230 0 1 {name=l95 sig_type=std_logic lab=STACK_T}
C {lab_pin.sym} 820 1200 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {The feedback input, which moves last,
drives the NMOS next to the output} 740 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1200 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1170 0 1 {name=l97 sig_type=std_logic lab=STACK_T}
C {lab_pin.sym} 1080 1200 0 0 {name=l98 sig_type=std_logic lab=SET_B}
C {lab_pin.sym} 1120 1230 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 1200 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1200 0 0 {name=M24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1170 0 1 {name=l101 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 1200 0 0 {name=l102 sig_type=std_logic lab=RESET_B}
C {lab_pin.sym} 1420 1230 0 1 {name=l103 sig_type=std_logic lab=T_B}
C {lab_pin.sym} 1420 1200 0 1 {name=l104 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1200 0 0 {name=M25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 1170 0 1 {name=l105 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1680 1200 0 0 {name=l106 sig_type=std_logic lab=T}
C {lab_pin.sym} 1720 1230 0 1 {name=l107 sig_type=std_logic lab=T_B}
C {lab_pin.sym} 1720 1200 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1200 0 0 {name=M26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 1 {name=l109 sig_type=std_logic lab=T_B}
C {lab_pin.sym} 1980 1200 0 0 {name=l110 sig_type=std_logic lab=T}
C {lab_pin.sym} 2020 1230 0 1 {name=l111 sig_type=std_logic lab=STACK_T_B}
C {lab_pin.sym} 2020 1200 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1200 0 0 {name=M27 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1170 0 1 {name=l113 sig_type=std_logic lab=STACK_T_B}
C {lab_pin.sym} 2280 1200 0 0 {name=l114 sig_type=std_logic lab=RESET_B}
C {lab_pin.sym} 2320 1230 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 1200 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {DONE_RAW rises only after the last latch node has moved: T_B for a 1, T for a 0} 40 1410 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1500 0 0 {name=M28 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1470 0 1 {name=l117 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 1500 0 0 {name=l118 sig_type=std_logic lab=SET_B}
C {lab_pin.sym} 220 1530 0 1 {name=l119 sig_type=std_logic lab=DONE_P1}
C {lab_pin.sym} 220 1500 0 1 {name=l120 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1500 0 0 {name=M29 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1470 0 1 {name=l121 sig_type=std_logic lab=DONE_P1}
C {lab_pin.sym} 480 1500 0 0 {name=l122 sig_type=std_logic lab=T_B}
C {lab_pin.sym} 520 1530 0 1 {name=l123 sig_type=std_logic lab=DONE_RAW}
C {lab_pin.sym} 520 1500 0 1 {name=l124 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1500 0 0 {name=M30 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1470 0 1 {name=l125 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 1500 0 0 {name=l126 sig_type=std_logic lab=RESET_B}
C {lab_pin.sym} 820 1530 0 1 {name=l127 sig_type=std_logic lab=DONE_P2}
C {lab_pin.sym} 820 1500 0 1 {name=l128 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1500 0 0 {name=M31 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1470 0 1 {name=l129 sig_type=std_logic lab=DONE_P2}
C {lab_pin.sym} 1080 1500 0 0 {name=l130 sig_type=std_logic lab=T}
C {lab_pin.sym} 1120 1530 0 1 {name=l131 sig_type=std_logic lab=DONE_RAW}
C {lab_pin.sym} 1120 1500 0 1 {name=l132 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1800 0 0 {name=M32 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1770 0 1 {name=l133 sig_type=std_logic lab=DONE_RAW}
C {lab_pin.sym} 180 1800 0 0 {name=l134 sig_type=std_logic lab=SET_B}
C {lab_pin.sym} 220 1830 0 1 {name=l135 sig_type=std_logic lab=DONE_N}
C {lab_pin.sym} 220 1800 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1800 0 0 {name=M33 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1770 0 1 {name=l137 sig_type=std_logic lab=DONE_RAW}
C {lab_pin.sym} 480 1800 0 0 {name=l138 sig_type=std_logic lab=T_B}
C {lab_pin.sym} 520 1830 0 1 {name=l139 sig_type=std_logic lab=DONE_N}
C {lab_pin.sym} 520 1800 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1800 0 0 {name=M34 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1770 0 1 {name=l141 sig_type=std_logic lab=DONE_N}
C {lab_pin.sym} 780 1800 0 0 {name=l142 sig_type=std_logic lab=RESET_B}
C {lab_pin.sym} 820 1830 0 1 {name=l143 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 1800 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1800 0 0 {name=M35 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1770 0 1 {name=l145 sig_type=std_logic lab=DONE_N}
C {lab_pin.sym} 1080 1800 0 0 {name=l146 sig_type=std_logic lab=T}
C {lab_pin.sym} 1120 1830 0 1 {name=l147 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 1800 0 1 {name=l148 sig_type=std_logic lab=VSS}
T {DONE rises about 0.3 ns after DONE_RAW, so that the thermometer decode after T settles
before VALID, and falls within two gates of DONE_RAW} 40 2000 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2100 0 0 {name=M36 l=0.25u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2070 0 1 {name=l201 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 2100 0 0 {name=l202 sig_type=std_logic lab=DONE_RAW}
C {lab_pin.sym} 220 2130 0 1 {name=l203 sig_type=std_logic lab=DELAY1}
C {lab_pin.sym} 220 2100 0 1 {name=l204 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2300 0 0 {name=M37 l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2270 0 1 {name=l205 sig_type=std_logic lab=DELAY1}
C {lab_pin.sym} 180 2300 0 0 {name=l206 sig_type=std_logic lab=DONE_RAW}
C {lab_pin.sym} 220 2330 0 1 {name=l207 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 2300 0 1 {name=l208 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 2100 0 0 {name=M38 l=0.25u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 2070 0 1 {name=l209 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 2100 0 0 {name=l210 sig_type=std_logic lab=DELAY1}
C {lab_pin.sym} 520 2130 0 1 {name=l211 sig_type=std_logic lab=DELAY2}
C {lab_pin.sym} 520 2100 0 1 {name=l212 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2300 0 0 {name=M39 l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 2270 0 1 {name=l213 sig_type=std_logic lab=DELAY2}
C {lab_pin.sym} 480 2300 0 0 {name=l214 sig_type=std_logic lab=DELAY1}
C {lab_pin.sym} 520 2330 0 1 {name=l215 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 2300 0 1 {name=l216 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2100 0 0 {name=M40 l=0.25u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2070 0 1 {name=l217 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 2100 0 0 {name=l218 sig_type=std_logic lab=DELAY2}
C {lab_pin.sym} 820 2130 0 1 {name=l219 sig_type=std_logic lab=DELAY3}
C {lab_pin.sym} 820 2100 0 1 {name=l220 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2300 0 0 {name=M41 l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2270 0 1 {name=l221 sig_type=std_logic lab=DELAY3}
C {lab_pin.sym} 780 2300 0 0 {name=l222 sig_type=std_logic lab=DELAY2}
C {lab_pin.sym} 820 2330 0 1 {name=l223 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 2300 0 1 {name=l224 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 2100 0 0 {name=M42 l=0.25u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 2070 0 1 {name=l225 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1080 2100 0 0 {name=l226 sig_type=std_logic lab=DELAY3}
C {lab_pin.sym} 1120 2130 0 1 {name=l227 sig_type=std_logic lab=DELAY4}
C {lab_pin.sym} 1120 2100 0 1 {name=l228 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 2300 0 0 {name=M43 l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 2270 0 1 {name=l229 sig_type=std_logic lab=DELAY4}
C {lab_pin.sym} 1080 2300 0 0 {name=l230 sig_type=std_logic lab=DELAY3}
C {lab_pin.sym} 1120 2330 0 1 {name=l231 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 2300 0 1 {name=l232 sig_type=std_logic lab=VSS}
T {Delay chain, L = 0.25u sets about 70 ps a stage} 200 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2100 0 0 {name=M44 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 2070 0 1 {name=l233 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 2100 0 0 {name=l234 sig_type=std_logic lab=DONE_RAW}
C {lab_pin.sym} 1420 2130 0 1 {name=l235 sig_type=std_logic lab=DONE_B}
C {lab_pin.sym} 1420 2100 0 1 {name=l236 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 2100 0 0 {name=M45 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 2070 0 1 {name=l237 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1680 2100 0 0 {name=l238 sig_type=std_logic lab=DELAY4}
C {lab_pin.sym} 1720 2130 0 1 {name=l239 sig_type=std_logic lab=DONE_B}
C {lab_pin.sym} 1720 2100 0 1 {name=l240 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2300 0 0 {name=M46 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2270 0 1 {name=l241 sig_type=std_logic lab=DONE_B}
C {lab_pin.sym} 1380 2300 0 0 {name=l242 sig_type=std_logic lab=DONE_RAW}
C {lab_pin.sym} 1420 2330 0 1 {name=l243 sig_type=std_logic lab=DONE_STACK}
C {lab_pin.sym} 1420 2300 0 1 {name=l244 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 2300 0 0 {name=M47 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 2270 0 1 {name=l245 sig_type=std_logic lab=DONE_STACK}
C {lab_pin.sym} 1680 2300 0 0 {name=l246 sig_type=std_logic lab=DELAY4}
C {lab_pin.sym} 1720 2330 0 1 {name=l247 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 2300 0 1 {name=l248 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2100 0 0 {name=M48 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2070 0 1 {name=l249 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 2100 0 0 {name=l250 sig_type=std_logic lab=DONE_B}
C {lab_pin.sym} 2020 2130 0 1 {name=l251 sig_type=std_logic lab=DONE}
C {lab_pin.sym} 2020 2100 0 1 {name=l252 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2300 0 0 {name=M49 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2270 0 1 {name=l253 sig_type=std_logic lab=DONE}
C {lab_pin.sym} 1980 2300 0 0 {name=l254 sig_type=std_logic lab=DONE_B}
C {lab_pin.sym} 2020 2330 0 1 {name=l255 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 2300 0 1 {name=l256 sig_type=std_logic lab=VSS}
T {NAND of DONE_RAW and its delayed copy, then the DONE driver} 1400 2380 0 0 0.2 0.2 {}
T {Wire load estimates on the StrongARM's inner nodes, 1 fF each} 2400 -1000 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2400 -900 0 0 {name=CW3 model=cap_cmim w=0.82e-6 l=0.82e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 -930 0 0 {name=l300 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 2400 -870 0 0 {name=l301 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2520 -900 0 0 {name=CW4 model=cap_cmim w=0.82e-6 l=0.82e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2520 -930 0 0 {name=l302 sig_type=std_logic lab=SIDE_A}
C {lab_pin.sym} 2520 -870 0 0 {name=l303 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2640 -900 0 0 {name=CW5 model=cap_cmim w=0.82e-6 l=0.82e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2640 -930 0 0 {name=l304 sig_type=std_logic lab=SIDE_B}
C {lab_pin.sym} 2640 -870 0 0 {name=l305 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2760 -900 0 0 {name=CW6 model=cap_cmim w=0.82e-6 l=0.82e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2760 -930 0 0 {name=l306 sig_type=std_logic lab=OUT_A}
C {lab_pin.sym} 2760 -870 0 0 {name=l307 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2880 -900 0 0 {name=CW7 model=cap_cmim w=0.82e-6 l=0.82e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2880 -930 0 0 {name=l308 sig_type=std_logic lab=OUT_B}
C {lab_pin.sym} 2880 -870 0 0 {name=l309 sig_type=std_logic lab=VSS}
