# nukta-sense

nukta-sense is the read path of a two-bit-per-cell resistive trim memory on IHP SG13G2. It reads one cell of a 16-row column and returns its 2-bit code. It is a current-mode flash converter: a regulated clamp holds the selected bitline at 0.2 V, a PMOS mirror copies the cell current to three integrating nodes, and three clocked comparators each weigh that copy against the copy of their own reference column. The reference cells sit at 13.3, 26.7 and 53.3 kOhm, midway between the four levels (10, 20, 40 and 80 kOhm), and every reference passes through the same clamp, select device and mirror as the data, so these drop out at each threshold. Every mirror's copy j drives a node of comparator j, so the data and reference mirrors carry equal loads. Each comparator freezes its integrating nodes when LATCH rises, shifts them down through shift capacitors, and decides with a dynamic pre-amplifier and an NMOS StrongARM. A synthesised sequencer runs the read in whole cycles of a 200 MHz clock and turns the thermometer code into binary.

## Block diagram

```
            VREF (gates only)         VMIR, VBP, VBN from bias_gen (IBIAS 10 uA)
                 |                        |
   BL ---- bitline_clamp ---- column_mirror (diode + 3 copies) ----> A1 A2 A3
   RBLk -- bitline_clamp ---- column_mirror (diode + 3 copies) ----> Bk, and the spare inputs
                                                      |             of the other two comparators
   (Ak, Bk) -- current_comparator k: pass gates, dump and hold switches, pre-amplifier,
               NMOS StrongARM, SR latch --> Tk, DONEk
               integrating_capacitors_15u, _7u5, _3u75: the nodes' MIM and shift capacitors
                                                      |
   read_core: the blocks above, bias_gen and supply_decap (50 pF of MIM)
   read_sequencer: CLK SE RST_N -> WLEN PRECHARGE HOLD LATCH;  T -> D[1:0];  LATCH & DONE -> VALID
   read_path: read_core and read_sequencer
```

## Results

The figures below come from the CI run on commit 760acf8 (`.ci/run` on a clean clone with an empty HOME, 2026-12-20, 48 min 21 s on 8 cores), with the column mirror, the comparator and the capacitor arrays simulated from their extracted layouts and the other blocks from their schematics. The offset rows come from the offset bench on commit 80f1e53, which gives each search twelve reads in place of eight (in the 760acf8 run, sample 5 gave no figure); the other rows do not depend on that change. The worst corner is the one that gave the figure shown.

| Row | Limit | Figure | Worst corner | Source | Status |
|---|---|---|---|---|---|
| read_codes_tt | 16 reads | 16 | tt | extracted cells without mismatch, CI | met |
| read_codes | 16 reads | 16 at every corner | all | extracted cells without mismatch, CI | met |
| ripple_codes | 16 reads | 16 in all 20 runs (5 corners, 4 phases) | all | extracted cells without mismatch, CI | met |
| bitline_error | 30 mV | 10.49 mV | sf_hot | extracted cells, CI | met |
| access_time | 25 ns | 23.72 ns | ss_cold | extracted cells, CI | met |
| offset_3u75 | -0.4 to 0.4 uA, mean +/- 3 sigma | mean -0.028 uA, sigma 0.158 uA over 30 of 30 samples, so -0.50 to +0.45 uA | tt | extracted cells, 80f1e53 | not met, pending |
| offset_3u75_stretch | -0.25 to 0.25 uA | as above | tt | extracted cells, 80f1e53 | not met (stretch) |
| supply_current | 360 uA | 382.72 uA over reads 2 to 4, 370.06 uA over reads 11 to 14 | tt | extracted cells, CI | not met, pending |
| clamp_stability | 45 deg | 51.48 deg | ff_hot | schematic clamps and bias_gen, extracted mirrors, CI | met |
| model_agreement | 15 % | 1.23 % (worst level, access time) | tt | model against extracted cells, CI | met |
| sequencer_bench | 0 failures | 0 | tt | Icarus, CI | met |
| sequencer_reset | 0 outputs | 0 | tt | Icarus, CI | met |
| flow_routing | 0 violations | 0 | tt | flow, CI | met |
| flow_setup | 0 ns | 0.040 ns | slow Liberty corner | flow, CI | met |
| flow_hold | 0 ns | 0.127 ns | fast Liberty corner | flow, CI | met |

The project's own rows in signoff/nukta_sense.toml gave these figures in the same runs, and the power-up rows in runs of their bench at each corner on 14d9685:

