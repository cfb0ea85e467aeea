# Design failures

Each failure met while building the read path, with its cause and the fix. All runs are on the schematic. They are at tt unless a corner is named, and corner figures come from the `.ci/run` run on commit 156b6c8 unless another run is named.

## Bitline clamp

| Failure | Cause | Fix |
|---|---|---|
| Between reads BL drifted up to 0.35 to 0.47 V and the clamp gate fell to VSS, so the next read started from a dead loop. | With the word lines off the clamp can only source current, and nothing draws any. | A 3.1 uA bleed from BL to VSS keeps the loop regulating, and a matched 2.9 uA source returns the current into DRAIN so that the mirror does not count it. |
| A single long bleed device moved from 1.66 to 2.43 uA over the corners. | Its current did not track the bias units. | The bleed and refill are series stacks of the VBN and VBP bias units. |
| At sf_hot the input pair entered triode, giving 45 mV of bitline error. | The pair's body on TAIL raised its threshold at 0.2 V of input. | The pair's body is tied to VDD. |
| The loop bench read 52 degrees where the margin was 45.6 degrees at 2.27 uA. | Breaking the loop at the pair's gate removed most of BL's capacitance. | The bench corrects the loop gain with the measured source current and open-loop BL impedance, checked by double injection within 0.02 degrees. |
| The true margin was 45.6 degrees with a 32u/1u pair. | The pair's gate capacitance put BL's pole too low. | A 24u/0.5u pair with a 17u x 17u compensation capacitor gives 55 degrees. |
| At ss cold, idle, the mirror saw 0.6 uA of extra current. | The refill lost current with DRAIN high. | The bleed units were narrowed from 6.3u to 5.9u. |

## Column mirror and comparator

| Failure | Cause | Fix |
|---|---|---|
| DONE rose when LATCH fell. | The OAI22 output was inverted a second time. | The OAI22 output drives the DONE stage directly. |
| Mirror copies were 13 % low when HOLD fell. | bias_gen's VMIR replica (12u/1.5u) no longer matched the 8u/1.2u mirror diode, so VMIR sat 19 mV off. | The replica is an 8u/1.2u ng=2 device. |
| Decisions took 1.1 to 1.2 ns. | A 4u/0.5u input pair has little overdrive at 0.4 to 0.6 V. | A W/L 48 input pair and 0.3u reset switches. |
| Comparator offset was 30.7 nA sigma (0.82 %). | Small input and latch pairs. | Larger pairs give 25.7 nA (0.69 %). |
| Comparator 1 showed a systematic offset of -0.27 uA in a block test. | The reference mirrors' spare outputs sit at VDD while the data mirror's swing, so the two gates see different Miller charge. | Open: listed in signoff/pending. |
| At ss, 1.08 V, -40 C a block test decided wrongly with B at 0.43 V. | The PMOS input pair has too little overdrive at that input level. | Open: listed in signoff/pending with the corners. |
| In the first whole read, 7 of 16 codes were wrong although every A - B at LATCH had the right sign. | D settled 10 to 80 ps after VALID rose, because the decode of T takes 0.22 to 0.29 ns and DONE reached VALID in 0.19 ns. | DONE rises through a four-stage delay and an AND, 0.44 to 0.53 ns after T settles, and still falls within two gates. |

## Sequencer and synthesis

| Failure | Cause | Fix |
|---|---|---|
| Yosys reported seven undriven outputs. | The kit cells were read without port directions. | read_liberty -lib before synthesis. |
| The mapped netlist's port order differed from the analog top level. | Yosys does not keep the declared order, and splitnets reordered buses. | The SPICE writer takes the port order explicitly and matches pins by name. |

## Whole read path and benches

| Failure | Cause | Fix |
|---|---|---|
| Ten reads took 5.9 core-minutes, over the 5 allowed for sixteen. | The 644-transistor sequencer and the clock's PULSE breakpoints forced about 14 time points a nanosecond. | A smooth clock with no breakpoints, KLU and trtol 15, and a reset wait of 20 cycles in place of 32. The smooth clock and trtol 15 stepped over edges and were removed (see the last table). |
| Runs stopped with 'timestep too small' at node vdd, at clock edges and StrongARM decisions, in 9 of 30 offset samples. | The supply node behind 5 Ohm had only device capacitance, and the Newton iteration failed to settle there. | A 50 pF supply_decap block, and vntol 50 uV, abstol 10 pA and rshunt 1e11 in the read fixture (since removed, see the last table). The read bench then runs through, but 4 to 6 of 30 offset samples still stop 0.3 to 0.4 ns after LATCH rises, while comparator 3 regenerates from near balance. Open: listed in signoff/pending. |
| Under supply ripple at ff_hot, one 18 kOhm read of the 16 gave code 0 at three of the four phases, in a full run with 50 ps clock edges. In the run on 156b6c8, 270 degrees gave 14 of 16, 90 degrees gave 16, and 0 and 180 degrees stopped with 'timestep too small'. | Comparator 1 decided wrongly with A1 - B1 at -75 mV, so a ripple edge during its decision upset the StrongARM; the stepped ripple origin put an edge there. | Open: listed in signoff/pending. |
| Access time reached 26.7 ns at ss_cold and 26.3 ns at fs_cold. | The cold corners slow the StrongARM decision, the DONE delay and the logic after LATCH at 19.7 ns. | Open: listed in signoff/pending. |
| The offset search drifted away from the trip point in some samples. | The first read after reset draws about 1 % more current than later reads. | The search made a warm-up read first and did not use it. This hid the first read after reset and was removed (see the last table). |
| A sample whose transient had stopped still printed an offset. | A failed measure keeps its old value. | The search checks after every stop that the transient reached it, and prints no figure otherwise. |

