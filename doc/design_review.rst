Design review
=============

The plan of the read path was reviewed before design work by readers who had no part in it and
worked concrete cases by hand. A second reading of the revised plan added cases S1 to S3. This
table keeps each finding with the case that fails, its severity, the fix carried into the design,
and the bench or run in this project that covers it.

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
     - read bench, 80, 10 and 80 kOhm reads back to back (slots 5 to 7)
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
     - The model bench will also print LATCH to VALID and A - B at LATCH for every level.
     - the model, which is not built yet (listed in signoff/pending)
   * - S1
     - VALID is still high at the first CLK edge after SE rises, because LATCH falls only after
       that edge, so a host that polls VALID on every edge takes the previous code.
     - serious
     - The port table states that a host ignores VALID and D at the first CLK edge after SE
       rises.
     - the sequencer's own bench, which is not built yet (listed in signoff/pending)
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
     - The ripple's time origin steps through the clock period in 1.25 ns steps from read to
       read, at each of the four phases.
     - ripple bench, ripple_codes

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
   * - DONE rises through a delay of about 0.4 ns after T settles
     - The decode of T into D is slower than the AND that makes VALID, so D was not settled
       when VALID rose.
     - read bench, code checked at the VALID edge
   * - A 50 pF supply_decap block
     - Behind the 5 Ohm supply source the bare supply node left the simulator unable to settle
       at clock edges and StrongARM decisions. Real decoupling belongs on a supply shared with
       a switching filter.
     - read, ripple and offset benches
   * - The reference mirrors' spare outputs are tied to VDD
     - As in the plan. A schematic block test of the mirrors and comparators at tt (its deck is
       not kept in the project) shows that this leaves a systematic offset of up to 8 mV at
       comparator 3, because the data mirror's spare outputs swing and these do not. It is
       open.
     - offset bench (listed in signoff/pending)
