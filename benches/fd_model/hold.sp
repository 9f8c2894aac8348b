* hold: the signal path alone through the wake's first track and the flip onto +1.0 V
* The model bench puts the header and the cell netlist after this title line. It takes the
* slew rate of OUTP - OUTN and the common mode's arrival in the first track from this record.
.include cells/foster_mux_fd.spice
.include benches/fd_signal.inc

.option method=gear reltol=1e-4
.control
save v(outp) v(outn) v(ota_en) v(flip) v(vdd33)
tran 0.2n 1.25u 0 1n
wrdata hold.dat v(outp) v(outn) v(ota_en) v(flip) v(vdd33)
.endc
.end
