* fd_active: 3.3 V supply current, variant awake and holding +1.0 V from channel 0
.include cells/foster_mux_fd.spice
.include benches/fd_channel.inc
.include benches/fd_wake.inc

.option method=gear reltol=1e-4
.control
save v(outp) v(outn) v(vcm) i(vdd33) i(vddl)
tran 1n 2.5u 0 10n
meas tran idd33_a avg i(vdd33) from=1.5u to=2.5u
meas tran iddl_a avg i(vddl) from=1.5u to=2.5u
meas tran held_p avg v(outp) from=1.5u to=2.5u
meas tran held_n avg v(outn) from=1.5u to=2.5u
let idd33_ua = -idd33_a * 1e6
let iddl_ua = -iddl_a * 1e6
echo "idd33_ua = $&idd33_ua"
echo "iddl_active_ua = $&iddl_ua"

* held difference and common mode while the current is taken
let error_mv = abs(held_p - held_n - 1.0) * 1e3
let cm_error_mv = abs((held_p + held_n) / 2 - 1.12) * 1e3
echo "error_mv = $&error_mv"
echo "cm_error_mv = $&cm_error_mv"
.endc
.end
