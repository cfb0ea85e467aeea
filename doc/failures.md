# Design failures

Each failure met while building the read path, with its cause and the fix. Runs are on the schematic unless a row says extracted. They are at tt unless a corner is named. Figures of the first sections come from the `.ci/run` run on commit 156b6c8 unless another run is named; later sections name their runs.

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
| Comparator 1 showed a systematic offset of -0.27 uA in a block test. | The reference mirrors' spare outputs sit at VDD while the data mirror's swing, so the two gates see different Miller charge. | Each spare output now drives a spare input of the comparator of the same index, a replica of a data input (schematic). The offset bench has still to confirm the mean. |
| At ss, 1.08 V, -40 C a block test decided wrongly with B at 0.43 V. | The PMOS input pair has too little overdrive at that input level. | Replaced by the rows below: frozen inputs, shift capacitors and a pre-amplifier. |
| In the first whole read, 7 of 16 codes were wrong although every A - B at LATCH had the right sign. | D settled 10 to 80 ps after VALID rose, because the decode of T takes 0.22 to 0.29 ns and DONE reached VALID in 0.19 ns. | DONE rises through a four-stage delay and an AND, 0.44 to 0.53 ns after T settles, and still falls within two gates. |
| The mirror gates were still 20 to 60 mV from VMIR when PRECHARGE fell (study deck of the four columns with comparator input stand-ins, ss_cold, schematic). | Near mid-rail at ss, 1.03 to 1.08 V, both halves of the precharge switch have almost no overdrive, and the PMOS half's body on VDD raised its threshold: 0.45 to 2.5 MOhm um. | 8u/8u halves with the PMOS body on VMIR in its own well (58 kOhm um at 1.08 V). The gates now reach VMIR within 0.5 ns; what is left at PRECHARGE fall (up to 19 mV) is the switch drop of the 15 uA reference column. |
| An unequal switch (24u PMOS, 8u NMOS) lifted every mirror gate by 22 mV when PRECHARGE fell (same study deck, ss_cold). | The two gate edges' feedthrough did not cancel. | Equal NMOS and PMOS halves and a 2u/1u PRECHARGE inverter. |
| VMIR took about 35 ns to recover after each PRECHARGE, and B3 at LATCH fell from 0.359 to 0.323 V over six reads (same study deck, ss_cold, the former bias_gen and mirror). | A 3.75 uA replica on 2.7 pF. | Three replica units of the mirror diode's W/L at 3.75 uA each, L = 1u, no capacitor: VMIR is back within 1 mV about 5 ns after PRECHARGE falls (sf_hot), with a slower undershoot of 1 to 3 mV. |
| With the larger replica sunk from VBN, VMIR still crept by 25 mV over the first six reads (same study deck, ss_cold). | The clamps' start-up, as DRAIN falls from VDD, kicks VBN and VBP by about 50 mV, and they take over 200 ns to settle. | The replica sinks hang on their own 2.5 uA diode, copied from the IBIAS diode. The creep is now 7 mV over six reads, left by the IBIAS node itself, which R1 ties to VBP. Open: B3 at LATCH still differs by up to 21 mV between equal reads at ss_cold, since the bleed and refill currents of all four columns follow VBN and VBP while they settle. |
| Copy against diode mismatch was 1.45 % sigma at 3.75 uA (40 seeds, tt with mismatch, schematic). | An 8u/1.2u pair at gm/Id 14.3. | Two 4.2u/1.8u units per device: W/L 4.67 sets |Vgs| to 0.72 V at 22.2 uA, ss, -40 C, gm/Id to 12.5, and 0.94 % sigma (40 seeds). |
| During PRECHARGE VMIR rises by 94 to 115 mV at ss_cold and by 104 to 158 mV at sf_hot, the most in the first read after reset, against 0.1 V (same study deck, schematic). | With the word lines off the diodes carry only the clamp's 0.18 to 0.37 uA, so their gates float 130 to 180 mV above VMIR, and PRECHARGE shares about 5 pF of gates with VMIR. The first read at sf_hot starts slowest: B3 at LATCH 0.200 V against 0.270 V in the fourth read. In the read bench at ss_cold (schematic, present comparator) B3 at LATCH is 0.279 V in the first read (40 kOhm) against 0.306 and 0.307 V in the 36 kOhm reads 8 and 13. | Open: a replica that holds VMIR against that charge in 5 ns needs hundreds of uA, and a capacitor large enough to hold it recovers too slowly. |
| At ss_cold DONE came 6.4 ns after LATCH and the access time was 26.7 ns (read bench, schematic). | The copies kept charging A and B during the decision, so the PMOS pair lost its gate drive. | Pass gates open at LATCH and dump switches take the copies to VSS, so INTEGRATE_A and INTEGRATE_B stay frozen. The comparator bench gives 1.94 ns at ss_cold and 1.58 ns at fs_cold, and the read bench at ss_cold reads 16 of 16 with LATCH to VALID at most 1.89 ns and an access time of 21.96 ns (schematic). |
| With frozen inputs the old PMOS StrongARM did not decide within 4 ns at B = 0.45 V, ss_cold (study deck, schematic). | Its pair's channel charge lifts the frozen nodes by about 0.1 V as it fires, and all latch current flows through the starved pair. | Shift capacitors to SHIFT, about 21 % of each node, move the frozen nodes down when LATCH rises, and a dynamic pre-amplifier drives an NMOS StrongARM. |
| A double-tail stage with PMOS release devices gave a 13 mV sigma offset in 10 samples at tt (study deck, schematic). | Its latch regenerated on its own mismatch before the pre-amplifier's outputs moved. | Not used. The second stage is an NMOS StrongARM whose inputs are the pre-amplifier's outputs. |
| Latch devices of L = 0.13u set a 7 mV sigma offset (study deck, tt, schematic). | The kit draws a 2 nm length mismatch per device whatever its area, 1.5 % of the current factor at 0.13u. | Every device in the decision path has L of 0.3u or more. |
| At ss_cold the bench's A - B at LATCH was 0.9 mV in place of 5 mV with B at 0.45 V (schematic). | A 0.5u transmission gate measures 267 kOhm at 0.5 V at ss, -40 C, 1.03 V, as both halves sit near their thresholds, so the node did not settle in 8 ns. | 2u halves and 12 ns of settling in the bench: A - B is 4.86 mV there. |
| With OUT_A and OUT_B fed straight into the SR latch, decisions followed the previous T within 3 mV (study deck, tt, schematic). | The latch's input load depends on the state it holds. | Two buffer stages keep equal loads on OUT_A and OUT_B. |
| A dummy with source and drain at VSS loaded its spare node with 4.2 fF (5.8 %) more than the input device loads A (tt, schematic). | The input pair is not fully off while LATCH is low: its tail floats near the input level. | Each dummy has its own half-size tail replica and drain reset: 76.50 fF on the spare node against 76.56 fF on A. |
| LATCH to DONE was 2.0 to 2.1 ns at ss_cold with the four-stage DONE delay (study deck, schematic). | The delay took about 0.35 ns of it there. | Two stages of L = 0.25u: DONE still rises 0.34 ns after T at tt and 0.24 ns at ff_hot (comparator bench, schematic). |
| The comparator bench's sign check counted a wrong decision in every case. | In ngspice's control language, > and < in let and if are file redirections. | The bench compares with gt and lt. |
| The comparator's offset is 4.94 mV sigma at the inputs in 30 samples at tt with B at 0.22 V, 85 nA or 2.3 % of 3.75 uA against a 0.7 % budget (study deck, schematic). The old comparator gave 3.74 mV at 42 fF, about 1.1 %, in the same deck. | The shift holds the pre-amplifier in strong inversion at tt, so its gain to the second stage is about 2, and the second pair and cross NMOS reach the inputs at 0.5 mV/mV. The input pair's 2 nm length mismatch moves the trip point by 2.2 mV per device, as it acts on the current factor in strong inversion. | Partly fixed: a 1.8u pre-amplifier tail, a 3.5u/0.45u second pair, two fingers on the pair and latch devices and faster output buffers give 3.40 mV sigma, mean 0.97 mV, in 30 samples (bisection deck, tt, schematic), 58 nA or 1.6 % of 3.75 uA, with the comparator bench at 1.89 ns at ss_cold and 1.56 ns at fs_cold. Open: still over the budget. The attempts are listed below. |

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
| At 15 uA the offset search on the measured cell current saw decisions out of order, because a read at a lower resistance measured less current than the read before it. | The measured cell current moves by 0.3 % with the reads before it, and the first read after reset draws 1 to 2.5 % more. | The search runs on the conductance scaled by read 0's cell voltage, which rises with every step in resistance, and prints the first read's extra current (first_read_current_shift_ua). Since 760acf8 the scale is the mean cell voltage of each search's first read, and the first read's shift is printed on A - B, referred to the cell current, as first_read_shift_ua. |
| At tt, on the read core, the first read after reset of the 53.3 kOhm cell decides above the 3.75 uA threshold (A3 - B3 +0.57 mV at LATCH) and a later read of the same cell decides below (-1.48 mV), so the offset search gives no figure. | The first read starts from another mirror pre-bias and draws 1.3 % more current (R15 in the design review). | Open: the search reports it as a fault. |
| At tt, on the read core, comparator 1 decided below the 15 uA threshold with A1 - B1 at +3.9 mV and above it at +0.65 mV, so the offset search gives no figure. | The inputs keep integrating after LATCH, so A - B at LATCH does not alone decide (R11 in the design review). | Open: the search reports it as a fault. |

