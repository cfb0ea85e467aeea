Design review
=============

The plan of the read path was reviewed before design work by readers who had no part in it and
worked concrete cases by hand. A second reading of the revised plan added cases S1 to S3, and a
review of the first circuit at typical, by reading its netlists and waveforms at all five corners,
added R11 to R16. A review of the drawn core, by reading its netlists, its extracted comparator and
the waveforms of a CI run with short runs of the read core, added R17 to R24, and a review of the
revised plan (revision 4) added R25 to R29. This table keeps each finding with the case that
fails, its severity, the fix carried into the design, and the bench or run in this project that
covers it. Where the fix is planned for a later step of the plan of work in the architecture
(revision 4), the row says that it is not yet built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With only the cell mirror pre-biased, its release charge on the summing node exceeds the
       margin; level 1 at +10 % reads 10 and level 0 at +10 % reads 01.
     - blocking
     - Every reference current passes through a column_mirror equal to the data column's,
       pre-biased from the same VMIR and released one cycle before the integrating nodes.
     - read bench (levels 0 and 1 at +10 %, level 3 at -10 %), printing A - B of each
       comparator at LATCH for every read
   * - R2
     - Mid-rail reset switches cannot carry the copy currents at ss_cold, so level 3 at -10 %
       reads 10.
     - blocking
     - The integrating nodes are held at VSS by NMOS switches whose gate is HOLD at the full
       supply.
     - read bench, a 72 kOhm read right after a 10 kOhm read (slots 2 and 3), at every corner
   * - R3
     - A reference clamp that drains the comparator node starves after a low-current read, and
       the next read owes charge.
     - serious
     - Each reference clamp drains into its own mirror diode, never into a comparator node.
     - read bench, 80, 10 and 80 kOhm reads back to back (slots 9 to 11)
   * - R4
     - Clamp gates pulled to VSS between reads need tens of nanoseconds to restart, so BL is near
       0 V at LATCH.
     - blocking
     - The four clamp loops run whenever RST_N is high. The OTA's load-mirror pole is kept three
       times above the crossover.
     - loop bench at every corner, bitline_error row, level 0 in the read bench
   * - R5
     - A read that leaves D unchanged makes no edge, so the slowest decision is never timed, and
       a VALID registered at a fixed edge passes whatever the analog path does.
     - serious
     - The StrongARM outputs return high every read, VALID is made from the three DONE flags,
       and the read order makes each comparator flip next to its threshold.
     - read bench, access time of every read
   * - R6
     - Integrating while the mirror still settles, and a missing diode-against-VMIR term, bring
       the 3 sigma offset to about 0.34 uA.
     - serious
     - Mirrors settle before integration, and the budget counts both mirror pairs.
     - offset bench, 30 fixed-seed samples
   * - R7
     - Searching three thresholds on 30 samples and rerunning faults at five corners takes CI
       near an hour.
     - serious
     - CI searches the 3.75 uA threshold only. The other two are a make target. Circuit faults
       aim at the loop bench or at rows run at tt alone.
     - CI wall time, recorded in the README
   * - R8
     - The headroom stack sums to exactly 1.08 V and ignores the ripple's low half.
     - minor
     - Headroom is budgeted at 1.03 V.
     - ripple bench, which also prints the bitline error
   * - R9
     - Sixteen reset flip-flops at 200 MHz draw about 95 uA, above the 60 uA budgeted.
     - minor
     - The sequencer and clock are budgeted at 120 uA.
     - idd bench, which prints the sequencer's share
   * - R10
     - At tt most of the access time is the clock schedule, so a model with no analog delay
       would still agree within 15 %.
     - minor
     - The model bench also prints LATCH to VALID and A - B at LATCH for every level.
     - model bench: rows model_latch_valid (within 0.3 ns) and model_difference (A - B of the
       comparators next to each level within 20 %)
   * - S1
     - VALID is still high at the first CLK edge after SE rises, because LATCH falls only after
       that edge, so a host that polls VALID on every edge takes the previous code.
     - serious
     - The port table states that a host ignores VALID and D at the first CLK edge after SE
       rises.
     - sequencer bench (tb/sequencer/read_sequencer_tb.sv), whose host polls VALID on every
       edge and ignores the first after SE
   * - S2
     - Reset powers the clamps down, and a read that starts in the cycle after reset release
       latches before the clamps have settled.
     - serious
     - The sequencer defers a read for RESET_WAIT cycles after reset release.
     - read bench, whose first read starts at exactly that limit, at every corner
   * - S3
     - With whole-period read spacing and 90 degree phase steps, every ripple edge keeps the
       same place in the clock cycle and never lands in mid-integration or in the decision.
     - minor
     - Superseded by R13: the ripple is a generated PWL whose edges are swept across the
       decision of every read next to a threshold, at each of the four phases.
     - ripple bench, ripple_codes
   * - R11
     - At ss_cold the copies kept charging A and B during the decision, the PMOS StrongARM ran
       out of gate drive, and DONE came 6.4 ns after LATCH (access time 26.7 ns).
     - blocking
     - Pass gates open and dump switches close at LATCH, so the integrating nodes stay frozen;
       shift capacitors move them down by about a fifth of VDD as LATCH rises, and a dynamic
       PMOS pre-amplifier drives an NMOS StrongARM.
     - comparator bench at every corner (current_comparator configuration, extracted), and
       LATCH to VALID of every read in the read bench (latch_to_valid row)
   * - R12
     - The read fixture ran at trtol 15 with behavioural clock and supply sources that place no
       breakpoints, so steps jumped clock edges, and at ff_hot the read stopped at 217.5 ns.
     - blocking
     - Default tolerances, a PULSE clock and PWL or PULSE edges on every input, a 100 ps
       maximum step, fewer saved nodes and 30 ns reads; a transient that stops fails its rows.
     - every transient bench at every corner in CI; CPU time recorded in the README
   * - R13
     - The ripple origin moved in zero-time steps and no ripple edge fell in the first
       nanosecond after LATCH.
     - serious
     - A generated PWL with 200 ps edges at all times; each read next to a threshold meets an
       edge 0 to 1.4 ns after the CLK edge that raises LATCH, in 0.2 ns steps, rotated by phase.
     - ripple bench, ripple_codes, and the generator's tests
   * - R14
     - The reference mirrors' spare outputs sat at VDD, so the reference gates saw another load
       than the data gate, and the mean offset was -0.109 uA.
     - blocking
     - Each comparator carries two replica inputs (SPARE1, SPARE2) with the same front end and
       capacitor as A and B, and every mirror's copy j drives a node of comparator j. The
       mirrors run at W/L 4.67 in two units each.
     - offset bench (offset_3u75 row), with the mean printed
   * - R15
     - VMIR recovered in about 35 ns after each precharge, so the first reads after reset
       started from another pre-bias, and the offset search hid its first read.
     - serious
     - VMIR is three replica units at the mirror's density, with no capacitor, sunk from their
       own bias diode; the search uses every read and faults when the first read disagrees
       with a later read of the same cell.
     - read bench's first read at every corner; offset bench
   * - R16
     - The offset search bracketed the trip point to 0.19 uA at worst.
     - serious
     - A secant step on A - B at LATCH, outward steps, then bisection to a bracket of at most
       0.02 uA, printed for each search as bracket_after_9k_ua and bracket_after_88k_ua.
     - offset bench, and the search's test on a stand-in with a known trip point
   * - R17
     - The mirrors settled with a time constant near 13 ns against 5 ns from release to HOLD, so
       the integrating nodes saw 0.435 of the settled signal and the read's gain G was 20.7 mV/uA
       at tt against 47.6 mV/uA with ideal currents.
     - blocking
     - SE is registered on the falling CLK edge, where WLEN and PRECHARGE rise, and PRECHARGE
       falls at the next falling edge, so the mirrors are released 7.2 ns after SE and settle for
       7.5 ns before HOLD falls. Releasing them at the rising edge between (4.7 ns) needs a
       control made of two flip-flops and a gate, which misses the sequencer's 1 ns output
       budget at the slow Liberty corner (doc/failures.md). An active drive of the gate lines was
       simulated and not taken, on the supply current.
     - signal_gain row (G at every corner, offset bench without mismatch), signal_share row of
       column_mirror (s of a read after a pause, pending at the hot corners),
       ``make signal-share`` (s of reads 30 ns apart), ``make mirror-drive-study``
   * - R18
     - With no mismatch the drawn comparator offsets the read by -0.225 uA: its integrating nodes
       couple unequally to HOLD, DUMP and TAIL, and its bench drove HOLD low and both spares at
       0.3 V, so it saw none of this.
     - blocking for the mean
     - Not yet built. A comparator drawn mirror-symmetric about its A/B axis with shields, and a
       bench that switches HOLD and drives the spares at their read levels, are step 6 of the
       plan of work.
     - to come: comparator configuration with a no-mismatch trip row; offset bench without
       mismatch
   * - R19
     - Each read depends on the read before: a read at the 3.75 uA threshold differs by about
       0.55 uA between a 9 kOhm and an 88 kOhm read before it, and no bench put a near-threshold
       read after the opposite extreme.
     - serious
     - Measured now, fix not yet built. The read plan puts 44 kOhm after 9 kOhm and 72 kOhm after
       88 kOhm, and the offset bench searches the trip after each extreme and prints their
       difference. The clamp and VMIR recovery that cures it is step 5 of the plan of work.
     - offset_history row (every sample) and offset_history_corners row (every corner), both
       pending; read bench
   * - R20
     - The offset search dropped samples whose first read disagreed with a later read, or whose
       search found no trip within 12 reads, which biased the statistic.
     - serious
     - The first read after reset steers the search and its shift is printed. Each search
       rereads the end of its bracket, drops an end that a later read contradicts and reads on,
       within twelve reads a search.
     - offset bench, 30 of 30 samples on 80f1e53; the search's tests on a stand-in with known
       trips
   * - R21
     - The bleed and refill stacks load VBN and VBP so that they settle in 120 to 160 ns against
       a 100 ns RESET_WAIT, the first read's signal is 30 % low, and reads 2 to 4 drew 363.3 uA.
     - serious
     - Measured now, fix not yet built. The idd bench judges the supply current over reads 2 to
       4 and over the last reads. Local bias units or a start-up boost are step 5 of the plan of
       work.
     - supply_current row over both averages (idd bench); offset bench's first-read shift
   * - R22
     - BL left 0.2 V by up to 36.8 mV during integration (sf_hot, after a 9 kOhm read), while the
       row at LATCH read 18.8 mV.
     - serious
     - The read bench prints the largest excursion from HOLD falling to LATCH rising as a row.
       With the word lines raised 2.5 ns earlier the clamps recover before the window: 24.4 mV
       at sf_hot, the worst corner. The clamp's recovery from the read before is still step 5
       of the plan of work.
     - bitline_window row, every corner
   * - R23
     - The drawn comparator is 8700 um2 with about 540 fF of wiring, its node is 107 fF, it
       decides in 3.93 ns at ss_cold, and the three draw 86 uA.
     - serious
     - Not yet built. A compact comparator of about 2000 um2 is step 6 of the plan of work.
     - to come: comparator configuration, latch_to_valid, idd bench
   * - R24
     - No schematic had a wire, and two files named a probes file that does not exist.
     - minor
     - The stale references are removed. Schematics are redrawn with wires as each block
       changes in steps 5 and 6 of the plan of work.
     - reading the schematics that change
   * - R25
     - A passive mirror cannot reach s = 0.6 with less mismatch within the headroom, matched
       sinks at the nodes cost more than they save, and LATCH cannot move later.
     - blocking
     - The sink route is dropped. The earlier release is built (7.2 ns after SE, see R17), and
       the active drive of the gate lines was simulated and rejected on the supply current
       (doc/failures.md).
     - ``make signal-share``; ``make mirror-drive-study``
   * - R26
     - A 100 fF node allows input devices of about 10 um2, whose threshold mismatch with the
       full-swing shift capacitors already exceeds a 1.1 mV comparator line.
     - serious
     - Not yet built. The comparator line is 1.3 mV at G of at least 35 mV/uA, with the shift
       dropped or shrunk, in step 6 of the plan of work.
     - to come: the comparator's mismatch run
   * - R27
     - Keeping the worse of two searches widens the spread, so a 2 mV comparator fails the row.
     - serious
     - Each sample's figure is the mean of its two searches, and their difference is the history
       row.
     - offset bench (offset_3u75 and offset_history rows)
   * - R28
     - A RESET_WAIT long enough for the biases to settle would take CI past 60 minutes.
     - serious
     - Not yet built. RESET_WAIT stays 20 cycles, and local bias units or a start-up boost are
       step 5 of the plan of work.
     - to come: read bench's first read, idd bench over reads 2 to 4
   * - R29
     - A layout mirrored about the A/B axis couples each input to one spare on its side, which in
       comparator 3 gives about 0.058 uA of mean.
     - serious
     - Not yet built. Each spare runs on the axis or is split into mirrored halves, in step 6 of
       the plan of work.
     - to come: comparator bench with its spares at their read levels and the no-mismatch row
   * - R30
     - RST_N rising 20 ns after the supply ramp, before the unreset bias_gen settled, gave
       wrong codes in the first reads.
     - serious
     - RST_N stays low 1 us after VDD and IBIAS, in the datasheet and README.
     - power_up bench

