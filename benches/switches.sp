* switches bench for mux4, outsw, lvlshift and seldrv

.option method=gear reltol=1e-4

* SUPPLIES
* The transient supplies ramp from 0 V, VDD33 first, so the operating point is the trivial
* one of an unpowered circuit and every latch starts from its power-up state. The on-resistance
* sweep has its own constant supplies.
Vdd vdd 0 pwl(0 0 20n {vdd})
Vddl vddl 0 pwl(0 0 30n 0 50n {vddl})
Vshifter shifter_supply 0 pwl(0 0 20n {vdd})
Von on 0 pwl(0 0 20n {vdd})
Voff off 0 0
Vdd_static vdd_static 0 {vdd}
Von_static on_static 0 {vdd}

* VDDL DETECTOR
* One detector clears every level shifter of the bench, as in the top level.
Xdetector vddl hold vdd 0 vddl_det
XCwire_hold hold 0 cparasitic c=15f

* ON-RESISTANCE
* IN0 sits 20 mV above the swept OUT and the rppd drop is left out by probing the tap.
Vbus bus 0 1.0
Vmux_probe mux_probe bus 20m
Xmux_resistance mux_probe bus bus bus on_static off off on_static off on_static off on_static bus vdd_static 0 mux4
Vswitch_probe switch_probe bus 10m
Xswitch_resistance switch_probe bus on_static off vdd_static 0 outsw

* MUX LEAKAGE
* Channel 0 is on at one end of the range and the three off channels sit at the other.
Vlow low 0 0.5
Vhigh high 0 1.7
Vammeter_low low ammeter_low 0
Rsource_low0 ammeter_low leak_low0 10k
Rsource_low1 high leak_low1 10k
Rsource_low2 high leak_low2 10k
Rsource_low3 high leak_low3 10k
Xmux_low leak_low0 leak_low1 leak_low2 leak_low3 on off off on off on off on mux_low vdd 0 mux4
XCinput_low mux_low 0 cap_cmim w=18.3u l=18.3u
Vammeter_high high ammeter_high 0
Rsource_high0 ammeter_high leak_high0 10k
Rsource_high1 low leak_high1 10k
Rsource_high2 low leak_high2 10k
Rsource_high3 low leak_high3 10k
Xmux_high leak_high0 leak_high1 leak_high2 leak_high3 on off off on off on off on mux_high vdd 0 mux4
XCinput_high mux_high 0 cap_cmim w=18.3u l=18.3u

* LEVEL SHIFTERS AND OUTPUT SWITCH
* Three copies drive an outsw each, held at 0.5, 1.0 and 1.7 V. The 1.0 V copy is the one
* timed and its own supply Vshifter gives the static current. The OTA output is stood in for
* by its closed-loop 1/Gm (1.6 kohm) and a copy of its Cc, so the switch opens while ota_out is
* still driven. Keep that capacitor equal to Cc in ota_core, since it sets how the charge splits.
Vstep step 0 pwl(0 0 100n 0 101n {vddl} 300n {vddl} 301n 0)
Rstep step drive 1k

Xbuffer_middle shifter_in drive vddl 0 sg13g2_buf_1
XCwire_in shifter_in 0 cparasitic c=10f
Xshifter_middle shifter_in enable_middle enable_middle_b hold vddl shifter_supply 0 lvlshift
XCwire_enable_middle enable_middle 0 cparasitic c=20f
XCwire_enable_middle_b enable_middle_b 0 cparasitic c=20f
Vota_middle ota_source_middle 0 1.0
XRoutput_middle ota_source_middle ota_middle 0 rppd w=1u l=6u b=0
XCcompensation_middle ota_middle 0 cap_cmim w=40.8u l=40.8u
Xswitch_middle ota_middle out_middle enable_middle enable_middle_b vdd 0 outsw
XCadc_middle out_middle 0 cap_cmim w=36.5u l=36.5u

Xbuffer_low shifter_in_low drive vddl 0 sg13g2_buf_1
Xshifter_low shifter_in_low enable_low enable_low_b hold vddl vdd 0 lvlshift
XCwire_enable_low enable_low 0 cparasitic c=20f
XCwire_enable_low_b enable_low_b 0 cparasitic c=20f
Vota_low ota_source_low 0 0.5
XRoutput_low ota_source_low ota_low 0 rppd w=1u l=6u b=0
XCcompensation_low ota_low 0 cap_cmim w=40.8u l=40.8u
Xswitch_low ota_low out_low enable_low enable_low_b vdd 0 outsw
XCadc_low out_low 0 cap_cmim w=36.5u l=36.5u

