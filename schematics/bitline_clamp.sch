v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bitline clamp} 64 -1000 0 0 0.5 0.5 {}
T {Symmetric OTA (PMOS pair, NMOS diode loads, PMOS mirror) drives the NMOS clamp.
VREF is the + input and BL the - input, so XMSINK copies the VREF side and
XMSOURCE the BL side. The loop bench moves the gate of XMINM to a new node FB
and drives the diode nodes NP, NM and PD by name, so keep these names.} 64 -950 0 0 0.2 0.2 {}
C {iopin.sym} 60 -820 0 0 {name=p1 lab=VDD}
C {iopin.sym} 60 -790 0 0 {name=p2 lab=VSS}
C {ipin.sym} 60 -760 0 0 {name=p3 lab=VREF}
C {iopin.sym} 60 -730 0 0 {name=p4 lab=BL}
C {iopin.sym} 60 -700 0 0 {name=p5 lab=DRAIN}
C {ipin.sym} 60 -670 0 0 {name=p6 lab=VBP}
C {ipin.sym} 60 -640 0 0 {name=p7 lab=VBN}
C {ipin.sym} 60 -610 0 0 {name=p8 lab=EN}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -820 0 0 {name=MENABLEP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -850 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 -820 0 0 {name=l2 sig_type=std_logic lab=EN}
C {lab_pin.sym} 340 -790 0 1 {name=l3 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 340 -820 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -700 0 0 {name=MENABLEN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -730 0 1 {name=l5 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 300 -700 0 0 {name=l6 sig_type=std_logic lab=EN}
C {lab_pin.sym} 340 -670 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 -700 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {EN complement,
minimum inverter} 416 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 672 -820 0 0 {name=MSWITCH l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 692 -850 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 652 -820 0 0 {name=l10 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 692 -790 0 1 {name=l11 sig_type=std_logic lab=TAILS}
C {lab_pin.sym} 692 -820 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {Tail switch, a few mV
of drop at 10 uA} 768 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 672 -700 0 0 {name=MTAIL l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 692 -730 0 1 {name=l13 sig_type=std_logic lab=TAILS}
C {lab_pin.sym} 652 -700 0 0 {name=l14 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 692 -670 0 1 {name=l15 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 692 -700 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {Tail 10 uA from VBP,
the bias_gen unit} 768 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 672 -540 0 0 {name=MINP l=0.5u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 692 -570 0 1 {name=l17 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 652 -540 0 0 {name=l18 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 692 -510 0 1 {name=l19 sig_type=std_logic lab=NP}
C {lab_pin.sym} 692 -540 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 992 -540 0 0 {name=MINM l=0.5u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1012 -570 0 1 {name=l21 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 972 -540 0 0 {name=l22 sig_type=std_logic lab=BL}
C {lab_pin.sym} 1012 -510 0 1 {name=l23 sig_type=std_logic lab=NM}
C {lab_pin.sym} 1012 -540 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {Pair 24u/0.5u in weak inversion (gm/I near 23), 0.64 mV sigma each.
Its gate is most of the BL capacitance, so L = 0.5u keeps the BL pole high.
Body on VDD raises Vsg, so the pair keeps 0.15 V of Vsd at sf 85 C
while the NMOS loads sit at 0.44 V} 1088 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 672 -380 0 0 {name=MLOADP l=2.5u w=1.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 692 -410 0 1 {name=l25 sig_type=std_logic lab=NP}
C {lab_pin.sym} 652 -380 0 0 {name=l26 sig_type=std_logic lab=NP}
C {lab_pin.sym} 692 -350 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 692 -380 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 992 -380 0 0 {name=MLOADM l=2.5u w=1.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1012 -410 0 1 {name=l29 sig_type=std_logic lab=NM}
C {lab_pin.sym} 972 -380 0 0 {name=l30 sig_type=std_logic lab=NM}
C {lab_pin.sym} 1012 -350 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1012 -380 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1312 -380 0 0 {name=MSINK l=2.5u w=1.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1332 -410 0 1 {name=l33 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 1292 -380 0 0 {name=l34 sig_type=std_logic lab=NP}
C {lab_pin.sym} 1332 -350 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1332 -380 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1632 -380 0 0 {name=MCOPY l=2.5u w=1.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1652 -410 0 1 {name=l37 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1612 -380 0 0 {name=l38 sig_type=std_logic lab=NM}
C {lab_pin.sym} 1652 -350 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1652 -380 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {Loads and copies 1.7u/2.5u: 1.9 mV Vth sigma each, 0.8 mV at the input.
L sets their diode poles, near 98 MHz at tt and 83 MHz at 85 C} 672 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1632 -700 0 0 {name=MPDIODE l=1.5u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1652 -730 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1612 -700 0 0 {name=l42 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1652 -670 0 1 {name=l43 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1652 -700 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1312 -700 0 0 {name=MSOURCE l=1.5u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1332 -730 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1292 -700 0 0 {name=l46 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1332 -670 0 1 {name=l47 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 1332 -700 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {PMOS mirror 3u/1.5u, pole 91 MHz at tt,
0.38 mV at the input each} 1408 -780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 -540 0 0 {name=MCLAMP l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 -570 0 1 {name=l49 sig_type=std_logic lab=DRAIN}
C {lab_pin.sym} 2060 -540 0 0 {name=l50 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 2100 -510 0 1 {name=l51 sig_type=std_logic lab=BL}
C {lab_pin.sym} 2100 -540 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {Clamp 10u/0.13u: gate 0.76 V at 25 uA, ss -40 C,
below VDD - 0.15 V at 1.03 V} 2176 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 -380 0 0 {name=MOFF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 -410 0 1 {name=l53 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 2060 -380 0 0 {name=l54 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2100 -350 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2100 -380 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {Gate to VSS while EN is low} 2176 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 -380 0 0 {name=CCOMP model=cap_cmim w=17u l=17u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 -410 0 0 {name=l57 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 2400 -350 0 0 {name=l58 sig_type=std_logic lab=VSS}
T {434 fF sets the crossover
at 19 to 30 MHz, below a third
of the diode poles} 2464 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 -200 0 0 {name=MBLEED1 l=2u w=5.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 -230 0 1 {name=l59 sig_type=std_logic lab=BL}
C {lab_pin.sym} 2060 -200 0 0 {name=l60 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2100 -170 0 1 {name=l61 sig_type=std_logic lab=BLEED1}
C {lab_pin.sym} 2100 -200 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2304 -200 0 0 {name=MBLEED2 l=2u w=5.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2324 -230 0 1 {name=l63 sig_type=std_logic lab=BLEED1}
C {lab_pin.sym} 2284 -200 0 0 {name=l64 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2324 -170 0 1 {name=l65 sig_type=std_logic lab=BLEED2}
C {lab_pin.sym} 2324 -200 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2528 -200 0 0 {name=MBLEED3 l=2u w=5.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2548 -230 0 1 {name=l67 sig_type=std_logic lab=BLEED2}
C {lab_pin.sym} 2508 -200 0 0 {name=l68 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2548 -170 0 1 {name=l69 sig_type=std_logic lab=BLEED3}
C {lab_pin.sym} 2548 -200 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2752 -200 0 0 {name=MBLEED4 l=2u w=5.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2772 -230 0 1 {name=l71 sig_type=std_logic lab=BLEED3}
C {lab_pin.sym} 2732 -200 0 0 {name=l72 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2772 -170 0 1 {name=l73 sig_type=std_logic lab=BLEED4}
C {lab_pin.sym} 2772 -200 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2976 -200 0 0 {name=MBLEED5 l=2u w=5.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2996 -230 0 1 {name=l75 sig_type=std_logic lab=BLEED4}
C {lab_pin.sym} 2956 -200 0 0 {name=l76 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2996 -170 0 1 {name=l77 sig_type=std_logic lab=BLEED5}
C {lab_pin.sym} 2996 -200 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 -200 0 0 {name=MBLEED6 l=2u w=5.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 -230 0 1 {name=l79 sig_type=std_logic lab=BLEED5}
C {lab_pin.sym} 3180 -200 0 0 {name=l80 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3220 -170 0 1 {name=l81 sig_type=std_logic lab=BLEED6}
C {lab_pin.sym} 3220 -200 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3424 -200 0 0 {name=MBLEED7 l=2u w=5.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3444 -230 0 1 {name=l83 sig_type=std_logic lab=BLEED6}
C {lab_pin.sym} 3404 -200 0 0 {name=l84 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3444 -170 0 1 {name=l85 sig_type=std_logic lab=BLEED7}
C {lab_pin.sym} 3444 -200 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3648 -200 0 0 {name=MBLEED8 l=2u w=5.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3668 -230 0 1 {name=l87 sig_type=std_logic lab=BLEED7}
C {lab_pin.sym} 3628 -200 0 0 {name=l88 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3668 -170 0 1 {name=l89 sig_type=std_logic lab=BLEED8}
C {lab_pin.sym} 3668 -200 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3872 -200 0 0 {name=MBLEED9 l=2u w=5.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3892 -230 0 1 {name=l91 sig_type=std_logic lab=BLEED8}
C {lab_pin.sym} 3852 -200 0 0 {name=l92 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3892 -170 0 1 {name=l93 sig_type=std_logic lab=BLEED9}
C {lab_pin.sym} 3892 -200 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4096 -200 0 0 {name=MBLEED10 l=2u w=5.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4116 -230 0 1 {name=l95 sig_type=std_logic lab=BLEED9}
C {lab_pin.sym} 4076 -200 0 0 {name=l96 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 4116 -170 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4116 -200 0 1 {name=l98 sig_type=std_logic lab=VSS}
T {Bleed of 3.1 uA. Ten 5.9u/2u units in series track the 2u/2u VBN diode
within 7 % over the corners. The bleed keeps the clamp conducting between reads,
so BL stays regulated and the gate moves about 0.1 V when a word line turns on} 2080 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 -820 0 0 {name=MREFILL1 l=2u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 -850 0 1 {name=l99 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2060 -820 0 0 {name=l100 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2100 -790 0 1 {name=l101 sig_type=std_logic lab=REFILL1}
C {lab_pin.sym} 2100 -820 0 1 {name=l102 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2304 -820 0 0 {name=MREFILL2 l=2u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2324 -850 0 1 {name=l103 sig_type=std_logic lab=REFILL1}
C {lab_pin.sym} 2284 -820 0 0 {name=l104 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2324 -790 0 1 {name=l105 sig_type=std_logic lab=REFILL2}
C {lab_pin.sym} 2324 -820 0 1 {name=l106 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2528 -820 0 0 {name=MREFILL3 l=2u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2548 -850 0 1 {name=l107 sig_type=std_logic lab=REFILL2}
C {lab_pin.sym} 2508 -820 0 0 {name=l108 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2548 -790 0 1 {name=l109 sig_type=std_logic lab=REFILL3}
C {lab_pin.sym} 2548 -820 0 1 {name=l110 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2752 -820 0 0 {name=MREFILL4 l=2u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2772 -850 0 1 {name=l111 sig_type=std_logic lab=REFILL3}
C {lab_pin.sym} 2732 -820 0 0 {name=l112 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2772 -790 0 1 {name=l113 sig_type=std_logic lab=REFILL4}
C {lab_pin.sym} 2772 -820 0 1 {name=l114 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2976 -820 0 0 {name=MREFILL5 l=2u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2996 -850 0 1 {name=l115 sig_type=std_logic lab=REFILL4}
C {lab_pin.sym} 2956 -820 0 0 {name=l116 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2996 -790 0 1 {name=l117 sig_type=std_logic lab=DRAIN}
C {lab_pin.sym} 2996 -820 0 1 {name=l118 sig_type=std_logic lab=VDD}
T {Refill of 2.9 uA returns the bleed to DRAIN, so the mirror diode carries
the cell current within -0.1 to +0.35 uA over the corners, the same in
every column. Bleed and refill mismatch is 10 nA sigma per column} 2080 -920 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4480 -380 0 0 {name=CW1 model=cap_cmim w=1.83u l=1.83u m=1 spiceprefix=X}
C {lab_pin.sym} 4480 -410 0 0 {name=l119 sig_type=std_logic lab=BL}
C {lab_pin.sym} 4480 -350 0 0 {name=l120 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 4640 -380 0 0 {name=CW2 model=cap_cmim w=1.2u l=1.2u m=1 spiceprefix=X}
C {lab_pin.sym} 4640 -410 0 0 {name=l121 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 4640 -350 0 0 {name=l122 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 4800 -380 0 0 {name=CW3 model=cap_cmim w=1.83u l=1.83u m=1 spiceprefix=X}
C {lab_pin.sym} 4800 -410 0 0 {name=l123 sig_type=std_logic lab=DRAIN}
C {lab_pin.sym} 4800 -350 0 0 {name=l124 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 4480 -240 0 0 {name=CW4 model=cap_cmim w=1.2u l=1.2u m=1 spiceprefix=X}
C {lab_pin.sym} 4480 -270 0 0 {name=l125 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 4480 -210 0 0 {name=l126 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 4640 -240 0 0 {name=CW5 model=cap_cmim w=1.2u l=1.2u m=1 spiceprefix=X}
C {lab_pin.sym} 4640 -270 0 0 {name=l127 sig_type=std_logic lab=NM}
C {lab_pin.sym} 4640 -210 0 0 {name=l128 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 4800 -240 0 0 {name=CW6 model=cap_cmim w=1.2u l=1.2u m=1 spiceprefix=X}
C {lab_pin.sym} 4800 -270 0 0 {name=l129 sig_type=std_logic lab=NP}
C {lab_pin.sym} 4800 -210 0 0 {name=l130 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 4960 -240 0 0 {name=CW7 model=cap_cmim w=1.2u l=1.2u m=1 spiceprefix=X}
C {lab_pin.sym} 4960 -270 0 0 {name=l131 sig_type=std_logic lab=PD}
C {lab_pin.sym} 4960 -210 0 0 {name=l132 sig_type=std_logic lab=VSS}
T {wire load estimate, 5 fF on BL and DRAIN, 2 fF elsewhere} 4480 -460 0 0 0.2 0.2 {}
