* switches bench for mux4, outsw, lvlshift and seldrv

.option method=gear reltol=1e-4

* SUPPLIES
* The transient supplies ramp from 0 V, VDD33 first, so the operating point is the trivial
* one of an unpowered circuit and every latch starts from its power-up state. The on-resistance
* sweep has its own constant supplies.
Vdd vdd 0 pwl(0 0 20n {vdd})
Vddl vddl 0 pwl(0 0 30n 0 50n {vddl})
Vls vls 0 pwl(0 0 20n {vdd})
Von on 0 pwl(0 0 20n {vdd})
Voff off 0 0
Vdd_dc vdd_dc 0 {vdd}
Von_dc on_dc 0 {vdd}

* VDDL DETECTOR
* One detector clears every level shifter of the bench, as in the top level.
Xdet vddl hold vdd 0 vddl_det
XCw_hold hold 0 cparasitic c=15f

* ON-RESISTANCE
* IN0 sits 20 mV above the swept OUT and the rppd drop is left out by probing the tap.
Vbus bus 0 1.0
Vmux_test mux_in bus 20m
Xmux_ron mux_in bus bus bus on_dc off off on_dc off on_dc off on_dc bus vdd_dc 0 mux4
Vsw_test sw_a bus 10m
Xsw_ron sw_a bus on_dc off vdd_dc 0 outsw

* MUX LEAKAGE
* Channel 0 is on at one end of the range and the three off channels sit at the other.
Vlo lo 0 0.5
Vhi hi 0 1.7
Vam_lo lo am_lo 0
Rsrc_lo am_lo lk_lo_0 10k
Rsrc_lo1 hi lk_lo_1 10k
Rsrc_lo2 hi lk_lo_2 10k
Rsrc_lo3 hi lk_lo_3 10k
Xmux_lo lk_lo_0 lk_lo_1 lk_lo_2 lk_lo_3 on off off on off on off on mux_lo vdd 0 mux4
XCin_lo mux_lo 0 cap_cmim w=18.3u l=18.3u
Vam_hi hi am_hi 0
Rsrc_hi am_hi lk_hi_0 10k
Rsrc_hi1 lo lk_hi_1 10k
Rsrc_hi2 lo lk_hi_2 10k
Rsrc_hi3 lo lk_hi_3 10k
Xmux_hi lk_hi_0 lk_hi_1 lk_hi_2 lk_hi_3 on off off on off on off on mux_hi vdd 0 mux4
XCin_hi mux_hi 0 cap_cmim w=18.3u l=18.3u

* LEVEL SHIFTERS AND OUTPUT SWITCH
* Three copies drive an outsw each, held at 0.5, 1.0 and 1.7 V. The 1.0 V copy is the one
* timed and its own supply Vls gives the static current. The OTA output is stood in for by
* its closed-loop 1/Gm (1.6 kohm) and a copy of its Cc, so the switch opens while ota_out is
* still driven. Keep that capacitor equal to Cc in ota_core, since it sets how the charge splits.
Vstep step 0 pwl(0 0 100n 0 101n {vddl} 300n {vddl} 301n 0)
Rstep step drive 1k

Xbuf_mid ls_in drive vddl 0 sg13g2_buf_1
XCw_in ls_in 0 cparasitic c=10f
Xls_mid ls_in en_mid enb_mid hold vddl vls 0 lvlshift
XCw_en_mid en_mid 0 cparasitic c=20f
XCw_enb_mid enb_mid 0 cparasitic c=20f
Vota_mid ota_src_mid 0 1.0
XRo_mid ota_src_mid ota_mid 0 rppd w=1u l=6u b=0
XCc_mid ota_mid 0 cap_cmim w=40.8u l=40.8u
Xsw_mid ota_mid out_mid en_mid enb_mid vdd 0 outsw
XCadc_mid out_mid 0 cap_cmim w=36.5u l=36.5u

Xbuf_lo ls_in_lo drive vddl 0 sg13g2_buf_1
Xls_lo ls_in_lo en_lo enb_lo hold vddl vdd 0 lvlshift
XCw_en_lo en_lo 0 cparasitic c=20f
XCw_enb_lo enb_lo 0 cparasitic c=20f
Vota_lo ota_src_lo 0 0.5
XRo_lo ota_src_lo ota_lo 0 rppd w=1u l=6u b=0
XCc_lo ota_lo 0 cap_cmim w=40.8u l=40.8u
Xsw_lo ota_lo out_lo en_lo enb_lo vdd 0 outsw
XCadc_lo out_lo 0 cap_cmim w=36.5u l=36.5u

