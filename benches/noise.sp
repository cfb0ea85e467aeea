* noise bench: read-path current noise at the 3.75 uA threshold
.include ../build/spice/bias_gen.spice
.include ../build/spice/bitline_clamp.spice
.include ../build/spice/column_mirror.spice
.include array.spice

* Supply, reference and bias
vsupply vdd 0 {vdd}
vref vref_source 0 dc 0.2 ac 1
rref vref_source vref 100
ibias ibias 0 10u
xbias vdd 0 ibias vbp vbn vmir bias_gen

* Data path with a 53.3 kOhm cell selected
xcolumn bl 0 vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 data_column r1=53.3k
xclamp_data vdd 0 vref bl drain_data vbp vbn vdd bitline_clamp
xmirror_data vdd 0 drain_data vmir 0 data_copy1 data_copy2 data_copy3 column_mirror

* Reference path for the same threshold
xreference rbl 0 vdd reference_column r=53.3k
xclamp_reference vdd 0 vref rbl drain_reference vbp vbn vdd bitline_clamp
xmirror_reference vdd 0 drain_reference vmir 0 reference_copy1 reference_copy2 reference_copy3 column_mirror

* Copies held at the integrating level
* The third copies feed the compared nodes. Their currents are sensed by zero-volt sources,
* and a current-controlled source gives the difference as the noise output in volts per ampere.
vlevel level 0 0.3
vdata1 data_copy1 level 0
vdata2 data_copy2 level 0
vdata3 data_copy3 level_data 0
vreference1 reference_copy1 level 0
vreference2 reference_copy2 level 0
vreference3 reference_copy3 level_reference 0
vsense_data level_data level 0
vsense_reference level_reference level 0
hdata difference middle vsense_data 1
hreference middle 0 vsense_reference -1
rdifference difference 0 1g

.param integration_bandwidth=125meg
.csparam bandwidth={integration_bandwidth}
.control
set num_threads=1
op
let data_ua = i(vsense_data) * 1e6
let reference_ua = i(vsense_reference) * 1e6
echo "noise: data copy $&data_ua uA, reference copy $&reference_ua uA"
noise v(difference) vref dec 20 1k $&bandwidth
setplot noise2
let noise_na = onoise_total * 1e9
echo "read_noise_na = $&noise_na"
setplot noise1
print onoise_spectrum[0] onoise_spectrum[length(onoise_spectrum) - 1]
.endc
.end
