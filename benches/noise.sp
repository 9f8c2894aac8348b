* noise: input-referred noise at 100 kHz, source, rppd, TG and OTA in unity gain

* The gates of mux4 and outsw are tied to the rails that a selected channel gives them. The
* level shifters, switch drivers and VDDL detector only hold those gates, and their stack and
* chain nodes, which sit on leakage alone, kept the whole channel's operating point from
* converging at ss_cold. The taps of the other inputs are at their scan levels.

* SUPPLY AND SOURCES
Vdd vdd 0 {vdd}
Vsrc0 src0 0 dc 1.0 ac 1
Vsrc1 src1 0 0.5
Vsrc2 src2 0 1.7
Vsrc3 src3 0 1.3
Rsrc0 src0 in0 10k
Rsrc1 src1 in1 10k
Rsrc2 src2 in2 10k
Rsrc3 src3 in3 10k

* SIGNAL PATH: IN0 SELECTED, BUFFER IN UNITY GAIN, SWITCH CLOSED ONTO THE SAMPLING CAPACITOR
Xmux in0 in1 in2 in3 vdd 0 0 vdd 0 vdd 0 vdd mux_out vdd 0 mux4
Xbias vdd 0 vbp vcn vcp vdd 0 bias
Xota mux_out ota_out ota_out vbp vcn vcp vdd 0 vdd 0 ota_core
* quad well junction on tail, left out by the extraction (gain bench)
Xwell xota.tail 0 cparasitic c=76.4f
Xsw ota_out out vdd 0 vdd 0 outsw
Xcs out 0 cap_cmim w=36.5u l=36.5u
XCw_mux mux_out 0 cparasitic c=30f
XCw_ota ota_out 0 cparasitic c=30f
XCw_out out 0 cparasitic c=20f

.option method=gear reltol=1e-4
.control
* one point at 100 kHz, because meas does not read noise plots
noise v(out) Vsrc0 lin 1 100k 100k
setplot noise1
let input_nv = inoise_spectrum * 1e9
let output_nv = onoise_spectrum * 1e9
echo "input_nv = $&input_nv"
echo "output_nv = $&output_nv"

* DENSITY FROM 1 KHZ TO 10 MHZ
* The one-point run above makes no integrated plot, so this spectrum is noise2.
noise v(out) Vsrc0 dec 10 1k 10meg
setplot noise2
wrdata noise.dat inoise_spectrum onoise_spectrum
.endc
.end