## Attempts on the comparator's offset

Each attempt ran the comparator alone with the kit's mismatch at tt, B at 0.22 V, A found by bisection after one decision on the same inputs, 16 fixed seeds unless 30 are named, and the comparator bench's deck at ss_cold for the decision time (schematic). The first row is the comparator before these attempts.

| Attempt | Offset sigma | Decision at ss_cold | Kept or rejected |
|---|---|---|---|
| 6u tail, 16u/0.4u pair, 3u/0.4u second pair (30 seeds) | 5.10 mV | 1.95 ns | starting point |
| Mismatch on one pair at a time | input pair 3.19 mV, second pair 2.83, cross NMOS 1.96, cross PMOS 0.63, all others 0.68 | | measure only |
| 3u tail | 4.53 mV | 1.98 ns | rejected, little gain |
| 2u tail | 4.02 mV | 2.04 ns | rejected, too slow alone |
| 1.5u tail | 3.80 mV | 2.13 ns | rejected, too slow alone |
| Tail fired by SHIFT, so the pair starts after the shift | 5.62 mV | 2.00 ns | rejected: the pair starts deeper in strong inversion |
| 0.5u or 1u tail on LATCH_B and a 6u tail on LATCH_LATE | 5.2 to 5.5 mV | 1.99 to 2.02 ns | rejected: the strong phase sets the decision |
| 21u/0.3u pair, same gate area, 1.5u tail | 3.22 mV | 2.24 ns | rejected, too slow |
| 10 fF more on each STAGE node | second pair still 0.47 mV/mV at the inputs | | rejected, no gain |
| 4.5u/0.6u second pair with a 1.5u tail | 3.44 mV | 2.17 ns | rejected, too slow |
| 8u/0.45u cross NMOS with a 1.5u tail | 3.93 mV | 2.15 ns | rejected, too slow |
| Two fingers on the input pair | | 0.07 ns less | kept |
| Output buffer PMOS 1.5u, second buffer NMOS 1u | | 0.14 ns less | kept |
| SR latch and second buffer at 2u, or a larger LATCH buffer and shift driver | | no gain | rejected |
| 1.8u tail, 3.5u/0.45u second pair, the kept speed changes (30 seeds) | 3.40 mV | 1.89 ns | kept |
| The same with a 1.5u tail (30 seeds) | 3.39 mV | 1.97 ns | rejected, no margin for extraction |

