* slew: buffer in unity gain driving the sampling capacitor, 0.5 to 1.7 V and back

* SUPPLY AND SOURCE
Vdd vdd 0 {vdd}
* Each step has 1 us to settle: at a fifth of the slew current (3.7 V/us at ss_cold in the model bench) the
* rise still rings at 400 ns, and a shorter window leaves the slew figure unread.
Vsrc src 0 pwl(0 0.5 200n 0.5 201n 1.7 1200n 1.7 1201n 0.5)
Rsrc src inp 10k

* BUFFER WITH ITS LOAD
Xbias vdd 0 vbp vcn vcp vdd 0 bias
Xota inp ota_out ota_out vbp vcn vcp vdd 0 vdd 0 ota_core
* quad well junction on tail, left out by the extraction (gain bench)
Xwell xota.tail 0 cparasitic c=76.4f
Xsw ota_out out vdd 0 vdd 0 outsw
Xcs out 0 cap_cmim w=36.5u l=36.5u
XCw_ota ota_out 0 cparasitic c=30f
XCw_out out 0 cparasitic c=20f

.option method=gear reltol=1e-4
.control
save v(ota_out) v(out) v(src) v(inp) v(xota.x3) v(xota.x4)
tran 0.1n 2.2u 0 0.5n
wrdata slew.dat v(ota_out) v(out) v(src) v(inp) v(xota.x3) v(xota.x4)
.endc
.end
