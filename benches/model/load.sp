* load: capacitance at ota_out with the output switch open and closed, buffer asleep

* SUPPLY
Vdd vdd 0 {vdd}
Xbias 0 vdd vbp vcn vcp vdd 0 bias

* SWITCH CLOSED ONTO THE SAMPLING CAPACITOR
Vclosed closed 0 dc 1.0 ac 1
Xota_c 0 closed closed vbp vcn vcp 0 vdd vdd 0 ota_core
Xsw_c closed out_c vdd 0 vdd 0 outsw
Xcs_c out_c 0 cap_cmim w=36.5u l=36.5u
XCw_c closed 0 cparasitic c=30f
XCo_c out_c 0 cparasitic c=20f

* SWITCH OPEN
* The far side of the open switch has no DC path, so 1 Gohm holds it at 0 V.
Vopen open 0 dc 1.0 ac 1
Xota_o 0 open open vbp vcn vcp 0 vdd vdd 0 ota_core
Xsw_o open out_o 0 vdd vdd 0 outsw
Xcs_o out_o 0 cap_cmim w=36.5u l=36.5u
XCw_o open 0 cparasitic c=30f
XCo_o out_o 0 cparasitic c=20f
Rhold out_o 0 1G

.control
op
ac lin 1 1meg 1meg
let closed_pf = -imag(i(vclosed)) / (2 * pi * 1e6) * 1e12
let open_pf = -imag(i(vopen)) / (2 * pi * 1e6) * 1e12
let ota_cap_pf = open_pf
let sample_cap_pf = closed_pf - open_pf
echo "ota_cap_pf = $&ota_cap_pf"
echo "sample_cap_pf = $&sample_cap_pf"
.endc
.end
