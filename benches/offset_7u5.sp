* offset bench: trip point of comparator 2 (7.5 uA) referred to the cell current
.include ../build/spice/read_path.spice
.include ../build/spice/read_sequencer.spice
.include array.spice
.param ripple_amp=0 ripple_phase=0
.param r1=26.7k reads=6
.include single_row.inc
.include fixture.inc

.csparam start_r={r1} search_reads={reads} read_period={tread} first_read={tfirst}
.control
set cell_node = xcolumn.xcell1.source
set thermometer_node = xdut.t2
set resistor_name = r.xcolumn.xcell1.rcell
set figure = offset_7u5_ua
.endc
.include offset_search.inc
.end
