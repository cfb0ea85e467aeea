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
| The mirror gates were still 20 to 60 mV from VMIR when PRECHARGE fell (study deck of the four columns with comparator input stand-ins, ss_cold, schematic). | Near mid-rail at ss, 1.03 to 1.08 V, both halves of the precharge switch have almost no overdrive, and the PMOS half's body on VDD raised its threshold: 0.45 to 2.5 MOhm um. | 8u/8u halves with the PMOS body on VMIR in its own well (58 kOhm um at 1.08 V). The gates now reach VMIR within 0.5 ns; what is left at PRECHARGE fall (up to 19 mV) is the switch drop of the 15 uA reference column. |
| An unequal switch (24u PMOS, 8u NMOS) lifted every mirror gate by 22 mV when PRECHARGE fell (same study deck, ss_cold). | The two gate edges' feedthrough did not cancel. | Equal NMOS and PMOS halves and a 2u/1u PRECHARGE inverter. |
| VMIR took about 35 ns to recover after each PRECHARGE, and B3 at LATCH fell from 0.359 to 0.323 V over six reads (same study deck, ss_cold, the former bias_gen and mirror). | A 3.75 uA replica on 2.7 pF. | Three replica units of the mirror diode's W/L at 3.75 uA each, L = 1u, no capacitor: VMIR is back within 1 mV about 5 ns after PRECHARGE falls (sf_hot), with a slower undershoot of 1 to 3 mV. |
| With the larger replica sunk from VBN, VMIR still crept by 25 mV over the first six reads (same study deck, ss_cold). | The clamps' start-up, as DRAIN falls from VDD, kicks VBN and VBP by about 50 mV, and they take over 200 ns to settle. | The replica sinks hang on their own 2.5 uA diode, copied from the IBIAS diode. The creep is now 7 mV over six reads, left by the IBIAS node itself, which R1 ties to VBP. Open: B3 at LATCH still differs by up to 21 mV between equal reads at ss_cold, since the bleed and refill currents of all four columns follow VBN and VBP while they settle. |
| Copy against diode mismatch was 1.45 % sigma at 3.75 uA (40 seeds, tt with mismatch, schematic). | An 8u/1.2u pair at gm/Id 14.3. | Two 4.2u/1.8u units per device: W/L 4.67 sets |Vgs| to 0.72 V at 22.2 uA, ss, -40 C, gm/Id to 12.5, and 0.94 % sigma (40 seeds). |
| During PRECHARGE VMIR rises by 94 to 115 mV at ss_cold and by 104 to 158 mV at sf_hot, the most in the first read after reset, against 0.1 V (same study deck, schematic). | With the word lines off the diodes carry only the clamp's 0.18 to 0.37 uA, so their gates float 130 to 180 mV above VMIR, and PRECHARGE shares about 5 pF of gates with VMIR. The first read at sf_hot starts slowest: B3 at LATCH 0.200 V against 0.270 V in the fourth read. In the read bench at ss_cold (schematic, present comparator) B3 at LATCH is 0.279 V in the first read (40 kOhm) against 0.306 and 0.307 V in the 36 kOhm reads 8 and 13. | Open: a replica that holds VMIR against that charge in 5 ns needs hundreds of uA, and a capacitor large enough to hold it recovers too slowly. |

## Sequencer and synthesis

| Failure | Cause | Fix |
|---|---|---|
| Yosys reported seven undriven outputs. | The kit cells were read without port directions. | read_liberty -lib before synthesis. |
| The mapped netlist's port order differed from the analog top level. | Yosys does not keep the declared order, and splitnets reordered buses. | The SPICE writer takes the port order explicitly and matches pins by name. |

## Whole read path and benches

| Failure | Cause | Fix |
|---|---|---|
| Ten reads took 5.9 core-minutes, over the 5 allowed for sixteen. | The 644-transistor sequencer and the clock's PULSE breakpoints forced about 14 time points a nanosecond. | A smooth clock with no breakpoints (now with 100 ps edges, see below), KLU and trtol 15, and a reset wait of 20 cycles in place of 32. |
| Runs stopped with 'timestep too small' at node vdd, at clock edges and StrongARM decisions, in 9 of 30 offset samples. | The supply node behind 5 Ohm had only device capacitance, and the Newton iteration failed to settle there. | A 50 pF supply_decap block, and vntol 50 uV, abstol 10 pA and rshunt 1e11 in the read fixture. The read bench then runs through, but 4 to 6 of 30 offset samples still stop 0.3 to 0.4 ns after LATCH rises, while comparator 3 regenerates from near balance. Open: listed in signoff/pending. |
| Under supply ripple at ff_hot, one 18 kOhm read of the 16 gave code 0 at three of the four phases, in a full run with 50 ps clock edges. In the run on 156b6c8, 270 degrees gave 14 of 16, 90 degrees gave 16, and 0 and 180 degrees stopped with 'timestep too small'. | Comparator 1 decided wrongly with A1 - B1 at -75 mV, so a ripple edge during its decision upset the StrongARM; the stepped ripple origin put an edge there. | Open: listed in signoff/pending. |
| Access time reached 26.7 ns at ss_cold and 26.3 ns at fs_cold. | The cold corners slow the StrongARM decision, the DONE delay and the logic after LATCH at 19.7 ns. | Open: listed in signoff/pending. |
| The offset search drifted away from the trip point in some samples. | The first read after reset draws about 1 % more current than later reads. | The search makes a warm-up read first and does not use it. |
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
