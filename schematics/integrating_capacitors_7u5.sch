v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Integrating capacitors, 7.5 uA threshold} 40 -700 0 0 0.5 0.5 {}
C {iopin.sym} 60 -600 0 0 {name=p1 lab=VSS}
C {iopin.sym} 60 -570 0 0 {name=p2 lab=SHIFT}
C {iopin.sym} 60 -540 0 0 {name=p3 lab=INTEGRATE_A}
C {iopin.sym} 60 -510 0 0 {name=p4 lab=INTEGRATE_B}
C {iopin.sym} 60 -480 0 0 {name=p5 lab=INTEGRATE_SPARE1}
C {iopin.sym} 60 -450 0 0 {name=p6 lab=INTEGRATE_SPARE2}
T {Each node holds an integrating capacitor to VSS and a shift capacitor to SHIFT, each in two halves
for a common-centroid array. 6.98u x 6u sets 133 fF with the comparator's 51.4 fF, so the reference
node sits near 0.22 V at LATCH. The shift capacitor has the area of 0.3 x 10.8u x 6u, about 21 %
of the node, drawn as two 2u x 4.86u halves because the kit's MIM generator draws at least 2u.} 400 -600 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 100 -200 0 0 {name=CMAIN_A1 model=cap_cmim w=3.49e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 -230 0 0 {name=l1 sig_type=std_logic lab=INTEGRATE_A}
C {lab_pin.sym} 100 -170 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 300 -200 0 0 {name=CMAIN_A2 model=cap_cmim w=3.49e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -230 0 0 {name=l3 sig_type=std_logic lab=INTEGRATE_A}
C {lab_pin.sym} 300 -170 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 500 -200 0 0 {name=CSHIFT_A1 model=cap_cmim w=2e-6 l=4.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 -230 0 0 {name=l5 sig_type=std_logic lab=INTEGRATE_A}
C {lab_pin.sym} 500 -170 0 0 {name=l6 sig_type=std_logic lab=SHIFT}
C {sg13g2_pr/cap_cmim.sym} 700 -200 0 0 {name=CSHIFT_A2 model=cap_cmim w=2e-6 l=4.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 -230 0 0 {name=l7 sig_type=std_logic lab=INTEGRATE_A}
C {lab_pin.sym} 700 -170 0 0 {name=l8 sig_type=std_logic lab=SHIFT}
C {sg13g2_pr/cap_cmim.sym} 900 -200 0 0 {name=CMAIN_B1 model=cap_cmim w=3.49e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -230 0 0 {name=l9 sig_type=std_logic lab=INTEGRATE_B}
C {lab_pin.sym} 900 -170 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1100 -200 0 0 {name=CMAIN_B2 model=cap_cmim w=3.49e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 -230 0 0 {name=l11 sig_type=std_logic lab=INTEGRATE_B}
C {lab_pin.sym} 1100 -170 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1300 -200 0 0 {name=CSHIFT_B1 model=cap_cmim w=2e-6 l=4.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 -230 0 0 {name=l13 sig_type=std_logic lab=INTEGRATE_B}
C {lab_pin.sym} 1300 -170 0 0 {name=l14 sig_type=std_logic lab=SHIFT}
C {sg13g2_pr/cap_cmim.sym} 1500 -200 0 0 {name=CSHIFT_B2 model=cap_cmim w=2e-6 l=4.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -230 0 0 {name=l15 sig_type=std_logic lab=INTEGRATE_B}
C {lab_pin.sym} 1500 -170 0 0 {name=l16 sig_type=std_logic lab=SHIFT}
C {sg13g2_pr/cap_cmim.sym} 1700 -200 0 0 {name=CMAIN_SPARE11 model=cap_cmim w=3.49e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1700 -230 0 0 {name=l17 sig_type=std_logic lab=INTEGRATE_SPARE1}
C {lab_pin.sym} 1700 -170 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1900 -200 0 0 {name=CMAIN_SPARE12 model=cap_cmim w=3.49e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1900 -230 0 0 {name=l19 sig_type=std_logic lab=INTEGRATE_SPARE1}
C {lab_pin.sym} 1900 -170 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2100 -200 0 0 {name=CSHIFT_SPARE11 model=cap_cmim w=2e-6 l=4.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 -230 0 0 {name=l21 sig_type=std_logic lab=INTEGRATE_SPARE1}
C {lab_pin.sym} 2100 -170 0 0 {name=l22 sig_type=std_logic lab=SHIFT}
C {sg13g2_pr/cap_cmim.sym} 2300 -200 0 0 {name=CSHIFT_SPARE12 model=cap_cmim w=2e-6 l=4.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2300 -230 0 0 {name=l23 sig_type=std_logic lab=INTEGRATE_SPARE1}
C {lab_pin.sym} 2300 -170 0 0 {name=l24 sig_type=std_logic lab=SHIFT}
C {sg13g2_pr/cap_cmim.sym} 2500 -200 0 0 {name=CMAIN_SPARE21 model=cap_cmim w=3.49e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2500 -230 0 0 {name=l25 sig_type=std_logic lab=INTEGRATE_SPARE2}
C {lab_pin.sym} 2500 -170 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2700 -200 0 0 {name=CMAIN_SPARE22 model=cap_cmim w=3.49e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2700 -230 0 0 {name=l27 sig_type=std_logic lab=INTEGRATE_SPARE2}
C {lab_pin.sym} 2700 -170 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2900 -200 0 0 {name=CSHIFT_SPARE21 model=cap_cmim w=2e-6 l=4.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2900 -230 0 0 {name=l29 sig_type=std_logic lab=INTEGRATE_SPARE2}
C {lab_pin.sym} 2900 -170 0 0 {name=l30 sig_type=std_logic lab=SHIFT}
C {sg13g2_pr/cap_cmim.sym} 3100 -200 0 0 {name=CSHIFT_SPARE22 model=cap_cmim w=2e-6 l=4.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3100 -230 0 0 {name=l31 sig_type=std_logic lab=INTEGRATE_SPARE2}
C {lab_pin.sym} 3100 -170 0 0 {name=l32 sig_type=std_logic lab=SHIFT}