## Attempts on the drawn comparator's speed

Each attempt ran `signoff run signoff/current_comparator.toml` on the extracted cell (bench comparator.sp, 12 cases, supply 50 mV low). The first row is the drawn cell before these attempts. "No figure" means that at least one case gave no DONE edge in its 4 ns window.

| Attempt | Extracted decision at ss_cold | Other corners | Kept or rejected |
|---|---|---|---|
| Drawn cell as merged | no figure: cases 3, 5 and 7 give no DONE edge, case 8 T does not move | tt 2.67 ns, ff_hot 2.17 ns (T to DONE 0.56 ns), sf_hot 3.51 ns, fs_cold 3.57 ns | starting point |
| LATCH inverter 6u/3u, LATCH buffer 12u/6u, output buffer PMOS 3u, second buffer NMOS 2u, SR latch 2u | no figure: cases 3, 5 and 7 | ff_hot 2 wrong decisions: OUT_A and OUT_B both fall below half together and SET and RESET both fire | rejected |
| The same with the output buffer PMOS back at 1.5u | no figure: cases 3, 5 and 7 | ff_hot 4 wrong decisions; a faster LATCH_B moves OUT_A 20 mV below OUT_B before the StrongARM fires | rejected |
| LATCH tree back at 3u/1.5u and 8u/4u; second buffer NMOS 2u and SR latch 2u kept | no figure: case 7 | tt 2.60 ns, ff_hot 2.14 ns, sf_hot 3.42 ns, fs_cold 3.32 ns | kept |
| Delay chain at L = 0.13u | no figure: case 7 | tt 2.47 ns, ff_hot 2.00 ns (T to DONE 0.43 ns), sf_hot 3.25 ns, fs_cold 3.22 ns | kept |
| OUT precharge 2u | no figure: case 7 | tt 2.21 ns, ff_hot 1.78 ns, sf_hot 2.99 ns, fs_cold 3.16 ns | superseded |
| OUT precharge 3u | no figure: case 7; the other 11 cases 2.72 to 3.58 ns | tt 2.17 ns, ff_hot 1.76 ns (T to DONE 0.42 ns), sf_hot 2.83 ns, fs_cold 3.13 ns; schematic at ss_cold 1.76 ns | kept |
| Input pair in one row (B A A B A B B A), cross pair outside it, risers of unmatched nets right of the cell | no figure: case 7 | tt 2.91 ns with 2 wrong, ff_hot 2.08 ns with 8 wrong, sf_hot 3.66 ns with 2 wrong, fs_cold 3.25 ns with 2 wrong | rejected: OUT_A couples 2.4 fF to LATCH_B and OUT_B 0.3 fF |
| Checkerboard input pair as before, risers of unmatched nets right of the cell | 3.86 ns, 0 wrong | tt 2.16 ns, ff_hot 1.85 ns, sf_hot 3.01 ns, fs_cold 3.02 ns, 0 wrong at every corner | kept; the decision row stays open |

