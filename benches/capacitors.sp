* capacitors bench: node capacitance and A, B, spare matching of the three arrays
.include ../build/spice/integrating_capacitors_15u.spice
.include ../build/spice/integrating_capacitors_7u5.spice
.include ../build/spice/integrating_capacitors_3u75.spice

.param drive_a=0 drive_b=0 drive_spare1=0 drive_spare2=0

* Each node of each array from its own source, SHIFT and VSS at ground
xarray15 0 0 a15 b15 s15_1 s15_2 integrating_capacitors_15u
xarray7 0 0 a7 b7 s7_1 s7_2 integrating_capacitors_7u5
xarray3 0 0 a3 b3 s3_1 s3_2 integrating_capacitors_3u75
va_15 a15 0 dc 0 ac {drive_a}
vb_15 b15 0 dc 0 ac {drive_b}
vspare1_15 s15_1 0 dc 0 ac {drive_spare1}
vspare2_15 s15_2 0 dc 0 ac {drive_spare2}
va_7 a7 0 dc 0 ac {drive_a}
vb_7 b7 0 dc 0 ac {drive_b}
vspare1_7 s7_1 0 dc 0 ac {drive_spare1}
vspare2_7 s7_2 0 dc 0 ac {drive_spare2}
va_3 a3 0 dc 0 ac {drive_a}
vb_3 b3 0 dc 0 ac {drive_b}
vspare1_3 s3_1 0 dc 0 ac {drive_spare1}
vspare2_3 s3_2 0 dc 0 ac {drive_spare2}

.control
set num_threads=1
* Capacitance of each node to everything else, from the current of a 1 V source at 1 MHz
* with the other nodes at ground: one run for each node, all three arrays at once.
alterparam drive_a=1
reset
ac lin 1 1meg 1meg
alterparam drive_a=0
alterparam drive_b=1
reset
ac lin 1 1meg 1meg
alterparam drive_b=0
alterparam drive_spare1=1
reset
ac lin 1 1meg 1meg
alterparam drive_spare1=0
alterparam drive_spare2=1
reset
ac lin 1 1meg 1meg

* Node capacitances, and the differences of B and of the spares from A
let scale = 1 / (2 * pi * 1e6)
let node_a = abs(imag(ac1.va_15#branch)) * scale
let node_b = abs(imag(ac2.vb_15#branch)) * scale
let node_spare1 = abs(imag(ac3.vspare1_15#branch)) * scale
let node_spare2 = abs(imag(ac4.vspare2_15#branch)) * scale
let ab_15 = abs(node_b / node_a - 1) * 100
let spare_15 = max(abs(node_spare1 / node_a - 1), abs(node_spare2 / node_a - 1)) * 100
let node_ff = node_a * 1e15
echo "array15_a_ff = $&node_ff"
echo "array15_ab_mismatch_pct = $&ab_15"
echo "array15_spare_mismatch_pct = $&spare_15"
let node_a = abs(imag(ac1.va_7#branch)) * scale
let node_b = abs(imag(ac2.vb_7#branch)) * scale
let node_spare1 = abs(imag(ac3.vspare1_7#branch)) * scale
let node_spare2 = abs(imag(ac4.vspare2_7#branch)) * scale
let ab_7 = abs(node_b / node_a - 1) * 100
let spare_7 = max(abs(node_spare1 / node_a - 1), abs(node_spare2 / node_a - 1)) * 100
let node_ff = node_a * 1e15
echo "array7_a_ff = $&node_ff"
echo "array7_ab_mismatch_pct = $&ab_7"
echo "array7_spare_mismatch_pct = $&spare_7"
let node_a = abs(imag(ac1.va_3#branch)) * scale
let node_b = abs(imag(ac2.vb_3#branch)) * scale
let node_spare1 = abs(imag(ac3.vspare1_3#branch)) * scale
let node_spare2 = abs(imag(ac4.vspare2_3#branch)) * scale
let ab_3 = abs(node_b / node_a - 1) * 100
let spare_3 = max(abs(node_spare1 / node_a - 1), abs(node_spare2 / node_a - 1)) * 100
let node_ff = node_a * 1e15
echo "array3_a_ff = $&node_ff"
echo "array3_ab_mismatch_pct = $&ab_3"
echo "array3_spare_mismatch_pct = $&spare_3"
.endc
.end
