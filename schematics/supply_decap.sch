v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Supply decoupling} 40 -420 0 0 0.5 0.5 {}
T {Four 12.4 pF MIM units, 50 pF in all. With the 5 Ohm supply source this is a 250 ps
pole, which holds VDD through the sequencer's clock edges and the StrongARM firing.
The MIM lies between Metal5 and TopMetal1, so it is drawn over the other blocks.} 40 -360 0 0 0.25 0.25 {}
C {iopin.sym} 60 -250 0 0 {name=p1 lab=VDD}
C {iopin.sym} 60 -220 0 0 {name=p2 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 -150 0 0 {name=C1 model=cap_cmim w=91e-6 l=91e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -180 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 200 -120 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 300 -150 0 0 {name=C2 model=cap_cmim w=91e-6 l=91e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -180 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 -120 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 -150 0 0 {name=C3 model=cap_cmim w=91e-6 l=91e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -180 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 -120 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 500 -150 0 0 {name=C4 model=cap_cmim w=91e-6 l=91e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 -180 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 -120 0 0 {name=l8 sig_type=std_logic lab=VSS}
