* fd_droop: held difference over the longest hold, 80 cycles, +1.2 V from channel 2 at VCM 1.12 V
.include cells/foster_mux_fd.spice
.include benches/fd_channel.inc

* SUPPLIES AND WAKE
* As the sequencer wakes the variant, on channel 2. The hold starts at 1.1 us and the
* sequencer would end it 80 cycles later, at 5.1 us.
Vdd33 vdd33 0 pwl(0 0 200n {vdd})
Vddl vddl 0 pwl(0 0 200n {vddl})
Vwake_bias bias_in 0 pwl(0 0 300n 0 301n {vddl})
Vwake_ota ota_in 0 pwl(0 0 600n 0 601n {vddl})
Vsel0 sel0_in 0 0
Vsel1 sel1_in 0 0
Vwake_sel2 sel2_in 0 pwl(0 0 600n 0 601n {vddl})
Vsel3 sel3_in 0 0
Vwake_ph ph_in 0 pwl(0 0 600n 0 601n {vddl})
Vwake_out out_in 0 pwl(0 0 600n 0 601n {vddl})
Vwake_track track_in 0 pwl(0 0 600n 0 601n {vddl} 1100n {vddl} 1101n 0)
Vwake_eq eq_in 0 pwl(0 0 600n 0 601n {vddl} 650n {vddl} 651n 0)

.option method=gear reltol=1e-4 abstol=1e-12 vntol=1e-7 rshunt=1e13
.control
save v(outp) v(outn)
* Steps of up to 20 ns through the quiet hold, where nothing switches.
tran 1n 5.1u 0 20n
meas tran first_p find v(outp) at=1.4u
meas tran first_n find v(outn) at=1.4u
meas tran last_p find v(outp) at=5.1u
meas tran last_n find v(outn) at=5.1u

* from the count at which READY would rise, 300 ns into the hold, to the hold limit
let droop_mv = abs((last_p - last_n) - (first_p - first_n)) * 1e3
echo "droop_mv = $&droop_mv"
let error_mv = abs(first_p - first_n - 1.2) * 1e3
echo "error_mv = $&error_mv"
.endc
.end
