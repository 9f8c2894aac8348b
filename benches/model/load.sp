* load: admittance at ota_out with the output switch open and closed, buffer asleep

* SUPPLY
Vdd vdd 0 {vdd}
Xbias 0 vdd vbp vcn vcp vdd 0 bias

* SWITCH CLOSED ONTO THE SAMPLING CAPACITOR
Vclosed closed 0 dc 1.0 ac 1
Xota_c 0 closed closed vbp vcn vcp 0 vdd vdd 0 ota_core
* quad well junction on tail, left out by the extraction (gain bench)
Xwell_c xota_c.tail 0 cparasitic c=76.4f
Xsw_c closed out_c vdd 0 vdd 0 outsw
Xcs_c out_c 0 cap_cmim w=36.5u l=36.5u
XCw_c closed 0 cparasitic c=30f
XCo_c out_c 0 cparasitic c=20f

* SWITCH OPEN
* The far side of the open switch has no DC path, so 1 Gohm holds it at 0 V.
Vopen open 0 dc 1.0 ac 1
Xota_o 0 open open vbp vcn vcp 0 vdd vdd 0 ota_core
Xwell_o xota_o.tail 0 cparasitic c=76.4f
Xsw_o open out_o 0 vdd vdd 0 outsw
Xcs_o out_o 0 cap_cmim w=36.5u l=36.5u
XCw_o open 0 cparasitic c=30f
XCo_o out_o 0 cparasitic c=20f
Rhold out_o 0 1G

.control
op
* At 1 MHz every branch is a plain capacitance. At 100 MHz the compensation capacitor behind
* its resistor and the sampling capacitor behind the switch show their series resistance.
ac dec 1 1meg 100meg
let y_open = -i(vopen)
let y_switch = -i(vclosed) - y_open
let omega = 2 * pi * frequency
let ota_cap_pf = imag(y_open[0]) / omega[0] * 1e12
let sample_cap_pf = imag(y_switch[0]) / omega[0] * 1e12
let open_g_100_us = real(y_open[2]) * 1e6
let open_c_100_pf = imag(y_open[2]) / omega[2] * 1e12
let switch_r_100_ohm = real(1 / y_switch[2])
echo "ota_cap_pf = $&ota_cap_pf"
echo "sample_cap_pf = $&sample_cap_pf"
echo "open_g_100_us = $&open_g_100_us"
echo "open_c_100_pf = $&open_c_100_pf"
echo "switch_r_100_ohm = $&switch_r_100_ohm"
.endc
.end
