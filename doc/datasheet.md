# nukta-sense datasheet

nukta-sense reads one cell of a two-bit-per-cell resistive trim memory on IHP SG13G2 and returns its 2-bit code. You connect it to a 16-row column and three reference columns, give it a 0.2 V reference, a 10 uA bias and a 200 MHz clock, and raise SE once per read. It returns the code on D[1:0] with VALID about 22 ns later.

It is a current-mode flash converter. A regulated clamp holds the selected bitline at 0.2 V, so the cell current is 0.2 V over the cell resistance. A PMOS mirror copies that current to three integrating nodes. Each node integrates for one clock cycle against a twin node fed by a reference column (13.3, 26.7 and 53.3 kOhm cells through the same clamp, select device and mirror), and a clocked comparator on each pair decides whether the cell current lies above or below that reference. A synthesised sequencer runs the read in whole clock cycles and turns the thermometer code into binary.

Figures in this sheet say where they come from: "extracted" figures simulate the column mirror, the comparator and the capacitor arrays from their drawn and extracted layouts, with the clamps, bias_gen and the decoupling as schematics; "model" figures come from the real-number model; "flow" figures from the routed sequencer. Each names the run that made it.

## Block diagram

```
            VREF (gates only)         VMIR, VBP, VBN from bias_gen (IBIAS 10 uA)
                 |                        |
   BL ---- bitline_clamp ---- column_mirror (diode + 3 copies) ----> A1 A2 A3
   RBLk -- bitline_clamp ---- column_mirror (diode + 3 copies) ----> Bk, and the spare inputs
                                                                     of the other two comparators
   (Ak, Bk) -- current_comparator k with its integrating capacitors --> Tk, DONEk
   read_sequencer: CLK SE RST_N -> WLEN PRECHARGE HOLD LATCH;  T -> D[1:0];  LATCH & DONE -> VALID
```

## Levels and codes

| Level | Cell | Cell current at -10 / 0 / +10 % (uA) | D[1:0] |
|---|---|---|---|
| 0 | 10 kOhm | 22.2 / 20.0 / 18.2 | 00 |
| 1 | 20 kOhm | 11.1 / 10.0 / 9.09 | 01 |
| 2 | 40 kOhm | 5.56 / 5.00 / 4.55 | 10 |
| 3 | 80 kOhm | 2.78 / 2.50 / 2.27 | 11 |

The thresholds lie at 15, 7.5 and 3.75 uA. The 3.75 uA threshold has the least margin, 0.80 uA above it and 0.97 uA below.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| BL | analog | data bitline |
| RBL1, RBL2, RBL3 | analog | reference bitlines (13.3, 26.7 and 53.3 kOhm cells) |
| VREF | input | 0.2 V clamp level, gates only |
| IBIAS | input | 10 uA drawn out of the pin |
| CLK | input | 200 MHz sequencer clock |
| RST_N | input | reset, active low; low also powers the clamps down |
| SE | input | sense enable, synchronous; one read per rise, registered on the falling CLK edge |
| WLEN | output | word-line enable to the array's row and reference-row drivers |
| D[1:0] | output | code |
| VALID | output | high once all three comparators have decided |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.08 | 1.2 | 1.32 | V |
| Temperature | -40 | 27 | 85 | C |
| Supply ripple on VDD, square, 200 ps edges, through 5 Ohm | | | 100 | mVpp at 50 MHz |
| CLK frequency | | 200 | 200 | MHz |
| IBIAS | | 10 | | uA |
| VREF | | 0.2 | | V |

The sheet's corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C, passives wcs), ff_hot (1.32 V, 85 C, passives bcs), sf_hot (1.08 V, 85 C) and fs_cold (1.08 V, -40 C).

## Read timing

| Time from SE (ns) | Event |
|---|---|
| 0 | You raise SE, 0.3 ns after a rising CLK edge |
| 2.2 | The falling edge registers SE. WLEN and PRECHARGE rise: the word lines turn on and the four mirror gates are tied to VMIR |
| 4.7 | LATCH falls and VALID falls. HOLD keeps the nodes at VSS |
| 7.2 | PRECHARGE falls and the mirrors settle on their cell currents |
| 14.7 | HOLD falls and the nodes integrate |
| 19.7 | LATCH rises and the comparators decide |
| 21.7 to 23.7 | VALID rises with D valid (access time below) |
| 27.2 | WLEN falls. D and VALID hold until the next read |
| 29.7 | HOLD rises and clears the nodes |

