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
T {VMIR replica, 3.75 uA into a copy
of the column_mirror diode} 600 -250 0 0 0.2 0.2 {}
T {2 pF holds VMIR within 0.1 V
while 30 uA of diode difference
current flows for 5 ns} 850 -250 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -260 0 0 {name=M4 l=1.2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -290 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -260 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 -260 0 0 {name=l21 sig_type=std_logic lab=VMIR}
C {lab_pin.sym} 620 -230 0 1 {name=l22 sig_type=std_logic lab=VMIR}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -140 0 0 {name=M5 l=2u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -170 0 1 {name=l23 sig_type=std_logic lab=VMIR}
C {lab_pin.sym} 580 -140 0 0 {name=l24 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 620 -140 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 -110 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 900 -140 0 0 {name=C3 model=cap_cmim w=36e-6 l=37e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -170 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 -110 0 0 {name=l28 sig_type=std_logic lab=VMIR}
