* Device under test: read_core, the analog blocks of read_path without the sequencer
* WLEN, PRECHARGE, HOLD and LATCH come from sources through 50 Ohm with 100 ps edges at the
* sequencer's instants: the CLK edges 4.7, 9.7, 14.7, 19.7 and 24.7 ns after SE, plus the
* flip-flops' clock-to-output delay. Before the first read HOLD is high and the rest low,
* as the sequencer holds them in its reset wait. The delay is the 0.23 ns from CLK to LATCH
* that the read bench shows at tt.
.param output_delay=0.23n
.param control_start={tfirst + output_delay - edge/2}
vwlen wlen_source 0 pulse(0 {vdd} {control_start + 4.7n} {edge} {edge} {20n - edge} {tread})
rwlen wlen_source wlen 50
vprecharge precharge_source 0 pulse(0 {vdd} {control_start + 4.7n} {edge} {edge} {5n - edge} {tread})
rprecharge precharge_source precharge 50
vhold hold_source 0 pulse({vdd} 0 {control_start + 14.7n} {edge} {edge} {10n - edge} {tread})
rhold hold_source hold 50
vlatch latch_source 0 pulse(0 {vdd} {control_start + 19.7n} {edge} {edge} {tread - 15n - edge} {tread})
rlatch latch_source latch 50

* Read core
xdut vdd 0 vref ibias rst_n bl rbl1 rbl2 rbl3 precharge hold latch t1 t2 t3 done1 done2 done3 read_core

* Sequencer inputs
* Pin capacitances of the decode and VALID gates from the kit's typical Liberty: T1 drives
* and2 A and xor2 A, T2 o21ai A1 and two a21oi A1, T3 and2 B and xor2 B, DONEk one and4 pin.
ct1 t1 0 8.3f
ct2 t2 0 9.4f
ct3 t3 0 7.7f
cdone1 done1 0 2.5f
cdone2 done2 0 2.5f
cdone3 done3 0 2.4f

.control
set latch_node = latch
set thermometer_nodes = ( t1 t2 t3 )
set integrating_nodes = ( xdut.integrate_a1 xdut.integrate_b1 xdut.integrate_a2 xdut.integrate_b2 xdut.integrate_a3 xdut.integrate_b3 )
.endc
