v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Current comparator} 40 -1400 0 0 0.5 0.5 {}
C {iopin.sym} 60 -1300 0 0 {name=p1 lab=VDD}
C {iopin.sym} 60 -1270 0 0 {name=p2 lab=VSS}
C {ipin.sym} 60 -1240 0 0 {name=p3 lab=A}
C {ipin.sym} 60 -1210 0 0 {name=p4 lab=B}
C {ipin.sym} 60 -1180 0 0 {name=p5 lab=SPARE1}
C {ipin.sym} 60 -1150 0 0 {name=p6 lab=SPARE2}
C {ipin.sym} 60 -1120 0 0 {name=p7 lab=HOLD}
C {ipin.sym} 60 -1090 0 0 {name=p8 lab=LATCH}
C {opin.sym} 260 -1060 0 0 {name=p9 lab=T}
C {opin.sym} 260 -1030 0 0 {name=p10 lab=DONE}
C {iopin.sym} 260 -1000 0 0 {name=p11 lab=INTEGRATE_A}
C {iopin.sym} 260 -970 0 0 {name=p12 lab=INTEGRATE_B}
C {iopin.sym} 260 -940 0 0 {name=p13 lab=INTEGRATE_SPARE1}
C {iopin.sym} 260 -910 0 0 {name=p14 lab=INTEGRATE_SPARE2}
C {opin.sym} 260 -880 0 0 {name=p15 lab=SHIFT}
T {Each input has the same front end: a pass gate from the port to its integrating node, on while LATCH is low,
a dump switch that takes the copy to VSS while LATCH is high, the integrating capacitor, a shift capacitor and a hold switch.
The comparator weighs INTEGRATE_A against INTEGRATE_B, which stay frozen from the LATCH edge on.
SPARE1 and SPARE2 load the reference mirrors' spare outputs exactly like a data copy, and nothing reads them.} 500 -1300 0 0 0.25 0.25 {}
T {The integrating and shift capacitors of the four nodes are a separate block, one for each threshold
(integrating_capacitors_15u, _7u5 and _3u75), on the ports INTEGRATE_A to INTEGRATE_SPARE2 and SHIFT.
At tt a node holds 51.4 fF of its own devices and wires, with a copy drain on the port.} 500 -1120 0 0 0.25 0.25 {}
T {Sequence at LATCH rising: the PMOS pass halves open, the pre-amplifier fires, SHIFT falls and moves every frozen node
down by about 21 % of VDD, the NMOS pass halves open, then the dump switches close. T = 1 when INTEGRATE_A is below INTEGRATE_B.} 500 -940 0 0 0.25 0.25 {}
T {Offset at the inputs, 30 fixed seeds at tt with the kit's mismatch, B at 0.22 V, trip point found by bisection to 0.04 mV:
3.40 mV sigma, mean 0.97 mV (5.10 mV with the former 6u tail and 3u/0.4u second pair). With 66 fF at 3.75 uA and a 3.85 ns window
that is 58 nA, 1.6 % of 3.75 uA, against a 0.7 % budget. Of the former 5.1 mV, 16 samples with one pair's mismatch at a time gave
3.2 mV from the input pair, 2.8 mV from the second pair, 2.0 mV from the cross NMOS, 0.6 mV from the cross PMOS and 0.7 mV
from all other devices. The input pair's share is mostly its 2 nm length mismatch, which acts on the current factor while the
shift holds the pair in strong inversion at tt, and the pre-amplifier's gain to the second stage is only about 2.} 500 -840 0 0 0.25 0.25 {}
T {Front ends: A and B from the copies, SPARE1 and SPARE2 from the reference mirrors' spare outputs} 40 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -400 0 0 {name=MA_PASS_N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -430 0 1 {name=l1 sig_type=std_logic lab=A}
C {lab_pin.sym} 180 -400 0 0 {name=l2 sig_type=std_logic lab=LATCH_LATE}
C {lab_pin.sym} 220 -370 0 1 {name=l3 sig_type=std_logic lab=INTEGRATE_A}
C {lab_pin.sym} 220 -400 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {Pass gate NMOS half, on while LATCH_LATE is high.
W = 2u: 27 kOhm with the PMOS half at 0.45 V,
ss, -40 C, 1.03 V, so the node settles on its
source in the bench's 12 ns there.} 140 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -400 0 0 {name=MA_PASS_P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -430 0 1 {name=l5 sig_type=std_logic lab=INTEGRATE_A}
C {lab_pin.sym} 480 -400 0 0 {name=l6 sig_type=std_logic lab=LATCH_BUFFERED}
C {lab_pin.sym} 520 -370 0 1 {name=l7 sig_type=std_logic lab=A}
C {lab_pin.sym} 520 -400 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {Pass gate PMOS half, opens first.
Carries the copy above about 0.5 V,
where the NMOS half turns off.} 440 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -400 0 0 {name=MA_DUMP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -430 0 1 {name=l9 sig_type=std_logic lab=A}
C {lab_pin.sym} 780 -400 0 0 {name=l10 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 820 -370 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 -400 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {Dump switch, closes after both
halves are open, so the copy keeps
flowing in saturation. W = 0.5u:
0.1 V at 22 uA, ss, -40 C.} 740 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -400 0 0 {name=MA_HOLD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -430 0 1 {name=l13 sig_type=std_logic lab=INTEGRATE_A}
C {lab_pin.sym} 1080 -400 0 0 {name=l14 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 1120 -370 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 -400 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {Hold switch, full VDD on the gate.
W = 1u holds 22 uA within 25 mV
at ss, -40 C, 1.03 V.} 1040 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -400 0 0 {name=MB_PASS_N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -430 0 1 {name=l23 sig_type=std_logic lab=B}
C {lab_pin.sym} 2280 -400 0 0 {name=l24 sig_type=std_logic lab=LATCH_LATE}
C {lab_pin.sym} 2320 -370 0 1 {name=l25 sig_type=std_logic lab=INTEGRATE_B}
C {lab_pin.sym} 2320 -400 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {B: the same front end as A} 2240 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -400 0 0 {name=MB_PASS_P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -430 0 1 {name=l27 sig_type=std_logic lab=INTEGRATE_B}
C {lab_pin.sym} 2580 -400 0 0 {name=l28 sig_type=std_logic lab=LATCH_BUFFERED}
C {lab_pin.sym} 2620 -370 0 1 {name=l29 sig_type=std_logic lab=B}
C {lab_pin.sym} 2620 -400 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 -400 0 0 {name=MB_DUMP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 -430 0 1 {name=l31 sig_type=std_logic lab=B}
C {lab_pin.sym} 2880 -400 0 0 {name=l32 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 2920 -370 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2920 -400 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 -400 0 0 {name=MB_HOLD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 -430 0 1 {name=l35 sig_type=std_logic lab=INTEGRATE_B}
C {lab_pin.sym} 3180 -400 0 0 {name=l36 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 3220 -370 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3220 -400 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 20 0 0 {name=MSPARE1_PASS_N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -10 0 1 {name=l45 sig_type=std_logic lab=SPARE1}
C {lab_pin.sym} 180 20 0 0 {name=l46 sig_type=std_logic lab=LATCH_LATE}
C {lab_pin.sym} 220 50 0 1 {name=l47 sig_type=std_logic lab=INTEGRATE_SPARE1}
C {lab_pin.sym} 220 20 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {SPARE1: the same front end as A} 140 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 20 0 0 {name=MSPARE1_PASS_P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -10 0 1 {name=l49 sig_type=std_logic lab=INTEGRATE_SPARE1}
C {lab_pin.sym} 480 20 0 0 {name=l50 sig_type=std_logic lab=LATCH_BUFFERED}
C {lab_pin.sym} 520 50 0 1 {name=l51 sig_type=std_logic lab=SPARE1}
C {lab_pin.sym} 520 20 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 20 0 0 {name=MSPARE1_DUMP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -10 0 1 {name=l53 sig_type=std_logic lab=SPARE1}
C {lab_pin.sym} 780 20 0 0 {name=l54 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 820 50 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 20 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 20 0 0 {name=MSPARE1_HOLD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -10 0 1 {name=l57 sig_type=std_logic lab=INTEGRATE_SPARE1}
C {lab_pin.sym} 1080 20 0 0 {name=l58 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 1120 50 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 20 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 20 0 0 {name=MSPARE2_PASS_N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -10 0 1 {name=l67 sig_type=std_logic lab=SPARE2}
C {lab_pin.sym} 2280 20 0 0 {name=l68 sig_type=std_logic lab=LATCH_LATE}
C {lab_pin.sym} 2320 50 0 1 {name=l69 sig_type=std_logic lab=INTEGRATE_SPARE2}
C {lab_pin.sym} 2320 20 0 1 {name=l70 sig_type=std_logic lab=VSS}
T {SPARE2: the same front end as A} 2240 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 20 0 0 {name=MSPARE2_PASS_P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -10 0 1 {name=l71 sig_type=std_logic lab=INTEGRATE_SPARE2}
C {lab_pin.sym} 2580 20 0 0 {name=l72 sig_type=std_logic lab=LATCH_BUFFERED}
C {lab_pin.sym} 2620 50 0 1 {name=l73 sig_type=std_logic lab=SPARE2}
C {lab_pin.sym} 2620 20 0 1 {name=l74 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 20 0 0 {name=MSPARE2_DUMP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 -10 0 1 {name=l75 sig_type=std_logic lab=SPARE2}
C {lab_pin.sym} 2880 20 0 0 {name=l76 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 2920 50 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2920 20 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 20 0 0 {name=MSPARE2_HOLD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 -10 0 1 {name=l79 sig_type=std_logic lab=INTEGRATE_SPARE2}
C {lab_pin.sym} 3180 20 0 0 {name=l80 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 3220 50 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3220 20 0 1 {name=l82 sig_type=std_logic lab=VSS}
T {Spare inputs' dummy input devices} 40 440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 560 0 0 {name=MSPARE1_DUMMY l=0.4u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 530 0 1 {name=l89 sig_type=std_logic lab=DUMMY_TAIL_SPARE1}
C {lab_pin.sym} 180 560 0 0 {name=l90 sig_type=std_logic lab=INTEGRATE_SPARE1}
C {lab_pin.sym} 220 590 0 1 {name=l91 sig_type=std_logic lab=DUMMY_SPARE1}
C {lab_pin.sym} 220 560 0 1 {name=l92 sig_type=std_logic lab=VDD}
T {Dummy input device: the input pair's
W and L, gate on the spare node, its own
tail replica and drain reset, so it sits
in the pair's state while LATCH is low.
The spare node measures 59.85 fF against
60.03 fF on A at tt with the 3.75 uA array.} 140 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 560 0 0 {name=MSPARE1_DUMMY_RESET l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 530 0 1 {name=l93 sig_type=std_logic lab=DUMMY_SPARE1}
C {lab_pin.sym} 480 560 0 0 {name=l94 sig_type=std_logic lab=LATCH_LATE}
C {lab_pin.sym} 520 590 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 560 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {Drain reset, as the
pair's drain resets} 440 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 560 0 0 {name=MSPARE1_DUMMY_TAIL l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 530 0 1 {name=l97 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 560 0 0 {name=l98 sig_type=std_logic lab=LATCH_LATE}
C {lab_pin.sym} 820 590 0 1 {name=l99 sig_type=std_logic lab=DUMMY_TAIL_SPARE1}
C {lab_pin.sym} 820 560 0 1 {name=l100 sig_type=std_logic lab=VDD}
T {Tail replica, 0.9u:
half the 1.8u tail,
which serves two devices} 740 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 560 0 0 {name=MSPARE2_DUMMY l=0.4u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 530 0 1 {name=l101 sig_type=std_logic lab=DUMMY_TAIL_SPARE2}
C {lab_pin.sym} 1080 560 0 0 {name=l102 sig_type=std_logic lab=INTEGRATE_SPARE2}
C {lab_pin.sym} 1120 590 0 1 {name=l103 sig_type=std_logic lab=DUMMY_SPARE2}
C {lab_pin.sym} 1120 560 0 1 {name=l104 sig_type=std_logic lab=VDD}
T {SPARE2 dummy, the same} 1040 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 560 0 0 {name=MSPARE2_DUMMY_RESET l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 530 0 1 {name=l105 sig_type=std_logic lab=DUMMY_SPARE2}
C {lab_pin.sym} 1380 560 0 0 {name=l106 sig_type=std_logic lab=LATCH_LATE}
C {lab_pin.sym} 1420 590 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 560 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 560 0 0 {name=MSPARE2_DUMMY_TAIL l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 530 0 1 {name=l109 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1680 560 0 0 {name=l110 sig_type=std_logic lab=LATCH_LATE}
C {lab_pin.sym} 1720 590 0 1 {name=l111 sig_type=std_logic lab=DUMMY_TAIL_SPARE2}
C {lab_pin.sym} 1720 560 0 1 {name=l112 sig_type=std_logic lab=VDD}
T {LATCH tree: input inverter, buffer, shift driver, late LATCH_B, dump driver} 40 980 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1100 0 0 {name=MLATCH_P l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1070 0 1 {name=l113 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 1100 0 0 {name=l114 sig_type=std_logic lab=LATCH}
C {lab_pin.sym} 220 1130 0 1 {name=l115 sig_type=std_logic lab=LATCH_B}
C {lab_pin.sym} 220 1100 0 1 {name=l116 sig_type=std_logic lab=VDD}
T {LATCH input inverter, 3u/1.5u:
about 8 fF on LATCH, near the
previous comparator's load on the
sequencer's flip-flop} 140 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1100 0 0 {name=MLATCH_N l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1070 0 1 {name=l117 sig_type=std_logic lab=LATCH_B}
C {lab_pin.sym} 480 1100 0 0 {name=l118 sig_type=std_logic lab=LATCH}
C {lab_pin.sym} 520 1130 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 1100 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1100 0 0 {name=MLATCH_BUFFER_P l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1070 0 1 {name=l121 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 1100 0 0 {name=l122 sig_type=std_logic lab=LATCH_B}
C {lab_pin.sym} 820 1130 0 1 {name=l123 sig_type=std_logic lab=LATCH_BUFFERED}
C {lab_pin.sym} 820 1100 0 1 {name=l124 sig_type=std_logic lab=VDD}
T {Buffer 8u/4u: PMOS pass
halves, second-stage tail
and precharges, shift and
late drivers} 740 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1100 0 0 {name=MLATCH_BUFFER_N l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1070 0 1 {name=l125 sig_type=std_logic lab=LATCH_BUFFERED}
C {lab_pin.sym} 1080 1100 0 0 {name=l126 sig_type=std_logic lab=LATCH_B}
C {lab_pin.sym} 1120 1130 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 1100 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1100 0 0 {name=MSHIFT_P l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1070 0 1 {name=l129 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 1100 0 0 {name=l130 sig_type=std_logic lab=LATCH_BUFFERED}
C {lab_pin.sym} 1420 1130 0 1 {name=l131 sig_type=std_logic lab=SHIFT}
C {lab_pin.sym} 1420 1100 0 1 {name=l132 sig_type=std_logic lab=VDD}
T {Shift driver 8u/4u: four shift
capacitors, 4 x 60 fF at the
15 uA threshold} 1340 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1100 0 0 {name=MSHIFT_N l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 1070 0 1 {name=l133 sig_type=std_logic lab=SHIFT}
C {lab_pin.sym} 1680 1100 0 0 {name=l134 sig_type=std_logic lab=LATCH_BUFFERED}
C {lab_pin.sym} 1720 1130 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 1100 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1100 0 0 {name=MLATE_P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1070 0 1 {name=l137 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 1100 0 0 {name=l138 sig_type=std_logic lab=LATCH_BUFFERED}
C {lab_pin.sym} 2020 1130 0 1 {name=l139 sig_type=std_logic lab=LATCH_LATE}
C {lab_pin.sym} 2020 1100 0 1 {name=l140 sig_type=std_logic lab=VDD}
T {Late LATCH_B 4u/2u: NMOS pass
halves, dummy tails and resets} 1940 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1100 0 0 {name=MLATE_N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1070 0 1 {name=l141 sig_type=std_logic lab=LATCH_LATE}
C {lab_pin.sym} 2280 1100 0 0 {name=l142 sig_type=std_logic lab=LATCH_BUFFERED}
C {lab_pin.sym} 2320 1130 0 1 {name=l143 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 1100 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 1100 0 0 {name=MDUMP_P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 1070 0 1 {name=l145 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2580 1100 0 0 {name=l146 sig_type=std_logic lab=LATCH_LATE}
C {lab_pin.sym} 2620 1130 0 1 {name=l147 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 2620 1100 0 1 {name=l148 sig_type=std_logic lab=VDD}
T {Dump driver 2u/1u,
after the NMOS halves} 2540 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 1100 0 0 {name=MDUMP_N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 1070 0 1 {name=l149 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 2880 1100 0 0 {name=l150 sig_type=std_logic lab=LATCH_LATE}
C {lab_pin.sym} 2920 1130 0 1 {name=l151 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2920 1100 0 1 {name=l152 sig_type=std_logic lab=VSS}
T {Dynamic pre-amplifier and NMOS StrongARM} 40 1520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1640 0 0 {name=MTAIL l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1610 0 1 {name=l153 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 1640 0 0 {name=l154 sig_type=std_logic lab=LATCH_B}
C {lab_pin.sym} 220 1670 0 1 {name=l155 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 220 1640 0 1 {name=l156 sig_type=std_logic lab=VDD}
T {Pre-amplifier tail, fired by LATCH_B.
W = 1.8u limits the pair's current at tt,
which runs it nearer moderate inversion:
6u gave 5.1 mV of offset, 1.8u 3.4 mV
with the sizes below. 1.5u cost 0.09 ns
more at B = 0.45 V, ss, -40 C, 1.03 V.} 140 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1640 0 0 {name=MINPUT_A l=0.4u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1610 0 1 {name=l157 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 480 1640 0 0 {name=l158 sig_type=std_logic lab=INTEGRATE_A}
C {lab_pin.sym} 520 1670 0 1 {name=l159 sig_type=std_logic lab=STAGE_A}
C {lab_pin.sym} 520 1640 0 1 {name=l160 sig_type=std_logic lab=VDD}
T {Input pair, separate instances. WL = 6.4 um2:
0.87 mV per device, 1.23 mV for the pair.
Its 2 nm length mismatch moves the trip point
by 2.2 mV per device with a 6u tail and 1.6 mV
with a weaker one, as the pair sits in strong
inversion at tt. ng = 2 shares the drains and
sources: 0.07 ns less at ss, -40 C.} 440 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1640 0 0 {name=MINPUT_B l=0.4u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1610 0 1 {name=l161 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 780 1640 0 0 {name=l162 sig_type=std_logic lab=INTEGRATE_B}
C {lab_pin.sym} 820 1670 0 1 {name=l163 sig_type=std_logic lab=STAGE_B}
C {lab_pin.sym} 820 1640 0 1 {name=l164 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1640 0 0 {name=MSTAGE_RESET_A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1610 0 1 {name=l165 sig_type=std_logic lab=STAGE_A}
C {lab_pin.sym} 1080 1640 0 0 {name=l166 sig_type=std_logic lab=LATCH_B}
C {lab_pin.sym} 1120 1670 0 1 {name=l167 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 1640 0 1 {name=l168 sig_type=std_logic lab=VSS}
T {STAGE_A and STAGE_B resets
while LATCH is low, minimum
width for least load} 1040 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1640 0 0 {name=MSTAGE_RESET_B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1610 0 1 {name=l169 sig_type=std_logic lab=STAGE_B}
C {lab_pin.sym} 1380 1640 0 0 {name=l170 sig_type=std_logic lab=LATCH_B}
C {lab_pin.sym} 1420 1670 0 1 {name=l171 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 1640 0 1 {name=l172 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1640 0 0 {name=MTAIL2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 1610 0 1 {name=l173 sig_type=std_logic lab=TAIL2}
C {lab_pin.sym} 1680 1640 0 0 {name=l174 sig_type=std_logic lab=LATCH_BUFFERED}
C {lab_pin.sym} 1720 1670 0 1 {name=l175 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 1640 0 1 {name=l176 sig_type=std_logic lab=VSS}
T {Second-stage tail 8u, fired
one inverter after the
pre-amplifier} 1640 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1640 0 0 {name=MSECOND_A l=0.45u w=3.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1610 0 1 {name=l177 sig_type=std_logic lab=CROSS_A}
C {lab_pin.sym} 1980 1640 0 0 {name=l178 sig_type=std_logic lab=STAGE_A}
C {lab_pin.sym} 2020 1670 0 1 {name=l179 sig_type=std_logic lab=TAIL2}
C {lab_pin.sym} 2020 1640 0 1 {name=l180 sig_type=std_logic lab=VSS}
T {Second pair, WL = 1.6 um2:
3.1 mV per device, about 0.45 mV/mV
of it reaches the inputs. L = 0.45u
for the length mismatch, ng = 2 for
less junction load on CROSS.} 1940 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1640 0 0 {name=MSECOND_B l=0.45u w=3.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1610 0 1 {name=l181 sig_type=std_logic lab=CROSS_B}
C {lab_pin.sym} 2280 1640 0 0 {name=l182 sig_type=std_logic lab=STAGE_B}
C {lab_pin.sym} 2320 1670 0 1 {name=l183 sig_type=std_logic lab=TAIL2}
C {lab_pin.sym} 2320 1640 0 1 {name=l184 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1640 0 0 {name=MLATCH_NA l=0.3u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1610 0 1 {name=l185 sig_type=std_logic lab=OUT_A}
C {lab_pin.sym} 2580 1640 0 0 {name=l186 sig_type=std_logic lab=OUT_B}
C {lab_pin.sym} 2620 1670 0 1 {name=l187 sig_type=std_logic lab=CROSS_A}
C {lab_pin.sym} 2620 1640 0 1 {name=l188 sig_type=std_logic lab=VSS}
T {Cross NMOS, WL = 1.8 um2:
2.9 mV per device, 0.3 to 0.5 mV/mV
reaches the inputs. ng = 2 for less
junction load on OUT and CROSS.} 2540 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 1640 0 0 {name=MLATCH_NB l=0.3u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 1610 0 1 {name=l189 sig_type=std_logic lab=OUT_B}
C {lab_pin.sym} 2880 1640 0 0 {name=l190 sig_type=std_logic lab=OUT_A}
C {lab_pin.sym} 2920 1670 0 1 {name=l191 sig_type=std_logic lab=CROSS_B}
C {lab_pin.sym} 2920 1640 0 1 {name=l192 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 1640 0 0 {name=MLATCH_PA l=0.3u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 1610 0 1 {name=l193 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3180 1640 0 0 {name=l194 sig_type=std_logic lab=OUT_B}
C {lab_pin.sym} 3220 1670 0 1 {name=l195 sig_type=std_logic lab=OUT_A}
C {lab_pin.sym} 3220 1640 0 1 {name=l196 sig_type=std_logic lab=VDD}
T {Cross PMOS, WL = 0.9 um2:
2.3 mV per device, 0.10 mV/mV
reaches the inputs. ng = 2 as
the cross NMOS.} 3140 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 1640 0 0 {name=MLATCH_PB l=0.3u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 1610 0 1 {name=l197 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3480 1640 0 0 {name=l198 sig_type=std_logic lab=OUT_A}
C {lab_pin.sym} 3520 1670 0 1 {name=l199 sig_type=std_logic lab=OUT_B}
C {lab_pin.sym} 3520 1640 0 1 {name=l200 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 1640 0 0 {name=MPRE_OA l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 1610 0 1 {name=l201 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3780 1640 0 0 {name=l202 sig_type=std_logic lab=LATCH_BUFFERED}
C {lab_pin.sym} 3820 1670 0 1 {name=l203 sig_type=std_logic lab=OUT_A}
C {lab_pin.sym} 3820 1640 0 1 {name=l204 sig_type=std_logic lab=VDD}
T {OUT precharge 3u: restores OUT
after LATCH_B's edge couples into
the drawn OUT_A track, before
LATCH_BUFFERED turns it off.
1u gave 2.47 ns at tt, 3u 2.17 ns
(extracted). CROSS: minimum} 3740 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4100 1640 0 0 {name=MPRE_OB l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4120 1610 0 1 {name=l205 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4080 1640 0 0 {name=l206 sig_type=std_logic lab=LATCH_BUFFERED}
C {lab_pin.sym} 4120 1670 0 1 {name=l207 sig_type=std_logic lab=OUT_B}
C {lab_pin.sym} 4120 1640 0 1 {name=l208 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2060 0 0 {name=MPRE_XA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2030 0 1 {name=l209 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 2060 0 0 {name=l210 sig_type=std_logic lab=LATCH_BUFFERED}
C {lab_pin.sym} 220 2090 0 1 {name=l211 sig_type=std_logic lab=CROSS_A}
C {lab_pin.sym} 220 2060 0 1 {name=l212 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 2060 0 0 {name=MPRE_XB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 2030 0 1 {name=l213 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 2060 0 0 {name=l214 sig_type=std_logic lab=LATCH_BUFFERED}
C {lab_pin.sym} 520 2090 0 1 {name=l215 sig_type=std_logic lab=CROSS_B}
C {lab_pin.sym} 520 2060 0 1 {name=l216 sig_type=std_logic lab=VDD}
T {Output buffers and SR latch of two NAND gates} 40 2480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2600 0 0 {name=MBUFFER_SET_P l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2570 0 1 {name=l217 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 2600 0 0 {name=l218 sig_type=std_logic lab=OUT_A}
C {lab_pin.sym} 220 2630 0 1 {name=l219 sig_type=std_logic lab=SET}
C {lab_pin.sym} 220 2600 0 1 {name=l220 sig_type=std_logic lab=VDD}
T {Output buffers, equal loads
on OUT_A and OUT_B whatever
T holds. Fed straight into the
latch, the latch's state flipped
decisions within 3 mV. PMOS 1.5u
trips early on a falling OUT:
0.1 ns less at ss, -40 C.} 140 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2600 0 0 {name=MBUFFER_SET_N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 2570 0 1 {name=l221 sig_type=std_logic lab=SET}
C {lab_pin.sym} 480 2600 0 0 {name=l222 sig_type=std_logic lab=OUT_A}
C {lab_pin.sym} 520 2630 0 1 {name=l223 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 2600 0 1 {name=l224 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2600 0 0 {name=MBUFFER_RESET_P l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2570 0 1 {name=l225 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 2600 0 0 {name=l226 sig_type=std_logic lab=OUT_B}
C {lab_pin.sym} 820 2630 0 1 {name=l227 sig_type=std_logic lab=RESET}
C {lab_pin.sym} 820 2600 0 1 {name=l228 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 2600 0 0 {name=MBUFFER_RESET_N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 2570 0 1 {name=l229 sig_type=std_logic lab=RESET}
C {lab_pin.sym} 1080 2600 0 0 {name=l230 sig_type=std_logic lab=OUT_B}
C {lab_pin.sym} 1120 2630 0 1 {name=l231 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 2600 0 1 {name=l232 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2600 0 0 {name=MBUFFER_SETB_P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 2570 0 1 {name=l233 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 2600 0 0 {name=l234 sig_type=std_logic lab=SET}
C {lab_pin.sym} 1420 2630 0 1 {name=l235 sig_type=std_logic lab=SET_B}
C {lab_pin.sym} 1420 2600 0 1 {name=l236 sig_type=std_logic lab=VDD}
T {Second buffer, drives
the latch and DONE gate
and 15 fF of wire.
NMOS 2u for a fast fall.} 1340 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 2600 0 0 {name=MBUFFER_SETB_N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 2570 0 1 {name=l237 sig_type=std_logic lab=SET_B}
C {lab_pin.sym} 1680 2600 0 0 {name=l238 sig_type=std_logic lab=SET}
C {lab_pin.sym} 1720 2630 0 1 {name=l239 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 2600 0 1 {name=l240 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2600 0 0 {name=MBUFFER_RESETB_P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2570 0 1 {name=l241 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 2600 0 0 {name=l242 sig_type=std_logic lab=RESET}
C {lab_pin.sym} 2020 2630 0 1 {name=l243 sig_type=std_logic lab=RESET_B}
C {lab_pin.sym} 2020 2600 0 1 {name=l244 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 2600 0 0 {name=MBUFFER_RESETB_N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 2570 0 1 {name=l245 sig_type=std_logic lab=RESET_B}
C {lab_pin.sym} 2280 2600 0 0 {name=l246 sig_type=std_logic lab=RESET}
C {lab_pin.sym} 2320 2630 0 1 {name=l247 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 2600 0 1 {name=l248 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 2600 0 0 {name=MT_SET l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 2570 0 1 {name=l249 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2580 2600 0 0 {name=l250 sig_type=std_logic lab=SET_B}
C {lab_pin.sym} 2620 2630 0 1 {name=l251 sig_type=std_logic lab=T}
C {lab_pin.sym} 2620 2600 0 1 {name=l252 sig_type=std_logic lab=VDD}
T {SR latch holds T between reads.
The feedback input, which moves
last, drives the NMOS next to
the output. Set PMOS and NMOS
stack 2u for 19 fF of wire on
T and T_B and the 5 fF input
load; feedback PMOS 1u.} 2540 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 2600 0 0 {name=MT_FEED l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 2570 0 1 {name=l253 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2880 2600 0 0 {name=l254 sig_type=std_logic lab=T_B}
C {lab_pin.sym} 2920 2630 0 1 {name=l255 sig_type=std_logic lab=T}
C {lab_pin.sym} 2920 2600 0 1 {name=l256 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 2600 0 0 {name=MT_FEED_N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 2570 0 1 {name=l257 sig_type=std_logic lab=T}
C {lab_pin.sym} 3180 2600 0 0 {name=l258 sig_type=std_logic lab=T_B}
C {lab_pin.sym} 3220 2630 0 1 {name=l259 sig_type=std_logic lab=STACK_T}
C {lab_pin.sym} 3220 2600 0 1 {name=l260 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 2600 0 0 {name=MT_SET_N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 2570 0 1 {name=l261 sig_type=std_logic lab=STACK_T}
C {lab_pin.sym} 3480 2600 0 0 {name=l262 sig_type=std_logic lab=SET_B}
C {lab_pin.sym} 3520 2630 0 1 {name=l263 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3520 2600 0 1 {name=l264 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 2600 0 0 {name=MTB_RESET l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 2570 0 1 {name=l265 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3780 2600 0 0 {name=l266 sig_type=std_logic lab=RESET_B}
C {lab_pin.sym} 3820 2630 0 1 {name=l267 sig_type=std_logic lab=T_B}
C {lab_pin.sym} 3820 2600 0 1 {name=l268 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4100 2600 0 0 {name=MTB_FEED l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4120 2570 0 1 {name=l269 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4080 2600 0 0 {name=l270 sig_type=std_logic lab=T}
C {lab_pin.sym} 4120 2630 0 1 {name=l271 sig_type=std_logic lab=T_B}
C {lab_pin.sym} 4120 2600 0 1 {name=l272 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3020 0 0 {name=MTB_FEED_N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2990 0 1 {name=l273 sig_type=std_logic lab=T_B}
C {lab_pin.sym} 180 3020 0 0 {name=l274 sig_type=std_logic lab=T}
C {lab_pin.sym} 220 3050 0 1 {name=l275 sig_type=std_logic lab=STACK_T_B}
C {lab_pin.sym} 220 3020 0 1 {name=l276 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 3020 0 0 {name=MTB_RESET_N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 2990 0 1 {name=l277 sig_type=std_logic lab=STACK_T_B}
C {lab_pin.sym} 480 3020 0 0 {name=l278 sig_type=std_logic lab=RESET_B}
C {lab_pin.sym} 520 3050 0 1 {name=l279 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 3020 0 1 {name=l280 sig_type=std_logic lab=VSS}
T {DONE} 40 3440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 3560 0 0 {name=MDONE_P1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 3530 0 1 {name=l281 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 3560 0 0 {name=l282 sig_type=std_logic lab=SET_B}
C {lab_pin.sym} 220 3590 0 1 {name=l283 sig_type=std_logic lab=DONE_P1}
C {lab_pin.sym} 220 3560 0 1 {name=l284 sig_type=std_logic lab=VDD}
T {DONE_RAW rises only after the last
latch node has moved: T_B for a 1,
T for a 0} 140 3610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 3560 0 0 {name=MDONE_P2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 3530 0 1 {name=l285 sig_type=std_logic lab=DONE_P1}
C {lab_pin.sym} 480 3560 0 0 {name=l286 sig_type=std_logic lab=T_B}
C {lab_pin.sym} 520 3590 0 1 {name=l287 sig_type=std_logic lab=DONE_RAW}
C {lab_pin.sym} 520 3560 0 1 {name=l288 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 3560 0 0 {name=MDONE_P3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 3530 0 1 {name=l289 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 3560 0 0 {name=l290 sig_type=std_logic lab=RESET_B}
C {lab_pin.sym} 820 3590 0 1 {name=l291 sig_type=std_logic lab=DONE_P2}
C {lab_pin.sym} 820 3560 0 1 {name=l292 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 3560 0 0 {name=MDONE_P4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 3530 0 1 {name=l293 sig_type=std_logic lab=DONE_P2}
C {lab_pin.sym} 1080 3560 0 0 {name=l294 sig_type=std_logic lab=T}
C {lab_pin.sym} 1120 3590 0 1 {name=l295 sig_type=std_logic lab=DONE_RAW}
C {lab_pin.sym} 1120 3560 0 1 {name=l296 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 3560 0 0 {name=MDONE_N1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 3530 0 1 {name=l297 sig_type=std_logic lab=DONE_RAW}
C {lab_pin.sym} 1380 3560 0 0 {name=l298 sig_type=std_logic lab=SET_B}
C {lab_pin.sym} 1420 3590 0 1 {name=l299 sig_type=std_logic lab=DONE_N}
C {lab_pin.sym} 1420 3560 0 1 {name=l300 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 3560 0 0 {name=MDONE_N2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 3530 0 1 {name=l301 sig_type=std_logic lab=DONE_RAW}
C {lab_pin.sym} 1680 3560 0 0 {name=l302 sig_type=std_logic lab=T_B}
C {lab_pin.sym} 1720 3590 0 1 {name=l303 sig_type=std_logic lab=DONE_N}
C {lab_pin.sym} 1720 3560 0 1 {name=l304 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 3560 0 0 {name=MDONE_N3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 3530 0 1 {name=l305 sig_type=std_logic lab=DONE_N}
C {lab_pin.sym} 1980 3560 0 0 {name=l306 sig_type=std_logic lab=RESET_B}
C {lab_pin.sym} 2020 3590 0 1 {name=l307 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 3560 0 1 {name=l308 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 3560 0 0 {name=MDONE_N4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 3530 0 1 {name=l309 sig_type=std_logic lab=DONE_N}
C {lab_pin.sym} 2280 3560 0 0 {name=l310 sig_type=std_logic lab=T}
C {lab_pin.sym} 2320 3590 0 1 {name=l311 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 3560 0 1 {name=l312 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 3560 0 0 {name=MDELAY1_P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 3530 0 1 {name=l313 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2580 3560 0 0 {name=l314 sig_type=std_logic lab=DONE_RAW}
C {lab_pin.sym} 2620 3590 0 1 {name=l315 sig_type=std_logic lab=DELAY1}
C {lab_pin.sym} 2620 3560 0 1 {name=l316 sig_type=std_logic lab=VDD}
T {Delay, two stages of L = 0.13u:
extracted, DONE rises 0.65 ns after T
at tt and 0.42 ns at ff_hot, over the
decode's 0.29 ns. L = 0.25u gave
0.56 ns at ff_hot and 1.0 ns at sf_hot.} 2540 3610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 3560 0 0 {name=MDELAY1_N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 3530 0 1 {name=l317 sig_type=std_logic lab=DELAY1}
C {lab_pin.sym} 2880 3560 0 0 {name=l318 sig_type=std_logic lab=DONE_RAW}
C {lab_pin.sym} 2920 3590 0 1 {name=l319 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2920 3560 0 1 {name=l320 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 3560 0 0 {name=MDELAY2_P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 3530 0 1 {name=l321 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3180 3560 0 0 {name=l322 sig_type=std_logic lab=DELAY1}
C {lab_pin.sym} 3220 3590 0 1 {name=l323 sig_type=std_logic lab=DELAY2}
C {lab_pin.sym} 3220 3560 0 1 {name=l324 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 3560 0 0 {name=MDELAY2_N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 3530 0 1 {name=l325 sig_type=std_logic lab=DELAY2}
C {lab_pin.sym} 3480 3560 0 0 {name=l326 sig_type=std_logic lab=DELAY1}
C {lab_pin.sym} 3520 3590 0 1 {name=l327 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3520 3560 0 1 {name=l328 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 3560 0 0 {name=MNAND_P1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 3530 0 1 {name=l329 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3780 3560 0 0 {name=l330 sig_type=std_logic lab=DONE_RAW}
C {lab_pin.sym} 3820 3590 0 1 {name=l331 sig_type=std_logic lab=DONE_B}
C {lab_pin.sym} 3820 3560 0 1 {name=l332 sig_type=std_logic lab=VDD}
T {NAND of DONE_RAW and its
delayed copy: DONE falls
within two gates} 3740 3610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4100 3560 0 0 {name=MNAND_P2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4120 3530 0 1 {name=l333 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4080 3560 0 0 {name=l334 sig_type=std_logic lab=DELAY2}
C {lab_pin.sym} 4120 3590 0 1 {name=l335 sig_type=std_logic lab=DONE_B}
C {lab_pin.sym} 4120 3560 0 1 {name=l336 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3980 0 0 {name=MNAND_N1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 3950 0 1 {name=l337 sig_type=std_logic lab=DONE_B}
C {lab_pin.sym} 180 3980 0 0 {name=l338 sig_type=std_logic lab=DONE_RAW}
C {lab_pin.sym} 220 4010 0 1 {name=l339 sig_type=std_logic lab=DONE_STACK}
C {lab_pin.sym} 220 3980 0 1 {name=l340 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 3980 0 0 {name=MNAND_N2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 3950 0 1 {name=l341 sig_type=std_logic lab=DONE_STACK}
C {lab_pin.sym} 480 3980 0 0 {name=l342 sig_type=std_logic lab=DELAY2}
C {lab_pin.sym} 520 4010 0 1 {name=l343 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 3980 0 1 {name=l344 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 3980 0 0 {name=MDRIVE_P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 3950 0 1 {name=l345 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 3980 0 0 {name=l346 sig_type=std_logic lab=DONE_B}
C {lab_pin.sym} 820 4010 0 1 {name=l347 sig_type=std_logic lab=DONE}
C {lab_pin.sym} 820 3980 0 1 {name=l348 sig_type=std_logic lab=VDD}
T {DONE driver for the
sequencer's input} 740 4030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 3980 0 0 {name=MDRIVE_N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 3950 0 1 {name=l349 sig_type=std_logic lab=DONE}
C {lab_pin.sym} 1080 3980 0 0 {name=l350 sig_type=std_logic lab=DONE_B}
C {lab_pin.sym} 1120 4010 0 1 {name=l351 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 3980 0 1 {name=l352 sig_type=std_logic lab=VSS}
