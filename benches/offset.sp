* offset bench: trip point of comparator 3 (3.75 uA) referred to the cell current
.include ../build/spice/read_path.spice
.include ../build/spice/read_sequencer.spice
.include array.spice
vsupply supply 0 {vdd}
.param r1=53.3k reads=12 tread=30n
.include single_row.inc
.include fixture.inc
* Level under test. For the read core without the sequencer, include ../build/spice/read_core.spice
* in place of the two netlists of read_path above, and dut_read_core.inc in place of dut_read_path.inc.
.include dut_read_path.inc
.include probes.inc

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
