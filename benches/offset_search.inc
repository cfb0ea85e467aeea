* Offset search after a 9 kOhm and after an 88 kOhm read

.control
set num_threads=1

* Deck settings
let start_resistance = start_r
let per_search = search_reads
let search_count = searches
let period = read_period
let first = first_read
let half = half_supply
let gain_guess = gain_prior*1e3
let slots = 1 + search_count*per_search
let last_slot = slots - 1

* Search constants
let tolerance = 0.02e-6
let near = 0.95*tolerance
let gain_spread = 0.1e-6
let gain_least_spread = 0.03e-6
let first_step = 0.04e-6
let step_cap = 0.5e-6
let trip_prior = 0
let wide = 0.1e-6

* Stops after every read of row 1
* Each stop lies 10 ns into the read that follows, while row 1's select device is off, so the
* cell changes only when no current flows through it.
let slot = 0
while slot < slots
  let stop_at = first + (2*slot + 1)*period + 10n
  stop when time = $&stop_at
  let slot = slot + 1
end

save v($cell_node) v($latch_node) v($decision_node) v($a_node) v($b_node)
if search_count = 1
  echo "offset: read 0 at $&start_resistance Ohm, then 9 kOhm and a search read in turn"
else
  echo "offset: read 0 at $&start_resistance Ohm, then 9 kOhm, search read A, 88 kOhm, search read B, and so on"
end
tran 20p $&tstop 0 100p

* Reads of row 1, slot n being read 2n
* Slot 0 is read 0, search 0. Search 1 (A) reads after 9 kOhm, search 2 (B) after 88 kOhm.
let record_g = vector(slots)*0
let record_volts = vector(slots)*0
let record_difference = vector(slots)*0
let record_below = vector(slots)*0
let record_search = vector(slots)*0
let record_active = vector(slots)*0

* State of each search, index 1 (A) and 2 (B)
let done = vector(3)*0
let reads_of = vector(3)*0
let outward = vector(3)*0
let expansions = 0
let width_now = vector(3)*0
let predicted = vector(3)*0
let step_taken = vector(3)*0
let line_drift = vector(3)*0
let expected = vector(3)*0 - 1
let surprises = vector(3)*0
let same_side = vector(3)*0
let last_side = vector(3)*0 - 1
let miss = vector(3)*0
let verify_slot = vector(3)*0 - 1
let contradictions = vector(3)*0
let have_lo = vector(3)*0
let have_hi = vector(3)*0
let lo_g = vector(3)*0
let hi_g = vector(3)*0
let lo_slot = vector(3)*0
let hi_slot = vector(3)*0
let least_g = vector(3)*0
let most_g = vector(3)*0
let count_active = vector(3)*0

