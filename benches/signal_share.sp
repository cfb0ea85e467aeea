* signal share bench: read gain of comparator 3 as the read runs and with the mirrors settled
.include ../build/spice/read_core.spice
.include array.spice
vsupply supply 0 {vdd}

* Two rows next to the 3.75 uA threshold, read in turn
* Reads are counted from 0. Row 2 (57 kOhm, 3.5 uA) is read in reads 0 and 2, row 1
* (50 kOhm, 4.0 uA) in reads 1 and 3. Read 0, the first after reset, only warms up. The gain
* is the mean of the slopes from read 1 to 2 and from read 2 to 3, so a drift cancels.
.param r1=50k r2=57k r3=20k r4=20k r5=20k r6=20k r7=20k r8=20k r9=20k
.param r10=20k r11=20k r12=20k r13=20k r14=20k r15=20k r16=20k
.param reads=4 tread=30n
vsel1 sel1 0 pulse(0 {vdd} {tfirst + tread - 0.2n} 100p 100p {tread - 1n} {2*tread})
vsel2 sel2 0 pulse(0 {vdd} {tfirst - 0.2n} 100p 100p {tread - 1n} {2*tread})
vsel3 sel3 0 0
vsel4 sel4 0 0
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

.include fixture.inc
.include dut_read_core.inc

* Settled reads
* The second transient delays HOLD, LATCH and the WLEN fall by 25 ns, so the mirrors settle
* 35 ns from their release before the same 5 ns window, and stretches the read to 55 ns.
.csparam first_read={tfirst} read_period={tread} read_count={reads} half_supply={vdd/2}
.csparam row1_r={r1} row2_r={r2}
.csparam settled_delay=25n settled_period=55n
.control
set num_threads=1
set a_node = $integrating_nodes[5]
set b_node = $integrating_nodes[6]
save v(xcolumn.xcell1.source) v(xcolumn.xcell2.source) v($latch_node) v($hold_node) v($a_node) v($b_node)

let run = 0
while run < 2
  if run = 0
    let delay = 0
    echo "signal: reads as the read runs"
  else
    let delay = settled_delay
    alterparam settle_delay = $&settled_delay
    alterparam tread = $&settled_period
    reset
    echo "signal: reads with the mirrors settled 25 ns longer"
  end
  tran 20p $&tstop 0 100p

  * A transient that stopped early gives no figure
  let reached = time[length(time) - 1]
  if reached < tstop - 1p
    echo "signal: the transient stopped at $&reached s, before $&tstop s"
    quit 1
  end

  * A3 - B3 at LATCH and the cell current over the window, every read
  let period = read_period
  let differences = vector(read_count) * 0
  let currents = vector(read_count) * 0
  let k = 0
  while k < read_count
    let start = first_read + k * period
    let t_from = start + 13.7n + delay
    let t_to = start + 21.7n + delay
    * A failed meas keeps the value before it, so each starts from an impossible one.
    let hold_fall = 0
    let latch_rise = 0
    let a_latch = 10
    let b_latch = 10
    let cell_volts = 10
    meas tran hold_fall when v($hold_node)=$&half_supply fall=1 from=$&t_from to=$&t_to
    meas tran latch_rise when v($latch_node)=$&half_supply rise=1 from=$&t_from to=$&t_to
    if hold_fall < t_from
      echo "signal: read $&k has no HOLD fall"
      quit 1
    end
    if latch_rise < hold_fall
      echo "signal: read $&k has no LATCH rise after its HOLD fall"
      quit 1
    end
    meas tran a_latch find v($a_node) at=$&latch_rise
    meas tran b_latch find v($b_node) at=$&latch_rise
    * Row 2 in reads 0 and 2, row 1 in reads 1 and 3
    if floor(k / 2) * 2 = k
      meas tran cell_volts avg v(xcolumn.xcell2.source) from=$&hold_fall to=$&latch_rise
      let current = cell_volts / row2_r
    else
      meas tran cell_volts avg v(xcolumn.xcell1.source) from=$&hold_fall to=$&latch_rise
      let current = cell_volts / row1_r
    end
    if a_latch > 5 or b_latch > 5 or cell_volts > 5
      echo "signal: read $&k has no A3, B3 or cell voltage"
      quit 1
    end
    let differences[k] = a_latch - b_latch
    let currents[k] = current
    let current_ua = current * 1e6
    let difference_mv = (a_latch - b_latch) * 1e3
    echo "signal: read $&k, $&current_ua uA, A3 - B3 $&difference_mv mV at LATCH"
    let k = k + 1
  end

  * Gain from read 1 to 2 and from read 2 to 3, in mV/uA
  let slope12 = (differences[2] - differences[1]) / (currents[2] - currents[1])
  let slope23 = (differences[3] - differences[2]) / (currents[3] - currents[2])
  let gain = (slope12 + slope23) / 2 * 1e-3
  if run = 0
    set run_gain = "$&gain"
    echo "gain_run_mv_ua = $&gain"
  else
    set settled_gain = "$&gain"
    echo "gain_settled_mv_ua = $&gain"
  end
  let run = run + 1
end

let signal_share = $run_gain / $settled_gain
echo "signal_share = $&signal_share"
.endc
.end
