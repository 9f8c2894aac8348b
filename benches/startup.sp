* startup: reference current from power-down, after a long sleep and after a one-cycle sleep
.include cells/ota_core.spice

* SUPPLIES
Vdd vdd 0 {vdd}

* BIAS_EN DRIVER
* High from the operating point, low for a long sleep from 0.2 us to 2.2 us, then low for one
* 50 ns cycle at 4.2 us. Two HV inverters on VDD33 stand for the level shifter's output stage.
Vbias_en bias_en_src 0 pwl(0 {vdd} 0.2u {vdd} 0.201u 0 2.2u 0 2.201u {vdd} 4.2u {vdd} 4.201u 0 4.25u 0 4.251u {vdd})
Rbias_en bias_en_src bias_en 1k
XNi enb bias_en 0 0 sg13_hv_nmos w=2u l=0.6u
XPi enb bias_en vdd vdd sg13_hv_pmos w=4u l=0.6u
XNo en enb 0 0 sg13_hv_nmos w=2u l=0.6u
XPo en enb vdd vdd sg13_hv_pmos w=4u l=0.6u
XCw1 en 0 cparasitic c=15f
XCw2 enb 0 cparasitic c=15f

* BIAS LOADED BY THE OTA
Vsrc src 0 1.0
Rsrc src inp 10k
Xbias en enb vbp vcn vcp vdd 0 bias
Xota inp ota_out ota_out vbp vcn vcp en enb vdd 0 ota_core
* quad well junction on tail, left out by the extraction (gain bench)
Xwell xota.tail 0 cparasitic c=76.4f

* BENCH PROBES
* An extracted bias numbers its devices afresh but keeps its net names, so the reference unit MP1,
* the start-up's MST and the last chain device MU9 are copied here on copies of their terminal
* voltages. Each copy draws nothing from the bias and carries the current of the device it copies,
* read through its own 0 V source.
Bvdd c_vdd 0 V=v(vdd)
Bvbp c_vbp 0 V=v(vbp)
Bvgn c_vgn 0 V=v(xbias.vgn)
Bsk c_sk 0 V=v(xbias.sk)
Bsu9 c_su9 0 V=v(xbias.su9)
Bsu10 c_su10 0 V=v(xbias.su10)
XPmp1 d_mp1 c_vbp c_vdd c_vdd sg13_hv_pmos w=5.18u l=1u
Vmp1 d_mp1 c_vbp 0
XPmst d_mst c_sk c_vgn 0 sg13_hv_nmos w=0.3u l=1u
Vmst c_vbp d_mst 0
XPmu9 d_mu9 0 c_su9 c_vdd sg13_hv_pmos w=0.3u l=10u
Vmu9 d_mu9 c_su10 0

.option method=gear reltol=1e-4
.control
save v(en) v(vdd) i(vmp1) i(vmst) i(vmu9)
tran 1n 6.2u 0 2n
let iref = abs(i(vmp1))
let kick = abs(i(vmst))
let chain = abs(i(vmu9))

* final values
meas tran awake_start avg iref from=0.1u to=0.19u
meas tran long_final avg iref from=4.0u to=4.15u
meas tran short_final avg iref from=6.0u to=6.15u
meas tran kick_running avg kick from=6.0u to=6.15u
meas tran chain_running avg chain from=6.0u to=6.15u

* edges of EN at the bias
let half = v(vdd)[0] / 2
meas tran long_edge when v(en)=$&half rise=1
meas tran short_edge when v(en)=$&half rise=2
meas tran kick_peak max kick from=2.2u to=4.0u

* last exit from the 1% band
let long_error = abs(iref - long_final) / long_final
let short_error = abs(iref - short_final) / short_final
meas tran long_settled when long_error=0.01 cross=last from=2.2u to=4.15u
meas tran short_settled when short_error=0.01 cross=last from=4.25u to=6.15u

let long_ns = (long_settled - long_edge) * 1e9
let short_ns = (short_settled - short_edge) * 1e9

* first rise to 90% after the long sleep, where the OTA already runs at nearly its full current
let level90 = 0.9 * long_final
meas tran long_risen when iref=$&level90 rise=1 from=2.2u to=4.15u
let rise_long_ns = (long_risen - long_edge) * 1e9

* dead reference
* A reference that never restarts has no settling time, so it is charged the whole window.
if long_final < awake_start / 2
  let long_ns = (4.15u - long_edge) * 1e9
  echo "the reference did not restart after the long sleep"
end
if short_final < awake_start / 2
  let short_ns = (6.15u - short_edge) * 1e9
  echo "the reference did not restart after the one-cycle sleep"
end
let settle_ns = max(long_ns, short_ns)
let iref_ua = short_final * 1e6
let startup_share_pct = kick_running / short_final * 100
let kick_peak_ua = kick_peak * 1e6
echo "settle_long_ns = $&long_ns"
echo "rise_long_ns = $&rise_long_ns"
echo "settle_short_ns = $&short_ns"
echo "settle_ns = $&settle_ns"
echo "iref_ua = $&iref_ua"
echo "startup_share_pct = $&startup_share_pct"
echo "startup_peak_ua = $&kick_peak_ua"
let startup_idle_ua = chain_running * 1e6
echo "startup_idle_ua = $&startup_idle_ua"
.endc
.end
