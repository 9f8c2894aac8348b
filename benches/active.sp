* active: 3.3 V supply current, channel awake and settled
.include cells/foster_mux.spice
.include benches/channel.inc
.include benches/wake.inc


.option method=gear reltol=1e-4
.control
save v(out) v(src0) i(vdd33) i(vddl)
tran 1n 2.5u
meas tran idd33_a avg i(vdd33) from=1.5u to=2.5u
meas tran out_v avg v(out) from=1.5u to=2.5u
meas tran src_v avg v(src0) from=1.5u to=2.5u
meas tran iddl_a avg i(vddl) from=1.5u to=2.5u
let idd33_ua = -idd33_a * 1e6
let iddl_ua = -iddl_a * 1e6
echo "idd33_ua = $&idd33_ua"
echo "iddl_active_ua = $&iddl_ua"

* OUT follows IN0 while the current is taken
let error_mv = abs(out_v - src_v) * 1e3
echo "error_mv = $&error_mv"
.endc
.end
