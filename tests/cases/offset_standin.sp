* Offset search on a stand-in with a known trip point
* The cell is a resistor at 0.2 V (first_volts more during the first read), so its current
* is exactly that voltage over R. A - B at LATCH is 100 mV per uA about zero_current, and the
* decision is high below trip_current: the two differ, as a comparator's own offset makes
* them differ.
.param vdd=1.2 trip_current=3.8u zero_current=3.83u first_shift=0 first_volts=0
.param start=53.3k reads=10 tread=30n tfirst=20n
.csparam start_r={start} search_reads={reads} read_period={tread} first_read={tfirst}
.csparam half_supply={vdd/2} tstop={tfirst + reads*tread}

vcell source 0 pwl(0 {0.2 + first_volts} {tfirst + tread - 1n} {0.2 + first_volts} {tfirst + tread} 0.2)
rcell source 0 {start}
vlatch latch 0 pulse(0 {vdd} {tfirst + 19.7n - 50p} 100p 100p {tread - 15n - 100p} {tread})
* A - B, with first_shift added during the first read
ba a 0 v = 0.3 + 1e5*(-i(vcell) - zero_current) + (time < tfirst + tread ? first_shift : 0)
vb b 0 0.3
bt t 0 v = -i(vcell) < trip_current ? vdd : 0
rt t 0 1meg

.control
set cell_node = source
set resistor_name = rcell
set latch_node = latch
set decision_node = t
set a_node = a
set b_node = b
set figure = offset_ua
.endc
.include ../../benches/offset_search.inc
.end
