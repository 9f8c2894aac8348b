* mux_char: channel figures of the drawn mux4, as a multiplexer datasheet gives them

.option method=gear reltol=1e-4 gmin=1e-15

* SUPPLIES
* The transient supplies ramp from 0 V, so the operating point of the switching copies is the
* unpowered one. The DC and AC copies have constant supplies of their own.
Vdd vdd 0 pwl(0 0 20n {vdd})
Vddl vddl 0 pwl(0 0 30n 0 50n {vddl})
Voff off 0 0
Vdd_static vdd_static 0 {vdd}

* ON-RESISTANCE
* Channel 0 on, its gates at the rails as its driver holds them at DC. IN0 is fed from 0.2 V
* above the swept OUT through 10 kohm, about 10 mV across the switch, and the other taps sit at
* 1.0 V behind 10 kohm.
Vbus bus 0 1.0
Vron_source ron_source bus 0.2
Vron_meter ron_source ron_meter 0
Rron_source0 ron_meter ron_in0 10k
Vbias bias 0 1.0
Rron_source1 bias ron_in1 10k
Rron_source2 bias ron_in2 10k
Rron_source3 bias ron_in3 10k
Xmux_ron ron_in0 ron_in1 ron_in2 ron_in3 vdd_static off off vdd_static off vdd_static off vdd_static bus
+ vdd_static 0 mux4

* OFF LEAKAGE
* Every channel off, the inputs held at one end of the range and OUT at the other, both ways.
* The source figure is the worst input, the drain figure is OUT, which carries all four channels.
Vlow low 0 0.5
Vhigh high 0 1.7
Vleak_up_in0 high leak_up_in0 0
Vleak_up_in1 high leak_up_in1 0
Vleak_up_in2 high leak_up_in2 0
Vleak_up_in3 high leak_up_in3 0
Vleak_up_out low leak_up_out 0
Xmux_leak_up leak_up_in0 leak_up_in1 leak_up_in2 leak_up_in3 off vdd_static off vdd_static off vdd_static
+ off vdd_static leak_up_out vdd_static 0 mux4
Vleak_down_in0 low leak_down_in0 0
Vleak_down_in1 low leak_down_in1 0
Vleak_down_in2 low leak_down_in2 0
Vleak_down_in3 low leak_down_in3 0
Vleak_down_out high leak_down_out 0
Xmux_leak_down leak_down_in0 leak_down_in1 leak_down_in2 leak_down_in3 off vdd_static off vdd_static off
+ vdd_static off vdd_static leak_down_out vdd_static 0 mux4

* OFF ISOLATION AND CROSSTALK AT 1 MHZ
* Source impedance 10 kohm on every input, the specification's divider tap, with the aggressor
* (IN0, 1 V ac) and every other tap at 1.0 V. OUT is loaded by the buffer's input, stood in for
* by 100 fF of cap_cmim as in the switches bench. Isolation: every channel off, with 10 Mohm
* from OUT to 1.0 V only to set its bias (1.6 Mohm for 100 fF at 1 MHz). Crosstalk: channel 1
* on, its own tap quiet.
Vaggressor aggressor 0 dc 1.0 ac 1
Risolation_source0 aggressor isolation_in0 10k
Risolation_source1 bias isolation_in1 10k
Risolation_source2 bias isolation_in2 10k
Risolation_source3 bias isolation_in3 10k
Xmux_isolation isolation_in0 isolation_in1 isolation_in2 isolation_in3 off vdd_static off vdd_static off
+ vdd_static off vdd_static isolation_out vdd_static 0 mux4
XCisolation_load isolation_out 0 cap_cmim w=8.2u l=8.2u
Risolation_bias isolation_out bias 10meg
Rcrosstalk_source0 aggressor crosstalk_in0 10k
Rcrosstalk_source1 bias crosstalk_in1 10k
Rcrosstalk_source2 bias crosstalk_in2 10k
Rcrosstalk_source3 bias crosstalk_in3 10k
Xmux_crosstalk crosstalk_in0 crosstalk_in1 crosstalk_in2 crosstalk_in3 off vdd_static vdd_static off off
+ vdd_static off vdd_static crosstalk_out vdd_static 0 mux4
XCcrosstalk_load crosstalk_out 0 cap_cmim w=8.2u l=8.2u

