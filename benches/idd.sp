* idd bench: supply current reading a 10 kOhm cell at 20 MHz
.include ../build/spice/read_path.spice
.include ../build/spice/read_sequencer.spice
.include array.spice
vsupply supply 0 {vdd}

* Row 1 holds the 10 kOhm cell and is read every 50 ns
* The clamps' start-up after reset kicks VBN by +60 mV and VBP by -50 mV, and
* they settle with a time constant near 160 ns, moving every bleed and refill.
* The average is therefore taken over reads 11 to 14, from 500 ns after the
* first read, when both are within 2 mV; reads 2 to 4 are printed beside it.
.param r1=10k reads=14 settle_reads=10 tread=50n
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

.csparam from_time={tfirst + settle_reads*tread} to_time={tfirst + reads*tread}
.csparam early_from={tfirst + tread} early_to={tfirst + 4*tread}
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
  let supply_current = (v(supply) - v(vdd)) / 5
  meas tran idd_average avg supply_current from=$&from_time to=$&to_time
  meas tran sequencer_average avg i(vtwin) from=$&from_time to=$&to_time
  meas tran early_average avg supply_current from=$&early_from to=$&early_to
  meas tran vbn_start find v(xdut.xcore.vbn) at=$&from_time
  meas tran vbn_end find v(xdut.xcore.vbn) at=$&to_time
  meas tran vbp_start find v(xdut.xcore.vbp) at=$&from_time
  meas tran vbp_end find v(xdut.xcore.vbp) at=$&to_time
  let idd_ua = idd_average * 1e6
  let sequencer_ua = -sequencer_average * 1e6
  let early_idd_ua = early_average * 1e6
  let vbn_drift_mv = (vbn_end - vbn_start) * 1e3
  let vbp_drift_mv = (vbp_end - vbp_start) * 1e3
  echo "idd_ua = $&idd_ua"
  echo "sequencer_ua = $&sequencer_ua"
  echo "early_idd_ua = $&early_idd_ua"
  echo "vbn_drift_mv = $&vbn_drift_mv"
  echo "vbp_drift_mv = $&vbp_drift_mv"
end
.endc
.end
