* read bench: 16 reads of the column
.include ../build/spice/read_path.spice
.include ../build/spice/read_sequencer.spice
.include array.spice
vsupply supply 0 {vdd}
.include read_plan.inc
.include fixture.inc
.include dut_read_path.inc
.include read_run.inc
.end