* SWITCH EVENTS
* Three copies, every tap at 0.5, 1.0 or 1.7 V behind 10 kohm, each driven through kit buffers,
* level shifters and seldrv. OUT is held at the tap voltage through an ammeter, the limit of the
* datasheet's 1 nF load, so the charge of an event is the integral of that current. Channel 1
* opens at 300 ns and closes at 400 ns; at 500 ns SEL1 falls and SEL2 rises on one edge, and
* at 600 ns they swap back.
Xdetector vddl hold vdd 0 vddl_det
XCwire_hold hold 0 cparasitic c=15f
Vselect1 select1_source 0 pwl(0 {vddl} 300n {vddl} 301n 0 400n 0 401n {vddl} 500n {vddl} 501n 0 600n 0 601n {vddl})
Vselect2 select2_source 0 pwl(0 0 500n 0 501n {vddl} 600n {vddl} 601n 0)
Rselect1 select1_source select1_drive 1k
Rselect2 select2_source select2_drive 1k

Vtap_low tap_low 0 0.5
Vout_low tap_low out_meter_low 0
Xbuffer_select0_low select0_in_low off vddl 0 sg13g2_buf_1
Xbuffer_select1_low select1_in_low select1_drive vddl 0 sg13g2_buf_1
Xbuffer_select2_low select2_in_low select2_drive vddl 0 sg13g2_buf_1
Xbuffer_select3_low select3_in_low off vddl 0 sg13g2_buf_1
Xshifter_select0_low select0_in_low select0_low select0_b_low hold vddl vdd 0 lvlshift
Xshifter_select1_low select1_in_low select1_low select1_b_low hold vddl vdd 0 lvlshift
Xshifter_select2_low select2_in_low select2_low select2_b_low hold vddl vdd 0 lvlshift
Xshifter_select3_low select3_in_low select3_low select3_b_low hold vddl vdd 0 lvlshift
Xdriver_low select0_low select1_low select2_low select3_low g0_low gb0_low g1_low
+ gb1_low g2_low gb2_low g3_low gb3_low vdd 0 seldrv
Rtap0_low tap_low in0_low 10k
Rtap1_low tap_low in1_low 10k
Rtap2_low tap_low in2_low 10k
Rtap3_low tap_low in3_low 10k
Xmux_low in0_low in1_low in2_low in3_low g0_low gb0_low g1_low gb1_low g2_low
+ gb2_low g3_low gb3_low out_meter_low vdd 0 mux4

Vtap_middle tap_middle 0 1.0
Vout_middle tap_middle out_meter_middle 0
Xbuffer_select0_middle select0_in_middle off vddl 0 sg13g2_buf_1
Xbuffer_select1_middle select1_in_middle select1_drive vddl 0 sg13g2_buf_1
Xbuffer_select2_middle select2_in_middle select2_drive vddl 0 sg13g2_buf_1
Xbuffer_select3_middle select3_in_middle off vddl 0 sg13g2_buf_1
Xshifter_select0_middle select0_in_middle select0_middle select0_b_middle hold vddl vdd 0 lvlshift
Xshifter_select1_middle select1_in_middle select1_middle select1_b_middle hold vddl vdd 0 lvlshift
Xshifter_select2_middle select2_in_middle select2_middle select2_b_middle hold vddl vdd 0 lvlshift
Xshifter_select3_middle select3_in_middle select3_middle select3_b_middle hold vddl vdd 0 lvlshift
Xdriver_middle select0_middle select1_middle select2_middle select3_middle g0_middle gb0_middle g1_middle
+ gb1_middle g2_middle gb2_middle g3_middle gb3_middle vdd 0 seldrv
Rtap0_middle tap_middle in0_middle 10k
Rtap1_middle tap_middle in1_middle 10k
Rtap2_middle tap_middle in2_middle 10k
Rtap3_middle tap_middle in3_middle 10k
Xmux_middle in0_middle in1_middle in2_middle in3_middle g0_middle gb0_middle g1_middle gb1_middle g2_middle
+ gb2_middle g3_middle gb3_middle out_meter_middle vdd 0 mux4

