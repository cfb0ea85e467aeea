* Read path fixture: supply, inputs and array model
* Set before including: tread, reads, r1 to r16, and a source that makes node supply (DC,
* or with ripple). Then include the device under test, dut_read_path.inc or dut_read_core.inc.

* Simulator settings
* Default tolerances. Every input below is a PULSE or PWL, so the integrator places a
* breakpoint at each edge. KLU is kept for speed; it only breaks .noise.
.option klu

* Timing
* The first read starts at the earliest edge that RESET_WAIT allows, the falling edge at 115 ns
* after the 21st rising edge after reset release at 7.85 ns. SE crosses half supply 0.3 ns after
* the rising edge before it.
.param tclk=5n tfirst=112.8n edge=100p
.csparam tstop={tfirst + reads*tread}

* Supply through 5 Ohm
rsupply supply vdd 5

* Reference, bias and control inputs
vref vref_source 0 0.2
rref vref_source vref 100
ibias ibias 0 10u
ribias ibias 0 10meg
cibias ibias 0 1p
vrst rst_source 0 pwl(0 0 7.8n 0 {7.8n + edge} {vdd})
rrst rst_source rst_n 50

* Array model
xwordlines vdd 0 wlen sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16
+ wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wl16 rwl1 rwl2 rwl3 wordline_drivers
xcolumn bl 0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wl16 data_column
+ r1={r1} r2={r2} r3={r3} r4={r4} r5={r5} r6={r6} r7={r7} r8={r8}
+ r9={r9} r10={r10} r11={r11} r12={r12} r13={r13} r14={r14} r15={r15} r16={r16}
xreference1 rbl1 0 rwl1 reference_column r=13.3k
xreference2 rbl2 0 rwl2 reference_column r=26.7k
xreference3 rbl3 0 rwl3 reference_column r=53.3k
