* mirror bench: column mirror settling from its pre-bias
.include ../build/spice/column_mirror.spice

* Supply and pre-bias
* VMIR sits 50 mV off the diode's own level at 3.75 uA, as a stale pre-bias would.
vsupply vdd 0 {vdd}
vpre vmir_source 0 {vdd - 0.6}
rpre vmir_source vmir 2k
vprecharge precharge_source 0 pulse(0 {vdd} 1n 100p 100p 4.9n 100n)
rprecharge precharge_source precharge 50

* Cell current, on with the word line
idrain drain 0 pulse(0 3.75u 1n 200p 200p 100n 200n)

* Mirror under test
xmirror vdd 0 drain vmir precharge out1 out2 out3 column_mirror

* Copies held near the integrating level
vlevel level 0 0.3
vcopy1 out1 level 0
vcopy2 out2 level 0
vcopy3 out3 level 0

.control
set num_threads=1
save i(vcopy3) v(drain)
tran 10p 40n
meas tran copy_at_hold find i(vcopy3) at=11n
meas tran copy_final find i(vcopy3) at=40n
let settling_error_pct = (copy_at_hold - copy_final) / copy_final * 100
let gain_error_pct = (copy_final / 3.75u - 1) * 100
echo "settling_error_pct = $&settling_error_pct"
echo "gain_error_pct = $&gain_error_pct"
.endc
.end