let g_start = 1/start_resistance
let conductance = g_start
let failed = 0
let left_range = 0
let gain_ready = 0
let gain_use = gain_guess
let slot = 0
while slot < slots
  let read_index = 2*slot
  let stop_at = first + (read_index + 1)*period + 10n
  let reached = time[length(time) - 1]
  if reached < stop_at - 1p
    let failed = 1
    echo "offset: the transient stopped at $&reached s, before read $&read_index ended"
    break
  end

  * Measure the read
  let t_integrate = first + read_index*period + 14.7n
  let t_latch = first + read_index*period + 19.7n
  let t_from = t_latch - 1n
  let t_to = t_latch + 2n
  let t_decided = first + read_index*period + 26n
  let latch_rise = 0
  meas tran cell_volts avg v($cell_node) from=$&t_integrate to=$&t_latch
  meas tran latch_rise when v($latch_node)=$&half rise=1 from=$&t_from to=$&t_to
  if latch_rise < t_from
    let failed = 1
    echo "offset: read $&read_index has no LATCH edge"
    break
  end
  meas tran a_latch find v($a_node) at=$&latch_rise
  meas tran b_latch find v($b_node) at=$&latch_rise
  meas tran level find v($decision_node) at=$&t_decided
  if level > 0.5*half & level < 1.5*half
    let failed = 1
    echo "offset: read $&read_index has no decision at 26 ns, its output is at $&level V"
    break
  end

  * Search of the read
  let this_search = 0
  if slot > 0
    let this_search = 1
    if search_count = 2
      let this_search = 2 - (slot - 2*floor(slot/2))
    end
  end

  * Decision: the thermometer bit is high when the current is below the threshold
  let below = 0
  if level > half
    let below = 1
  end
  let difference = a_latch - b_latch
  let record_g[slot] = conductance
  let record_volts[slot] = cell_volts
  let record_difference[slot] = difference
  let record_below[slot] = below
  let record_search[slot] = this_search
  let record_active[slot] = 0
  if this_search > 0
    let record_active[slot] = 1
    let reads_of[this_search] = reads_of[this_search] + 1
  end

  * Scale: the mean cell voltage of the first read of each search
  * Read 0 is left out of the scale, since it starts from the reset state. The scale stays
  * fixed from the second search read on, so a read again at a conductance is at the same x.
  if slot = 0
    let scale = cell_volts
  end
  if slot > 0 & slot <= search_count
    let scale = mean(record_volts[1,slot])
  end

  let x_ua = scale*conductance*1e6
  let current_ua = cell_volts*conductance*1e6
  let difference_mv = difference*1e3
  let resistance = 1/conductance
  if this_search = 0
    echo "offset: read $&read_index (first after reset) at $&resistance Ohm, x $&x_ua uA, cell $&current_ua uA, A - B $&difference_mv mV, below $&below"
  end
  if this_search = 1
    echo "offset: read $&read_index (A, after 9 kOhm) at $&resistance Ohm, x $&x_ua uA, cell $&current_ua uA, A - B $&difference_mv mV, below $&below"
  end
  if this_search = 2
    echo "offset: read $&read_index (B, after 88 kOhm) at $&resistance Ohm, x $&x_ua uA, cell $&current_ua uA, A - B $&difference_mv mV, below $&below"
  end

  * Contradictions: the newer decision stands and the older read leaves the search
  if this_search > 0
    let j = 1
    while j < slot
      if record_search[j] = this_search & record_active[j] = 1
        let clash = 0
        if below = 1 & record_below[j] = 0 & record_g[j] <= conductance
          let clash = 1
        end
        if below = 0 & record_below[j] = 1 & record_g[j] >= conductance
          let clash = 1
        end
        if clash = 1
          let record_active[j] = 0
          let same_side[this_search] = 0
          let contradictions[this_search] = contradictions[this_search] + 1
          let clash_ua = scale*abs(conductance - record_g[j])*1e6
          let other = 2*j
          echo "offset: contradiction, read $&read_index decides otherwise than read $&other of its search $&clash_ua uA away; read $&other leaves the search"
        end
      end
      let j = j + 1
    end
  end

  * Brackets of both searches from their active reads
  let q = 1
  while q <= search_count
    let have_lo[q] = 0
    let have_hi[q] = 0
    let count_active[q] = 0
    let j = 1
    while j <= slot
      if record_search[j] = q & record_active[j] = 1
        let gj = record_g[j]
        if count_active[q] = 0
          let least_g[q] = gj
          let most_g[q] = gj
        end
        let count_active[q] = count_active[q] + 1
        if gj < least_g[q]
          let least_g[q] = gj
        end
        if gj > most_g[q]
          let most_g[q] = gj
        end
        if record_below[j] = 1
          if have_lo[q] = 0 | gj >= lo_g[q]
            let lo_g[q] = gj
            let lo_slot[q] = j
            let have_lo[q] = 1
          end
        else
          if have_hi[q] = 0 | gj <= hi_g[q]
            let hi_g[q] = gj
            let hi_slot[q] = j
            let have_hi[q] = 1
          end
        end
      end
      let j = j + 1
    end
    let q = q + 1
  end

  * Bracket of this read's search
  if this_search > 0
    let miss[this_search] = abs(difference - predicted[this_search])/gain_use
    let line_drift[this_search] = 0
    if step_taken[this_search] > 0 & step_taken[this_search] <= 0.05e-6
      let line_drift[this_search] = difference - predicted[this_search]
    end
    if below = last_side[this_search]
      let same_side[this_search] = same_side[this_search] + 1
    else
      let same_side[this_search] = 1
    end
    let last_side[this_search] = below
    if expected[this_search] >= 0 & below <> expected[this_search]
      let surprises[this_search] = surprises[this_search] + 1
      echo "offset: read $&read_index decided otherwise than the trip level predicted"
    end
    let width_now[this_search] = 0
    if have_lo[this_search] = 1 & have_hi[this_search] = 1
      let width_now[this_search] = scale*(hi_g[this_search] - lo_g[this_search])
    end
    if verify_slot[this_search] >= 0
      let verify_slot[this_search] = -1
    end
    if width_now[this_search] > 0 & width_now[this_search] <= tolerance
      if done[this_search] = 0
        * An end older than the search's last two reads is read again, since the biases may
        * still drift from reset.
        let newer_lo = 0
        let newer_hi = 0
        let j = 1
        while j <= slot
          if record_search[j] = this_search & j > lo_slot[this_search]
            let newer_lo = newer_lo + 1
          end
          if record_search[j] = this_search & j > hi_slot[this_search]
            let newer_hi = newer_hi + 1
          end
          let j = j + 1
        end
        if (newer_lo >= 2 | newer_hi >= 2) & reads_of[this_search] < per_search
          let verify_slot[this_search] = hi_slot[this_search]
          if newer_lo >= 2
            let verify_slot[this_search] = lo_slot[this_search]
          end
          let old_read = 2*verify_slot[this_search]
          echo "offset: search $&this_search is bracketed, and its end from read $&old_read is read again"
        else
          let done[this_search] = 1
          let width_ua = width_now[this_search]*1e6
          let used = reads_of[this_search]
          echo "offset: search $&this_search is bracketed within $&width_ua uA after $&used reads"
        end
      end
    else
      if done[this_search] = 1
        let done[this_search] = 0
        echo "offset: search $&this_search has lost its bracket and goes on"
      end
    end
  end

  * Spread of conductance for G
  let gain_ready = 0
  let q = 1
  while q <= search_count
    if count_active[q] >= 2 & scale*(most_g[q] - least_g[q]) >= gain_spread
      let gain_ready = 1
    end
    let q = q + 1
  end

  * End when every search is bracketed and G has its spread
  let all_done = 1
  let q = 1
  while q <= search_count
    if done[q] = 0
      let all_done = 0
    end
    let q = q + 1
  end
  if all_done = 1 & gain_ready = 1
    echo "offset: every search is bracketed after read $&read_index; the transient ends here"
    break
  end
  if slot = last_slot
    break
  end

  * Search of the next read of row 1
  let next_slot = slot + 1
  let next_search = 1
  if search_count = 2
    let next_search = 2 - (next_slot - 2*floor(next_slot/2))
  end

  * G from the active search reads, each search about its own mean
  let sxx = 0
  let sxy = 0
  let q = 1
  while q <= search_count
    if count_active[q] >= 2
      let sum_x = 0
      let sum_d = 0
      let j = 1
      while j <= slot
        if record_search[j] = q & record_active[j] = 1
          let sum_x = sum_x + scale*record_g[j]
          let sum_d = sum_d + record_difference[j]
        end
        let j = j + 1
      end
      let mean_x = sum_x/count_active[q]
      let mean_d = sum_d/count_active[q]
      let j = 1
      while j <= slot
        if record_search[j] = q & record_active[j] = 1
          let sxx = sxx + (scale*record_g[j] - mean_x)^2
          let sxy = sxy + (scale*record_g[j] - mean_x)*(record_difference[j] - mean_d)
        end
        let j = j + 1
      end
    end
    let q = q + 1
  end
  let gain_use = gain_guess
  if sxx >= gain_least_spread^2
    let gain_fit = sxy/sxx
    if gain_fit > gain_guess/3 & gain_fit < 3*gain_guess
      let gain_use = gain_fit
    end
  end

  * Comparator trip level from the decisions of read 0 and the active search reads
  let have_dlo = 0
  let have_dhi = 0
  let d_lo = 0
  let d_hi = 0
  let j = 0
  while j <= slot
    if record_active[j] = 1 | j = 0
      let dj = record_difference[j]
      if record_below[j] = 1
        if have_dlo = 0 | dj > d_lo
          let d_lo = dj
          let have_dlo = 1
        end
      else
        if have_dhi = 0 | dj < d_hi
          let d_hi = dj
          let have_dhi = 1
        end
      end
    end
    let j = j + 1
  end
  let d_hat = trip_prior
  let d_low_end = trip_prior
  let d_high_end = trip_prior
  let bounded = 0
  if have_dlo = 1 & have_dhi = 1
    * Between the bounds: while they lie more than 0.1 uA apart, at the prior trip level
    * kept a quarter of the bound from either end, since a comparator's trip level lies
    * near zero more often than not; then in the middle
    let bounded = 1
    let d_hat = (d_lo + d_hi)/2
    if d_hi - d_lo > wide*gain_use
      let d_hat = trip_prior
      if d_hat < d_lo + 0.25*(d_hi - d_lo)
        let d_hat = d_lo + 0.25*(d_hi - d_lo)
      end
      if d_hat > d_hi - 0.25*(d_hi - d_lo)
        let d_hat = d_hi - 0.25*(d_hi - d_lo)
      end
    end
    let d_low_end = d_lo
    let d_high_end = d_hi
    if d_lo > d_hi
      let d_hat = (d_lo + d_hi)/2
      let d_low_end = d_hat
      let d_high_end = d_hat
    end
  else
    * Outward from the one bound known, the step doubling with every read so placed
    let level_step = first_step*gain_use*2^expansions
    if have_dlo = 1
      let d_hat = d_lo + level_step
      let expansions = expansions + 1
    end
    if have_dhi = 1
      let d_hat = d_hi - level_step
      let expansions = expansions + 1
    end
  end

  * Line of the next search through its latest active read, else through read 0
  let reference = 0
  let j = 1
  while j <= slot
    if record_search[j] = next_search & record_active[j] = 1
      let reference = j
    end
    let j = j + 1
  end
  * The biases still settle from reset, so a search's line may drift from read to read. A
  * drift seen over a short step is expected to go on at half its rate.
  let x_reference = scale*record_g[reference]
  let d_reference = record_difference[reference]
  if reference > 0
    let d_reference = d_reference + 0.5*line_drift[next_search]
  end
  let x_hat = x_reference + (d_hat - d_reference)/gain_use
  let x_at_low_end = x_reference + (d_low_end - d_reference)/gain_use
  let x_at_high_end = x_reference + (d_high_end - d_reference)/gain_use

  * A trip level bound narrow enough that a read either side of it closes the bracket
  * A read placed past one end of the bound that decides otherwise doubles the distance
  * for that search, since its line may drift or its trip level differ a little.
  let edge = 0.3*tolerance
  let narrow = 0
  if bounded = 1 & x_at_high_end - x_at_low_end <= tolerance - 2*edge
    let narrow = 1
  end
  let edge_next = edge*2^surprises[next_search]
  let expected[next_search] = -1

  * Next conductance
  let lo_x = scale*lo_g[next_search]
  let hi_x = scale*hi_g[next_search]
  let target = x_hat
  if done[next_search] = 1
    * A bracketed search spends its reads on G's spread, else on halving its bracket
    if gain_ready = 0
      let target = lo_x - gain_spread
      echo "offset: search $&next_search reads below its bracket for G"
    else
      let target = (lo_x + hi_x)/2
    end
  else
    if verify_slot[next_search] >= 0
      let target = scale*record_g[verify_slot[next_search]]
    else
      if have_lo[next_search] = 1 & have_hi[next_search] = 1
        * Inside the bracket: one read closes a bracket of twice the tolerance or less; a
        * narrow trip level is passed just outside it, on the side of the farther end, so
        * that the next read closes; else the predicted trip, which halves the trip level's
        * bound. After a read whose A - B missed its line by more than the tolerance, a
        * bisection.
        let span = hi_x - lo_x
        if narrow = 1
          let target = x_at_high_end + edge_next
          let expected[next_search] = 0
          if x_at_low_end - lo_x >= hi_x - x_at_high_end
            let target = x_at_low_end - edge_next
            let expected[next_search] = 1
          end
        end
        if span <= 2*near
          let expected[next_search] = -1
          let target = x_hat
          if target < hi_x - near
            let target = hi_x - near
          end
          if target > lo_x + near
            let target = lo_x + near
          end
        end
        if target < lo_x + edge
          let target = lo_x + edge
        end
        if target > hi_x - edge
          let target = hi_x - edge
        end
        * Reads that keep deciding alike push the next one away from the end they set, by a
        * step doubling with each, but never past the middle
        if span > 2*near & same_side[next_search] >= 2
          let push = 0.25*tolerance*2^(same_side[next_search] - 1)
          if last_side[next_search] = 0 & target > hi_x - push
            let target = hi_x - push
            if target < (lo_x + hi_x)/2
              let target = (lo_x + hi_x)/2
            end
          end
          if last_side[next_search] = 1 & target < lo_x + push
            let target = lo_x + push
            if target > (lo_x + hi_x)/2
              let target = (lo_x + hi_x)/2
            end
          end
        end
        if miss[next_search] > tolerance
          let expected[next_search] = -1
          let target = (lo_x + hi_x)/2
        end
      else
        * One side found: past the trip level's far end once it is narrow, else at the
        * predicted trip; outward from the search's own last read if the line disagrees,
        * and at least a step from it that doubles with each read on that side
        if have_lo[next_search] = 1
          if narrow = 1
            let target = x_at_high_end + edge_next
            let expected[next_search] = 0
          end
          if target <= lo_x
            let target = lo_x + first_step*2^outward[next_search]
            let outward[next_search] = outward[next_search] + 1
          end
          if target < lo_x + 0.25*tolerance*2^(same_side[next_search] - 1)
            let target = lo_x + 0.25*tolerance*2^(same_side[next_search] - 1)
          end
          if target > lo_x + step_cap
            let target = lo_x + step_cap
          end
        end
        if have_hi[next_search] = 1
          if narrow = 1
            let target = x_at_low_end - edge_next
            let expected[next_search] = 1
          end
          if target >= hi_x
            let target = hi_x - first_step*2^outward[next_search]
            let outward[next_search] = outward[next_search] + 1
          end
          if target > hi_x - 0.25*tolerance*2^(same_side[next_search] - 1)
            let target = hi_x - 0.25*tolerance*2^(same_side[next_search] - 1)
          end
          if target < hi_x - step_cap
            let target = hi_x - step_cap
          end
        end
        if have_lo[next_search] = 0 & have_hi[next_search] = 0
          if target > x_reference + step_cap
            let target = x_reference + step_cap
          end
          if target < x_reference - step_cap
            let target = x_reference - step_cap
          end
        end
      end
    end
  end
  if target < 0.5*scale*g_start | target > 1.5*scale*g_start
    let left_range = 1
    let target_ua = target*1e6
    echo "offset: the next read of search $&next_search would be at $&target_ua uA, outside half to 1.5 times the start cell"
    break
  end
  let predicted[next_search] = record_difference[reference] + gain_use*(target - x_reference)
  let step_taken[next_search] = 0
  if reference > 0
    let step_taken[next_search] = abs(target - x_reference)
  end
  let conductance = target/scale
  let resistance = 1/conductance
  alter $resistor_name resistance = $&resistance
  let slot = slot + 1
  resume
