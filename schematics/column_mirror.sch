v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Column mirror} 40 -1000 0 0 0.5 0.5 {}
C {iopin.sym} 60 -900 0 0 {name=p1 lab=VDD}
C {iopin.sym} 60 -870 0 0 {name=p2 lab=VSS}
C {iopin.sym} 60 -840 0 0 {name=p3 lab=DRAIN}
C {iopin.sym} 60 -810 0 0 {name=p4 lab=VMIR}
C {ipin.sym} 60 -780 0 0 {name=p5 lab=PRECHARGE}
C {opin.sym} 220 -900 0 0 {name=p6 lab=OUT1}
C {opin.sym} 220 -870 0 0 {name=p7 lab=OUT2}
C {opin.sym} 220 -840 0 0 {name=p8 lab=OUT3}
T {Diode and three copies are separate instances,
so each copy draws its own mismatch against the diode.} 40 -750 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -650 0 0 {name=M1 l=1.2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -680 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 -650 0 0 {name=l2 sig_type=std_logic lab=DRAIN}
C {lab_pin.sym} 220 -620 0 1 {name=l3 sig_type=std_logic lab=DRAIN}
C {lab_pin.sym} 220 -650 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {Diode, W = 8u L = 1.2u ng = 2.
L = 1.2u with W/L = 6.7 keeps |Vgs| at 0.68 V
for 22.2 uA at ss, 1.03 V, -40 C (limit 0.73 V).
WL = 9.6 um2 gives 1.4 % sigma against a copy
at 3.75 uA (gm/Id = 14, budget 1.5 %).
Tau 5.9 ns at 2.78 uA (target 6 ns).} 140 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -650 0 0 {name=M2 l=1.2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -680 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 -650 0 0 {name=l6 sig_type=std_logic lab=DRAIN}
C {lab_pin.sym} 580 -620 0 1 {name=l7 sig_type=std_logic lab=OUT1}
C {lab_pin.sym} 580 -650 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {Copy, same unit as the diode} 500 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 -650 0 0 {name=M3 l=1.2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -680 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 840 -650 0 0 {name=l10 sig_type=std_logic lab=DRAIN}
C {lab_pin.sym} 880 -620 0 1 {name=l11 sig_type=std_logic lab=OUT2}
C {lab_pin.sym} 880 -650 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 -650 0 0 {name=M4 l=1.2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -680 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1140 -650 0 0 {name=l14 sig_type=std_logic lab=DRAIN}
C {lab_pin.sym} 1180 -620 0 1 {name=l15 sig_type=std_logic lab=OUT3}
C {lab_pin.sym} 1180 -650 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -300 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -330 0 1 {name=l17 sig_type=std_logic lab=DRAIN}
C {lab_pin.sym} 180 -300 0 0 {name=l18 sig_type=std_logic lab=PRECHARGE}
C {lab_pin.sym} 220 -270 0 1 {name=l19 sig_type=std_logic lab=VMIR}
C {lab_pin.sym} 220 -300 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {Precharge switch NMOS half.
VMIR sits near mid-rail, where the NMOS
alone has too little drive at 1.03 V.} 140 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -300 0 0 {name=M6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -330 0 1 {name=l21 sig_type=std_logic lab=VMIR}
C {lab_pin.sym} 540 -300 0 0 {name=l22 sig_type=std_logic lab=PRECHARGE_B}
C {lab_pin.sym} 580 -270 0 1 {name=l23 sig_type=std_logic lab=DRAIN}
C {lab_pin.sym} 580 -300 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {Precharge switch PMOS half, W = 4u.
Carries up to 19 uA of diode difference
current at ss, -40 C, 1.03 V.} 500 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 -300 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -330 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 840 -300 0 0 {name=l26 sig_type=std_logic lab=PRECHARGE}
C {lab_pin.sym} 880 -270 0 1 {name=l27 sig_type=std_logic lab=PRECHARGE_B}
C {lab_pin.sym} 880 -300 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {PRECHARGE inverter} 800 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 -300 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -330 0 1 {name=l29 sig_type=std_logic lab=PRECHARGE_B}
C {lab_pin.sym} 1140 -300 0 0 {name=l30 sig_type=std_logic lab=PRECHARGE}
C {lab_pin.sym} 1180 -270 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 -300 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1460 -650 0 0 {name=CW1 model=cap_cmim w=2e-6 l=2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1460 -680 0 0 {name=l33 sig_type=std_logic lab=DRAIN}
C {lab_pin.sym} 1460 -620 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {wire load estimate,
6 fF on the common gate} 1400 -600 0 0 0.2 0.2 {}