| Failure | Cause | Fix |
|---|---|---|
| At ss_cold, extracted, case 7 (B at 0.45 V, A 5 mV above) gives no DONE edge: OUT_A and OUT_B fall together and part only 2 ns after LATCH, and in the first attempts the comparator chose T = 1. The schematic decides it in 1.76 ns. | The drawn wiring couples the unmatched nets unequally into the matched ones: INTEGRATE_A to TAIL 8.4 fF against INTEGRATE_B 6.6 fF, INTEGRATE_A to LATCH_BUFFERED 2.6 fF against 3.6 fF, STAGE_A to LATCH_BUFFERED 0.2 fF against STAGE_B 1.6 fF, OUT_A to LATCH_B 2.1 fF against OUT_B 0.3 fF (extracted, ss_cold). The Metal4 risers of TAIL, LATCH_B and LATCH_BUFFERED stand off the axis. In case 7 the +5 mV between INTEGRATE_A and INTEGRATE_B falls to -3 mV within 0.4 ns of LATCH. | Open. Device sizes can't fix this. The risers and tracks of unmatched nets must lie on the axis, or be mirrored, which needs a change to the shared drawing procedures. |
| Extracted, the comparator takes 2.2 to 3.6 ns over the corners against 2.0 ns. | About 540 fF of drawn wiring, with 33 fF on TAIL and 24 fF on each STAGE node, slows the pre-amplifier, and the 1.8u tail is kept for the offset. | Partly fixed by the sizes above. Open: the pre-amplifier's nodes need shorter wiring. |

## Core layout

