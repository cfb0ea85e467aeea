# Read sequencer synthesis
# Run from the work tree root, as make sequencer does.

yosys -import

set top read_sequencer
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out build/rtl

# Read the cell library and the design
puts "synthesize: reading rtl/$top.sv"
read_liberty -lib $liberty
read_slang rtl/$top.sv --top $top
hierarchy -check -top $top

# Synthesise generic logic
synth -flatten -top $top

# Map flip-flops and logic to kit cells
# The kit has no set flip-flop outside its dont_use list, so HOLD and the wait
# count are kept inverted in reset flip-flops. It has no falling-edge flip-flop either,
# so dfflibmap puts each falling-edge stage behind a clock inverter of its own. opt_merge
# leaves one inverter for them all, since every inverter on CLK toggles at 200 MHz.
puts "synthesize: mapping to [file tail $liberty]"
dfflibmap -liberty $liberty
opt_merge
abc -liberty $liberty -D 5000
opt_clean -purge

# Drive the heavy loads
# WLEN and PRECHARGE leave their flip-flops into 70 and 80 fF, so a buf_4 takes each load.
# Without it their edges take up to 0.41 ns at tt and 0.62 ns at the slow corner, against
# the 0.3 ns that the analog controls are allowed. The one clock inverter drives only the
# four falling-edge flip-flops, and HOLD and LATCH drive their 25 fF from the flip-flop or
# its inverter with edges within 0.2 ns.
select -assert-count 1 w:CLK %co t:sg13g2_inv_1 %i
iopadmap -bits -outpad sg13g2_buf_4 A:X w:WLEN w:PRECHARGE
select -assert-count 2 t:sg13g2_buf_4

# Tie constants and buffer port feedthroughs
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge

# Report and check
tee -o $out/$top.stat stat -liberty $liberty
check -assert

# Write the mapped netlist
write_verilog -noattr -noexpr $out/$top.v
write_json $out/$top.json
puts "synthesize: wrote $out/$top.v"
