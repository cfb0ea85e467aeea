* mirror bench: column mirror settling from its pre-bias
.include ../build/spice/column_mirror.spice

* Supply and pre-bias
* Three replicas of the diode at the 3.75 uA threshold make VMIR, as in bias_gen. The cell
* draws 2.78 uA, the level-3 read next to that threshold, over the 0.3 uA that the clamp
* leaves in the diode between reads, so the mirror settles from the pre-bias as in a read.
vsupply vdd 0 {vdd}
xreplica1 vmir vmir vdd vdd sg13_lv_pmos w=4.2u l=1.8u ng=1 m=1
xreplica2 vmir vmir vdd vdd sg13_lv_pmos w=4.2u l=1.8u ng=1 m=1
xreplica3 vmir vmir vdd vdd sg13_lv_pmos w=4.2u l=1.8u ng=1 m=1
xreplica4 vmir vmir vdd vdd sg13_lv_pmos w=4.2u l=1.8u ng=1 m=1
xreplica5 vmir vmir vdd vdd sg13_lv_pmos w=4.2u l=1.8u ng=1 m=1
xreplica6 vmir vmir vdd vdd sg13_lv_pmos w=4.2u l=1.8u ng=1 m=1
ireplica vmir 0 11.25u
vprecharge precharge_source 0 pulse(0 {vdd} 1n 100p 100p 4.9n 100n)
rprecharge precharge_source precharge 50

* Cell current, on with the word line
icell drain 0 pulse(0.3u 3.08u 1n 200p 200p 100n 200n)

* Mirror under test
xmirror vdd 0 drain vmir precharge out1 out2 out3 column_mirror

* Copies held near the integrating level
vlevel level 0 0.3
vcopy1 out1 level 0
vcopy2 out2 level 0
vcopy3 out3 level 0

.control
set num_threads=1
save i(vcopy3) v(drain) v(vmir)
tran 10p 60n
meas tran copy_at_hold find i(vcopy3) at=11n
meas tran copy_final find i(vcopy3) at=60n
let settling_error_pct = (copy_at_hold - copy_final) / copy_final * 100
echo "settling_error_pct = $&settling_error_pct"
.endc
.end