| Row | Limit | Figure | Source | Status |
|---|---|---|---|---|
| latch_to_valid | 2.8 ns | 3.46 ns at ss_cold | extracted cells, CI | not met, pending |
| bitline_window | 30 mV, \|V(BL) - 0.2 V\| from HOLD falling to LATCH rising | 24.36 mV at sf_hot (7.5 to 11.7 mV at the other corners) | extracted cells, CI | met |
| signal_gain | at least 25 mV/uA, G without mismatch | 30.16 mV/uA at fs_cold, 36.08 mV/uA at tt | extracted cells, CI | met |
| offset_history | 0.03 uA on every sample, trip after 9 kOhm less trip after 88 kOhm | 0.55 to 0.61 uA over the 30 samples | extracted cells, 80f1e53 | not met, pending |
| offset_history_corners | 0.03 uA without mismatch at every corner | 0.20 uA at ss_cold to 0.75 uA at ff_hot | extracted cells, CI | not met, pending |
| power_up_codes | 4 reads of 44, 72, 9 and 44 kOhm from the first edge allowed after RST_N rises 1 us after a 20 ns supply ramp | 4 at every corner | extracted cells without mismatch, 14d9685 | met |
| power_up_bitline_window | 30 mV in those reads | 22.17 mV at sf_hot (5.90 to 8.88 mV at the other corners) | extracted cells, 14d9685 | met |
| read_noise | 30 nA | 21.3 nA at ff_hot | schematic clamps and bias_gen, extracted mirrors, CI | met |
| model_latch_valid | 0.3 ns, model against transistors | 0.199 ns | model against extracted cells, CI | met |
| model_difference | 20 %, A - B at LATCH of the comparators next to each level | 12.4 % | model against extracted cells, CI | met |
| model_codes | 12 reads | 12 | model, CI | met |
| model_margin | 10 mV | 23.3 mV | model, CI | met |

The offset bench searches the trip point of comparator 3 twice in each sample, once with a 9 kOhm read before every search read and once with an 88 kOhm read, and its figure is their mean. Every sample gave a figure. The first read after reset steers the search, and its A - B reads 0.15 to 0.27 uA of cell current high against the later reads' lines. G over the samples is 28.7 to 37.0 mV/uA. read_noise is the difference current noise of one threshold from .noise, which you can set against the 0.133 uA sigma that the offset budget leaves for noise.

The cell configurations gave these figures in the same CI run:

| Configuration | Row | Limit | Figure | Status |
|---|---|---|---|---|
| column_mirror | signal share s of a read after a pause | at least 0.55 | 0.425 at sf_hot, 0.474 at ff_hot, 0.564 to 0.684 at the other corners | SIGNOFF OPEN, pending |
| integrating_capacitors | B against A, each array | 0.1 % | 0.0016 % worst | SIGNOFF PASS |
| current_comparator | decision time, LATCH to DONE | 2.0 ns | 3.93 ns at ss_cold, 2.18 ns at tt | SIGNOFF OPEN, pending |
| current_comparator | wrong decisions | 0 | 0 at every corner | met |

The runs outside CI gave these figures, all with the drawn cells extracted:

| Run | Commit | Result |
|---|---|---|
| `make signal-share` | 760acf8 | s = 0.691, 0.743, 0.658, 0.631 and 0.722 and G = 32.1, 34.1, 31.0, 29.0 and 33.8 mV/uA at tt, ss_cold, ff_hot, sf_hot and fs_cold, for reads 30 ns apart |
| `make mirror-drive-study` | 760acf8 | a follower on each mirror's copy gate line reaches s = 0.71 at tt for 11 uA a line, and 0.47 at sf_hot; not taken (doc/failures.md) |
| `make offset-breakdown` | 80f1e53 | 12 samples a block at tt, one search after 9 kOhm, the kit's mismatch on that block alone: sigma 0.100 uA (2.67 % of 3.75 uA) for the four mirrors, 0.089 uA (2.37 %) the four clamps, 0.061 uA (1.64 %) the three comparators, 0.034 uA (0.90 %) the capacitor arrays, 0.008 uA (0.21 %) bias_gen and 0.006 uA (0.15 %) the select devices; 0.151 uA (4.04 %) root sum of squares. The means, +0.28 to +0.30 uA, hold half the history shift, since the search follows 9 kOhm reads only |
| `make thresholds`, 7.5 uA | 5eaa512 | 22 of 30 samples, mean -0.207 uA, sigma 0.251 uA, with the read schedule and search of that commit; not run since |
| `make thresholds`, 15 uA | 5eaa512 | 20 of 30 samples, mean -0.093 uA, sigma 0.247 uA, with the read schedule and search of that commit; not run since |
| `make offset-corners`, 3.75 uA | 2a92588 | ss_cold 29 of 30, mean -0.213 uA, sigma 0.142 uA; sf_hot 25 of 30, mean -0.274 uA, sigma 0.181 uA, with the read schedule and search of that commit; not run since |
| `make crossed` | 2a92588 | mirror, clamp loops and noise within their rows at all 11 crossed corners; the comparator decides every case at 10 of them, and misses one case at ss, 1.08 V, -40 C with passives at bcs (pending key crossed_comparator) |
| `make error-rate`, model | d289c74 | code error rate, 20000 reads of each level and spread: 0 at 2 and 4 % sigma for every level; at 6 % 0.015 % (40 kOhm); at 8 % 0.035, 0.085, 0.265 and 0 %; at 10 % 0.36, 0.40, 0.88 and 0 % (10, 20, 40 and 80 kOhm) |

