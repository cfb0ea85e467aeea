* offset bench: trip point of comparator 2 (7.5 uA) after a 9 kOhm and after an 88 kOhm read
.include ../build/spice/read_core.spice
.include array.spice
vsupply supply 0 {vdd}

* Search
* At most twelve reads in each search; searches=1 keeps only the search after 9 kOhm.
* A search whose bracket ends at a read made while the biases still settle from reset
* reads that end again, and may need the reads beyond eight when it disagrees.
* gain_prior steers the search until its reads give G, in mV/uA: 34 at 3.75 uA at tt, and
* inversely with the threshold, as the node capacitance grows with it.
.param r1=26.7k searches=2 search_reads=12 gain_prior=17 tread=30n
.param reads={2 + 2*searches*search_reads}
.include search_rows.inc
.include fixture.inc
* The read core without the sequencer, whose controls come from sources at the sequencer's times
.include dut_read_core.inc

.csparam start_r={r1} search_reads={search_reads} searches={searches} gain_prior={gain_prior}
.csparam read_period={tread} first_read={tfirst} half_supply={vdd/2}
.control
set cell_node = xcolumn.xcell1.source
set resistor_name = r.xcolumn.xcell1.rcell
set decision_node = $thermometer_nodes[2]
set a_node = $integrating_nodes[3]
set b_node = $integrating_nodes[4]
set figure = offset_7u5_ua
.endc
.include offset_search.inc
.end
