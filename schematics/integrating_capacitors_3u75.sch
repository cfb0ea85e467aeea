v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Integrating capacitors, 3.75 uA threshold} 40 -700 0 0 0.5 0.5 {}
C {iopin.sym} 60 -600 0 0 {name=p1 lab=VSS}
C {iopin.sym} 60 -570 0 0 {name=p2 lab=SHIFT}
C {iopin.sym} 60 -540 0 0 {name=p3 lab=INTEGRATE_A}
C {iopin.sym} 60 -510 0 0 {name=p4 lab=INTEGRATE_B}
C {iopin.sym} 60 -480 0 0 {name=p5 lab=INTEGRATE_SPARE1}
C {iopin.sym} 60 -450 0 0 {name=p6 lab=INTEGRATE_SPARE2}
T {Each node holds an integrating capacitor to VSS and a shift capacitor to SHIFT. The integrating
capacitor has the area of 1.31u x 6u, drawn as 2u x 3.92u, so the comparator's 51.4 fF is most of the
node's 66 fF and the reference node sits near 0.22 V at LATCH. The shift capacitor has the area of
0.3 x 5.14u x 6u, about 21 % of the node. Each is single, and the array is common-centroid by node.} 400 -600 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 100 -200 0 0 {name=CMAIN_A model=cap_cmim w=2e-6 l=3.92e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 -230 0 0 {name=l1 sig_type=std_logic lab=INTEGRATE_A}
C {lab_pin.sym} 100 -170 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 300 -200 0 0 {name=CSHIFT_A model=cap_cmim w=2e-6 l=4.63e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -230 0 0 {name=l3 sig_type=std_logic lab=INTEGRATE_A}
C {lab_pin.sym} 300 -170 0 0 {name=l4 sig_type=std_logic lab=SHIFT}
C {sg13g2_pr/cap_cmim.sym} 500 -200 0 0 {name=CMAIN_B model=cap_cmim w=2e-6 l=3.92e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 -230 0 0 {name=l5 sig_type=std_logic lab=INTEGRATE_B}
C {lab_pin.sym} 500 -170 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 700 -200 0 0 {name=CSHIFT_B model=cap_cmim w=2e-6 l=4.63e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 -230 0 0 {name=l7 sig_type=std_logic lab=INTEGRATE_B}
C {lab_pin.sym} 700 -170 0 0 {name=l8 sig_type=std_logic lab=SHIFT}
C {sg13g2_pr/cap_cmim.sym} 900 -200 0 0 {name=CMAIN_SPARE1 model=cap_cmim w=2e-6 l=3.92e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -230 0 0 {name=l9 sig_type=std_logic lab=INTEGRATE_SPARE1}
C {lab_pin.sym} 900 -170 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1100 -200 0 0 {name=CSHIFT_SPARE1 model=cap_cmim w=2e-6 l=4.63e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 -230 0 0 {name=l11 sig_type=std_logic lab=INTEGRATE_SPARE1}
C {lab_pin.sym} 1100 -170 0 0 {name=l12 sig_type=std_logic lab=SHIFT}
C {sg13g2_pr/cap_cmim.sym} 1300 -200 0 0 {name=CMAIN_SPARE2 model=cap_cmim w=2e-6 l=3.92e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 -230 0 0 {name=l13 sig_type=std_logic lab=INTEGRATE_SPARE2}
C {lab_pin.sym} 1300 -170 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1500 -200 0 0 {name=CSHIFT_SPARE2 model=cap_cmim w=2e-6 l=4.63e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -230 0 0 {name=l15 sig_type=std_logic lab=INTEGRATE_SPARE2}
C {lab_pin.sym} 1500 -170 0 0 {name=l16 sig_type=std_logic lab=SHIFT}