CPU time is the open row read_cpu: the 16-read transient took 323 to 378 s of analysis time over the five corners in the CI run on 760acf8 (442 s at ss_cold before), against 360 s.

## Use

You need the machine's ngspice, xschem, Magic, Netgen, KLayout, Yosys with read_slang, Icarus Verilog, OpenROAD with the OpenROAD flow scripts under FLOW_HOME, Python with numpy, scipy and matplotlib, and the IHP SG13G2 kit under PDK_ROOT, and the project's sign-off tool `signoff`. Only a last line of SIGNOFF PASS from `signoff` is signed off: SIGNOFF OPEN means that every failing item is on the pending list, signoff/pending, which CI prints.

| Command | What it does |
|---|---|
| `make` | Netlists the schematics, synthesises the sequencer and draws the core layout into build/ |
| `make read` | Runs the read bench at tt and prints each read's code and access time |
| `make test` | Runs the pytest tests and `signoff run` on every configuration in signoff/, then prints signoff/pending |
| `make thresholds` | Runs the offset search at the 7.5 and 15 uA thresholds on 30 fixed-seed samples at tt |
| `make offset-corners` | Runs the offset search at 3.75 uA on 30 fixed-seed samples at ss_cold and at sf_hot |
| `make offset-breakdown` | Runs the offset search (after 9 kOhm only) on 12 samples at tt with the kit's mismatch on one block at a time, and prints each block's sigma |
| `make signal-share` | Runs the read core at the five corners as it reads and with the mirrors settled 25 ns longer, and prints G and s |
| `make mirror-drive-study` | Runs the study of the passive mirror against a follower-driven gate line at tt, ss_cold and sf_hot |
| `make crossed` | Runs each block's own bench once at the crossed corners of benches/crossed/crossed_corners.toml |
| `make model` | Runs the model bench at tt: block runs, the model in Icarus and a short transistor read |
| `make error-rate` | Runs the model's code error rate over cell spreads at tt |
| `make sequencer-bench` | Runs the sequencer's Icarus bench and reset test |
| `make flow` | Takes the sequencer through the stock OpenROAD flow into build/flow |
| `make plots` | Draws the datasheet's plots into doc/ from a `make test` run and a `make error-rate` run |
| `make doc/core_layout.png` | Draws the picture of the drawn cells below |

`.ci/run` installs what it needs and runs `make test` from a clean build. `make thresholds`, `make offset-corners`, `make offset-breakdown`, `make signal-share`, `make mirror-drive-study`, `make crossed` and `make error-rate` lie outside CI, because they take longer than CI allows; their last results are recorded above. The model, sequencer and flow targets run benches that CI also runs.

The datasheet, doc/datasheet.md, gives the ports, the read timing and the electrical characteristics over the corners, with its plots.

## Benches

