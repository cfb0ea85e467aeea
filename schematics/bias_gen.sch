v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias generator} 40 -620 0 0 0.5 0.5 {}
T {IBIAS diode, 10 uA at Vsg near 0.7 V,
L = 2u for output resistance} 230 -470 0 0 0.2 0.2 {}
T {RC filter, 20k and 0.5 pF to VDD,
keeps pin noise off the tails} 420 -470 0 0 0.2 0.2 {}
T {VBN branch, 10 uA copy
into a 2u/2u NMOS diode} 230 -250 0 0 0.2 0.2 {}
C {iopin.sym} 60 -580 0 0 {name=p1 lab=VDD}
C {iopin.sym} 60 -550 0 0 {name=p2 lab=VSS}
C {iopin.sym} 60 -520 0 0 {name=p3 lab=IBIAS}
C {opin.sym} 160 -580 0 0 {name=p4 lab=VBP}
C {opin.sym} 160 -550 0 0 {name=p5 lab=VBN}
C {opin.sym} 160 -520 0 0 {name=p6 lab=VMIR}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -420 0 0 {name=M1 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -450 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -420 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 -420 0 0 {name=l3 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 220 -390 0 1 {name=l4 sig_type=std_logic lab=IBIAS}
C {sg13g2_pr/rppd.sym} 400 -420 0 0 {name=R1 w=0.5e-6 l=38e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -450 0 0 {name=l5 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 400 -390 0 0 {name=l6 sig_type=std_logic lab=VBP}
C {sg13g2_pr/cap_cmim.sym} 500 -420 0 0 {name=C1 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 -450 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 -390 0 0 {name=l8 sig_type=std_logic lab=VBP}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -260 0 0 {name=M2 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -290 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -260 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 -260 0 0 {name=l11 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 220 -230 0 1 {name=l12 sig_type=std_logic lab=VBN}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -140 0 0 {name=M3 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -170 0 1 {name=l13 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 180 -140 0 0 {name=l14 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 220 -140 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 -110 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 320 -140 0 0 {name=C2 model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 -170 0 0 {name=l17 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 320 -110 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -260 0 0 {name=M4 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -290 0 1 {name=l101 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 -260 0 0 {name=l102 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 620 -230 0 1 {name=l103 sig_type=std_logic lab=VSINK}
C {lab_pin.sym} 620 -260 0 1 {name=l104 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -140 0 0 {name=M5 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -170 0 1 {name=l105 sig_type=std_logic lab=VSINK}
C {lab_pin.sym} 580 -140 0 0 {name=l106 sig_type=std_logic lab=VSINK}
C {lab_pin.sym} 620 -110 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 -140 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {VMIR sink bias, 2.5 uA copied from the IBIAS diode itself,
not from VBP or VBN: the clamps' start-up kicks VBP and VBN
by about 50 mV for over 200 ns, and VMIR must not follow.
0.5u/2u diode at the density of the 2u/2u VBN diode} 540 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -260 0 0 {name=M6 l=1u w=4.67u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -290 0 1 {name=l109 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 -260 0 0 {name=l110 sig_type=std_logic lab=VMIR}
C {lab_pin.sym} 1020 -230 0 1 {name=l111 sig_type=std_logic lab=VMIR}
C {lab_pin.sym} 1020 -260 0 1 {name=l112 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -140 0 0 {name=M7 l=2u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -170 0 1 {name=l113 sig_type=std_logic lab=VMIR}
C {lab_pin.sym} 980 -140 0 0 {name=l114 sig_type=std_logic lab=VSINK}
C {lab_pin.sym} 1020 -110 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 -140 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -260 0 0 {name=M8 l=1u w=4.67u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -290 0 1 {name=l117 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 -260 0 0 {name=l118 sig_type=std_logic lab=VMIR}
C {lab_pin.sym} 1320 -230 0 1 {name=l119 sig_type=std_logic lab=VMIR}
C {lab_pin.sym} 1320 -260 0 1 {name=l120 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -140 0 0 {name=M9 l=2u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -170 0 1 {name=l121 sig_type=std_logic lab=VMIR}
C {lab_pin.sym} 1280 -140 0 0 {name=l122 sig_type=std_logic lab=VSINK}
C {lab_pin.sym} 1320 -110 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 -140 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {VMIR replica, two units M6 M8 of 4.67u/1u, each at 3.75 uA from its own
0.75u/2u sink M7 M9: the mirror diode's W/L and current, so the same density,
and |Vgs| within 3 mV of the 8.4u/1.8u diode at every corner.
L = 1u (not 1.8u) cuts the replica's gate charge threefold, so with no capacitor
VMIR recovers within a few ns after PRECHARGE falls.
Two units (7.5 uA, about 90 uS at tt) keep the whole path under its 360 uA at tt;
a third unit was 3.75 uA more and left 0.6 uA over.
No MIM: the four mirrors' gates (about 5 pF) set what VMIR does during
PRECHARGE, and a capacitor large enough to matter would recover too slowly.} 940 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 -140 0 0 {name=CW1 model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 -170 0 0 {name=l200 sig_type=std_logic lab=VMIR}
C {lab_pin.sym} 2000 -110 0 0 {name=l201 sig_type=std_logic lab=VSS}
T {wire load estimate, 20 fF on VMIR,
which runs past the four columns} 1940 -80 0 0 0.2 0.2 {}
