* Read transient and its waveform table
* Needs the device under test first, which sets latch_node, hold_node and integrating_nodes.
* read_measure.py reads read.txt and refuses a transient that stopped before tstop.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(se) v($latch_node) v($hold_node) v(valid) v(d0) v(d1) v(bl) $integrating_nodes
echo "read: transient to $&tstop s"
tran 20p $&tstop 0 100p
let a1 = v($integrating_nodes[1])
let b1 = v($integrating_nodes[2])
let a2 = v($integrating_nodes[3])
let b2 = v($integrating_nodes[4])
let a3 = v($integrating_nodes[5])
let b3 = v($integrating_nodes[6])
wrdata read.txt v(vdd) v(se) v($latch_node) v($hold_node) v(valid) v(d0) v(d1) v(bl) a1 b1 a2 b2 a3 b3
rusage time
.endc
