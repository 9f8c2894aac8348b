* loop: unity-gain loop gain of the buffer, broken at the feedback node
.include cells/mux4.spice
.include cells/bias.spice
.include cells/ota_core.spice

* SUPPLY
Vdd vdd 0 {vdd}

* CHANNEL 0 THROUGH THE MUX, 10 KOHM SOURCES
Vsrc0 src0 0 1.0
Vsrc1 src1 0 0.5
Vsrc2 src2 0 1.7
Vsrc3 src3 0 1.3
Rsrc0 src0 in0 10k
Rsrc1 src1 in1 10k
Rsrc2 src2 in2 10k
Rsrc3 src3 in3 10k
Xmux in0 in1 in2 in3 vdd 0 0 vdd 0 vdd 0 vdd mux_out vdd 0 mux4
XCw1 mux_out 0 cparasitic c=30f

* BUFFER, OUTPUT SWITCH AND ADC CAPACITOR
Xbias vdd 0 vbp vcn vcp vdd 0 bias
Xota mux_out fb ota_out vbp vcn vcp vdd 0 vdd 0 ota_core
Xsw ota_out out vdd 0 vdd 0 outsw
Xcs out 0 cap_cmim w=36.5u l=36.5u
XCw2 ota_out 0 cparasitic c=30f

* WELL JUNCTION OF THE QUAD
* The quad's NWell is tied to tail, and the capacitance-only extraction leaves out its junction
* to the substrate. The kit's diode models give that junction only for the well of an isolation
* box (ddnwpsub: 70.13 aF/um2 and 471.3 aF/um of edge at zero bias, its largest value), which is
* taken here. The drawn well, 492.5 um2 with 88.9 um of edge, gives 76.4 fF. The line reaches
* the core's own tail node by its flattened name.
Xwell xota.tail 0 cparasitic c=76.4f

* LOOP BREAK
* The inductor closes the loop at DC only, and the capacitor injects the test signal at fb.
Lbreak ota_out fb 1G
Cinject inject fb 1
Vinject inject 0 dc 0 ac 1

.control
op
let out_v = v(ota_out)
let tail_v = v(xota.tail)
echo "out_v = $&out_v"
echo "tail_v = $&tail_v"

ac dec 40 1k 1G
let loop = -v(ota_out) / v(fb)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
wrdata loop.dat loop_db loop_deg
meas ac unity_hz when loop_db=0
meas ac crossing_deg find loop_deg at=unity_hz
let phase_margin_deg = 180 + crossing_deg
let unity_mhz = unity_hz / 1e6
let low_db = loop_db[0]
echo "phase_margin_deg = $&phase_margin_deg"
echo "unity_mhz = $&unity_mhz"
echo "loop_gain_1khz_db = $&low_db"

* gain margin
meas ac phase_cross_hz when loop_deg=-180 fall=1
meas ac phase_cross_db find loop_db at=phase_cross_hz
let gain_margin_db = -phase_cross_db
echo "gain_margin_db = $&gain_margin_db"
.endc
.end
