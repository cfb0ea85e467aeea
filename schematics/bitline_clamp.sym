v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -90 60 -90 {}
L 4 60 -90 60 90 {}
L 4 60 90 -60 90 {}
L 4 -60 90 -60 -90 {}
L 4 -80 -70 -60 -70 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 10 -60 10 {}
L 4 60 -70 80 -70 {}
L 4 60 -30 80 -30 {}
L 4 -80 50 -60 50 {}
L 4 -80 70 -60 70 {}
L 4 60 50 80 50 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=VDD dir=inout}
B 5 -82.5 -32.5 -77.5 -27.5 {name=VSS dir=inout}
B 5 -82.5 7.5 -77.5 12.5 {name=VREF dir=in}
B 5 77.5 -72.5 82.5 -67.5 {name=BL dir=inout}
B 5 77.5 -32.5 82.5 -27.5 {name=DRAIN dir=inout}
B 5 -82.5 47.5 -77.5 52.5 {name=VBP dir=in}
B 5 -82.5 67.5 -77.5 72.5 {name=VBN dir=in}
B 5 77.5 47.5 82.5 52.5 {name=EN dir=in}
T {VDD} -55 -77 0 0 0.2 0.2 {}
T {VSS} -55 -37 0 0 0.2 0.2 {}
T {VREF} -55 3 0 0 0.2 0.2 {}
T {BL} 55 -77 0 1 0.2 0.2 {}
T {DRAIN} 55 -37 0 1 0.2 0.2 {}
T {VBP} -55 43 0 0 0.2 0.2 {}
T {VBN} -55 63 0 0 0.2 0.2 {}
T {EN} 55 43 0 1 0.2 0.2 {}
T {@symname} 0 -110 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 95 0 0 0.25 0.25 {hcenter=true}
