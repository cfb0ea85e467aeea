* mirror drive study: passive column mirror against a buffered gate line
.include ../../build/spice/bitline_clamp.spice
.include ../../build/spice/bias_gen.spice
.include ../../build/spice/column_mirror.spice
.include ../array.spice

* Buffered mirror
* The diode keeps its own two units on DRAIN, and a follower drives the six copy units' gate
* line from DRAIN, so the diode settles on a quarter of the gate and the follower carries the rest.
.subckt buffered_mirror VDD VSS DRAIN VMIR PRECHARGE VBP OUT1 OUT2 OUT3 LINE FEEDBACK TAIL_SUPPLY
XM1A DRAIN DRAIN VDD VDD sg13_lv_pmos w=4.2u l=1.8u ng=1 m=1
XM1B DRAIN DRAIN VDD VDD sg13_lv_pmos w=4.2u l=1.8u ng=1 m=1
XM2A OUT1 LINE VDD VDD sg13_lv_pmos w=4.2u l=1.8u ng=1 m=1
XM2B OUT1 LINE VDD VDD sg13_lv_pmos w=4.2u l=1.8u ng=1 m=1
XM3A OUT2 LINE VDD VDD sg13_lv_pmos w=4.2u l=1.8u ng=1 m=1
XM3B OUT2 LINE VDD VDD sg13_lv_pmos w=4.2u l=1.8u ng=1 m=1
XM4A OUT3 LINE VDD VDD sg13_lv_pmos w=4.2u l=1.8u ng=1 m=1
XM4B OUT3 LINE VDD VDD sg13_lv_pmos w=4.2u l=1.8u ng=1 m=1
* precharge switch as in column_mirror
XM5 DRAIN PRECHARGE VMIR VSS sg13_lv_nmos w=8u l=0.13u ng=2 m=1
XM6 DRAIN PRECHARGE_B VMIR VMIR sg13_lv_pmos w=8u l=0.13u ng=2 m=1
XM7 PRECHARGE_B PRECHARGE VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XM8 PRECHARGE_B PRECHARGE VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
* follower
* tail on VBP like the clamp OTA's, 4.9, 7.7 and 11.2 uA at tt for 4, 8 and 16 um
XTAIL TAIL VBP TAIL_SUPPLY VDD sg13_lv_pmos w={tail_width} l=2u ng=1 m=1
* wide pair near weak inversion for gm, 1.1 mV sigma each
XINP NP DRAIN TAIL VDD sg13_lv_pmos w=8u l=0.5u ng=2 m=1
XINM LINE FEEDBACK TAIL VDD sg13_lv_pmos w=8u l=0.5u ng=2 m=1
* load mirror, its pole well above the 30 MHz crossover
XLOADP NP NP VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=1
XLOADM LINE NP VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=1
.ends

* Supply, bias and reference
* The read starts 300 ns in, once VBN and VBP have settled from power-up.
.param tail_width=4u read_start=300n output_delay=0.23n
.param control_start={read_start + output_delay}
vsupply vdd 0 {vdd}
vref vref 0 0.2
ibias ibias 0 10u
xbias vdd 0 ibias vbp vbn vmir bias_gen

* Optional stiff pre-bias
* With vmir_resistance at 1 Ohm a bench source holds VMIR at vmir_level, which bounds what a
* pre-bias that the precharge cannot move would give. The default leaves bias_gen alone.
.param vmir_resistance=1e12 vmir_level=0.65
vvmir vmir_force 0 {vmir_level}
rvmir vmir_force vmir {vmir_resistance}

* Controls at the read instants
vwlen wlen_pulse 0 pulse(0 {vdd} {control_start + 2.2n} 100p 100p 80n 1)
vwlen_level wlen_source wlen_pulse 0
rwlen wlen_source wlen 50
vprecharge precharge_source 0 pulse(0 {vdd} {control_start + 2.2n} 100p 100p 4.9n 1)
rprecharge precharge_source precharge 50

