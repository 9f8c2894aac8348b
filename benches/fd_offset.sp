* fd_offset: held difference less the input difference from mismatch, +1.0 V on channel 0
.include cells/foster_mux_fd.spice

* The signal path alone, with its gates driven by sources in the order and at the gaps that
* phdrv makes, so the 40 samples do not carry the level shifters, the detector and the drivers,
* whose mismatch does not reach the held difference.

.include benches/fd_signal.inc

.option method=gear reltol=1e-4
.control
save v(outp) v(outn)
tran 1n 1.25u
meas tran held_p avg v(outp) from=1.15u to=1.25u
meas tran held_n avg v(outn) from=1.15u to=1.25u
let offset = (held_p - held_n - 1.0) * 1e3
echo "offset_mv = $&offset"
.endc
.end
