* power-up bench: the first reads after RST_N rises 1 us after the supply
.include ../build/spice/read_path.spice
.include ../build/spice/read_sequencer.spice
.include array.spice

* Read plan
* 44 kOhm (4.55 uA) and 72 kOhm (2.78 uA) lie on either side of the 3.75 uA threshold, and
* 9 kOhm (22.2 uA) above all three thresholds, before a second 44 kOhm read.
.param r1=44k r2=72k r3=9k r4=44k
.param r5=20k r6=20k r7=20k r8=20k r9=20k r10=20k r11=20k r12=20k
.param r13=20k r14=20k r15=20k r16=20k
.param reads=4 tread=30n

* Timing
* The supply ramps from 0 V between 2.85 and 22.85 ns. RST_N rises 1 us after the ramp ends,
* 0.35 ns after a rising CLK edge as in the read bench, and the first read is requested
* 104.95 ns later, at the falling edge that the 20-cycle reset wait first allows.
.param tclk=5n edge=100p
.param tramp=2.85n tsupply=22.85n trelease=1022.85n tfirst=1127.8n
.csparam tstop={tfirst + reads*tread}
.csparam release_time={trelease}
.csparam supply_time={tsupply}

* Simulator settings
* Default tolerances, every input a PULSE or PWL so the integrator sees each edge.
.option klu

* Supply ramp through 5 Ohm
vsupply supply 0 pwl(0 0 {tramp} 0 {tsupply} {vdd})
rsupply supply vdd 5

* Reference, bias and reset inputs
* The IBIAS sink carries 10 uA above a 50 mV knee and none at 0 V, as the output of a real
* bias generator does, so bias_gen starts only as the supply comes up.
vref vref_source 0 0.2
rref vref_source vref 100
bibias ibias 0 i = 10u * tanh(v(ibias) / 50m)
ribias ibias 0 10meg
cibias ibias 0 1p
vrst rst_source 0 pwl(0 0 {trelease - edge/2} 0 {trelease + edge/2} {vdd})
rrst rst_source rst_n 50

* Row selects, rows 1 to 4 one read each
vsel1 sel1 0 pulse(0 {vdd} {tfirst + 0*tread - 0.2n} 100p 100p {tread - 1n} 1)
vsel2 sel2 0 pulse(0 {vdd} {tfirst + 1*tread - 0.2n} 100p 100p {tread - 1n} 1)
vsel3 sel3 0 pulse(0 {vdd} {tfirst + 2*tread - 0.2n} 100p 100p {tread - 1n} 1)
vsel4 sel4 0 pulse(0 {vdd} {tfirst + 3*tread - 0.2n} 100p 100p {tread - 1n} 1)
vsel5 sel5 0 0
vsel6 sel6 0 0
vsel7 sel7 0 0
vsel8 sel8 0 0
vsel9 sel9 0 0
vsel10 sel10 0 0
vsel11 sel11 0 0
vsel12 sel12 0 0
vsel13 sel13 0 0
vsel14 sel14 0 0
vsel15 sel15 0 0
vsel16 sel16 0 0

.include column.inc
.include dut_read_path.inc

* Bias nodes, saved beside the read's own before its transient
.control
save v(xdut.xcore.vbn) v(xdut.xcore.vbp) v(xdut.xcore.vmir)
.endc
.include read_run.inc

.control
* Bias waveforms, kept in the run folder for a look at their settling
wrdata bias.txt v(xdut.xcore.vbn) v(xdut.xcore.vbp) v(xdut.xcore.vmir)

* Bias settling, last time each bias is 5 mV from its value at release
meas tran vbn_release find v(xdut.xcore.vbn) at=$&release_time
meas tran vbp_release find v(xdut.xcore.vbp) at=$&release_time
let vbn_error = abs(v(xdut.xcore.vbn) - vbn_release)
let vbp_error = abs(v(xdut.xcore.vbp) - vbp_release)
meas tran vbn_settled when vbn_error=5m cross=last from=0 to=$&release_time
meas tran vbp_settled when vbp_error=5m cross=last from=0 to=$&release_time
let vbn_settle_ns = (vbn_settled - supply_time) * 1e9
let vbp_settle_ns = (vbp_settled - supply_time) * 1e9
print vbn_settle_ns vbp_settle_ns
.endc
.end