* Columns at 48 and 53.3 kOhm, passive and buffered
xcell_p1 bl_p1 0 wlen reference_column r=48k
xcell_p2 bl_p2 0 wlen reference_column r=53.3k
xcell_a1 bl_a1 0 wlen reference_column r=48k
xcell_a2 bl_a2 0 wlen reference_column r=53.3k
xclamp_p1 vdd 0 vref bl_p1 drain_p1 vbp vbn vdd bitline_clamp
xclamp_p2 vdd 0 vref bl_p2 drain_p2 vbp vbn vdd bitline_clamp
xclamp_a1 vdd 0 vref bl_a1 drain_a1 vbp vbn vdd bitline_clamp
xclamp_a2 vdd 0 vref bl_a2 drain_a2 vbp vbn vdd bitline_clamp
xmirror_p1 vdd 0 drain_p1 vmir precharge p1_1 p1_2 p1_3 column_mirror
xmirror_p2 vdd 0 drain_p2 vmir precharge p2_1 p2_2 p2_3 column_mirror
xmirror_a1 vdd 0 drain_a1 vmir precharge vbp a1_1 a1_2 a1_3 line_a1 feedback_a1 tail_a1 buffered_mirror
xmirror_a2 vdd 0 drain_a2 vmir precharge vbp a2_1 a2_2 a2_3 line_a2 feedback_a2 tail_a2 buffered_mirror
vtail_a1 vdd tail_a1 0
vtail_a2 vdd tail_a2 0

* Follower loops
* Closed for the transient. The AC run alters the inductor to 1 MH and the capacitor to 1 F,
* which breaks the loop above a few Hz and keeps it closed at DC.
lbreak_a1 line_a1 feedback_a1 1n
cinject_a1 feedback_a1 inject_a1 1a
vinject_a1 inject_a1 0 0 ac 1
rfeedback_a2 line_a2 feedback_a2 1

* Copies held at the integrating level
vlevel level 0 0.2
vp1 p1_1 level 0
vp2 p2_1 level 0
va1 a1_1 level 0
va2 a2_1 level 0
vp1b p1_2 level 0
vp1c p1_3 level 0
vp2b p2_2 level 0
vp2c p2_3 level 0
va1b a1_2 level 0
va1c a1_3 level 0
va2b a2_2 level 0
va2c a2_3 level 0
.csparam window_from={control_start + 14.7n} window_to={control_start + 19.7n} final_at={control_start + 75n}
.csparam stop_time={control_start + 82n} supply_volts={vdd}

.control
set num_threads=1
save i(vp1) i(vp2) i(va1) i(va2) v(drain_p1) v(drain_a1) v(line_a1) v(precharge) v(wlen) i(vtail_a1)
tran 20p $&stop_time 0 100p
let difference_passive = i(vp1) - i(vp2)
let difference_active = i(va1) - i(va2)
meas tran charge_passive integ difference_passive from=$&window_from to=$&window_to
meas tran charge_active integ difference_active from=$&window_from to=$&window_to
meas tran final_passive find difference_passive at=$&final_at
meas tran final_active find difference_active at=$&final_at
meas tran line_ua find i(vtail_a1) at=$&final_at
let window = window_to - window_from
let share_passive = charge_passive / (final_passive * window)
let share_active = charge_active / (final_active * window)
let follower_ua = abs(line_ua) * 1e6
echo "share_passive = $&share_passive"
echo "share_active = $&share_active"
echo "follower_ua = $&follower_ua"

* Follower loop at the read's operating point
alter vwlen_level dc = $&supply_volts
alter lbreak_a1 = 1e6
alter cinject_a1 = 1
save v(line_a1) v(feedback_a1)
ac dec 40 1e4 1e10
let loop_gain = -v(line_a1) / v(feedback_a1)
let magnitude = abs(loop_gain)
let phase_deg = 180 / pi * cph(loop_gain)
meas ac crossover when magnitude = 1 fall=1
meas ac phase_at find phase_deg at=$&crossover
let phase_margin_deg = 180 + phase_at
echo "follower_crossover_hz = $&crossover"
echo "follower_phase_margin_deg = $&phase_margin_deg"
.endc
.end
