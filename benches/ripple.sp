* ripple bench: 16 reads with 100 mVpp 50 MHz supply ripple
.include ../build/spice/read_path.spice
.include ../build/spice/read_sequencer.spice
.include array.spice
* ripple_phase comes from the sign-off configuration
.param ripple_amp=0.1
.include read_plan.inc
.include fixture.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(se) v(xdut.latch) v(valid) v(d0) v(d1) v(bl) v(xdut.a1) v(xdut.b1) v(xdut.a2) v(xdut.b2) v(xdut.a3) v(xdut.b3)
echo "ripple: transient of 16 reads"
tran 20p $&tstop 0 100p
wrdata read.txt v(vdd) v(se) v(xdut.latch) v(valid) v(d0) v(d1) v(bl) v(xdut.a1) v(xdut.b1) v(xdut.a2) v(xdut.b2) v(xdut.a3) v(xdut.b3)
.endc
.end