## Attempts on the offset bench's 'timestep too small'

Each attempt ran the 30 fixed-seed samples of the offset bench at tt, or the failing samples cut short just past their failure.

| Attempt | Samples that stopped |
|---|---|
| Trapezoidal rule, default tolerances (whole read bench only, not the offset bench) | the read stopped at 643 ns |
| Gear rule, reltol 5e-4 | 9 of 30 |
| 50 pF supply decoupling, Gear rule | 24 of 30 |
| 50 pF supply decoupling, trapezoidal rule | 4 of 30 |
| Decoupling, trapezoidal rule, vntol 50 uV, abstol 10 pA, rshunt 1e11 | 6 of 30 |
| The same with 1 fF wire loads on the StrongARM's inner nodes | 4 of 30 |
| The same with the Gear rule | 18 of 29 |
| Iteration limit itl4 raised to 50 (whole read bench) | no change |
| Decoupling, trapezoidal rule, relaxed tolerances, 100 ps clock edges in place of 50 ps | 2 of 30 |
| MIM and rppd replaced by ideal elements (a test copy only) | no change |

Every stop fell 0.1 to 0.5 ns after a clock edge, while the flip-flops and what they drive switched, and most after the edge that raises LATCH. A maximum step of 50 or 70 ps in place of 100 ps also ran through each failing read and ripple deck that was tried, at 1.4 to 2 times the CPU time.

## Transient accuracy, ripple and offset search

These runs are on the schematic, with `signoff sim signoff/nukta_sense.toml BENCH --corner CORNER` on the benches as they are now.

| Failure | Cause | Fix |
|---|---|---|
| At ff_hot the read bench stopped with 'timestep too small' at 217.5 ns, and at every corner the transient stepped over clock edges and StrongARM regenerations. | trtol 15, vntol 50 uV, abstol 10 pA, rshunt 1e11, and a tanh clock and supply that placed no breakpoints. | ngspice's default tolerances (KLU kept), a PULSE clock with 100 ps edges through 50 Ohm, and PULSE or PWL edges on every other input. The read bench then runs to its end at all five corners with 16 of 16 codes, and the ripple bench at every phase of tt, ff_hot and ss_cold. |
| With the default tolerances the 16-read transient took 714 s of CPU at tt with reads every 50 ns, over the 360 s allowed. | About 13 time points a nanosecond at 12 ms of model evaluation each; most of it is the sequencer's flip-flops at every CLK edge. | READ_CYCLES 6, so the read bench reads every 30 ns: 393 to 493 s over the five corners (493 s at tt), with access times within 0.04 ns of the 50 ns reads at tt. Open: still over 360 s. |
| The ripple bench stepped the supply by 100 mV in zero time where the stepped ripple origin met an edge, and no ripple edge fell in the first nanosecond after LATCH. | The ripple origin moved by floor() on a 1.25 ns grid that 0 and 180 or 90 and 270 degrees shared. | A PWL per phase from scripts/ripple_pwl.py with 200 ps edges at all times and the origin moved only on a plateau. Each near-threshold read gets one edge between the CLK edge that raises LATCH and 1.4 ns after it, in 0.2 ns steps, so each comparator meets every offset over the four phases. |
| A read run that stopped early could still give read figures. | The measurement only counted SE rises against the plan. | read_measure.py refuses a transient that ended before tfirst + reads x tread. |
| At ff_hot with the ripple at 180 and 270 degrees, read_measure.py counted 17 SE rises for 16 reads and gave no figure. | SE keeps pulsing, and the rise that would start a 17th read falls on the last time point, where the rippled half supply is low. | SE rises in the last nanosecond of the table are ignored. |
| The offset search hid the first read after reset and bracketed the trip point to 0.19 uA at worst. | A warm-up read was discarded, and the search widened by 3 % steps and bisected only a few times. | Every read counts. A secant step on A - B at LATCH, outward steps and bisection on the cell's conductance end with a bracket of at most 0.02 uA, and a last read repeats the start cell, whose current is the figure's reference as before. On the read core at tt the 7.5 uA search ends in 7 reads with a 0.015 uA bracket (offset -0.010 uA). |
| At 15 uA the offset search on the measured cell current saw decisions out of order, because a read at a lower resistance measured less current than the read before it. | The measured cell current moves by 0.3 % with the reads before it, and the first read after reset draws 1 to 2.5 % more. | The search runs on the conductance scaled by read 0's cell voltage, which rises with every step in resistance, and prints the first read's extra current (first_read_current_shift_ua). |
| At tt, on the read core, the first read after reset of the 53.3 kOhm cell decides above the 3.75 uA threshold (A3 - B3 +0.57 mV at LATCH) and a later read of the same cell decides below (-1.48 mV), so the offset search gives no figure. | The first read starts from another mirror pre-bias and draws 1.3 % more current (R15 in the design review). | Open: the search reports it as a fault. |
| At tt, on the read core, comparator 1 decided below the 15 uA threshold with A1 - B1 at +3.9 mV and above it at +0.65 mV, so the offset search gives no figure. | The inputs keep integrating after LATCH, so A - B at LATCH does not alone decide (R11 in the design review). | Open: the search reports it as a fault. |