Xbuffer_high shifter_in_high drive vddl 0 sg13g2_buf_1
Xshifter_high shifter_in_high enable_high enable_high_b hold vddl vdd 0 lvlshift
XCwire_enable_high enable_high 0 cparasitic c=20f
XCwire_enable_high_b enable_high_b 0 cparasitic c=20f
Vota_high ota_source_high 0 1.7
XRoutput_high ota_source_high ota_high 0 rppd w=1u l=6u b=0
XCcompensation_high ota_high 0 cap_cmim w=40.8u l=40.8u
Xswitch_high ota_high out_high enable_high enable_high_b vdd 0 outsw
XCadc_high out_high 0 cap_cmim w=36.5u l=36.5u

* CHANNEL SWAP
* Channel 1 (0.5 V) is on from the start and opens at 400 ns, as at a sleep, which leaves
* mux_out at the bottom of the range. Channel 2 (1.7 V) wakes at 500 ns. At 600 ns SEL2 falls
* and SEL1 rises on one edge, and at 700 ns they swap back, each through a kit buffer, a level
* shifter and seldrv. Taps 1 and 2 sit at 0.5 and 1.7 V behind 10 kohm, each through an
* ammeter. The OTA input is stood in for by 100 fF, which with the wire and the four switches
* puts about 200 fF on mux_out.
Vselect1 select1_source 0 pwl(0 {vddl} 400n {vddl} 401n 0 600n 0 601n {vddl} 700n {vddl} 701n 0)
Vselect2 select2_source 0 pwl(0 0 500n 0 501n {vddl} 600n {vddl} 601n 0 700n 0 701n {vddl})
Rselect1 select1_source select1_drive 1k
Rselect2 select2_source select2_drive 1k
Xbuffer_select0 select0_in off vddl 0 sg13g2_buf_1
Xbuffer_select1 select1_in select1_drive vddl 0 sg13g2_buf_1
Xbuffer_select2 select2_in select2_drive vddl 0 sg13g2_buf_1
Xbuffer_select3 select3_in off vddl 0 sg13g2_buf_1
Xshifter_select0 select0_in select0 select0_b hold vddl vdd 0 lvlshift
Xshifter_select1 select1_in select1 select1_b hold vddl vdd 0 lvlshift
Xshifter_select2 select2_in select2 select2_b hold vddl vdd 0 lvlshift
Xshifter_select3 select3_in select3 select3_b hold vddl vdd 0 lvlshift
Xdriver select0 select1 select2 select3 g0 gb0 g1 gb1 g2 gb2 g3 gb3 vdd 0 seldrv
Vtap0 tap0_source 0 1.0
Vtap1 tap1_source 0 0.5
Vtap2 tap2_source 0 1.7
Vtap3 tap3_source 0 1.3
Vammeter_tap1 tap1_source tap1_meter 0
Vammeter_tap2 tap2_source tap2_meter 0
Rtap0 tap0_source swap_in0 10k
Rtap1 tap1_meter swap_in1 10k
Rtap2 tap2_meter swap_in2 10k
Rtap3 tap3_source swap_in3 10k
Xmux_swap swap_in0 swap_in1 swap_in2 swap_in3 g0 gb0 g1 gb1 g2 gb2 g3 gb3 swap_out vdd 0 mux4
XCwire_swap swap_out 0 cparasitic c=30f
XCinput_swap swap_out 0 cap_cmim w=8.2u l=8.2u

.control
save bus mux_probe xmux_resistance.tap0 i(vmux_probe) i(vswitch_probe)

* ON-RESISTANCE SWEEP
dc vbus 0.5 1.7 0.01
let mux_resistance = (v(xmux_resistance.tap0) - v(bus)) / abs(i(vmux_probe))
let switch_resistance = 0.01 / abs(i(vswitch_probe))
meas dc mux_ron_ohm max mux_resistance
meas dc outsw_ron_ohm max switch_resistance

* TRANSIENT
save vdd vddl shifter_in enable_middle enable_middle_b out_low out_middle out_high i(vshifter)
save i(vammeter_low) i(vammeter_high) i(vammeter_tap1) i(vammeter_tap2)
save g0 gb0 g1 gb1 g2 gb2 g3 gb3 swap_out xmux_swap.tap1 xmux_swap.tap2
save ota_low ota_middle ota_high enable_low enable_high
tran 50p 800n 0 0.5n
meas tran vdd_v find v(vdd) at=90n
meas tran vddl_v find v(vddl) at=90n
let half_supply = vdd_v / 2
let half_logic = vddl_v / 2

