* read bench: 16 reads of the column at 20 MHz
.include ../build/spice/read_path.spice
.include ../build/spice/read_sequencer.spice
.include array.spice
.param ripple_amp=0 ripple_phase=0
.include read_plan.inc
.include fixture.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(se) v(xdut.latch) v(valid) v(d0) v(d1) v(bl) v(xdut.a1) v(xdut.b1) v(xdut.a2) v(xdut.b2) v(xdut.a3) v(xdut.b3)
echo "read: transient of 16 reads"
tran 20p $&tstop 0 100p
wrdata read.txt v(vdd) v(se) v(xdut.latch) v(valid) v(d0) v(d1) v(bl) v(xdut.a1) v(xdut.b1) v(xdut.a2) v(xdut.b2) v(xdut.a3) v(xdut.b3)
.endc
.end
