* noise: input-referred noise at 100 kHz of the signal path alone, for the model

* The channel's own noise bench also holds the level shifters and switch drivers, whose off
* stack nodes sit on leakage alone, and its operating point needs nodesets of the awake state.
* Here the gates of mux4 and outsw are tied to the rails that a selected channel gives them, so
* the operating point needs no nodeset. The taps of the other inputs are at their scan levels.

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
Xsw ota_out out vdd 0 vdd 0 outsw
Xcs out 0 cap_cmim w=36.5u l=36.5u
XCw_mux mux_out 0 cparasitic c=30f
XCw_ota ota_out 0 cparasitic c=30f
XCw_out out 0 cparasitic c=20f

.option method=gear reltol=1e-4
.control
noise v(out) Vsrc0 lin 1 100k 100k
setplot noise1
let input_nv = inoise_spectrum * 1e9
echo "input_nv = $&input_nv"
.endc
.end
