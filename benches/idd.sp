* idd bench: supply current reading a 10 kOhm cell at 20 MHz
.include ../build/spice/read_path.spice
.include ../build/spice/read_sequencer.spice
.include array.spice
vsupply supply 0 {vdd}

* Row 1 holds the 10 kOhm cell and is read every 50 ns
* The supply row is judged from the first read after the reset wait, while the biases still
* settle from reset. The averages over reads 2 to 4 and over reads 11 to 14 are both printed
* as idd_ua, so each is judged, and under names of their own, with read 1 alone beside them.
.param r1=10k reads=14 tread=50n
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

.csparam first_from={tfirst} early_from={tfirst + tread} early_to={tfirst + 4*tread}
.csparam late_from={tfirst + (reads - 4)*tread} last_from={tfirst + (reads - 1)*tread} to_time={tfirst + reads*tread}
.control
set num_threads=1
save v(supply) v(vdd) i(vtwin) v(xdut.xcore.vbn) v(xdut.xcore.vbp)
echo "idd: transient of 14 reads of 10 kOhm"
tran 20p $&tstop 0 100p

* A transient that stopped early gives no figure
let reached = time[length(time) - 1]
if reached < to_time - 1p
  echo "idd: the transient stopped at $&reached s, before $&to_time s"
else
  * Supply and sequencer current over read 1, reads 2 to 4 and reads 11 to 14
  let supply_current = (v(supply) - v(vdd)) / 5
  meas tran first_average avg supply_current from=$&first_from to=$&early_from
  meas tran early_average avg supply_current from=$&early_from to=$&early_to
  meas tran late_average avg supply_current from=$&late_from to=$&to_time
  meas tran early_sequencer avg i(vtwin) from=$&early_from to=$&early_to
  meas tran late_sequencer avg i(vtwin) from=$&late_from to=$&to_time

  * Bias drift from the first read's SE to the last read's SE
  meas tran vbn_first find v(xdut.xcore.vbn) at=$&first_from
  meas tran vbn_last find v(xdut.xcore.vbn) at=$&last_from
  meas tran vbp_first find v(xdut.xcore.vbp) at=$&first_from
  meas tran vbp_last find v(xdut.xcore.vbp) at=$&last_from

  let first_read_idd_ua = first_average * 1e6
  let early_idd_ua = early_average * 1e6
  let late_idd_ua = late_average * 1e6
  let early_sequencer_ua = -early_sequencer * 1e6
  let late_sequencer_ua = -late_sequencer * 1e6
  let vbn_drift_mv = (vbn_last - vbn_first) * 1e3
  let vbp_drift_mv = (vbp_last - vbp_first) * 1e3
  echo "idd_ua = $&early_idd_ua"
  echo "idd_ua = $&late_idd_ua"
  echo "early_idd_ua = $&early_idd_ua"
  echo "late_idd_ua = $&late_idd_ua"
  echo "first_read_idd_ua = $&first_read_idd_ua"
  echo "early_sequencer_ua = $&early_sequencer_ua"
  echo "late_sequencer_ua = $&late_sequencer_ua"
  echo "vbn_drift_mv = $&vbn_drift_mv"
  echo "vbp_drift_mv = $&vbp_drift_mv"
end
.endc
.end
