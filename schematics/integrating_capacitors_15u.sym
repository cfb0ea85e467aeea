v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -70 70 -70 {}
L 4 70 -70 70 70 {}
L 4 70 70 -70 70 {}
L 4 -70 70 -70 -70 {}
L 4 -90 -50 -70 -50 {}
L 4 -90 -10 -70 -10 {}
L 4 70 -50 90 -50 {}
L 4 70 -10 90 -10 {}
L 4 70 30 90 30 {}
L 4 70 50 90 50 {}
B 5 -92.5 -52.5 -87.5 -47.5 {name=VSS dir=inout}
B 5 -92.5 -12.5 -87.5 -7.5 {name=SHIFT dir=inout}
B 5 87.5 -52.5 92.5 -47.5 {name=INTEGRATE_A dir=inout}
B 5 87.5 -12.5 92.5 -7.5 {name=INTEGRATE_B dir=inout}
B 5 87.5 27.5 92.5 32.5 {name=INTEGRATE_SPARE1 dir=inout}
B 5 87.5 47.5 92.5 52.5 {name=INTEGRATE_SPARE2 dir=inout}
T {VSS} -65 -57 0 0 0.2 0.2 {}
T {SHIFT} -65 -17 0 0 0.2 0.2 {}
T {INTEGRATE_A} 65 -57 0 1 0.2 0.2 {}
T {INTEGRATE_B} 65 -17 0 1 0.2 0.2 {}
T {INTEGRATE_SPARE1} 65 23 0 1 0.2 0.2 {}
T {INTEGRATE_SPARE2} 65 43 0 1 0.2 0.2 {}
T {@symname} 0 -90 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 75 0 0 0.25 0.25 {hcenter=true}