Changes since the reviewed plan
-------------------------------

These changes were made during design. No independent review of them has been held yet.

.. list-table::
   :header-rows: 1
   :widths: 25 45 30

   * - Change
     - Reason
     - Covered by
   * - A 3.1 uA bleed from each bitline to VSS, returned into DRAIN by a matched source
     - With the word lines off a clamp can only source current, so the loop could not regulate
       between reads and restarted from VSS, which R4 forbids.
     - loop bench, bitline_error row
   * - DONE rises through a delay after T settles
     - The decode of T into D is slower than the AND that makes VALID, so D was not settled
       when VALID rose.
     - read bench, code checked at the VALID edge; comparator bench, T to DONE
   * - A 50 pF supply_decap block
     - Behind the 5 Ohm supply source the bare supply node left the simulator unable to settle
       at clock edges and StrongARM decisions. Real decoupling belongs on a supply shared with
       a switching filter.
     - read, ripple and offset benches
   * - Reads every 6 CLK cycles (30 ns) in place of 10
     - The 16-read transient is the longest run of CI; the schedule needs only WLEN_CYCLES + 2.
       The supply current is still taken at 20 MHz reads.
     - read bench at every corner; idd bench
   * - Comparator inputs frozen at LATCH, shift capacitors and a pre-amplifier before an NMOS
       StrongARM (R11)
     - A PMOS StrongARM with frozen inputs at 0.45 V did not decide within 4 ns at ss_cold.
     - comparator bench; current_comparator configuration
   * - The integrating and shift capacitors in one array cell per threshold
     - signoff matches one layout to one netlist without instance parameters, so the comparator
       is one cell and its capacitors come in three fixed sizes.
     - integrating_capacitors configuration
   * - read_core, the analog blocks without the sequencer, under read_path
     - The offset searches drive the read core's controls from sources, which cuts their CPU time
       from about 170 s to about 90 s a sample.
     - offset bench
   * - VMIR from two replica units with no capacitor (R15)
     - A third unit recovered faster but took the supply current 0.6 uA over its limit.
     - read bench's first read; idd bench
   * - The supply current judged over reads 2 to 4 and over reads 11 to 14 of 14
     - The clamps' start-up after reset moves VBN and VBP by about 40 mV, and they take about
       500 ns to come within 2 mV, carrying every bleed and refill with them, so a figure over
       the settled reads alone hid the first reads (R21). The comparators draw about 86 uA
       against the 10 uA budgeted, mostly in their drawn wiring.
     - idd bench, which prints both averages under the row's figure, with the first read, the
       sequencer's share and the drift of VBN and VBP
   * - SE registered on the falling CLK edge, PRECHARGE a full cycle from there, WLEN until the
       fifth falling edge (27.2 ns after SE)
     - The mirrors settle 7.5 ns before HOLD instead of 5 ns (R17). Each control is one
       flip-flop's output, because a gate of two flip-flops missed the 1 ns output budget at
       the slow Liberty corner. The word lines stay on 25 ns a read, because ending them at
       22.2 ns cut G to 23.9 mV/uA at tt.
     - sequencer bench and flow; signal_gain row; ``make signal-share``; idd bench