| Bench | File | What it does |
|---|---|---|
| read | benches/read.sp | 16 reads of the column every 30 ns, levels at -10, 0 and +10 % and four repeats, the first at the end of the reset wait. Each comparator flips next to its threshold both ways, 44 kOhm follows 9 kOhm and 72 kOhm follows 88 kOhm. It prints LATCH to VALID of every read and the largest \|V(BL) - 0.2 V\| from HOLD falling to LATCH rising |
| ripple | benches/ripple.sp | The read bench with a 100 mVpp 50 MHz square (200 ps edges) on the supply through 5 Ohm, at four phases. Each read next to a threshold meets one ripple edge 0 to 1.4 ns after the CLK edge that raises LATCH, in 0.2 ns steps, rotated by the phase (benches/ripple_pwl.inc, written by scripts/ripple_pwl.py) |
| power_up | benches/power_up.sp | The supply ramped from 0 V in 20 ns through 5 Ohm, IBIAS from a 10 uA sink that carries no current at 0 V, RST_N released 1 us after the ramp, and reads of 44, 72, 9 and 44 kOhm from the first edge that the reset wait allows. It prints the codes, the bitline window and when VBN and VBP came within 5 mV of their values at release |
| idd | benches/idd.sp | 14 reads of a 10 kOhm cell at 20 MHz from the first after the reset wait; average supply current over reads 2 to 4 and over reads 11 to 14, both judged, with read 1, the drift of VBN and VBP, and the sequencer's share from a twin sequencer driven alike |
| loop | benches/loop.py | Each clamp loop broken for AC at the OTA's inverting input, phase margin and load-mirror pole |
| offset | benches/offset.sp | Trip point of comparator 3 on the read core, searched once with a 9 kOhm read before each search read and once with an 88 kOhm read, each to a bracket of at most 0.02 uA (benches/offset_search.inc, rows in benches/search_rows.inc). The figure is the mean of the two searches, the history row their difference. The first read after reset steers the search and its shift is printed, with the read's gain G |
| noise | benches/noise.sp | Data and reference paths at the 3.75 uA threshold, difference current noise from .noise over 1 kHz to 125 MHz |
| comparator | benches/comparator.sp | The comparator with its 3.75 uA capacitor array at the supply less 50 mV: 12 cases of B from 0.1 to 0.45 V and A 5 mV above or below, or at 0 V or VDD |
| mirror | benches/mirror.sp | Two column mirrors driven through their clamps and columns (48 and 53.3 kOhm) in one read after a pause; signal share s of the integration window |
| capacitors | benches/capacitors.sp | Node capacitance of the three capacitor arrays, and B and the spares against A |
| model | model/model_bench.py | Block runs at the corner (clamp level and column current at seven cells, mirror gain, pre-bias and settling at seven cells with the clamps driving the diodes, each comparator's node capacitance, offset and decision time, the synthesised sequencer's delays), the model with those parameters in Icarus, and one transistor read of each level; prints the model against the transistors for every level |
| sequencer | tb/sequencer/run_sequencer.py | The sequencer's self-checking bench around the model (tb/sequencer/read_sequencer_tb.sv) and its reset test (tb/sequencer/reset_tb.sv) in Icarus |
| flow | flow/run_flow.py | The stock OpenROAD flow on the sequencer (flow/config.mk, flow/constraint.sdc), timed with one Liberty corner at a time |
| error_rate | model/model_bench.py --error-rate | The block runs, then 20000 model reads of each level for each cell spread (model/error_rate.py), in benches/model_runs.toml |
| signal | benches/signal_share.sp | The read core reading 50 and 57 kOhm in turn every 30 ns, then with HOLD, LATCH and the WLEN fall 25 ns later; G of each and s, in benches/signal_runs.toml |
| drive | benches/studies/mirror_drive.sp | Study: the drawn mirror against a mirror whose copy gate line a follower drives, in benches/studies/mirror_drive.toml |
| breakdown | scripts/offset_breakdown.py | Copies of the netlists in build/breakdown with mm_ok = 0 on every instance outside one block, and the offset bench on each |

The array model (benches/array.spice) is the bench's: cells of a temperature-independent resistor behind an sg13_lv_nmos select device, the data column, the reference columns and word-line drivers of kit gates. The offset searches drive the read core's controls from sources at the sequencer's instants (benches/dut_read_core.inc); the other transient benches run the whole read path (benches/dut_read_path.inc).

## Planted faults

Each fault is a patch that `signoff run` applies to a copy of the project, and it must fail the item named.

| Fault | Patch | Fails |
|---|---|---|
| The clamp compensation capacitor a digit short | tests/faults/clamp_compensation.patch | clamp_stability |
| The 15 uA comparator's integrating capacitors a decade too wide, in the schematic and the drawing script | tests/faults/integrating_capacitor_decade.patch | model_margin |
| VALID left ungated by DONE[3] | tests/faults/sequencer_valid_gate.patch | sequencer_bench |
| A mirror unit wired to the wrong output in the drawing script | tests/faults/mirror_unit_net.patch | LVS of column_mirror |

## Real-number model

model/read_path_model.sv models the analog read path as equations around the sequencer's RTL, and runs in Icarus. Its parameters are overrides that the model bench writes from block runs at the corner. The datasheet gives its equations and its agreement with the transistors.

## Blocks