Vtap_high tap_high 0 1.7
Vout_high tap_high out_meter_high 0
Xbuffer_select0_high select0_in_high off vddl 0 sg13g2_buf_1
Xbuffer_select1_high select1_in_high select1_drive vddl 0 sg13g2_buf_1
Xbuffer_select2_high select2_in_high select2_drive vddl 0 sg13g2_buf_1
Xbuffer_select3_high select3_in_high off vddl 0 sg13g2_buf_1
Xshifter_select0_high select0_in_high select0_high select0_b_high hold vddl vdd 0 lvlshift
Xshifter_select1_high select1_in_high select1_high select1_b_high hold vddl vdd 0 lvlshift
Xshifter_select2_high select2_in_high select2_high select2_b_high hold vddl vdd 0 lvlshift
Xshifter_select3_high select3_in_high select3_high select3_b_high hold vddl vdd 0 lvlshift
Xdriver_high select0_high select1_high select2_high select3_high g0_high gb0_high g1_high
+ gb1_high g2_high gb2_high g3_high gb3_high vdd 0 seldrv
Rtap0_high tap_high in0_high 10k
Rtap1_high tap_high in1_high 10k
Rtap2_high tap_high in2_high 10k
Rtap3_high tap_high in3_high 10k
Xmux_high in0_high in1_high in2_high in3_high g0_high gb0_high g1_high gb1_high g2_high
+ gb2_high g3_high gb3_high out_meter_high vdd 0 mux4

.control
* OFF LEAKAGE
op
let leak_up = max(max(abs(i(vleak_up_in0)), abs(i(vleak_up_in1))), max(abs(i(vleak_up_in2)), abs(i(vleak_up_in3))))
let leak_down = max(max(abs(i(vleak_down_in0)), abs(i(vleak_down_in1))), max(abs(i(vleak_down_in2)), abs(i(vleak_down_in3))))
let leak_source_pa = max(leak_up, leak_down) * 1e12
let leak_drain_pa = max(abs(i(vleak_up_out)), abs(i(vleak_down_out))) * 1e12
echo "leak_source_pa = $&leak_source_pa"
echo "leak_drain_pa = $&leak_drain_pa"

* ON-RESISTANCE SWEEP
save bus ron_in0 xmux_ron.tap0 i(vron_meter)
dc vbus 0.5 1.7 0.01
let channel_resistance = (v(ron_in0) - v(bus)) / i(vron_meter)
let switch_resistance = (v(xmux_ron.tap0) - v(bus)) / i(vron_meter)
let ron_ohm = vecmax(channel_resistance)
let ron_flatness_ohm = vecmax(channel_resistance) - vecmin(channel_resistance)
let tg_ron_ohm = vecmax(switch_resistance)
let tg_flatness_ohm = vecmax(switch_resistance) - vecmin(switch_resistance)
echo "ron_ohm = $&ron_ohm"
echo "ron_flatness_ohm = $&ron_flatness_ohm"
echo "tg_ron_ohm = $&tg_ron_ohm"
echo "tg_flatness_ohm = $&tg_flatness_ohm"

* ISOLATION AND CROSSTALK
save aggressor isolation_out crosstalk_out
ac lin 1 1meg 1meg
let off_isolation_db = db(v(isolation_out) / v(aggressor))
let crosstalk_db = db(v(crosstalk_out) / v(aggressor))
echo "off_isolation_db = $&off_isolation_db"
echo "crosstalk_db = $&crosstalk_db"

* SWITCH EVENTS
save vdd g1_middle gb1_middle g2_middle gb2_middle