Xbuf_hi ls_in_hi drive vddl 0 sg13g2_buf_1
Xls_hi ls_in_hi en_hi enb_hi hold vddl vdd 0 lvlshift
XCw_en_hi en_hi 0 cparasitic c=20f
XCw_enb_hi enb_hi 0 cparasitic c=20f
Vota_hi ota_src_hi 0 1.7
XRo_hi ota_src_hi ota_hi 0 rppd w=1u l=6u b=0
XCc_hi ota_hi 0 cap_cmim w=40.8u l=40.8u
Xsw_hi ota_hi out_hi en_hi enb_hi vdd 0 outsw
XCadc_hi out_hi 0 cap_cmim w=36.5u l=36.5u

* CHANNEL SWAP
* SEL1 falls and SEL2 rises on one edge through kit buffers and level shifters, and back
* 100 ns later. Taps 1 and 2 sit at 0.5 and 1.7 V behind 10 kohm. The OTA input is stood in
* for by 100 fF, which with the wire and the four switches puts about 200 fF on mux_out.
Vsel1 sel1_src 0 pwl(0 {vddl} 600n {vddl} 601n 0 700n 0 701n {vddl})
Vsel2 sel2_src 0 pwl(0 0 600n 0 601n {vddl} 700n {vddl} 701n 0)
Rsel1 sel1_src sel1_drive 1k
Rsel2 sel2_src sel2_drive 1k
Xbuf_s0 sel0_in off vddl 0 sg13g2_buf_1
Xbuf_s1 sel1_in sel1_drive vddl 0 sg13g2_buf_1
Xbuf_s2 sel2_in sel2_drive vddl 0 sg13g2_buf_1
Xbuf_s3 sel3_in off vddl 0 sg13g2_buf_1
Xls_s0 sel0_in s0 s0b hold vddl vdd 0 lvlshift
Xls_s1 sel1_in s1 s1b hold vddl vdd 0 lvlshift
Xls_s2 sel2_in s2 s2b hold vddl vdd 0 lvlshift
Xls_s3 sel3_in s3 s3b hold vddl vdd 0 lvlshift
Xdrv s0 s1 s2 s3 g0 gb0 g1 gb1 g2 gb2 g3 gb3 vdd 0 seldrv
Vtap0 tap0_src 0 1.0
Vtap1 tap1_src 0 0.5
Vtap2 tap2_src 0 1.7
Vtap3 tap3_src 0 1.3
Rtap0 tap0_src swap_in0 10k
Rtap1 tap1_src swap_in1 10k
Rtap2 tap2_src swap_in2 10k
Rtap3 tap3_src swap_in3 10k
Xmux_swap swap_in0 swap_in1 swap_in2 swap_in3 g0 gb0 g1 gb1 g2 gb2 g3 gb3 swap_out vdd 0 mux4
XCw_swap swap_out 0 cparasitic c=30f
XCin_swap swap_out 0 cap_cmim w=8.2u l=8.2u

.control
save bus mux_in xmux_ron.tap0 i(vmux_test) i(vsw_test)

* RON SWEEP
dc vbus 0.5 1.7 0.01
let r_mux = (v(xmux_ron.tap0) - v(bus)) / abs(i(vmux_test))
let r_sw = 0.01 / abs(i(vsw_test))
meas dc mux_ron_ohm max r_mux
meas dc outsw_ron_ohm max r_sw

* TRANSIENT
save vdd vddl ls_in en_mid enb_mid out_lo out_mid out_hi i(vls) i(vam_lo) i(vam_hi)
save g0 gb0 g1 gb1 g2 gb2 g3 gb3 swap_out xmux_swap.tap1 xmux_swap.tap2 ota_lo ota_mid ota_hi en_lo en_hi
tran 20p 800n
meas tran vdd_v find v(vdd) at=90n
meas tran vddl_v find v(vddl) at=90n
let half_h = vdd_v / 2
let half_l = vddl_v / 2

meas tran y_rise_s trig v(ls_in) val=$&half_l td=90n rise=1 targ v(en_mid) val=$&half_h td=90n rise=1
meas tran yb_fall_s trig v(ls_in) val=$&half_l td=90n rise=1 targ v(enb_mid) val=$&half_h td=90n fall=1
meas tran y_fall_s trig v(ls_in) val=$&half_l td=290n fall=1 targ v(en_mid) val=$&half_h td=290n fall=1
meas tran yb_rise_s trig v(ls_in) val=$&half_l td=290n fall=1 targ v(enb_mid) val=$&half_h td=290n rise=1
let delays = vector(4)
let delays[0] = y_rise_s
let delays[1] = yb_fall_s
let delays[2] = y_fall_s
let delays[3] = yb_rise_s
let ls_delay_ns = vecmax(delays) * 1e9
echo "ls_delay_ns = $&ls_delay_ns"

