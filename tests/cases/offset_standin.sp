* Offset search on a stand-in with known trip points

* Known answers
* A - B at LATCH rises by gain (V/A) about zero_current, and the decision is high below
* trip_current, so the comparator trips at A - B = gain*(trip_current - zero_current). The
* read before moves both by one shift: +history/2 after row 2 (9 kOhm), -history/2 after
* row 3 (88 kOhm), -first_shift in read 0, whose A - B then reads first_shift of cell current
* high. From read drift_from on, both move by drift more.
.param vdd=1.2 trip_current=3.8u zero_current=3.83u gain=28k history=0 first_shift=0 first_volts=0
.param drift=0 drift_from=1000
.param r1=53.3k searches=2 search_reads=8 gain_prior=28 tread=30n tfirst=20n
.param reads={2 + 2*searches*search_reads}
.csparam start_r={r1} search_reads={search_reads} searches={searches} gain_prior={gain_prior}
.csparam read_period={tread} first_read={tfirst} half_supply={vdd/2} tstop={tfirst + reads*tread}
.include ../../benches/search_rows.inc

* Cell: a resistor at 0.2 V, first_volts more during read 0, so its current is exact
vcell source 0 pwl(0 {0.2 + first_volts} {tfirst + tread - 1n} {0.2 + first_volts} {tfirst + tread} 0.2)
rcell source 0 {r1}

* Row read before: +1 after row 2, -1 after row 3, 0 before either
* 1 mS into 1 pF settles within 1 ns of a select edge; 1 TOhm only sets the DC level.
bprevious 0 previous i = 1m*(v(sel2) > 0.6 ? 1 - v(previous) : 0) + 1m*(v(sel3) > 0.6 ? -1 - v(previous) : 0)
cprevious previous 0 1p
rprevious previous 0 1t

* Shift of trip and zero in uA
bshift shift 0 v = 1e6*((v(previous) > 0.5 ? history/2 : (v(previous) < -0.5 ? -history/2 : -first_shift))
+ + (time > tfirst + (drift_from - 0.5)*tread ? drift : 0))

* Comparator
vlatch latch 0 pulse(0 {vdd} {tfirst + 19.7n - 50p} 100p 100p {tread - 17.5n - 100p} {tread})
ba difference_a 0 v = 0.3 + gain*(-i(vcell) - zero_current - 1e-6*v(shift))
vb difference_b 0 0.3
bdecision decision 0 v = -i(vcell) < trip_current + 1e-6*v(shift) ? vdd : 0
* A light load on the decision
rdecision decision 0 1meg

.control
set cell_node = source
set resistor_name = rcell
set latch_node = latch
set decision_node = decision
set a_node = difference_a
set b_node = difference_b
set figure = offset_ua
.endc
.include ../../benches/offset_search.inc
.end
