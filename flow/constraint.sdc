# Read sequencer constraints
# Times are in ns and loads in pF, the units of the kit's Liberty.

# Clock
# 200 MHz sequencer clock
create_clock -name CLK -period 5.0 [get_ports CLK]
# Jitter of the host's clock with some margin
set_clock_uncertainty -setup 0.10 [get_clocks CLK]
# Margin on every hold check
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# Derates
# Local variation of cells and nets, 5 % early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers
# The host drives CLK, SE and RST_N with buf_4 strength
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {CLK SE RST_N}]
# Each comparator drives T and DONE from a 2u/1u stage, which buf_1 bounds from below
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {T[*] DONE[*]}]

# Loads
# WLEN reaches 19 and2_1 word-line gates of 2.6 fF and 20 fF of column wire
set_load 0.070 [get_ports WLEN]
# PRECHARGE reaches four mirrors, each 11 um of gate at about 1.5 fF/um, and their wire
set_load 0.080 [get_ports PRECHARGE]
# HOLD reaches twelve 1 um hold switches and their wire
set_load 0.025 [get_ports HOLD]
# LATCH reaches the three comparators' 3u/1.5u latch inverters and their wire
set_load 0.025 [get_ports LATCH]
# D and VALID reach one host register input and its wire
set_load 0.010 [get_ports {D[*] VALID}]

# Sense enable
# The host register launches SE 0.3 ns after the rising CLK edge, and the sequencer samples
# it at the falling edge half a cycle later
set_input_delay -clock CLK 0.3 [get_ports SE]

# Comparator decisions
# T and DONE settle at most 4 ns after the CLK edge that raises LATCH
set_input_delay -clock CLK -max 4.0 [get_ports {T[*] DONE[*]}]
# and at least 2 ns after it
set_input_delay -clock CLK -min 2.0 [get_ports {T[*] DONE[*]}]

# Code and VALID
# The host register needs 0.19 ns of setup at the slow corner, plus its wire
set_output_delay -clock CLK -max 0.3 [get_ports {D[*] VALID}]
# and holds within 0 ns
set_output_delay -clock CLK -min 0.0 [get_ports {D[*] VALID}]
# The host takes D and VALID at the read's last edge, the second after the one that raises LATCH,
# since the 25 ns access time from SE promises the code only 0.3 ns after the first
set_multicycle_path -setup 2 -from [get_ports {T[*] DONE[*]}] -to [get_ports {D[*] VALID}]
# so hold is checked at the edge that raises LATCH, not the one after it
set_multicycle_path -hold 1 -from [get_ports {T[*] DONE[*]}] -to [get_ports {D[*] VALID}]

# Analog controls
# WLEN, PRECHARGE, HOLD and LATCH switch within 1 ns of their CLK edge, a fifth of a full-cycle
# phase and a tenth of the 10 ns settling phase. WLEN and PRECHARGE leave falling-edge
# flip-flops and HOLD and LATCH rising-edge ones, so each is checked at the next edge of the
# sense that launches it, a cycle later less 4 ns.
set_output_delay -clock CLK -max 4.0 [get_ports {HOLD LATCH}]
set_output_delay -clock CLK -clock_fall -max 4.0 [get_ports {WLEN PRECHARGE}]
# and any positive delay from CLK holds
set_output_delay -clock CLK -min 0.0 [get_ports {HOLD LATCH}]
set_output_delay -clock CLK -clock_fall -min 0.0 [get_ports {WLEN PRECHARGE}]
# Their edges stay within 0.3 ns, three times the edges that the analog benches assume
set_max_transition 0.3 [get_ports {WLEN PRECHARGE HOLD LATCH}]

# Asynchronous reset
# The bench releases RST_N at no set instant, and 0 ns only gives the bound below its start
set_input_delay -clock CLK 0.0 [get_ports RST_N]
# RST_N clears only the two synchroniser stages, whose release needs no hold check
set_false_path -hold -from [get_ports RST_N]
# The release reaches both stages within one period
set_max_delay 5.0 -ignore_clock_latency -from [get_ports RST_N]