| Block | File | Function |
|---|---|---|
| bias_gen | schematics/bias_gen.sch | OTA biases from IBIAS, and VMIR from two replica units of the mirror diode at 3.75 uA each |
| bitline_clamp | schematics/bitline_clamp.sch | Symmetric OTA and NMOS clamp holding a bitline at VREF, running whenever RST_N is high, with a 3.1 uA bleed returned into DRAIN |
| column_mirror | schematics/column_mirror.sch | PMOS diode and three equal copies, two 4.2u/1.8u units each, gate tied to VMIR while PRECHARGE is high |
| current_comparator | schematics/current_comparator.sch | Four equal front ends (A, B and two spares): pass gate, dump switch, hold switch. Shift driver, dynamic PMOS pre-amplifier, NMOS StrongARM, SR latch for T, DONE after T |
| integrating_capacitors_15u, _7u5, _3u75 | schematics/integrating_capacitors_*.sch | Each node's MIM capacitor to VSS and shift capacitor to SHIFT, one array per threshold |
| supply_decap | schematics/supply_decap.sch | Supply decoupling |
| read_core | schematics/read_core.sch | The analog blocks and their wiring |
| read_sequencer | rtl/read_sequencer.sv | Read sequence, reset wait, decode of T, VALID |
| read_path | schematics/read_path.sch | Top level: read_core and read_sequencer |

## Layout

layout/draw_core.tcl draws the column mirror, the comparator and the three capacitor arrays with the kit's Magic device generators, one finger a device, and paints their wires. The mirror's diode and copies stand in common centroid with dummies at the row ends. The comparator stands in pairs of rows (NMOS, channel, PMOS) mirrored about one axis, so that every matched pair of nets gets equal wiring; its input pair is split into four units a side in the order B A A B A B B A, its hold switches stand S1 A B S2 about the axis, and the reference mirrors' spare inputs take the outer positions. The capacitor arrays give each node one column with the same stack of units. The bitline clamps, bias_gen and the decoupling are not drawn.

![The drawn cells](doc/core_layout.png)

The picture is made by `make doc/core_layout.png` (layout/plot_core.py) from the GDS that the script writes. Each drawn cell has its own sign-off configuration with DRC, LVS, capacitance-only extraction and one row on the cell alone:

| Configuration | Cells | Row |
|---|---|---|
| signoff/column_mirror.toml | column_mirror | signal share s of a read after a pause; a planted layout fault (a mirror unit wired to the wrong output) must fail LVS |
| signoff/current_comparator.toml | current_comparator | decision time and correct decisions of the comparator bench |
| signoff/integrating_capacitors.toml | the three arrays | node B against node A |

In signoff/nukta_sense.toml these cells are simulated from their extracted layouts, and the other blocks from their schematics.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, shared with the sensor's digital filter |
| BL | analog | data bitline |
| RBL1, RBL2, RBL3 | analog | reference bitlines (13.3, 26.7 and 53.3 kOhm cells) |
| VREF | input | 0.2 V clamp level |
| IBIAS | input | 10 uA drawn out of the pin |
| CLK | input | 200 MHz sequencer clock |
| RST_N | input | reset, active low; low also powers the clamps down |
| SE | input | sense enable, synchronous; a read starts at the first falling CLK edge that samples SE high after it was low |
| WLEN | output | word-line enable to the array's row and reference-row drivers |
| D[1:0] | output | code, D = T1 + T2 + T3 |
| VALID | output | high once all three comparators have decided |

A read runs for 6 CLK cycles from the falling CLK edge that registers SE, so reads may follow each other every 30 ns. WLEN and PRECHARGE rise at that falling edge, LATCH falls at the next rising edge, PRECHARGE falls at the next falling edge, HOLD falls at the third rising edge and LATCH rises at the fourth, WLEN falls at the fifth falling edge and HOLD rises at the rising edge after it. SE must be stable 0.68 ns before the falling edge at the slow corner; a host register that launches it from the rising edge (0.3 ns in the benches) meets that. VALID falls after the first rising edge after the falling edge that registers SE, so you must ignore VALID and D at the first rising CLK edge after you raise SE. After RST_N rises the sequencer waits 20 cycles (RESET_WAIT) for the clamps to settle, and a read requested during the wait starts at the falling edge after the 21st rising edge after reset release. RST_N must stay low for at least 1 us after VDD and IBIAS reach their operating values, because bias_gen is not reset and settles from power-up in that time (power_up bench, rows power_up_codes and power_up_bitline_window). The 20-cycle wait covers the clamps only. If RST_N rises sooner, the first reads return wrong codes. An SE rise is seen from the falling edge after the second rising edge after the release on, because the reset synchroniser holds the sequencer in reset until then.
