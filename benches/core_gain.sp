* core_gain: drawn OTA core, open-loop DC gain at 1.0 V output, bias and output switch as schematics
.include cells/bias.spice
.include cells/outsw.spice

* SUPPLY AND SOURCE
Vdd vdd 0 {vdd}
Vsrc src 0 dc 1.0 ac 1
Rsrc src inp 10k

* BUFFER WITH ITS LOAD
Xbias vdd 0 vbp vcn vcp vdd 0 bias
Xota inp inn ota_out vbp vcn vcp vdd 0 vdd 0 ota_core
Xsw ota_out out vdd 0 vdd 0 outsw
Xcs out 0 cap_cmim w=36.5u l=36.5u

* WELL JUNCTION OF THE QUAD
* The quad's NWell is tied to tail, and the capacitance-only extraction leaves out its junction
* to the substrate. The kit's diode models give that junction only for the well of an isolation
* box (ddnwpsub: 70.13 aF/um2 and 471.3 aF/um of edge at zero bias, its largest value), which is
* taken here. The drawn well, 492.5 um2 with 88.9 um of edge, gives 76.4 fF. The line reaches
* the core's own tail node by its flattened name.
Xwell xota.tail 0 cparasitic c=76.4f

* DC FEEDBACK
* The RC corner sits near 1e-10 Hz, so the loop is open at every frequency of the sweep.
Rfb ota_out inn 1G
Cfb inn 0 1

.control
op
let out_v = v(ota_out)
let tail_v = v(xota.tail)
echo "out_v = $&out_v"
echo "tail_v = $&tail_v"

ac dec 10 0.1 10
let gain = vm(ota_out) / vm(inp)
let dc_gain_db = db(gain[0])
echo "dc_gain_db = $&dc_gain_db"
.endc
.end
