v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Column mirror} 40 -1200 0 0 0.5 0.5 {}
C {iopin.sym} 60 -1100 0 0 {name=p1 lab=VDD}
C {iopin.sym} 60 -1070 0 0 {name=p2 lab=VSS}
C {iopin.sym} 60 -1040 0 0 {name=p3 lab=DRAIN}
C {iopin.sym} 60 -1010 0 0 {name=p4 lab=VMIR}
C {ipin.sym} 60 -980 0 0 {name=p5 lab=PRECHARGE}
C {opin.sym} 220 -1100 0 0 {name=p6 lab=OUT1}
C {opin.sym} 220 -1070 0 0 {name=p7 lab=OUT2}
C {opin.sym} 220 -1040 0 0 {name=p8 lab=OUT3}
T {The diode and each copy are two equal 4.2u/1.8u units, each a separate instance,
so every unit draws its own mismatch and the eight units interdigitate in common centroid.} 40 -950 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -800 0 0 {name=M1A l=1.8u w=4.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -830 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 -800 0 0 {name=l2 sig_type=std_logic lab=DRAIN}
C {lab_pin.sym} 220 -770 0 1 {name=l3 sig_type=std_logic lab=DRAIN}
C {lab_pin.sym} 220 -800 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -800 0 0 {name=M1B l=1.8u w=4.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -830 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 -800 0 0 {name=l6 sig_type=std_logic lab=DRAIN}
C {lab_pin.sym} 520 -770 0 1 {name=l7 sig_type=std_logic lab=DRAIN}
C {lab_pin.sym} 520 -800 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -800 0 0 {name=M2A l=1.8u w=4.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -830 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 -800 0 0 {name=l10 sig_type=std_logic lab=DRAIN}
C {lab_pin.sym} 820 -770 0 1 {name=l11 sig_type=std_logic lab=OUT1}
C {lab_pin.sym} 820 -800 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -800 0 0 {name=M2B l=1.8u w=4.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -830 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1080 -800 0 0 {name=l14 sig_type=std_logic lab=DRAIN}
C {lab_pin.sym} 1120 -770 0 1 {name=l15 sig_type=std_logic lab=OUT1}
C {lab_pin.sym} 1120 -800 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -800 0 0 {name=M3A l=1.8u w=4.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -830 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 -800 0 0 {name=l18 sig_type=std_logic lab=DRAIN}
C {lab_pin.sym} 1420 -770 0 1 {name=l19 sig_type=std_logic lab=OUT2}
C {lab_pin.sym} 1420 -800 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -800 0 0 {name=M3B l=1.8u w=4.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -830 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1680 -800 0 0 {name=l22 sig_type=std_logic lab=DRAIN}
C {lab_pin.sym} 1720 -770 0 1 {name=l23 sig_type=std_logic lab=OUT2}
C {lab_pin.sym} 1720 -800 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -800 0 0 {name=M4A l=1.8u w=4.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -830 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 -800 0 0 {name=l26 sig_type=std_logic lab=DRAIN}
C {lab_pin.sym} 2020 -770 0 1 {name=l27 sig_type=std_logic lab=OUT3}
C {lab_pin.sym} 2020 -800 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -800 0 0 {name=M4B l=1.8u w=4.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -830 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2280 -800 0 0 {name=l30 sig_type=std_logic lab=DRAIN}
C {lab_pin.sym} 2320 -770 0 1 {name=l31 sig_type=std_logic lab=OUT3}
C {lab_pin.sym} 2320 -800 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {Diode units M1A M1B, W = 4.2u L = 1.8u each (8.4u/1.8u per device).
W/L = 4.67 runs the mirror as far into strong inversion as the headroom allows:
|Vgs| is 0.72 V at 22.2 uA, ss, -40 C (limit 0.73 V for BL at 0.2 V plus 0.1 V).
gm/Id is 12.5 at 3.75 uA (14.3 before), and WL = 15.1 um2 per device gives
1.0 % sigma of copy against diode at 3.75 uA (budget 1.5 %).
L = 1.8u keeps the gate charge low enough that the 2.78 and 4.55 uA reads
keep an effective window of 4.3 ns or more at sf_hot (limit 2.5 ns).} 140 -720 0 0 0.2 0.2 {}
T {Copy units M2 to M4, the same 4.2u/1.8u unit as the diode} 740 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -400 0 0 {name=M5 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -430 0 1 {name=l33 sig_type=std_logic lab=DRAIN}
C {lab_pin.sym} 180 -400 0 0 {name=l34 sig_type=std_logic lab=PRECHARGE}
C {lab_pin.sym} 220 -370 0 1 {name=l35 sig_type=std_logic lab=VMIR}
C {lab_pin.sym} 220 -400 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {Precharge switch NMOS half, 8u.
Equal to the PMOS half, so the feedthrough
of the two gate edges cancels on DRAIN.} 140 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -400 0 0 {name=M6 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -430 0 1 {name=l37 sig_type=std_logic lab=VMIR}
C {lab_pin.sym} 540 -400 0 0 {name=l38 sig_type=std_logic lab=PRECHARGE_B}
C {lab_pin.sym} 580 -370 0 1 {name=l39 sig_type=std_logic lab=DRAIN}
C {lab_pin.sym} 580 -400 0 1 {name=l40 sig_type=std_logic lab=VMIR}
T {Precharge switch PMOS half, 8u, body on VMIR in its own well.
Near mid-rail at ss, 1.03 V, both halves have almost no overdrive:
the body on VMIR removes the PMOS body effect and cuts its resistance
sevenfold, so every gate reaches VMIR within the PRECHARGE cycle.} 500 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 -400 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -430 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1140 -400 0 0 {name=l42 sig_type=std_logic lab=PRECHARGE}
C {lab_pin.sym} 1180 -370 0 1 {name=l43 sig_type=std_logic lab=PRECHARGE_B}
C {lab_pin.sym} 1180 -400 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 -400 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -430 0 1 {name=l45 sig_type=std_logic lab=PRECHARGE_B}
C {lab_pin.sym} 1440 -400 0 0 {name=l46 sig_type=std_logic lab=PRECHARGE}
C {lab_pin.sym} 1480 -370 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 -400 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {PRECHARGE inverter, 2u/1u,
fast enough that the two switch edges overlap} 1100 -340 0 0 0.2 0.2 {}