Each control is a flip-flop's output: WLEN and PRECHARGE from falling-edge flip-flops, HOLD and LATCH from rising-edge ones. At tt they follow their CLK edge by 0.45 ns (WLEN), 0.48 ns (PRECHARGE), 0.31 ns (HOLD) and 0.29 ns (LATCH), from the model bench's run of the synthesised sequencer.

You may raise SE every 30 ns (6 cycles). SE must be stable 0.68 ns before the falling CLK edge at the slow corner, which a host register launching it from the rising edge meets. Ignore VALID and D at the first rising CLK edge after you raise SE, and take D at the first later edge that samples VALID high. After RST_N rises, the sequencer waits 20 cycles for the clamps to settle; a read that you request during the wait starts at the falling edge after the 21st rising edge after the release. RST_N must stay low for at least 1 us after VDD and IBIAS reach their operating values, because bias_gen is not reset and settles from power-up in that time. The 20-cycle wait covers the clamps only. If RST_N rises sooner, the first reads return wrong codes. The 1 us comes from the power_up bench (rows power_up_codes and power_up_bitline_window, run at each corner on 14d9685, extracted cells): after a 20 ns supply ramp, with IBIAS from a sink that carries no current at 0 V, VBN and VBP come within 5 mV of their values at release 0.60 to 0.76 us after the ramp, and with RST_N released 1 us after it the first four reads, of 44, 72, 9 and 44 kOhm, return the right codes at every corner with the bitline within 22.2 mV of 0.2 V. An SE rise is seen from the falling edge after the second rising edge after the release on, because the reset synchroniser holds the sequencer in reset until then. An SE rise that arrives while a read runs is held and starts the next read at the first idle falling edge.

## Electrical characteristics

Min and max are over the five corners; typ is tt. The transistor figures come from the CI run on 760acf8, with the drawn cells extracted, and the offset figures from the offset bench on 80f1e53, which gives each search twelve reads in place of eight and changes nothing else that these rows measure.

| Parameter | Condition | Min | Typ | Max | Limit | Unit | Source |
|---|---|---|---|---|---|---|---|
| Correct codes | 16 reads, every level at -10, 0 and +10 % and 4 repeats, without mismatch | 16 | 16 | 16 | 16 | reads | extracted |
| Correct codes with ripple | as above, 100 mVpp 50 MHz ripple, 4 phases, 20 runs, without mismatch | 16 | 16 | 16 | 16 | reads | extracted |
| Access time, SE to VALID | slowest of 16 reads | 21.68 | 22.26 | 23.72 | at most 25 | ns | extracted |
| LATCH to VALID | slowest of 16 reads | 1.72 | 2.19 | 3.46 | at most 2.8, not met | ns | extracted |
| Bitline error at LATCH | largest of 16 reads | 1.47 | 3.22 | 10.49 | at most 30 | mV | extracted |
| Bitline error over the integration window | largest from HOLD falling to LATCH rising, 16 reads | 7.54 | 11.74 | 24.36 | at most 30 | mV | extracted |
| Read gain G at 3.75 uA | d(A3 - B3)/dI_cell, offset bench without mismatch | 30.16 | 36.08 | 36.08 | at least 25 | mV/uA | extracted |
| History shift at 3.75 uA | trip after 9 kOhm less trip after 88 kOhm, without mismatch | 0.20 | 0.57 | 0.75 | within +/-0.03, not met | uA | extracted |
| Clamp loop phase margin | worst of 4 loops, 2.27 to 22.2 uA | 51.48 | 55.01 | 58.48 | at least 45 | deg | extracted mirrors |
| Read noise | difference current, 1 kHz to 125 MHz, estimated from .noise | 19.18 | 20.29 | 21.30 | at most 30 | nA rms | extracted mirrors |
| Supply current | reading 10 kOhm at 20 MHz, reads 2 to 4 and reads 11 to 14 | | 382.7 and 370.1 | | at most 360, not met | uA | extracted |
| Offset at 3.75 uA | 30 samples, tt | | mean -0.028, sigma 0.158 | | mean +/- 3 sigma within +/-0.4, not met | uA | extracted |
| Comparator decision, LATCH to DONE | comparator bench, 5 mV input | 1.82 | 2.18 | 3.93 | at most 2.0, not met | ns | extracted, current_comparator configuration |

The read noise is an estimate from .noise, because ngspice has no periodic noise analysis and its devices are silent in transient. The history shift is the difference between two trip points of one comparator, the first searched with a 9 kOhm read before every search read and the second with an 88 kOhm read; the offset of a sample is their mean.