Each of these was found by `signoff run` on the configuration of the drawn cell (DRC in the kit's KLayout deck, LVS in netgen, extraction in Magic).

| Failure | Cause | Fix |
|---|---|---|
| LVS found the wells and the substrate of every row untied. | The Metal1 run from a row's tap strip to its supply riser started 0.15 um past the end of the strip's own Metal1. | The run starts inside the strip. |
| M1.d and M1.b at the gate contacts of small devices. | A gate contact at both ends left a lone 0.04 um2 pad at the bottom, and the lift above the top pad was wider than the pad and reached below it. | One gate contact per device, and a lift as wide as the pad that starts at it. |
| M1.b between a small device's drain and source pads and its gate pad. | The generator's source and drain vias widen the Metal1 there. | Own via pads of 0.29 by 0.21 um on the stripes, stretched away from the gate to 0.1 um2 on 0.3u devices. |
| M3.b notches between two via pads on one track. | Square 0.42 um pads on a 0.3 um track leave 0.06 um steps that face each other. | Pads stretch only along their own wire. |
| Shorts between plate straps and risers in the capacitor arrays. | Risers stood in free columns inside the array, where the plates' Metal4 straps run. | The arrays are drawn column by column with no router (see below). |
| Extracted, node B of the capacitor arrays differed from node A by 0.7 to 2.6 % and the spares by up to 7.6 %. | Channel tracks and risers of unequal length and with other neighbours. | One column a node with identical stacks and wiring: A and B now agree within 0.002 % (integrating_capacitors configuration). |
| Extracted, the first comparator layout (one channel above each row) decided every 5 mV case the same way, and its STAGE_A and STAGE_B nodes differed by 1.7 fF. | Unequal wiring on the A and B sides. | NMOS and PMOS rows face one channel and are mirrored about an axis; matched nets share a track or take neighbouring tracks of equal length with empty tracks beside them; matched risers stand in mirrored columns, one column apart, and unmatched nets rise right of the cell. |
| Extracted, the comparator carries about 540 fF of wiring against 7 fF of estimates, and decides in 2.2 to 3.9 ns. | The schematic was sized for 1 fF per node. | Partly fixed by resizing (see the attempts above); the decision row stays open. |
| Extracted at ss_cold the read bench stopped with 'timestep too small' at 17.97 ns. | A 250 ps maximum time step, taken to save CPU. | The 100 ps maximum step is kept: the same deck ran to its end at 100 ps with the trapezoidal rule, and at 250 ps with the Gear rule, both in 556 s. |
| The supply current reached 360.6 uA at tt against 360 uA (idd bench, extracted comparators). | The spare copies now conduct, and VMIR had three replica units. | VMIR from two replica units: 342.6 uA. |
| The idd bench at tt stopped with 'timestep too small' at 82.8 ns in the CI run on commit b06d8e5, so supply_current had no figure. | It kept the 250 ps maximum step that the read bench had dropped. | The 100 ps step of the other transient benches: the bench runs through, and a 50 ps step gives 362.4 uA against 363.3 uA at 100 ps (tt, extracted cells). |
| With the 100 ps step the supply current was 363.3 uA at tt against 360 uA (idd bench averaging reads 2 to 4, extracted cells). The 342.6 uA above came from the 250 ps step on an earlier comparator layout; which of the two made the difference was not separated. | Per block at tt: sequencer 71.9 uA, four clamps 23.9 uA each, comparators 31.4, 28.2 and 26.8 uA against 10 uA budgeted for all three (their drawn wiring), mirrors 75.6 uA in all, bias_gen 32.5 uA. The window also fell while the biases settled from reset: the clamps' start-up lifts VBN from 0.472 to 0.532 V and pulls VBP from 0.508 to 0.458 V, and both settle with a time constant near 160 ns, so each column's bleed and refill, which its mirror carries four times, ran high. | The idd bench now reads 14 times and averages reads 11 to 14, where VBN and VBP move by less than 1 mV and sit within 1.5 mV of their values before reset: 350.8 uA, with 363.3 uA over reads 2 to 4 printed beside it (`signoff sim signoff/nukta_sense.toml idd --corner tt`, extracted cells, 14 min of CPU). Open: the biases' slow recovery from reset, which the read bench's first reads pass through. |
| A 2.5 uA VBN branch of one 1u/2u PMOS and one 0.5u/2u diode, to save 7.5 uA, raised the supply current to 370.5 uA (idd bench, reads 2 to 4, tt, extracted cells). | The narrow diode sits 18 mV above the 2u/2u one at equal density, so each bleed ran higher. | Rejected. |
| A 2.5 uA VBN branch of four 4u/2u PMOS units and four 2u/2u diode units, within 2 to 4 mV of the single pair at the five corners, gave 364.3 uA (idd bench, reads 2 to 4, tt, extracted cells). | The weaker diode lets the start-up kick last longer: VBN averaged 0.517 V over the window against 0.491 V. | Rejected. |
| Clock gating of the sequencer's flip-flops (yosys clockgate with the kit's sg13g2_lgcp_1) saved only 1.2 uA (67.8 to 67.0 uA, idd bench, tt, extracted cells). | With one read every 50 ns the gated flip-flops are busy, or see SE change, in 7 or 8 cycles of 10, and each gating cell takes clock power of its own. | Rejected. |

