# nukta-sense

nukta-sense is the read path of a two-bit-per-cell resistive trim memory on IHP SG13G2. It reads one cell of a 16-row column and returns its 2-bit code. It is a current-mode flash converter: a regulated clamp holds the selected bitline at 0.2 V, a PMOS mirror copies the cell current to three integrating nodes, and three clocked comparators each weigh that copy against the copy of their own reference column. The reference cells sit at 13.3, 26.7 and 53.3 kOhm, midway between the four levels (10, 20, 40 and 80 kOhm), and every reference passes through the same clamp, select device and mirror as the data, so these drop out at each threshold. A synthesised sequencer runs the read in whole cycles of a 200 MHz clock and turns the thermometer code into binary.

## Block diagram

```
            VREF (gates only)         VMIR, VBP, VBN from bias_gen (IBIAS 10 uA)
                 |                        |
   BL ---- bitline_clamp ---- column_mirror (diode + 3 copies) ----> A1 A2 A3
   RBLk -- bitline_clamp ---- column_mirror (diode + 1 copy, 2 dummies) --> Bk      k = 1, 2, 3
                                                      |
   (Ak, Bk) -- current_comparator k: held at VSS, integrate, StrongARM, SR latch --> Tk, DONEk
                                                      |
   read_sequencer: CLK SE RST_N -> WLEN PRECHARGE HOLD LATCH;  T -> D[1:0];  LATCH & DONE -> VALID
   supply_decap: 50 pF of MIM between VDD and VSS
```

## Results

All figures are from the schematic, in the `.ci/run` run on a clean clone of commit 156b6c8 (`signoff run signoff/nukta_sense.toml`, 2026-12-20), unless the row says otherwise. The rows that are not met stand in signoff/pending with their reasons.

| Row | Limit | Value | Worst corner | Source | Status |
|---|---|---|---|---|---|
| read_codes_tt | 16 of 16 reads | 16 | tt | schematic | met |
| read_codes | 16 of 16 at every corner | 16 at tt, ss_cold, fs_cold and sf_hot; no figure at ff_hot | ff_hot | schematic | pending: the ff_hot transient stops with 'timestep too small' |
| ripple_codes | 16 of 16 at every corner and phase | 14 | ff_hot, 270 degrees | schematic | pending |
| bitline_error | at most 30 mV | 19.3 mV | sf_hot | schematic | pending: no figure at ff_hot |
| access_time | at most 25 ns | 26.66 ns (21.35 ns at tt) | ss_cold | schematic | pending; extracted core not drawn yet |
| offset_3u75 | within 0.4 uA at 3 sigma | mean -0.109 uA, sigma 0.164 uA, -0.60 uA at mean - 3 sigma (28 of 30 samples) | tt | schematic | pending |
| offset_3u75_stretch | within 0.25 uA at 3 sigma | as offset_3u75 | tt | schematic | stretch, not met |
| supply_current | at most 360 uA | 258.7 uA, of which the sequencer 78.6 uA | tt | schematic | met |
| clamp_stability | at least 45 degrees | 51.5 degrees; load-mirror pole at least 3.36 times the crossover | ff_hot | schematic | met |
| model_agreement | at most 15 % | | | model | not built yet |
| sequencer_bench, sequencer_reset | 0 failures, 0 unknown outputs | | | logic | not built yet |
| flow_routing, flow_setup, flow_hold | 0 violations, no negative slack | | | layout | not built yet |

The whole of CI took 29 minutes on 8 cores (214 core-minutes). CI plants one circuit fault, a dropped digit in the clamp compensation capacitor (tests/faults/clamp_compensation.patch), and the faults check passed: the loop bench fails with it. A separate run of the loop bench at tt on a patched copy gave -12.5 degrees of margin.

The 16-read transient at tt took 311 s of CPU run alone (`signoff sim signoff/nukta_sense.toml read --corner tt`, 2026-12-20), over the 300 s it may take. One offset sample runs 6 reads in 413 ns of simulated time, about 140 s at the same rate, over its 120 s. Both stand in signoff/pending.

