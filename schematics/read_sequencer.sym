v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist read_sequencer"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
L 4 -100 -100 -80 -100 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=VDD dir=inout}
T {VDD} -75 -105 0 0 0.2 0.2 {}
L 4 -100 -80 -80 -80 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=VSS dir=inout}
T {VSS} -75 -85 0 0 0.2 0.2 {}
L 4 -100 -60 -80 -60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=CLK dir=in}
T {CLK} -75 -65 0 0 0.2 0.2 {}
L 4 -100 -40 -80 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=RST_N dir=in}
T {RST_N} -75 -45 0 0 0.2 0.2 {}
L 4 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=SE dir=in}
T {SE} -75 -25 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=T1 dir=in}
T {T1} -75 -5 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=T2 dir=in}
T {T2} -75 15 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=T3 dir=in}
T {T3} -75 35 0 0 0.2 0.2 {}
L 4 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=DONE1 dir=in}
T {DONE1} -75 55 0 0 0.2 0.2 {}
L 4 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=DONE2 dir=in}
T {DONE2} -75 75 0 0 0.2 0.2 {}
L 4 -100 100 -80 100 {}
B 5 -102.5 97.5 -97.5 102.5 {name=DONE3 dir=in}
T {DONE3} -75 95 0 0 0.2 0.2 {}
L 4 100 -100 80 -100 {}
B 5 97.5 -102.5 102.5 -97.5 {name=WLEN dir=out}
T {WLEN} 75 -105 0 1 0.2 0.2 {}
L 4 100 -80 80 -80 {}
B 5 97.5 -82.5 102.5 -77.5 {name=PRECHARGE dir=out}
T {PRECHARGE} 75 -85 0 1 0.2 0.2 {}
L 4 100 -60 80 -60 {}
B 5 97.5 -62.5 102.5 -57.5 {name=HOLD dir=out}
T {HOLD} 75 -65 0 1 0.2 0.2 {}
L 4 100 -40 80 -40 {}
B 5 97.5 -42.5 102.5 -37.5 {name=LATCH dir=out}
T {LATCH} 75 -45 0 1 0.2 0.2 {}
L 4 100 -20 80 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=D0 dir=out}
T {D0} 75 -25 0 1 0.2 0.2 {}
L 4 100 0 80 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=D1 dir=out}
T {D1} 75 -5 0 1 0.2 0.2 {}
L 4 100 20 80 20 {}
B 5 97.5 17.5 102.5 22.5 {name=VALID dir=out}
T {VALID} 75 15 0 1 0.2 0.2 {}
T {@symname} 0 -145 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 125 0 0 0.25 0.25 {hcenter=true}