The signal share s is the part of the settled signal that reaches the integrating nodes. `make signal-share` on 760acf8 (read core, reads 30 ns apart, extracted cells) gives:

| Corner | tt | ss_cold | ff_hot | sf_hot | fs_cold |
|---|---|---|---|---|---|
| G as the read runs (mV/uA) | 32.1 | 34.1 | 31.0 | 29.0 | 33.8 |
| G with 25 ns more settling (mV/uA) | 46.5 | 45.9 | 47.0 | 45.9 | 46.8 |
| s | 0.691 | 0.743 | 0.658 | 0.631 | 0.722 |

A read after a pause starts further from its settled state: the mirror bench (column_mirror configuration, CI run on 760acf8) gives s = 0.564, 0.684, 0.474, 0.425 and 0.668 at the same corners, against 0.55.

These runs outside CI add to the table, all with the drawn cells extracted. The first three used the read schedule and offset search of their commits, before the mirrors were released earlier, and have not been run since.

| Run | Commit | Result |
|---|---|---|
| `make offset-corners`, 3.75 uA | 2a92588 | ss_cold: mean -0.213 uA, sigma 0.142 uA over 29 of 30 samples. sf_hot: mean -0.274 uA, sigma 0.181 uA over 25 of 30 |
| `make thresholds`, 7.5 uA | 5eaa512 | mean -0.207 uA, sigma 0.251 uA over 22 of 30 samples |
| `make thresholds`, 15 uA | 5eaa512 | mean -0.093 uA, sigma 0.247 uA over 20 of 30 samples |
| `make offset-breakdown` | 80f1e53 | 12 samples a block at tt, one search after 9 kOhm, the kit's mismatch on that block alone: sigma 0.100 uA (2.67 % of 3.75 uA) for the four mirrors, 0.089 uA (2.37 %) the four clamps, 0.061 uA (1.64 %) the three comparators, 0.034 uA (0.90 %) the capacitor arrays, 0.008 uA (0.21 %) bias_gen and 0.006 uA (0.15 %) the select devices; 0.151 uA (4.04 %) root sum of squares. The means, +0.28 to +0.30 uA, hold half the history shift, since the search follows 9 kOhm reads only |

## Unmet rows

These rows of the specification, and of the project's own, are not met. Each stays open in signoff/pending with its best figure, and doc/failures.md records the attempts. With mismatch, a cell at -10 or +10 % next to the 3.75 uA threshold can read the wrong code, because offset_3u75 and offset_history are not met.

| Row | Limit | Best figure | Source |
|---|---|---|---|
| offset_3u75 | mean +/- 3 sigma within +/-0.4 uA | -0.50 to +0.45 uA (mean -0.028, sigma 0.158 over 30 of 30) | extracted, offset bench on 80f1e53 |
| supply_current | 360 uA | 382.7 uA over reads 2 to 4, 370.1 uA over reads 11 to 14 | extracted, CI |
| latch_to_valid | 2.8 ns | 3.46 ns at ss_cold (1.93 ns on the schematic) | extracted, CI |
| offset_history | within +/-0.03 uA on every sample | 0.55 to 0.61 uA on the 30 samples | extracted, offset bench on 80f1e53 |
| offset_history_corners | within +/-0.03 uA at every corner | 0.20 uA (ss_cold) to 0.75 uA (ff_hot) | extracted, CI |
| column_mirror signal_share | at least 0.55 | 0.425 at sf_hot, 0.474 at ff_hot | extracted, CI |
| current_comparator decision | 2.0 ns | 3.93 ns at ss_cold | extracted, CI |
| crossed_comparator | a decision in every case at 11 crossed corners | no DONE edge in one case at ss, 1.08 V, -40 C, passives bcs | extracted, `make crossed` on 2a92588 |
| read_cpu | 360 s of CPU for the 16-read transient | 323 to 378 s of analysis time over the corners | extracted, CI |

## Real-number model

model/read_path_model.sv models the analog read path as equations around the sequencer's own RTL, in Icarus. You drive it like the IP, with a real input `cell_resistance` in Ohm in place of the bitline:

