* shift: OUT_EN from a kit buffer through one level shifter onto the output switch

* SUPPLIES
* Both ramp from 0 V, VDD33 first, so the latch starts from its power-up state.
Vdd vdd 0 pwl(0 0 20n {vdd})
Vddl vddl 0 pwl(0 0 30n 0 50n {vddl})
Xdet vddl hold vdd 0 vddl_det
XCw_hold hold 0 cparasitic c=15f

* OUT_EN PATH
Vstep step 0 pwl(0 0 200n 0 201n {vddl})
Rstep step drive 1k
Xbuf ls_in drive vddl 0 sg13g2_buf_1
XCw_in ls_in 0 cparasitic c=10f
Xls ls_in en33 en33b hold vddl vdd 0 lvlshift
XCw_en en33 0 cparasitic c=10f
XCw_enb en33b 0 cparasitic c=10f
Vota ota 0 1.0
Xsw ota out en33 en33b vdd 0 outsw
Xcs out 0 cap_cmim w=36.5u l=36.5u

.option method=gear reltol=1e-4
.control
save v(ls_in) v(en33) v(vdd) v(vddl)
tran 0.05n 300n 0 0.2n
wrdata shift.dat v(ls_in) v(en33) v(vdd) v(vddl)
.endc
.end
