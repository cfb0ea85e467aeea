* Trip-point search on the selected cell's resistance
* Set before including: the parameters start_r, search_reads, read_period and first_read, and the variables
* cell_node, thermometer_node, resistor_name and figure (the cell, the comparator and the result).

.control
set num_threads=1
let reads = search_reads
let start_resistance = start_r
let period = read_period
let first = first_read

* Stop after every read, once WLEN has fallen
let k = 0
while k < reads
  let stop_at = first + k*period + 30n
  stop when time = $&stop_at
  let k = k + 1
end

* Search state
* Read 0 is a warm-up at the start resistance and is not used: the first read after
* reset draws about 1 % more current than the later ones, which misleads the search.
let r = start_resistance
let step = 0.03
let r_small = 0
let r_large = 0
let i_small = 0
let i_large = 0
let i_start = 0
let found = 0

echo "offset: warm-up read at $&r Ohm"
tran 20p $&tstop 0 100p
let k = 0
let failed = 0
while k < reads
  let stop_at = first + k*period + 30n
  let reached = time[length(time) - 1]
  if reached < stop_at - 1p
    let failed = 1
    echo "offset: the transient stopped at $&reached s, before read $&k ended"
    break
  end
  let t_integrate = first + k*period + 14.7n
  let t_latch = first + k*period + 19.7n
  let t_decided = first + k*period + 29n
  meas tran cell_volts avg v($cell_node) from=$&t_integrate to=$&t_latch
  meas tran level find v($thermometer_node) at=$&t_decided
  meas tran supply find v(vdd) at=$&t_decided
  let current = cell_volts / r
  if k = 0
    echo "offset: warm-up read at $&r Ohm, $&current A"
    let k = k + 1
    resume
    continue
  end
  if k = 1
    let i_start = current
  end
  if level > supply/2
    let r_large = r
    let i_large = current
    echo "offset: read $&k at $&r Ohm, $&current A, below the threshold"
  else
    let r_small = r
    let i_small = current
    echo "offset: read $&k at $&r Ohm, $&current A, above the threshold"
  end

  * Next resistance: widen until bracketed, then bisect
  if r_small > 0 & r_large > 0
    let found = 1
    let r = (r_small + r_large) / 2
  else
    if r_large > 0
      let r = r * (1 - step)
    else
      let r = r * (1 + step)
    end
    let step = step * 2
  end
  let k = k + 1
  if k < reads
    alter $resistor_name resistance = $&r
    resume
  end
end

* Trip current less the current at the start resistance
if failed = 1
  echo "offset: no result, the simulation failed"
end
if found = 1 & failed = 0
  let trip = (i_small + i_large) / 2
  let offset_ua = (trip - i_start) * 1e6
  let bracket_ua = (i_small - i_large) * 1e6
  let trip_ua = trip * 1e6
  let start_ua = i_start * 1e6
  echo "trip_current_ua = $&trip_ua"
  echo "start_current_ua = $&start_ua"
  echo "bracket_ua = $&bracket_ua"
  echo "$figure = $&offset_ua"
end
if found = 0
  echo "offset: no trip point within $&reads reads"
end
.endc
