v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 80 -20 80 500 {}
L 4 80 500 -80 500 {}
L 4 -80 500 -80 -20 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VDD dir=inout}
T {VDD} -75 -7 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=VSS dir=inout}
T {VSS} -75 33 0 0 0.2 0.2 {}
L 4 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=VREF dir=in}
T {VREF} -75 73 0 0 0.2 0.2 {}
L 4 -100 120 -80 120 {}
B 5 -102.5 117.5 -97.5 122.5 {name=IBIAS dir=inout}
T {IBIAS} -75 113 0 0 0.2 0.2 {}
L 4 -100 160 -80 160 {}
B 5 -102.5 157.5 -97.5 162.5 {name=RST_N dir=in}
T {RST_N} -75 153 0 0 0.2 0.2 {}
L 4 -100 200 -80 200 {}
B 5 -102.5 197.5 -97.5 202.5 {name=BL dir=inout}
T {BL} -75 193 0 0 0.2 0.2 {}
L 4 -100 240 -80 240 {}
B 5 -102.5 237.5 -97.5 242.5 {name=RBL1 dir=inout}
T {RBL1} -75 233 0 0 0.2 0.2 {}
L 4 -100 280 -80 280 {}
B 5 -102.5 277.5 -97.5 282.5 {name=RBL2 dir=inout}
T {RBL2} -75 273 0 0 0.2 0.2 {}
L 4 -100 320 -80 320 {}
B 5 -102.5 317.5 -97.5 322.5 {name=RBL3 dir=inout}
T {RBL3} -75 313 0 0 0.2 0.2 {}
L 4 -100 360 -80 360 {}
B 5 -102.5 357.5 -97.5 362.5 {name=PRECHARGE dir=in}
T {PRECHARGE} -75 353 0 0 0.2 0.2 {}
L 4 -100 400 -80 400 {}
B 5 -102.5 397.5 -97.5 402.5 {name=HOLD dir=in}
T {HOLD} -75 393 0 0 0.2 0.2 {}
L 4 -100 440 -80 440 {}
B 5 -102.5 437.5 -97.5 442.5 {name=LATCH dir=in}
T {LATCH} -75 433 0 0 0.2 0.2 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=T1 dir=out}
T {T1} 75 -7 0 1 0.2 0.2 {}
L 4 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=T2 dir=out}
T {T2} 75 33 0 1 0.2 0.2 {}
L 4 80 80 100 80 {}
B 5 97.5 77.5 102.5 82.5 {name=T3 dir=out}
T {T3} 75 73 0 1 0.2 0.2 {}
L 4 80 120 100 120 {}
B 5 97.5 117.5 102.5 122.5 {name=DONE1 dir=out}
T {DONE1} 75 113 0 1 0.2 0.2 {}
L 4 80 160 100 160 {}
B 5 97.5 157.5 102.5 162.5 {name=DONE2 dir=out}
T {DONE2} 75 153 0 1 0.2 0.2 {}
L 4 80 200 100 200 {}
B 5 97.5 197.5 102.5 202.5 {name=DONE3 dir=out}
T {DONE3} 75 193 0 1 0.2 0.2 {}
T {@symname} 0 -40 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 505 0 0 0.25 0.25 {hcenter=true}