* LEVEL-SHIFTER DELAY
meas tran y_rise trig v(shifter_in) val=$&half_logic td=90n rise=1 targ v(enable_middle) val=$&half_supply td=90n rise=1
meas tran yb_fall trig v(shifter_in) val=$&half_logic td=90n rise=1 targ v(enable_middle_b) val=$&half_supply td=90n fall=1
meas tran y_fall trig v(shifter_in) val=$&half_logic td=290n fall=1 targ v(enable_middle) val=$&half_supply td=290n fall=1
meas tran yb_rise trig v(shifter_in) val=$&half_logic td=290n fall=1 targ v(enable_middle_b) val=$&half_supply td=290n rise=1
let delays = vector(4)
let delays[0] = y_rise
let delays[1] = yb_fall
let delays[2] = y_fall
let delays[3] = yb_rise
let ls_delay_ns = vecmax(delays) * 1e9
echo "ls_delay_ns = $&ls_delay_ns"

* STATIC CURRENTS
meas tran shifter_high_current avg i(vshifter) from=250n to=299n
meas tran shifter_low_current avg i(vshifter) from=450n to=499n
let ls_leak_na = max(abs(shifter_high_current), abs(shifter_low_current)) * 1e9
echo "ls_leak_na = $&ls_leak_na"

meas tran mux_low_current avg i(vammeter_low) from=450n to=499n
meas tran mux_high_current avg i(vammeter_high) from=450n to=499n
let mux_leak_na = max(abs(mux_low_current), abs(mux_high_current)) * 1e9
echo "mux_leak_na = $&mux_leak_na"

* HELD SAMPLE
meas tran held_low_before find v(out_low) at=299n
meas tran held_low_after find v(out_low) at=350n
meas tran held_middle_before find v(out_middle) at=299n
meas tran held_middle_after find v(out_middle) at=350n
meas tran held_high_before find v(out_high) at=299n
meas tran held_high_after find v(out_high) at=350n
let kicks = vector(3)
let kicks[0] = abs(held_low_after - held_low_before)
let kicks[1] = abs(held_middle_after - held_middle_before)
let kicks[2] = abs(held_high_after - held_high_before)
let outsw_kick_mv = vecmax(kicks) * 1e3
echo "outsw_kick_mv = $&outsw_kick_mv"

* BREAK AT THE GATES
* A gate is off once it is outside the signal range for every tap voltage, NMOS gate below
* 0.5 V and PMOS gate above 1.7 V. The break is from the later gate of the old channel off
* to the earlier gate of the new channel on.
meas tran old2_nmos_off when v(g2)=0.5 td=550n fall=1
meas tran old2_pmos_off when v(gb2)=1.7 td=550n rise=1
meas tran new1_nmos_on when v(g1)=0.5 td=550n rise=1
meas tran new1_pmos_on when v(gb1)=1.7 td=550n fall=1
meas tran old1_nmos_off when v(g1)=0.5 td=650n fall=1
meas tran old1_pmos_off when v(gb1)=1.7 td=650n rise=1
meas tran new2_nmos_on when v(g2)=0.5 td=650n rise=1
meas tran new2_pmos_on when v(gb2)=1.7 td=650n fall=1
let breaks = vector(2)
let breaks[0] = min(new1_nmos_on, new1_pmos_on) - max(old2_nmos_off, old2_pmos_off)
let breaks[1] = min(new2_nmos_on, new2_pmos_on) - max(old1_nmos_off, old1_pmos_off)
let break_ns = vecmin(breaks) * 1e9
echo "break_ns = $&break_ns"

* CHARGE LEFT ON MUX_OUT
* mux_out just before the new channel's PMOS gate starts to fall, against the old tap.
let gate_start = 0.9 * vdd_v
meas tran left_down find v(swap_out) when v(gb1)=$&gate_start td=550n fall=1
meas tran left_up find v(swap_out) when v(gb2)=$&gate_start td=650n fall=1
let left = vector(2)
let left[0] = abs(left_down - 1.7)
let left[1] = abs(left_up - 0.5)
let mux_charge_mv = vecmax(left) * 1e3
echo "mux_charge_mv = $&mux_charge_mv"