## Attempts on the read bench's CPU time

The limit is 6 core-minutes for a 16-read transient at one corner. Most of the time goes to the synthesised sequencer's flip-flops at every CLK edge.

| Attempt | CPU of the 16-read transient | Kept or rejected |
|---|---|---|
| Default tolerances, PULSE clock, reads every 50 ns (schematic, tt) | 714 s | starting point |
| Reads every 30 ns (READ_CYCLES 6) and 13 saved vectors (schematic, tt) | 493 s | kept |
| A 250 ps maximum time step in place of 100 ps | about 30 % less in a 2-read test, but the extracted read at ss_cold stopped with 'timestep too small' | rejected |
| The Gear rule with a 250 ps step (extracted, ss_cold) | 556 s, no faster than the trapezoidal rule at 100 ps | rejected |
| The final read path with extracted cells and a 100 ps step (ss_cold) | 556 s | open: listed in signoff/pending |

The offset searches do not carry the sequencer: they drive the read core's controls from sources at the sequencer's instants, about 90 s a sample at tt (extracted cells).

## Model bench

Runs of `signoff sim signoff/nukta_sense.toml model --corner tt` on the working tree before e613a06, and of model/model_tb.sv alone in Icarus, with the drawn cells extracted.

| Failure | Cause | Fix |
|---|---|---|
| The mirror run gave a copy current of 10.3 uA when PRECHARGE fell, for a 2.5 uA cell. | The diodes were driven by ideal current sinks, which pull a diode's drain without limit while PRECHARGE ties its gate to VMIR. | Each diode is driven by its clamp and a column, as in a read. |
| The settling fit found the copy settling the wrong way. | The fit began at PRECHARGE falling, where the release injects a spike of up to 9 uA for about 0.2 ns. | The pre-bias and time constant are fitted by least squares from 0.3 to 15 ns after the release. |
| The clamp fit gave a select resistance of -323 Ohm. | The clamp's bleed loop leaves 0.18 uA in the mirror diode with the word line off, which the fit took as cell current. | The model adds that standing current, measured in the mirror runs, to each column, and the fit takes it off. |
| The comparator run at 3.75 uA decided A 1.5 % below B as above it. | Cases of +/-1.5 % lie within the comparator's own offset. | The cases step by 20, 10 and 4 % either side, and the offset is taken midway between the cases that decide each way. |
| The model's LATCH to VALID was 0.38 ns short of the transistors' (1.78 against 2.16 ns). | The RTL has no delay, while the synthesised flip-flops take 0.29 ns from CLK to LATCH and the AND of the DONE flags 0.19 ns. | A run of the synthesised sequencer gives both delays, which the model puts on its outputs. The error is 0.19 ns. |
| The sequencer run took 150 s of CPU for 140 ns. | `tran 10p` limited every step to 10 ps. | `tran 20p 140n 0 100p`, as the read bench: 33 s. |
| The model bench in Icarus never finished its first read. | It waited on an expression of $realtime, which no event ever wakes. | Each read waits a fixed delay of one period. |
| Model reads started one edge late, 19.0 ns from SE to VALID. | The bench clock rose first at 5 ns, not at 2.5 ns as in the transistor benches. | The clock rises at 2.5 ns, then toggles every half period. |
| The model printed each read's A - B from the read before. | The bench sampled the nodes in the same time step as the model's LATCH block wrote them. | The bench samples them 1 ps after LATCH rises. |
| A comparator's decision delay could take the difference of the read before. | The decisions and the integration ran in separate blocks on the same LATCH edge, in an undefined order. | One block integrates, then forks the three decisions with their differences (d289c74). |

