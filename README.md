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

RESULTS_TABLE

## Use

You need the machine's ngspice, xschem, Yosys with read_slang, Icarus Verilog and the IHP SG13G2 kit under PDK_ROOT, and the project's sign-off tool `signoff`. Only a last line of SIGNOFF PASS from `signoff` is signed off: SIGNOFF OPEN means that every failing item is on the pending list, signoff/pending, which CI prints.

| Command | What it does |
|---|---|
| `make` | Netlists the schematics and synthesises the sequencer into build/ |
| `make read` | Runs the read bench at tt and prints each read's code and access time |
| `make test` | Runs the pytest tests and `signoff run` on every configuration in signoff/, then prints signoff/pending |
| `make thresholds` | Runs the offset search at the 7.5 and 15 uA thresholds on 30 fixed-seed samples |

`.ci/run` installs what it needs and runs `make test` from a clean build.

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
