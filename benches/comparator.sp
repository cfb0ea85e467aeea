* comparator bench: decision time and sign of one current comparator
.include ../build/spice/current_comparator.spice
.include ../build/spice/integrating_capacitors_3u75.spice
.include ../build/spice/supply_decap.spice

* Supply at the corner's level less the ripple's low half, through 5 Ohm
.param supply_level={vdd - 0.05}
vsupply supply 0 {supply_level}
rsupply supply vdd 5
xdecap vdd 0 supply_decap

* Case timing
* Each case holds LATCH low for 12 ns, then high for 4 ns. The sources move as LATCH falls.
* At ss_cold near 0.45 V both halves of a transmission gate are near their threshold, so
* the nodes need most of the 12 ns to settle on their sources.
.param first=1n period=16n low_time=12n edge=100p cases=12
.param tstop={first + cases*period}
.func at(k) {first + k*period}

* Inputs through 10 kOhm, cases in order
* 1 to 8: B at 0.1, 0.2, 0.3 and 0.45 V with A 5 mV above, then 5 mV below.
* 9 to 12: A at VDD and at 0 V with B at 0.1 V, then with B at 0.45 V.
* The expected T alternates, so the latch flips every case.
.param top={supply_level}
va a_source 0 pwl(0 0.105
+ {at(1)} 0.105 {at(1)+edge} 0.095
+ {at(2)} 0.095 {at(2)+edge} 0.205
+ {at(3)} 0.205 {at(3)+edge} 0.195
+ {at(4)} 0.195 {at(4)+edge} 0.305
+ {at(5)} 0.305 {at(5)+edge} 0.295
+ {at(6)} 0.295 {at(6)+edge} 0.455
+ {at(7)} 0.455 {at(7)+edge} 0.445
+ {at(8)} 0.445 {at(8)+edge} {top}
+ {at(9)} {top} {at(9)+edge} 0
+ {at(10)} 0 {at(10)+edge} {top}
+ {at(11)} {top} {at(11)+edge} 0)
vb b_source 0 pwl(0 0.1
+ {at(2)} 0.1 {at(2)+edge} 0.2
+ {at(4)} 0.2 {at(4)+edge} 0.3
+ {at(6)} 0.3 {at(6)+edge} 0.45
+ {at(8)} 0.45 {at(8)+edge} 0.1
+ {at(10)} 0.1 {at(10)+edge} 0.45)
ra a_source a 10k
rb b_source b 10k

* Spare inputs at a mid level
vspare spare_source 0 0.3
rspare1 spare_source spare1 10k
rspare2 spare_source spare2 10k

* Controls through 50 Ohm, HOLD low throughout
vlatch latch_source 0 pulse(0 {supply_level} {first + low_time - edge/2} {edge} {edge} {period - low_time - edge} {period})
rlatch latch_source latch 50
vhold hold_source 0 0
rhold hold_source hold 50

* Comparator at the 3.75 uA threshold, sequencer input loads on T and DONE
xdut vdd 0 a b spare1 spare2 hold latch t done integrate_a integrate_b integrate_spare1 integrate_spare2 shift
+ current_comparator
xcapacitors 0 shift integrate_a integrate_b integrate_spare1 integrate_spare2 integrating_capacitors_3u75
ct t 0 5f
cdone done 0 5f
* The SR latch's operating point is its metastable middle, so T starts high and the first case flips it.
.ic v(t)={supply_level}

.csparam tstop={tstop} first={first} period={period} low_time={low_time} cases={cases}
.csparam half={supply_level/2}
.control
set num_threads=1
save v(vdd) v(latch) v(t) v(done) v(integrate_a) v(integrate_b)
echo "comparator: transient of 12 cases"
tran 10p $&tstop 0 100p

* Expected T per case: 1 where A is below B
compose expected values 0 1 0 1 0 1 0 1 0 1 0 1
let worst = 0
let margin = 1
let wrong = 0
let failed = 0
let k = 0
while k lt cases
  let start = first + k*period
  let stop = start + period
  let number = k + 1
  let latch_at = -1
  let done_at = -1
  let t_level = -100
  let t_at = -1
  let done_before = -100
  meas tran latch_at when v(latch)=$&half rise=1 from=$&start to=$&stop
  if latch_at lt 0
    echo "comparator: case $&number has no LATCH edge"
    let failed = failed + 1
  else
    meas tran done_before find v(done) at=$&latch_at
    meas tran done_at when v(done)=$&half rise=1 from=$&latch_at to=$&stop
    if done_at lt 0
      echo "comparator: case $&number has no DONE edge"
      let failed = failed + 1
    else
      meas tran t_level find v(t) at=$&done_at
      meas tran t_at when v(t)=$&half cross=1 from=$&latch_at to=$&done_at
      let delay_ns = (done_at - latch_at)*1e9
      let after_t_ns = (done_at - t_at)*1e9
      let t_high = t_level gt half
      let t_wrong = abs(t_high - expected[k])
      if done_before gt half
        echo "comparator: case $&number, DONE did not return low"
        let failed = failed + 1
      end
      if done_before lt -50
        echo "comparator: case $&number, DONE not measured at LATCH"
        let failed = failed + 1
      end
      if t_level lt -50
        echo "comparator: case $&number, T not measured"
        let failed = failed + 1
      end
      * Every case expects the other level than the case before, so a T that did not move
      * before DONE is a wrong decision, or a DONE ahead of T, and both count as wrong.
      if t_at lt 0
        echo "comparator: case $&number, T did not move before DONE"
        let t_wrong = 1
        let after_t_ns = 0
      end
      let expected_t = expected[k]
      let before = latch_at - 50p
      meas tran node_a find v(integrate_a) at=$&before
      meas tran node_b find v(integrate_b) at=$&before
      let difference_mv = (node_a - node_b)*1e3
      echo "comparator: case $&number, LATCH to DONE $&delay_ns ns, T to DONE $&after_t_ns ns, T $&t_level V, expected T $&expected_t, A - B $&difference_mv mV"
      if after_t_ns lt margin
        let margin = after_t_ns
      end
      let wrong = wrong + t_wrong
      if delay_ns gt worst
        let worst = delay_ns
      end
    end
  end
  let k = k + 1
end
if failed gt 0
  echo "comparator: $&failed measures failed, no figure"
else
  echo "decision_ns = $&worst"
  echo "t_to_done_ns = $&margin"
  echo "wrong_decisions = $&wrong"
end
.endc
.end