meas tran ls_high_a avg i(vls) from=250n to=299n
meas tran ls_low_a avg i(vls) from=450n to=499n
let ls_leak_na = max(abs(ls_high_a), abs(ls_low_a)) * 1e9
echo "ls_leak_na = $&ls_leak_na"

meas tran mux_low_a avg i(vam_lo) from=450n to=499n
meas tran mux_high_a avg i(vam_hi) from=450n to=499n
let mux_leak_na = max(abs(mux_low_a), abs(mux_high_a)) * 1e9
echo "mux_leak_na = $&mux_leak_na"

meas tran held_low_before find v(out_lo) at=299n
meas tran held_low_after find v(out_lo) at=350n
meas tran held_mid_before find v(out_mid) at=299n
meas tran held_mid_after find v(out_mid) at=350n
meas tran held_high_before find v(out_hi) at=299n
meas tran held_high_after find v(out_hi) at=350n
let kicks = vector(3)
let kicks[0] = abs(held_low_after - held_low_before)
let kicks[1] = abs(held_mid_after - held_mid_before)
let kicks[2] = abs(held_high_after - held_high_before)
let outsw_kick_mv = vecmax(kicks) * 1e3
echo "outsw_kick_mv = $&outsw_kick_mv"

* BREAK AT THE GATES
* A gate is off once it is outside the signal range for every tap voltage, NMOS gate below
* 0.5 V and PMOS gate above 1.7 V. The break is from the later gate of the old channel off
* to the earlier gate of the new channel on.
meas tran off1_n when v(g1)=0.5 td=550n fall=1
meas tran off1_p when v(gb1)=1.7 td=550n rise=1
meas tran on2_n when v(g2)=0.5 td=550n rise=1
meas tran on2_p when v(gb2)=1.7 td=550n fall=1
meas tran off2_n when v(g2)=0.5 td=650n fall=1
meas tran off2_p when v(gb2)=1.7 td=650n rise=1
meas tran on1_n when v(g1)=0.5 td=650n rise=1
meas tran on1_p when v(gb1)=1.7 td=650n fall=1
let breaks = vector(2)
let breaks[0] = min(on2_n, on2_p) - max(off1_n, off1_p)
let breaks[1] = min(on1_n, on1_p) - max(off2_n, off2_p)
let break_ns = vecmin(breaks) * 1e9
echo "break_ns = $&break_ns"

* CHARGE LEFT ON MUX_OUT
* mux_out just before the new channel's PMOS gate starts to fall, against the old tap.
let gate_start = 0.9 * vdd_v
meas tran left_up find v(swap_out) when v(gb2)=$&gate_start td=550n fall=1
meas tran left_down find v(swap_out) when v(gb1)=$&gate_start td=650n fall=1
let lefts = vector(2)
let lefts[0] = abs(left_up - 0.5)
let lefts[1] = abs(left_down - 1.7)
let mux_charge_mv = vecmax(lefts) * 1e3
echo "mux_charge_mv = $&mux_charge_mv"

* UNUSED CHANNELS AND GATE EXCURSIONS
meas tran idle_peak max v(g0) from=550n to=800n
meas tran g1_low min v(g1) from=550n to=800n
meas tran gb1_high max v(gb1) from=550n to=800n
let idle_gate_mv = idle_peak * 1e3
let gate_under_mv = -g1_low * 1e3
let gate_over_mv = (gb1_high - vdd_v) * 1e3
echo "idle_gate_mv = $&idle_gate_mv"
echo "gate_under_mv = $&gate_under_mv"
echo "gate_over_mv = $&gate_over_mv"

* DRAIN-SOURCE VOLTAGE WHILE ON
* The short switches (L 0.45 and 0.4 um) are judged by the largest Vds they see with their
* NMOS gate above 1 V: mux4 as a channel connects, outsw as it connects a held 2 pF.
let on1 = v(g1) gt 1
let on2 = v(g2) gt 1
let vds_mux = vecmax(abs(v(xmux_swap.tap1) - v(swap_out)) * on1 * (time ge 550n))
let vds_mux2 = vecmax(abs(v(xmux_swap.tap2) - v(swap_out)) * on2)
let mux_vds_on_mv = max(vds_mux, vds_mux2) * 1e3
echo "mux_vds_on_mv = $&mux_vds_on_mv"
let sw_lo = vecmax(abs(v(ota_lo) - v(out_lo)) * (v(en_lo) gt 1))
let sw_mid = vecmax(abs(v(ota_mid) - v(out_mid)) * (v(en_mid) gt 1))
let sw_hi = vecmax(abs(v(ota_hi) - v(out_hi)) * (v(en_hi) gt 1))
let outsw_vds_on_mv = max(max(sw_lo, sw_mid), sw_hi) * 1e3
echo "outsw_vds_on_mv = $&outsw_vds_on_mv"
.endc

.end
