* offset bench: trip point of comparator 3 (3.75 uA) referred to the cell current
.include ../build/spice/read_core.spice
.include array.spice
vsupply supply 0 {vdd}
.param r1=53.3k reads=12 tread=30n
.include single_row.inc
.include fixture.inc
* The read core without the sequencer, whose controls come from sources at the sequencer's times
.include dut_read_core.inc

.csparam start_r={r1} search_reads={reads} read_period={tread} first_read={tfirst} half_supply={vdd/2}
.control
set cell_node = xcolumn.xcell1.source
set resistor_name = r.xcolumn.xcell1.rcell
set decision_node = $thermometer_nodes[3]
set a_node = $integrating_nodes[5]
set b_node = $integrating_nodes[6]
set figure = offset_3u75_ua
.endc
.include offset_search.inc
.end