## Mirror release, control timing and signal share

These runs used `signoff sim` on the working tree before commit 760acf8, whose files they share for the kept rows, with the drawn cells extracted. The rejected attempts ran on earlier states of that work. G is the read's gain d(A3 - B3)/dI_cell at the 3.75 uA threshold. s is the share of the settled signal that reaches the integrating nodes: in `make signal-share` the read core's G as it runs over G with 25 ns more settling, reading 50 and 57 kOhm in turn every 30 ns; in the mirror bench (signoff/column_mirror.toml) the copy charge difference of a 48 and a 53.3 kOhm column over its settled value, in one read after 600 ns idle. The offset bench without mismatch gives G from the reads of its two searches, each read following a 9 or an 88 kOhm read.

### Release instant and control timing

The flow's limit is no negative slack at the slow and fast Liberty corners, with every analog control switching within 1 ns of its CLK edge (flow/constraint.sdc). The supply current is the idd bench at tt over reads 2 to 4 and 11 to 14.

| Attempt | Mirrors released | Flow setup slack, slow | G at tt, offset bench | Supply current | Kept or rejected |
|---|---|---|---|---|---|
| SE on the rising edge, PRECHARGE from 4.7 to 9.7 ns | 9.7 ns after SE | +0.042 ns | 20.7 mV/uA (design review R17) | 363.3 and 350.8 uA | starting point |
| SE on the falling edge, PRECHARGE from 2.2 to 4.7 ns, WLEN, PRECHARGE and LATCH each a gate of a falling-edge and a rising-edge flip-flop, 15 flip-flops | 4.7 ns | -0.129 ns (WLEN) | 37.1 mV/uA | 388.0 and 375.4 uA, sequencer 85.0 uA | rejected: flow |
| The same with LATCH back on the rising edge, 13 flip-flops, larger clock buffers and unbuffered output ports | 4.7 ns | -0.119 ns (PRECHARGE rising: clock 0.314, flip-flop 0.320, gate 0.198 and buffer 0.184 ns against 0.9 ns) | | 379.6 and 367.0 uA, sequencer 75.7 uA | rejected: flow |
| Every control from one flip-flop: PRECHARGE from 2.2 to 7.2 ns, WLEN from 2.2 to 22.2 ns | 7.2 ns | +0.047 ns | 23.9 mV/uA, against at least 25 | 365.6 and 353.3 uA | rejected: G |
| PRECHARGE from 2.2 to 7.2 ns, WLEN from 2.2 to 24.7 ns (read core with source controls only; WLEN then needs a gate) | 7.2 ns | | 31.5 mV/uA | | not buildable within the budget |
| PRECHARGE from 2.2 to 7.2 ns, WLEN from 2.2 to 27.2 ns | 7.2 ns | +0.040 ns | 36.1 mV/uA (sf_hot 33.0) | 382.7 and 370.1 uA, sequencer 70.0 uA | kept |

| Failure | Cause | Fix |
|---|---|---|
| A half-cycle PRECHARGE, from the falling edge that registers SE to the next rising edge, missed the 1 ns control budget at the slow Liberty corner by 0.119 ns in the routed flow. | An output that moves on both CLK edges needs a gate of two flip-flops, and the clock tree, the falling edge's clock inverter, the flip-flop, the gate and the output buffer together take 1.02 ns. The stock clock tree always built a root and two leaf buffers for 13 sinks. | PRECHARGE is one falling-edge flip-flop and lasts a full cycle, so the mirrors are released at 7.2 ns rather than 4.7 ns. The budget was kept. |
| With WLEN ending at 22.2 ns the offset bench's G at tt fell to 23.9 mV/uA, after a 9 kOhm read to about 19 mV/uA. | Over the longer pause between word lines the clamps and the mirror gates drift further from their read levels, so the next read settles less in its 7.5 ns. | WLEN ends at 27.2 ns: G is 36.1 mV/uA at tt. The word lines are on 25 ns a read instead of 20 ns, which costs about 17 uA of supply current at 20 MHz. |
| The supply current over reads 11 to 14 rose from 350.8 to 370.1 uA, and over reads 2 to 4 from 363.3 to 382.7 uA. | Longer word lines (about 17 uA) and the falling-edge stage of the sequencer with its clock inverter (2.3 uA). | Open: listed in signoff/pending with the start-up of the biases, which the next step of the plan of work takes on. |

