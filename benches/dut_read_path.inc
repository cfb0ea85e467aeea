* Device under test: read_path with its sequencer, driven by CLK and SE

* Clock and sense enable
* Rising CLK edges cross half supply at 2.5 ns + k x 5 ns. SE crosses it 0.3 ns after an edge.
vclk clk_source 0 pulse(0 {vdd} {tclk/2 - edge/2} {edge} {edge} {tclk/2 - edge} {tclk})
rclk clk_source clk 50
vse se_source 0 pulse(0 {vdd} {tfirst - edge/2} {edge} {edge} {tclk - edge} {tread})
rse se_source se 50

* Read path and output loads
xdut vdd 0 vref ibias clk rst_n se bl rbl1 rbl2 rbl3 wlen d1 d0 valid read_path
cd1 d1 0 5f
cd0 d0 0 5f
cvalid valid 0 5f

.control
set latch_node = xdut.latch
set hold_node = xdut.hold
set thermometer_nodes = ( xdut.t1 xdut.t2 xdut.t3 )
set integrating_nodes = ( xdut.xcore.integrate_a1 xdut.xcore.integrate_b1 xdut.xcore.integrate_a2 xdut.xcore.integrate_b2 xdut.xcore.integrate_a3 xdut.xcore.integrate_b3 )
.endc
