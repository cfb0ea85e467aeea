v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -70 60 -70 {}
L 4 60 -70 60 70 {}
L 4 60 70 -60 70 {}
L 4 -60 70 -60 -70 {}
L 4 -80 -50 -60 -50 {}
L 4 -80 -10 -60 -10 {}
L 4 -80 30 -60 30 {}
L 4 60 -50 80 -50 {}
L 4 60 -10 80 -10 {}
L 4 60 30 80 30 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=VDD dir=inout}
B 5 -82.5 -12.5 -77.5 -7.5 {name=VSS dir=inout}
B 5 -82.5 27.5 -77.5 32.5 {name=IBIAS dir=inout}
B 5 77.5 -52.5 82.5 -47.5 {name=VBP dir=out}
B 5 77.5 -12.5 82.5 -7.5 {name=VBN dir=out}
B 5 77.5 27.5 82.5 32.5 {name=VMIR dir=out}
T {VDD} -55 -57 0 0 0.2 0.2 {}
T {VSS} -55 -17 0 0 0.2 0.2 {}
T {IBIAS} -55 23 0 0 0.2 0.2 {}
T {VBP} 55 -57 0 1 0.2 0.2 {}
T {VBN} 55 -17 0 1 0.2 0.2 {}
T {VMIR} 55 23 0 1 0.2 0.2 {}
T {@symname} 0 -90 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 75 0 0 0.25 0.25 {hcenter=true}
