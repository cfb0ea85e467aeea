* mirror bench: signal share of the column mirror, two columns read side by side
.include ../build/spice/column_mirror.spice
.include ../build/spice/bitline_clamp.spice
.include ../build/spice/bias_gen.spice
.include array.spice

* Timing
* The clamps start at reset release and the biases settle for 600 ns before the one read, so
* both diodes start from their idle level, the case of a read after a pause. Reads 30 ns
* apart start nearer to their settled level. The controls follow the read sequence from SE,
* delayed by the 0.23 ns from CLK to the sequencer's outputs. WLEN stays high for 300 ns, so
* the copies settle fully in the same run.
.param edge=100p output_delay=0.23n tse=600.3n
.param control_start={tse + output_delay - edge/2}
.param settle_from={tse + 280n} settle_to={tse + 290n} tstop={tse + 300n}

* Supply, reference, bias and enable
vsupply vdd 0 {vdd}
vref vref_source 0 0.2
rref vref_source vref 100
ibias ibias 0 10u
ribias ibias 0 10meg
cibias ibias 0 1p
ven enable_source 0 pwl(0 0 7.8n 0 {7.8n + edge} {vdd})
ren enable_source enable 50
xbias vdd 0 ibias vbp vbn vmir bias_gen

* Read controls
* The word lines follow WLEN directly, without the array's and2 drivers. HOLD and LATCH
* drive nothing here; their edges bound the integration window of the measurement.
vwlen wlen_source 0 pulse(0 {vdd} {control_start + 2.2n} {edge} {edge} {297.8n - edge} 1)
rwlen wlen_source wlen 50
vprecharge precharge_source 0 pulse(0 {vdd} {control_start + 2.2n} {edge} {edge} {5n - edge} 1)
rprecharge precharge_source precharge 50
vhold hold_source 0 pulse({vdd} 0 {control_start + 14.7n} {edge} {edge} {10n - edge} 1)
rhold hold_source hold 50
vlatch latch_source 0 pulse(0 {vdd} {control_start + 19.7n} {edge} {edge} {5n - edge} 1)
rlatch latch_source latch 50

* Columns
* The data column reads a 48 kOhm cell (4.17 uA), the reference column its 53.3 kOhm cell
* (3.75 uA): a pair next to the 3.75 uA threshold, 0.41 uA apart.
xcolumn bl 0 wlen 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 data_column r1=48k
xreference rbl 0 wlen reference_column r=53.3k

* Clamps and mirrors
xclamp_data vdd 0 vref bl data_drain vbp vbn enable bitline_clamp
xclamp_reference vdd 0 vref rbl reference_drain vbp vbn enable bitline_clamp
xmirror_data vdd 0 data_drain vmir precharge data_copy1 data_copy2 data_copy3 column_mirror
xmirror_reference vdd 0 reference_drain vmir precharge reference_copy1 reference_copy2 reference_copy3 column_mirror

* Copies held at the integrating level
* 0.1 V is the mean of B3 over the integration window in the read bench at tt.
vlevel level 0 0.1
vdata1 data_copy1 level 0
vdata2 data_copy2 level 0
vdata3 data_copy3 level 0
vreference1 reference_copy1 level 0
vreference2 reference_copy2 level 0
vreference3 reference_copy3 level 0

.csparam stop_time={tstop} half_supply={vdd/2} window_from={control_start + 12n} window_to={control_start + 22n}
.csparam settled_from={settle_from} settled_to={settle_to}
.control
set num_threads=1
save i(vdata3) i(vreference3) v(hold) v(latch) v(bl) v(rbl) v(data_drain) v(reference_drain) v(vmir)
echo "mirror: transient to $&stop_time s"
tran 20p $&stop_time 0 100p

* A transient that stopped early gives no figure
let reached = time[length(time) - 1]
if reached < stop_time - 1p
  echo "mirror: the transient stopped at $&reached s, before $&stop_time s"
else
  * Integration window on the controls
  meas tran hold_fall when v(hold)=$&half_supply fall=1 from=$&window_from to=$&window_to
  meas tran latch_rise when v(latch)=$&half_supply rise=1 from=$&window_from to=$&window_to
  let window = latch_rise - hold_fall

  * Charge of each comparator-3 copy in the window, and the settled currents
  meas tran data_charge integ i(vdata3) from=$&hold_fall to=$&latch_rise
  meas tran reference_charge integ i(vreference3) from=$&hold_fall to=$&latch_rise
  meas tran data_settled avg i(vdata3) from=$&settled_from to=$&settled_to
  meas tran reference_settled avg i(vreference3) from=$&settled_from to=$&settled_to

  let signal_share = (data_charge - reference_charge) / ((data_settled - reference_settled) * window)
  let window_ns = window * 1e9
  let data_charge_fc = data_charge * 1e15
  let reference_charge_fc = reference_charge * 1e15
  let data_settled_ua = data_settled * 1e6
  let reference_settled_ua = reference_settled * 1e6
  echo "window_ns = $&window_ns"
  echo "data_charge_fc = $&data_charge_fc"
  echo "reference_charge_fc = $&reference_charge_fc"
  echo "data_settled_ua = $&data_settled_ua"
  echo "reference_settled_ua = $&reference_settled_ua"
  echo "signal_share = $&signal_share"
end
.endc
.end