| In the CI run on 760acf8, sample 5 of the offset bench gave no figure: its search after 9 kOhm found no bracket of 0.02 uA within eight reads. | Its comparator trips near A - B = -6 mV, and its first search read, made while VBN and VBP still settle from reset, read 2.3 mV lower than a read of the same cell 600 ns later. The search reread that bracket end, found it disagreeing, dropped it and had no reads left. | Twelve reads a search (80f1e53): the sample closes in 37 reads, and all 30 samples give a figure, 13 to 37 reads each and 24.8 on average. |

### Signal share and an active drive of the gate lines

`make signal-share` (reads 30 ns apart, extracted cells, the kept schedule) gives s = 0.691, 0.743, 0.658, 0.631 and 0.722 and G = 32.1, 34.1, 31.0, 29.0 and 33.8 mV/uA at tt, ss_cold, ff_hot, sf_hot and fs_cold. The mirror bench, a read after a pause, gives s = 0.564, 0.684, 0.474, 0.425 and 0.668 at the same corners, and misses 0.55 at ff_hot and sf_hot.

`make mirror-drive-study` (benches/studies/mirror_drive.sp) reads a 48 and a 53.3 kOhm column side by side through the drawn mirror and through a buffered mirror, once after 300 ns idle, with the kept schedule. In the buffered mirror the diode keeps its two units on DRAIN and a PMOS-input follower, its tail on VBP, drives the six copy units' gate line from DRAIN. The loop figure is the follower's own, broken at its inverting input for AC at the read's operating point.

| Attempt | Current per line | s at tt | s at ss_cold | s at sf_hot | Follower phase margin | Kept or rejected |
|---|---|---|---|---|---|---|
| Drawn passive mirror, released at 7.2 ns | none | 0.556 | 0.678 | 0.406 | | kept |
| Follower with a 4u tail | 4.6 to 4.9 uA | 0.420 | 0.582 | 0.260 | 87.1 to 87.5 deg | rejected: less than passive |
| Follower with an 8u tail | 6.1 to 7.5 uA | 0.195 | 0.715 | 0.373 | 87.1 to 87.5 deg | rejected |
| Follower with a 16u tail | 10.6 to 11.2 uA | 0.711 | 0.874 | 0.468 | 87.5 to 87.8 deg | rejected: 43 to 45 uA for four lines |
| Passive mirror with VMIR held at 0.65 V by a bench source (a bound, not a design) | | | | 0.514 | | shows where the loss lies |

| Failure | Cause | Fix |
|---|---|---|
| The buffered mirror settles more slowly than the passive one at the small tails, and its 8u tail gave s = 0.195 at tt. | Between reads the diode gates sit about 0.31 V below VDD, where the PMOS input pair is nearly cut off: its tail carries 0.87 uA instead of 7 uA, and the follower must start up in every read. Its offset also lands straight on the copies' gates, about 1.1 mV per input device, some 1.4 % of the copy current at the mirror's gm/Id against 0.72 % for a mirror device. | Rejected. Four lines at the 16u tail would cost 43 to 45 uA against a supply current already above 360 uA, and the follower does not reach s = 0.55 at sf_hot either. |
| A read after a pause reaches only s = 0.425 at sf_hot and 0.474 at ff_hot (mirror bench). | With the word lines off the diodes idle about 0.19 V above VMIR, and the precharge shares their charge with VMIR, which rises by 110 to 150 mV at sf_hot, so the mirrors start far from their read level. Held at 0.65 V, VMIR gives 0.514 in the study. | Open: listed in signoff/pending. A VMIR that the mirror gates do not move is the next step of the plan of work. Reads 30 ns apart meet s at every corner. |