| Stage | Equation |
|---|---|
| Column current | I = (VREF + CLAMP_ERROR) / (R + SELECT_RESISTANCE - CLAMP_SLOPE) + IDLE_CURRENT |
| Mirror copy from PRECHARGE falling | i(t) = G I + (P - G I) exp(-t / tau), with P = PREBIAS_CURRENT + PREBIAS_SLOPE x I and tau = TAU_AT_REFERENCE x (I / 3.75 uA) ^ -TAU_EXPONENT |
| Node at LATCH | V = integral of i from HOLD falling to LATCH rising, over CAPACITANCE_k |
| Decision | T_k = 1 when V_A - V_B - VOS_k < 0, DONE_k after DECISION_TIME + DECISION_SLOPE x ln(1 V / \|dV\|) |
| Sequencer delays | Each control's rise and fall its own delay after its CLK edge (WLEN_RISE_DELAY to LATCH_FALL_DELAY), VALID VALID_DELAY after its last input |
| Supply current | QUIESCENT_CURRENT + SEQUENCER_CURRENT + (1 + 3 G) x the four column currents |

The model bench (model/model_bench.py, `make model`) finds the parameters from block runs at the same corner, and this table gives them at tt from the CI run on 760acf8:

| Parameter | Value at tt | Block run |
|---|---|---|
| CLAMP_ERROR, CLAMP_SLOPE, SELECT_RESISTANCE | 0.486 mV, -56.5 Ohm, 1386 Ohm | four clamps with columns at the four levels and the three references |
| IDLE_CURRENT | 0.180 uA | mirror diode current of a clamp with its word line off |
| MIRROR_GAIN | 1.0150 | data mirror at seven cells, settled copy over diode |
| PREBIAS_CURRENT, PREBIAS_SLOPE | 2.049 uA, -0.1723 | least-squares fit of the copy from 0.3 to 15 ns after PRECHARGE falls |
| TAU_AT_REFERENCE, TAU_EXPONENT | 10.47 ns, 0.204 | the same fit at seven cells |
| CAPACITANCE_1, _2, _3 | 296.6, 168.0, 97.9 fF | each comparator with its array, node voltage against copy current |
| VOS_1, _2, _3 | +0.91, +1.62, +2.71 mV | midway between the comparator cases that decide each way |
| DECISION_TIME, DECISION_SLOPE | 1.607 ns, 0.0534 ns | LATCH to DONE over the comparator cases |
| WLEN_RISE_DELAY, WLEN_FALL_DELAY | 0.453 ns, 0.415 ns | the synthesised sequencer, one read, from the falling CLK edges |
| PRECHARGE_RISE_DELAY, PRECHARGE_FALL_DELAY | 0.483 ns, 0.447 ns | the same run, from the falling CLK edges |
| HOLD_FALL_DELAY, HOLD_RISE_DELAY | 0.308 ns, 0.323 ns | the same run, from the rising CLK edges |
| LATCH_RISE_DELAY, LATCH_FALL_DELAY, VALID_DELAY | 0.292 ns, 0.270 ns, 0.190 ns | the same run |
| QUIESCENT_CURRENT | 119.5 uA | bias_gen and four clamps, less the column currents |
| SEQUENCER_CURRENT | 70.0 uA | typed in from the idd bench's sequencer share at tt (70.0 uA in the CI run on 760acf8) |

The bench then reads one cell of each level in the model and in a short transistor read of the whole path, with the drawn cells extracted, and compares them:

| Level | Model access (ns) | Transistor access (ns) | Model LATCH to VALID (ns) | Transistor LATCH to VALID (ns) | A - B next to the level, model / transistors (mV) |
|---|---|---|---|---|---|
| 10kOhm | 21.95 | 22.17 | 1.96 | 2.10 | comparator 1: 49.4 / 56.4 |
| 20kOhm | 21.96 | 22.20 | 1.96 | 2.13 | comparator 1: -51.4 / -57.3; comparator 2: 45.4 / 45.3 |
| 40kOhm | 21.97 | 22.18 | 1.98 | 2.11 | comparator 2: -44.3 / -45.5; comparator 3: 36.8 / 35.2 |
| 80kOhm | 21.96 | 22.24 | 1.97 | 2.17 | comparator 3: -35.1 / -33.7 |

| Row | Figure | Limit | Source |
|---|---|---|---|
| model_agreement, worst level's access time error | 1.23 % | at most 15 % | model against extracted cells, CI run on 760acf8 |
| model_latch_valid, worst level's LATCH to VALID error | 0.199 ns | at most 0.3 ns | model against extracted cells, CI run on 760acf8 |
| model_difference, worst A - B error next to a level | 12.4 % | at most 20 % | model against extracted cells, CI run on 760acf8 |
| model_codes, each level at -10, 0 and +10 % | 12 of 12 | 12 | model, CI run on 760acf8 |
| model_margin, least \|A - B\| at those reads | 23.3 mV | at least 10 mV | model, CI run on 760acf8 |

