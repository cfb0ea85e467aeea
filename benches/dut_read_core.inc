* Device under test: read_core, the analog blocks of read_path without the sequencer
* WLEN, PRECHARGE, HOLD and LATCH come from sources through 50 Ohm with 100 ps edges at the
* sequencer's instants, each delayed by its CLK-to-output time at tt from the model bench's run
* of the synthesised sequencer. SE is registered on the falling CLK edge 2.2 ns after it,
* where WLEN and PRECHARGE rise. LATCH falls at the next rising edge (4.7 ns) and PRECHARGE at
* the next falling edge (7.2 ns). HOLD falls at 14.7 ns and LATCH rises at 19.7 ns. WLEN falls
* at 27.2 ns and HOLD rises at 29.7 ns. Before the first read HOLD is high and the rest low,
* as the sequencer holds them in its reset wait.
*
* settle_delay moves HOLD, LATCH and the fall of WLEN later by the same time, so the mirrors
* settle longer before the same window. It is 0 unless a deck that wants settled reads sets it.
.param settle_delay=0
.param wlen_rise_delay=0.453n wlen_fall_delay=0.415n
.param precharge_rise_delay=0.483n precharge_fall_delay=0.447n
.param hold_fall_delay=0.308n hold_rise_delay=0.323n
.param latch_rise_delay=0.292n latch_fall_delay=0.270n

* Controls, each a pulse from its rising instant to its falling instant
.param wlen_on={tfirst + 2.2n + wlen_rise_delay - edge/2}
.param wlen_off={tfirst + 27.2n + settle_delay + wlen_fall_delay - edge/2}
.param precharge_on={tfirst + 2.2n + precharge_rise_delay - edge/2}
.param precharge_off={tfirst + 7.2n + precharge_fall_delay - edge/2}
.param hold_off={tfirst + 14.7n + settle_delay + hold_fall_delay - edge/2}
.param hold_on={tfirst + 29.7n + settle_delay + hold_rise_delay - edge/2}
.param latch_on={tfirst + 19.7n + settle_delay + latch_rise_delay - edge/2}
.param latch_off={tfirst + tread + 4.7n + latch_fall_delay - edge/2}
vwlen wlen_source 0 pulse(0 {vdd} {wlen_on} {edge} {edge} {wlen_off - wlen_on - edge} {tread})
rwlen wlen_source wlen 50
vprecharge precharge_source 0 pulse(0 {vdd} {precharge_on} {edge} {edge} {precharge_off - precharge_on - edge} {tread})
rprecharge precharge_source precharge 50
vhold hold_source 0 pulse({vdd} 0 {hold_off} {edge} {edge} {hold_on - hold_off - edge} {tread})
rhold hold_source hold 50
vlatch latch_source 0 pulse(0 {vdd} {latch_on} {edge} {edge} {latch_off - latch_on - edge} {tread})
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
set hold_node = hold
set thermometer_nodes = ( t1 t2 t3 )
set integrating_nodes = ( xdut.integrate_a1 xdut.integrate_b1 xdut.integrate_a2 xdut.integrate_b2 xdut.integrate_a3 xdut.integrate_b3 )
.endc
