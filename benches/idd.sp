* idd bench: supply current reading a 10 kOhm cell at 20 MHz
.include ../build/spice/read_path.spice
.include ../build/spice/read_sequencer.spice
.include array.spice
vsupply supply 0 {vdd}

* Row 1 holds the 10 kOhm cell and is read every 50 ns
.param r1=10k reads=4 tread=50n
.include single_row.inc
.include fixture.inc
.include dut_read_path.inc

* Sequencer twin for its share of the current
* The twin shares the clock and controls and reads T and DONE inside the read path, so it
* switches as the sequencer inside does. Its output loads are estimates of the real ones.
vtwin twin_supply 0 {vdd}
xtwin twin_supply 0 clk rst_n se xdut.t1 xdut.t2 xdut.t3 xdut.done1 xdut.done2 xdut.done3
+ twin_wlen twin_precharge twin_hold twin_latch twin_d0 twin_d1 twin_valid read_sequencer
ctwin_wlen twin_wlen 0 60f
ctwin_precharge twin_precharge 0 20f
ctwin_hold twin_hold 0 30f
ctwin_latch twin_latch 0 15f
ctwin_d0 twin_d0 0 5f
ctwin_d1 twin_d1 0 5f
ctwin_valid twin_valid 0 5f

.csparam from_time={tfirst + tread} to_time={tfirst + reads*tread}
.control
set num_threads=1
save v(supply) v(vdd) i(vtwin)
echo "idd: transient of four reads of 10 kOhm"
tran 20p $&tstop 0 250p
* A transient that stopped early gives no figure
let reached = time[length(time) - 1]
if reached < to_time - 1p
  echo "idd: the transient stopped at $&reached s, before $&to_time s"
else
  let supply_current = (v(supply) - v(vdd)) / 5
  meas tran idd_average avg supply_current from=$&from_time to=$&to_time
  meas tran sequencer_average avg i(vtwin) from=$&from_time to=$&to_time
  let idd_ua = idd_average * 1e6
  let sequencer_ua = -sequencer_average * 1e6
  echo "idd_ua = $&idd_ua"
  echo "sequencer_ua = $&sequencer_ua"
end
.endc
.end