The model's supply current is 333.4 uA reading 10 kOhm every 30 ns. It leaves out the comparators and the word-line drivers, which draw about 86 uA and a few uA in the transistor read, so it is a figure for orientation only, and the supply_current row is judged on transistors.

## Code error rate

`make error-rate` reads 20000 cells of each level in the model for each cell spread, with the cells log-normal about their level and the three threshold offsets drawn from the offset runs (sigma 0.161, 0.251 and 0.247 uA at 3.75, 7.5 and 15 uA). The copy of the reference document on conductive metal oxide arrays keeps no figures of its cell distributions, so the spread is swept from 2 to 10 %. These are model figures from `make error-rate` on d289c74, whose own block runs at tt gave the model's parameters then; they predate the earlier mirror release and have not been run since. No threshold lies above the 80 kOhm level, so it reads wrongly only when a cell falls below 53 kOhm, which the widest spread here never drew.

| Cell spread (sigma of ln R) | 10 kOhm | 20 kOhm | 40 kOhm | 80 kOhm |
|---|---|---|---|---|
| 2 % | 0.000 % | 0.000 % | 0.000 % | 0.000 % |
| 4 % | 0.000 % | 0.000 % | 0.000 % | 0.000 % |
| 6 % | 0.000 % | 0.000 % | 0.015 % | 0.000 % |
| 8 % | 0.035 % | 0.085 % | 0.265 % | 0.000 % |
| 10 % | 0.360 % | 0.400 % | 0.880 % | 0.000 % |

## Sequencer

rtl/read_sequencer.sv is synthesised by Yosys to the kit's standard cells for the transistor benches, checked in Icarus around the model, and taken through the kit's stock OpenROAD flow (flow/run_flow.py, `make flow`) with CORNERS = slow fast, a 5 % derate and 0.1 ns of hold margin. The flow times the routed design with one Liberty corner loaded at a time (slow 1.08 V 125 C, fast 1.32 V -40 C).

| Figure | Value | Limit | Source |
|---|---|---|---|
| Failed checks of the sequencer bench | 0 | 0 | Icarus, CI run on 760acf8 |
| Outputs unknown after reset | 0 | 0 | Icarus, CI run on 760acf8 |
| Routing violations | 0 | 0 | flow, CI run on 760acf8 |
| Worst setup slack | 0.040 ns (slow), 0.532 ns (fast) | at least 0 | flow, CI run on 760acf8 |
| Worst hold slack | 0.368 ns (slow), 0.127 ns (fast) | at least 0 | flow, CI run on 760acf8 |
| Standard cells | 76, fill cells aside | | flow, CI run on 760acf8 |
| Core area | 3832 um2 | | flow, CI run on 760acf8 |

The sequencer bench checks the schedule of WLEN, PRECHARGE, HOLD and LATCH in half cycles, the decode of all eight thermometer codes with the bubbles, VALID against LATCH and the three DONE flags, a host that polls VALID on every rising edge and ignores the first after SE, SE during a read and during the reset wait, reset in the middle of a read, and back-to-back reads over all levels.

The flow's constraints (flow/constraint.sdc) take SE 0.3 ns after the rising CLK edge and sample it at the falling edge, take T and DONE 2 to 4 ns after the edge that raises LATCH, and put the host's register on D and VALID at the second rising edge after LATCH, the edge that the 25 ns access time serves. WLEN, PRECHARGE, HOLD and LATCH must switch within 1 ns of the edge that launches them. The setup slack of 0.040 ns is that budget's, on PRECHARGE at the slow corner, through the clock tree, the falling edge's clock inverter, the flip-flop and the output buffer. The same budget is why each control comes straight from one flip-flop: a half-cycle PRECHARGE, from the falling edge to the next rising edge, needs a gate of two flip-flops and missed it by 0.119 ns (doc/failures.md).

## Plots

![One read at tt](read_tt.png)

![Access time over the corners](access_corners.png)

![Offset at 3.75 uA over 30 samples](offset_histogram.png)

![Code error rate against the cell spread](error_rate.png)

![The drawn cells](core_layout.png)

`make plots` (scripts/datasheet_plots.py) draws the first four from a signoff run of signoff/nukta_sense.toml and from `make error-rate`. The read and the access times above come from the CI run on 760acf8 (read 1 of the read bench, 40 kOhm, the first read after reset), the offset histogram from the offset bench's 30 samples on 80f1e53, and the error rate from `make error-rate` on d289c74, which has not been run since. `make doc/core_layout.png` draws the last from the drawn GDS.
