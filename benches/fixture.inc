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
.include column.inc