The simulator still stops with 'timestep too small' in some runs, 0.1 to 0.5 ns after a clock edge, most often at ff_hot: one read run, four of the twenty ripple runs and two of the thirty offset samples. doc/failures.md lists what was tried.

## Use

You need the machine's ngspice, xschem, Yosys with read_slang, Icarus Verilog and the IHP SG13G2 kit under PDK_ROOT, and the project's sign-off tool `signoff`. Only a last line of SIGNOFF PASS from `signoff` is signed off: SIGNOFF OPEN means that every failing item is on the pending list, signoff/pending, which CI prints.

| Command | What it does |
|---|---|
| `make` | Netlists the schematics and synthesises the sequencer into build/ |
| `make read` | Runs the read bench at tt and prints each read's code and access time |
| `make test` | Runs the pytest tests and `signoff run` on every configuration in signoff/, then prints signoff/pending |
| `make thresholds` | Runs the offset search at the 7.5 and 15 uA thresholds on 30 fixed-seed samples |

`.ci/run` installs what it needs and runs `make test` from a clean build. `make thresholds` has not been run yet, so the 7.5 and 15 uA offsets have no figures.

## Benches

| Bench | File | What it does |
|---|---|---|
| read | benches/read.sp | 16 reads of the column at 20 MHz, levels at -10, 0 and +10 % and four repeats, the first at the end of the reset wait |
| ripple | benches/ripple.sp | The read bench with a 100 mVpp 50 MHz square (200 ps edges) on the supply through 5 Ohm, at four phases, with the ripple's origin stepped by 1.25 ns from read to read |
| idd | benches/idd.sp | Reads of a 10 kOhm cell at 20 MHz; average supply current, and the sequencer's share from a twin sequencer driven alike |
| loop | benches/loop.py | Each clamp loop broken for AC at the OTA's inverting input, phase margin and load-mirror pole |
| offset | benches/offset.sp | Trip point of comparator 3 found by a search on the cell's resistance within one transient |

The array model (benches/array.spice) is the bench's: cells of a temperature-independent resistor behind an sg13_lv_nmos select device, the data column, the reference columns and word-line drivers of kit gates.

## Blocks

| Block | File | Function |
|---|---|---|
| bias_gen | schematics/bias_gen.sch | OTA biases from IBIAS, and VMIR, a replica of the mirror diode at 3.75 uA on 2 pF |
| bitline_clamp | schematics/bitline_clamp.sch | Symmetric OTA and NMOS clamp holding a bitline at VREF, running whenever RST_N is high, with a 3.1 uA bleed returned into DRAIN |
| column_mirror | schematics/column_mirror.sch | PMOS diode and three equal copies, gate tied to VMIR while PRECHARGE is high |
| current_comparator | schematics/current_comparator.sch | Integrating nodes A and B held at VSS by HOLD, PMOS-input StrongARM fired by LATCH, SR latch for T, DONE after T has settled |
| supply_decap | schematics/supply_decap.sch | Supply decoupling |
| read_sequencer | rtl/read_sequencer.sv | Read sequence, reset wait, decode of T, VALID |
| read_path | schematics/read_path.sch | Top level |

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
| SE | input | sense enable, synchronous; a read starts at the first CLK edge that samples SE high after it was low |
| WLEN | output | word-line enable to the array's row and reference-row drivers |
| D[1:0] | output | code, D = T1 + T2 + T3 |
| VALID | output | high once all three comparators have decided |

A read runs for 10 CLK cycles from the edge that registers SE. WLEN and PRECHARGE rise at that edge, PRECHARGE falls one cycle later, HOLD falls after two and LATCH rises after three, and WLEN falls after four. VALID falls after the edge that registers SE, so you must ignore VALID and D at the first CLK edge after you raise SE. After RST_N rises the sequencer waits 20 cycles (RESET_WAIT) for the clamps to settle, and a read requested during the wait starts at the 22nd edge after reset release.
