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
# count are kept inverted in reset flip-flops.
puts "synthesize: mapping to [file tail $liberty]"
dfflibmap -liberty $liberty
abc -liberty $liberty -D 5000
opt_clean -purge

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
