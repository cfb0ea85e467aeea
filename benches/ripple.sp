* ripple bench: 16 reads with 100 mVpp 50 MHz square supply ripple
.include ../build/spice/read_path.spice
.include ../build/spice/read_sequencer.spice
.include array.spice
* Supply with ripple at the phase ripple_phase from the sign-off configuration
.include ripple_pwl.inc
.csparam ripple_degrees={ripple_phase}
.control
echo "ripple: phase $&ripple_degrees degrees"
.endc
.include read_plan.inc
.include fixture.inc
.include dut_read_path.inc
.include read_run.inc
.end
