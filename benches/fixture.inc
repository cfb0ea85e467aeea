* Read path fixture: supply, inputs, array model and loads

* Simulator settings
* With the default vntol and abstol the Newton iteration sometimes fails to settle at a
* clock edge or while the StrongARMs regenerate, and the run stops with 'timestep too small'.
* 50 uV and 10 pA are far below the figures measured here, and reltol stays at 1e-3.
.option klu trtol=15 vntol=5e-5 abstol=1e-11 rshunt=1e11

* Timing
* The first read is requested at the earliest edge that RESET_WAIT allows (the 22nd after
* reset release at 7.8 ns, 117.5 ns), so SE rises 0.3 ns after the edge before it.
.param tclk=5n tread=50n tfirst=112.8n
.csparam tstop={tfirst + reads*tread}

* Supply with optional ripple through 5 Ohm
* The ripple's time origin steps by a quarter clock period every read, so that its edges
* fall at four places within the clock cycle and the near-threshold reads meet each of them.
.param pi=3.14159265
.func origin(t) {floor((t - tfirst + tread - 35n)/tread) + ripple_phase/90}
.func ripple(t) {ripple_amp/2*tanh(35*sin(2*pi*50e6*(t - ripple_phase/360*20n - 1.25n*(origin(t) - 4*floor(origin(t)/4)))))}
bsupply supply 0 v = vdd + ripple(time)
rsupply supply vdd 5

* Reference, bias and control inputs
vref vref_source 0 0.2
rref vref_source vref 100
ibias ibias 0 10u
ribias ibias 0 10meg
cibias ibias 0 1p
* The clock is a smooth 100 ps edge, 2 % of the period. It places no breakpoints, which saves
* a quarter of the time points. With 50 ps edges some runs stopped with 'timestep too small'
* 0.1 to 0.5 ns after an edge, while the flip-flops and the circuits they drive switched.
bclk clk_source 0 v = vdd/2*(1 + tanh(17.5*sin(2*pi*(time - tclk/2)/tclk)))
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 7.8n 0 7.85n {vdd})
rrst rst_source rst_n 50
vse se_source 0 pulse(0 {vdd} tfirst 50p 50p {tclk - 50p} {tread})
rse se_source se 50

* Array model
xwordlines vdd 0 wlen sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16
+ wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wl16 rwl1 rwl2 rwl3 wordline_drivers
xcolumn bl 0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wl16 data_column
+ r1={r1} r2={r2} r3={r3} r4={r4} r5={r5} r6={r6} r7={r7} r8={r8}
+ r9={r9} r10={r10} r11={r11} r12={r12} r13={r13} r14={r14} r15={r15} r16={r16}
xreference1 rbl1 0 rwl1 reference_column r=13.3k
xreference2 rbl2 0 rwl2 reference_column r=26.7k
xreference3 rbl3 0 rwl3 reference_column r=53.3k

* Read path and output loads
xdut vdd 0 vref ibias clk rst_n se bl rbl1 rbl2 rbl3 wlen d1 d0 valid read_path
cd1 d1 0 5f
cd0 d0 0 5f
cvalid valid 0 5f