save i(vout_low) i(vout_middle) i(vout_high)
tran 0.1n 700n 0 0.5n
* charge from 5 ns before an event to 95 ns after, less the steady current of the 40 ns before
meas tran off_steady_low avg i(vout_low) from=255n to=295n
meas tran off_total_low integ i(vout_low) from=295n to=395n
let off_low_pc = abs(off_total_low - off_steady_low * 100e-9) * 1e12
meas tran off_steady_middle avg i(vout_middle) from=255n to=295n
meas tran off_total_middle integ i(vout_middle) from=295n to=395n
let off_middle_pc = abs(off_total_middle - off_steady_middle * 100e-9) * 1e12
meas tran off_steady_high avg i(vout_high) from=255n to=295n
meas tran off_total_high integ i(vout_high) from=295n to=395n
let off_high_pc = abs(off_total_high - off_steady_high * 100e-9) * 1e12
let injection_off_pc = max(max(off_low_pc, off_middle_pc), off_high_pc)
echo "injection_off_pc = $&injection_off_pc"
meas tran on_steady_low avg i(vout_low) from=355n to=395n
meas tran on_total_low integ i(vout_low) from=395n to=495n
let on_low_pc = abs(on_total_low - on_steady_low * 100e-9) * 1e12
meas tran on_steady_middle avg i(vout_middle) from=355n to=395n
meas tran on_total_middle integ i(vout_middle) from=395n to=495n
let on_middle_pc = abs(on_total_middle - on_steady_middle * 100e-9) * 1e12
meas tran on_steady_high avg i(vout_high) from=355n to=395n
meas tran on_total_high integ i(vout_high) from=395n to=495n
let on_high_pc = abs(on_total_high - on_steady_high * 100e-9) * 1e12
let injection_on_pc = max(max(on_low_pc, on_middle_pc), on_high_pc)
echo "injection_on_pc = $&injection_on_pc"
meas tran swap_up_steady_low avg i(vout_low) from=455n to=495n
meas tran swap_up_total_low integ i(vout_low) from=495n to=595n
let swap_up_low_pc = abs(swap_up_total_low - swap_up_steady_low * 100e-9) * 1e12
meas tran swap_up_steady_middle avg i(vout_middle) from=455n to=495n
meas tran swap_up_total_middle integ i(vout_middle) from=495n to=595n
let swap_up_middle_pc = abs(swap_up_total_middle - swap_up_steady_middle * 100e-9) * 1e12
meas tran swap_up_steady_high avg i(vout_high) from=455n to=495n
meas tran swap_up_total_high integ i(vout_high) from=495n to=595n
let swap_up_high_pc = abs(swap_up_total_high - swap_up_steady_high * 100e-9) * 1e12
let injection_swap_up_pc = max(max(swap_up_low_pc, swap_up_middle_pc), swap_up_high_pc)
echo "injection_swap_up_pc = $&injection_swap_up_pc"
meas tran swap_down_steady_low avg i(vout_low) from=555n to=595n
meas tran swap_down_total_low integ i(vout_low) from=595n to=695n
let swap_down_low_pc = abs(swap_down_total_low - swap_down_steady_low * 100e-9) * 1e12
meas tran swap_down_steady_middle avg i(vout_middle) from=555n to=595n
meas tran swap_down_total_middle integ i(vout_middle) from=595n to=695n
let swap_down_middle_pc = abs(swap_down_total_middle - swap_down_steady_middle * 100e-9) * 1e12
meas tran swap_down_steady_high avg i(vout_high) from=555n to=595n
meas tran swap_down_total_high integ i(vout_high) from=595n to=695n
let swap_down_high_pc = abs(swap_down_total_high - swap_down_steady_high * 100e-9) * 1e12
let injection_swap_down_pc = max(max(swap_down_low_pc, swap_down_middle_pc), swap_down_high_pc)
echo "injection_swap_down_pc = $&injection_swap_down_pc"
let charge_injection_pc = max(max(injection_off_pc, injection_on_pc), max(injection_swap_up_pc, injection_swap_down_pc))
echo "charge_injection_pc = $&charge_injection_pc"

* BREAK AT THE GATES
* As in the switches bench: a gate is off with the NMOS gate below 0.5 V and the PMOS gate
* above 1.7 V, and the break runs from the later gate of the old channel off to the earlier
* gate of the new channel on, through the level shifters and seldrv, on the 1.0 V copy.
meas tran old1_nmos_off when v(g1_middle)=0.5 td=450n fall=1
meas tran old1_pmos_off when v(gb1_middle)=1.7 td=450n rise=1
meas tran new2_nmos_on when v(g2_middle)=0.5 td=450n rise=1
meas tran new2_pmos_on when v(gb2_middle)=1.7 td=450n fall=1
meas tran old2_nmos_off when v(g2_middle)=0.5 td=550n fall=1
meas tran old2_pmos_off when v(gb2_middle)=1.7 td=550n rise=1
meas tran new1_nmos_on when v(g1_middle)=0.5 td=550n rise=1
meas tran new1_pmos_on when v(gb1_middle)=1.7 td=550n fall=1
let breaks = vector(2)
let breaks[0] = min(new2_nmos_on, new2_pmos_on) - max(old1_nmos_off, old1_pmos_off)
let breaks[1] = min(new1_nmos_on, new1_pmos_on) - max(old2_nmos_off, old2_pmos_off)
let break_before_make_ns = vecmin(breaks) * 1e9
echo "break_before_make_ns = $&break_before_make_ns"
.endc

.end
