* offset: channel offset from mismatch, IN0 at 1.0 V
.include cells/foster_mux.spice

* The signal path alone, with the shifter outputs and the gate lines driven by sources at the
* times of wake.inc, so the 40 samples do not carry the level shifters, the detector and the
* switch drivers, whose mismatch does not reach OUT. The wire loads are those of the top level.

* SUPPLY AND TAPS
Vdd33 vdd33 0 pwl(0 0 200n {vdd})
Vsrc0 src0 0 1.0
Vsrc1 src1 0 0.5
Vsrc2 src2 0 1.7
Vsrc3 src3 0 1.3
Rsrc0 src0 in0 10k
Rsrc1 src1 in1 10k
Rsrc2 src2 in2 10k
Rsrc3 src3 in3 10k

* ENABLES AND GATES
Vbias bias_en 0 pwl(0 0 300n 0 301n {vdd})
Vbiasb bias_enb 0 pwl(0 0 200n {vdd} 300n {vdd} 301n 0)
Vota ota_en 0 pwl(0 0 600n 0 601n {vdd})
Votab ota_enb 0 pwl(0 0 200n {vdd} 600n {vdd} 601n 0)
Vg0 g0 0 pwl(0 0 700n 0 701n {vdd})
Vgb0 gb0 0 pwl(0 0 200n {vdd} 700n {vdd} 701n 0)
Vgoff goff 0 0
Vgboff gboff 0 pwl(0 0 200n {vdd})
Vout out_en 0 pwl(0 0 800n 0 801n {vdd})
Voutb out_enb 0 pwl(0 0 200n {vdd} 800n {vdd} 801n 0)

* SIGNAL PATH AS IN THE TOP LEVEL
Xbias bias_en bias_enb vbp vcn vcp vdd33 0 bias
Xmux in0 in1 in2 in3 g0 gb0 goff gboff goff gboff goff gboff mux_out vdd33 0 mux4
Xota mux_out ota_out ota_out vbp vcn vcp ota_en ota_enb vdd33 0 ota_core
Xwell xota.tail 0 cparasitic c=76.4f
Xout ota_out out out_en out_enb vdd33 0 outsw
Xw_mux mux_out 0 cparasitic c=30f
Xw_ota ota_out 0 cparasitic c=30f
Xw_out out 0 cparasitic c=20f
Xw_vbp vbp 0 cparasitic c=25f
Xw_vcn vcn 0 cparasitic c=25f
Xw_vcp vcp 0 cparasitic c=25f
Xcs out 0 cap_cmim w=36.5u l=36.5u

* The channel is settled by 1.3 us: three mismatch samples at tt (signoff sim of a probe deck,
* working tree of 6d2d211) read the same mean over 1.3 to 1.5 us as over 2 to 2.5 us, within
* 0.2 uV.
.option method=gear reltol=1e-4
.control
save v(out) v(src0)
tran 1n 1.5u
meas tran out_final_v avg v(out) from=1.3u to=1.5u
let offset = (out_final_v - 1.0) * 1e3
echo "offset_mv = $&offset"
.endc
.end