end
let last_read = 2*slot

* Figures
if failed = 1
  echo "offset: no figures, the simulation failed"
end
if failed = 0 & left_range = 1
  echo "offset: no figures, a search left its range"
end
if failed = 0 & left_range = 0
  let reads_total = last_read + 1
  let every_search = 1
  let q = 1
  while q <= search_count
    if done[q] = 0
      let every_search = 0
      echo "offset: search $&q found no bracket of 0.02 uA within $&per_search reads"
    end
    let q = q + 1
  end

  * G and the search lines
  let sxx = 0
  let sxy = 0
  let search_line = vector(3)*0
  let q = 1
  while q <= search_count
    if count_active[q] = 0
      let gain_ready = 0
    else
      let sum_x = 0
      let sum_d = 0
      let j = 1
      while j <= slot
        if record_search[j] = q & record_active[j] = 1
          let sum_x = sum_x + scale*record_g[j]
          let sum_d = sum_d + record_difference[j]
        end
        let j = j + 1
      end
      let mean_x = sum_x/count_active[q]
      let mean_d = sum_d/count_active[q]
      let j = 1
      while j <= slot
        if record_search[j] = q & record_active[j] = 1
          let sxx = sxx + (scale*record_g[j] - mean_x)^2
          let sxy = sxy + (scale*record_g[j] - mean_x)*(record_difference[j] - mean_d)
        end
        let j = j + 1
      end
    end
    let q = q + 1
  end
  if gain_ready = 0
    echo "offset: no G, as a search has no reads or none spans 0.1 uA"
  else
    let gain = sxy/sxx
    let gain_mv_ua = gain*1e-3
    let spread_ua = 0
    let q = 1
    while q <= search_count
      if scale*(most_g[q] - least_g[q])*1e6 > spread_ua
        let spread_ua = scale*(most_g[q] - least_g[q])*1e6
      end
      let q = q + 1
    end

    * Line of each search: A - B = G x + line
    let q = 1
    while q <= search_count
      let sum_line = 0
      let j = 1
      while j <= slot
        if record_search[j] = q & record_active[j] = 1
          let sum_line = sum_line + record_difference[j] - gain*scale*record_g[j]
        end
        let j = j + 1
      end
      let search_line[q] = sum_line/count_active[q]
      let q = q + 1
    end

    * Read 0 against the mean of the search lines at its conductance
    let mean_line = search_line[1]
    if search_count = 2
      let mean_line = (search_line[1] + search_line[2])/2
    end
    let first_read_shift_ua = (record_difference[0] - gain*scale*g_start - mean_line)/gain*1e6
    echo "gain_mv_ua = $&gain_mv_ua"
    echo "gain_spread_ua = $&spread_ua"
    echo "first_read_shift_ua = $&first_read_shift_ua"
  end

  * Trip of each search less the start cell, at the same scale
  if every_search = 1
    let offsets = vector(3)*0
    let agrees = 1
    let q = 1
    while q <= search_count
      let trip_ua = scale*(lo_g[q] + hi_g[q])/2*1e6
      let bracket_ua = scale*(hi_g[q] - lo_g[q])*1e6
      let offsets[q] = trip_ua - scale*g_start*1e6
      let offset_ua = offsets[q]
      let used = reads_of[q]
      let clashes = contradictions[q]
      if q = 1
        echo "trip_after_9k_ua = $&trip_ua"
        echo "bracket_after_9k_ua = $&bracket_ua"
        echo "reads_after_9k = $&used"
        echo "contradictions_after_9k = $&clashes"
        echo "offset_after_9k_ua = $&offset_ua"
      else
        echo "trip_after_88k_ua = $&trip_ua"
        echo "bracket_after_88k_ua = $&bracket_ua"
        echo "reads_after_88k = $&used"
        echo "contradictions_after_88k = $&clashes"
        echo "offset_after_88k_ua = $&offset_ua"
      end

      * Read 0 against this bracket
      if g_start <= lo_g[q] & record_below[0] = 0
        let agrees = 0
        echo "offset: read 0 decided above the threshold, below the bracket of search $&q"
      end
      if g_start >= hi_g[q] & record_below[0] = 1
        let agrees = 0
        echo "offset: read 0 decided below the threshold, above the bracket of search $&q"
      end
      let q = q + 1
    end
    echo "first_read_agrees = $&agrees"
    echo "scale_v = $&scale"
    echo "reads_total = $&reads_total"
    if search_count = 2
      let offset_mean = (offsets[1] + offsets[2])/2
      let history_ua = offsets[1] - offsets[2]
      echo "history_ua = $&history_ua"
      echo "$figure = $&offset_mean"
    else
      echo "offset: one search only, so neither $figure nor history_ua"
    end
  end
end
.endc
