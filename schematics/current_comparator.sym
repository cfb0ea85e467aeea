v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -110 70 -110 {}
L 4 70 -110 70 230 {}
L 4 70 230 -70 230 {}
L 4 -70 230 -70 -110 {}
L 4 -90 -90 -70 -90 {}
L 4 -90 -50 -70 -50 {}
L 4 -90 -10 -70 -10 {}
L 4 -90 30 -70 30 {}
L 4 -90 70 -70 70 {}
L 4 -90 110 -70 110 {}
L 4 -90 150 -70 150 {}
L 4 -90 190 -70 190 {}
L 4 70 -10 90 -10 {}
L 4 70 30 90 30 {}
L 4 70 70 90 70 {}
L 4 70 110 90 110 {}
L 4 70 150 90 150 {}
L 4 70 190 90 190 {}
L 4 70 -90 90 -90 {}
B 5 -92.5 -92.5 -87.5 -87.5 {name=VDD dir=inout}
B 5 -92.5 -52.5 -87.5 -47.5 {name=VSS dir=inout}
B 5 -92.5 -12.5 -87.5 -7.5 {name=A dir=in}
B 5 -92.5 27.5 -87.5 32.5 {name=B dir=in}
B 5 -92.5 67.5 -87.5 72.5 {name=SPARE1 dir=in}
B 5 -92.5 107.5 -87.5 112.5 {name=SPARE2 dir=in}
B 5 -92.5 147.5 -87.5 152.5 {name=HOLD dir=in}
B 5 -92.5 187.5 -87.5 192.5 {name=LATCH dir=in}
B 5 87.5 -12.5 92.5 -7.5 {name=T dir=out}
B 5 87.5 27.5 92.5 32.5 {name=DONE dir=out}
B 5 87.5 67.5 92.5 72.5 {name=INTEGRATE_A dir=inout}
B 5 87.5 107.5 92.5 112.5 {name=INTEGRATE_B dir=inout}
B 5 87.5 147.5 92.5 152.5 {name=INTEGRATE_SPARE1 dir=inout}
B 5 87.5 187.5 92.5 192.5 {name=INTEGRATE_SPARE2 dir=inout}
B 5 87.5 -92.5 92.5 -87.5 {name=SHIFT dir=out}
T {VDD} -65 -97 0 0 0.2 0.2 {}
T {VSS} -65 -57 0 0 0.2 0.2 {}
T {A} -65 -17 0 0 0.2 0.2 {}
T {B} -65 23 0 0 0.2 0.2 {}
T {SPARE1} -65 63 0 0 0.2 0.2 {}
T {SPARE2} -65 103 0 0 0.2 0.2 {}
T {HOLD} -65 143 0 0 0.2 0.2 {}
T {LATCH} -65 183 0 0 0.2 0.2 {}
T {T} 65 -17 0 1 0.2 0.2 {}
T {DONE} 65 23 0 1 0.2 0.2 {}
T {INTEGRATE_A} 65 63 0 1 0.2 0.2 {}
T {INTEGRATE_B} 65 103 0 1 0.2 0.2 {}
T {INTEGRATE_SPARE1} 65 143 0 1 0.2 0.2 {}
T {INTEGRATE_SPARE2} 65 183 0 1 0.2 0.2 {}
T {SHIFT} 65 -97 0 1 0.2 0.2 {}
T {@symname} 0 -130 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 235 0 0 0.25 0.25 {hcenter=true}