* KICK-BACK INTO THE TAPS
* Charge through each 10 kohm source from 5 ns before an event to 95 ns after it, less the
* steady current of the 40 ns before. Events: the wake onto channel 2 at 500 ns, the swap
* from 1.7 to 0.5 V at 600 ns and from 0.5 to 1.7 V at 700 ns. Positive charge leaves the source.
meas tran wake_steady1 avg i(vammeter_tap1) from=455n to=495n
meas tran wake_total1 integ i(vammeter_tap1) from=495n to=595n
let wake_charge1 = abs((wake_total1 - wake_steady1 * 100e-9) * 1e15)
meas tran wake_steady2 avg i(vammeter_tap2) from=455n to=495n
meas tran wake_total2 integ i(vammeter_tap2) from=495n to=595n
let wake_charge2 = abs((wake_total2 - wake_steady2 * 100e-9) * 1e15)
meas tran down_steady1 avg i(vammeter_tap1) from=555n to=595n
meas tran down_total1 integ i(vammeter_tap1) from=595n to=695n
let down_charge1 = abs((down_total1 - down_steady1 * 100e-9) * 1e15)
meas tran down_steady2 avg i(vammeter_tap2) from=555n to=595n
meas tran down_total2 integ i(vammeter_tap2) from=595n to=695n
let down_charge2 = abs((down_total2 - down_steady2 * 100e-9) * 1e15)
meas tran up_steady1 avg i(vammeter_tap1) from=655n to=695n
meas tran up_total1 integ i(vammeter_tap1) from=695n to=795n
let up_charge1 = abs((up_total1 - up_steady1 * 100e-9) * 1e15)
meas tran up_steady2 avg i(vammeter_tap2) from=655n to=695n
meas tran up_total2 integ i(vammeter_tap2) from=695n to=795n
let up_charge2 = abs((up_total2 - up_steady2 * 100e-9) * 1e15)
let kickback_wake_fc = max(wake_charge1, wake_charge2)
let kickback_switch_fc = max(max(down_charge1, down_charge2), max(up_charge1, up_charge2))
let kickback_fc = max(kickback_wake_fc, kickback_switch_fc)
meas tran wake_from_v find v(swap_out) at=495n
echo "kickback_fc = $&kickback_fc"
echo "kickback_switch_fc = $&kickback_switch_fc"
echo "kickback_wake_fc = $&kickback_wake_fc"

* UNUSED CHANNELS AND GATE EXCURSIONS
meas tran idle_peak max v(g0) from=550n to=800n
meas tran gate1_low min v(g1) from=550n to=800n
meas tran gate1_b_high max v(gb1) from=550n to=800n
let idle_gate_mv = idle_peak * 1e3
let gate_under_mv = -gate1_low * 1e3
let gate_over_mv = (gate1_b_high - vdd_v) * 1e3
echo "idle_gate_mv = $&idle_gate_mv"
echo "gate_under_mv = $&gate_under_mv"
echo "gate_over_mv = $&gate_over_mv"

* DRAIN-SOURCE VOLTAGE WHILE ON
* The short switches (L 0.45 and 0.4 um) are judged by the largest Vds they see with their
* NMOS gate above 1 V: mux4 as a channel connects, outsw as it connects a held 2 pF.
let channel1_on = (v(g1) gt 1) * (time ge 550n)
let channel2_on = (v(g2) gt 1) * (time ge 450n)
let mux_vds1 = vecmax(abs(v(xmux_swap.tap1) - v(swap_out)) * channel1_on)
let mux_vds2 = vecmax(abs(v(xmux_swap.tap2) - v(swap_out)) * channel2_on)
let mux_vds_on_mv = max(mux_vds1, mux_vds2) * 1e3
echo "mux_vds_on_mv = $&mux_vds_on_mv"
let switch_vds_low = vecmax(abs(v(ota_low) - v(out_low)) * (v(enable_low) gt 1))
let switch_vds_middle = vecmax(abs(v(ota_middle) - v(out_middle)) * (v(enable_middle) gt 1))
let switch_vds_high = vecmax(abs(v(ota_high) - v(out_high)) * (v(enable_high) gt 1))
let outsw_vds_on_mv = max(max(switch_vds_low, switch_vds_middle), switch_vds_high) * 1e3
echo "outsw_vds_on_mv = $&outsw_vds_on_mv"
.endc

.end
