* Trip-point search on the selected cell's resistance
* Set before including: the parameters start_r, search_reads, read_period, first_read and
* half_supply, and the variables cell_node, resistor_name, latch_node, decision_node, a_node,
* b_node and figure. Times are from each read's SE edge: integration from 14.7 ns, LATCH at
* 19.7 ns, the decision read at 26 ns.
*
* Every read counts, the first after reset included. The search runs on the cell's
* conductance, scaled to a current by the cell voltage of read 0 (x = V0 / R), because the
* measured current of a read also moves by a few tenths of a percent with the reads before
* it. Read 0 is at the start resistance. Read 1 moves x by 2 % towards the trip, and a secant
* step on A - B at LATCH aims read 2 where A - B crosses zero. From there the search steps
* outwards, doubling, until the decision flips, then bisects on the decision until the
* bracket is at most 0.02 uA wide. A last read repeats the start resistance.
*
* The figure is defined as before: the mean measured cell current of the two reads that
* bound the bracket, less the measured current of the start cell (the repeat, a read after
* others as every later read is). A decision that contradicts another at a higher or lower
* resistance, the repeat included, is a fault and gives no figure.

.control
set num_threads=1
let reads = search_reads
let start_resistance = start_r
let period = read_period
let first = first_read
let half = half_supply
let tolerance = 0.02e-6
let first_step = 0.015e-6

* Stop after every read, once its decision has settled
let k = 0
while k < reads
  let stop_at = first + k*period + 26.5n
  stop when time = $&stop_at
  let k = k + 1
end

save v($cell_node) v($latch_node) v($decision_node) v($a_node) v($b_node)
echo "offset: read 0 at $&start_resistance Ohm"
tran 20p $&tstop 0 100p

* Search state
let scaled = vector(reads)*0
let currents = vector(reads)*0
let differences = vector(reads)*0
let r = start_resistance
let have_below = 0
let have_above = 0
let below_x = 0
let above_x = 0
let below_current = 0
let above_current = 0
let local_below = 0
let local_above = 0
let step = first_step
let bracketed = 0
let repeating = 0
let found = 0
let failed = 0
let fault = 0
let used = 0
let k = 0
while k < reads
  let stop_at = first + k*period + 26.5n
  let reached = time[length(time) - 1]
  if reached < stop_at - 1p
    let failed = 1
    echo "offset: the transient stopped at $&reached s, before read $&k ended"
    break
  end

  * Measure the read
  let t_integrate = first + k*period + 14.7n
  let t_latch = first + k*period + 19.7n
  let t_from = t_latch - 1n
  let t_to = t_latch + 2n
  let t_decided = first + k*period + 26n
  let latch_rise = 0
  meas tran cell_volts avg v($cell_node) from=$&t_integrate to=$&t_latch
  meas tran latch_rise when v($latch_node)=$&half rise=1 from=$&t_from to=$&t_to
  if latch_rise < t_from
    let failed = 1
    echo "offset: read $&k has no LATCH edge"
    break
  end
  meas tran a_latch find v($a_node) at=$&latch_rise
  meas tran b_latch find v($b_node) at=$&latch_rise
  meas tran level find v($decision_node) at=$&t_decided
  if k = 0
    let scale_volts = cell_volts
  end
  let current = cell_volts / r
  let x = scale_volts / r
  let difference = a_latch - b_latch
  let scaled[k] = x
  let currents[k] = current
  let differences[k] = difference
  let used = k + 1
  let current_ua = current * 1e6
  let difference_mv = difference * 1e3
  if k = 0
    let first_current = current
  end

  * Decision: the thermometer bit is high when the current is below the threshold
  if level > half
    let below = 1
    let direction = 1
  else
    let below = 0
    let direction = -1
  end
  if below = 1
    echo "offset: read $&k at $&r Ohm, $&current_ua uA, A - B $&difference_mv mV, below the threshold"
  else
    echo "offset: read $&k at $&r Ohm, $&current_ua uA, A - B $&difference_mv mV, above the threshold"
  end
  if k = 0
    let first_below = below
  end

  * The repeat of the start resistance ends the search
  if repeating = 1
    if below = first_below
      let start_current = current
      let found = 1
      echo "offset: read $&k repeats read 0 at the start resistance and agrees"
    else
      let fault = 1
      echo "offset: fault, the first read after reset decided otherwise than read $&k at the same cell"
    end
    break
  end

  * Bracket on x
  if below = 1
    if have_below = 0 | x > below_x
      let below_x = x
      let below_current = current
    end
    let have_below = 1
    if k >= 2
      let local_below = 1
    end
  else
    if have_above = 0 | x < above_x
      let above_x = x
      let above_current = current
    end
    let have_above = 1
    if k >= 2
      let local_above = 1
    end
  end
  if have_below = 1 & have_above = 1
    if below_x >= above_x
      let fault = 1
      echo "offset: fault, read $&k contradicts an earlier decision at another resistance"
      break
    end
    if above_x - below_x <= tolerance
      let bracketed = 1
      let repeating = 1
    end
  end

  * Next point
  if repeating = 0
    if k = 0
      let target = x * (1 + 0.02*direction)
    end
    if k = 1
      let slope = (differences[1] - differences[0]) / (scaled[1] - scaled[0])
      if slope <= 0
        let fault = 1
        echo "offset: fault, A - B does not rise with the cell current"
        break
      end
      let target = x - difference / slope
    end
    if k >= 2
      let target = x + direction*step
      let step = step * 2
      if local_below = 1 & local_above = 1
        let target = (below_x + above_x) / 2
      end
      if have_below = 1 & have_above = 1
        if target <= below_x | target >= above_x
          let target = (below_x + above_x) / 2
        end
      end
    end
    if target < 0.5*x | target > 1.5*x
      let fault = 1
      echo "offset: fault, the next current is out of range"
      break
    end
    let r = scale_volts / target
  else
    let r = start_resistance
  end
  let k = k + 1
  if k < reads
    alter $resistor_name resistance = $&r
    resume
  end
end

* First read against the later ones
* A - B of read 0 less the straight line through the later reads, referred to x.
if used >= 4 & failed = 0
  let n = used - 2
  let later_x = scaled[1,n]
  let later_differences = differences[1,n]
  let mean_x = mean(later_x)
  let mean_difference = mean(later_differences)
  let fit_slope = mean((later_x - mean_x)*(later_differences - mean_difference)) / mean((later_x - mean_x)^2)
  let first_shift_ua = (differences[0] - mean_difference - fit_slope*(scaled[0] - mean_x)) / fit_slope * 1e6
  echo "offset: A - B of the first read is $&first_shift_ua uA of cell current off the later reads"
end

* Trip current less the current of the start cell
if failed = 1
  echo "offset: no result, the simulation failed"
end
if fault = 1
  echo "offset: no result, the search met a fault"
end
if found = 1 & failed = 0 & fault = 0
  let trip = (below_current + above_current) / 2
  let offset_ua = (trip - start_current) * 1e6
  let bracket_ua = (above_x - below_x) * 1e6
  let trip_ua = trip * 1e6
  let start_ua = start_current * 1e6
  let first_read_ua = (first_current - start_current) * 1e6
  echo "trip_current_ua = $&trip_ua"
  echo "start_current_ua = $&start_ua"
  echo "first_read_current_shift_ua = $&first_read_ua"
  echo "search_reads_used = $&used"
  echo "bracket_ua = $&bracket_ua"
  echo "$figure = $&offset_ua"
end
if found = 0 & failed = 0 & fault = 0
  echo "offset: no trip point within $&reads reads"
end
.endc
