* fd_scan: whole differential variant with the sequencer, wake-up, channel switches, a sample and the longest hold
.include cells/foster_mux_fd.spice
.include cells/fd_sequencer.spice

* SUPPLIES
* Both ramp from 0 V in 100 ns, so the operating point is the unpowered one. The record
* starts at 200 ns, so its figures cover the variant from its asleep state on.
Vdd33 vdd33 0 pwl(0 0 100n {vdd})
Vddl vddl 0 pwl(0 0 100n {vddl})

* ADC COMMON MODE
* The low end of the VCM range, where the quad's common mode in hold reaches 1.56 V on channel 3.
Vvcm vcm_src 0 1.08
Rvcm vcm_src vcm 1k

* DIFFERENTIAL TAPS, 10 KOHM A PIN
* Channel 0 carries the wake-up's +1.0 V, channels 1 and 2 the full-range -1.2 V and +1.2 V,
* and channel 3 a small difference near the top of the input range.
Vp0 srcp0 0 1.5
Vn0 srcn0 0 0.5
Vp1 srcp1 0 0.5
Vn1 srcn1 0 1.7
Vp2 srcp2 0 1.7
Vn2 srcn2 0 0.5
Vp3 srcp3 0 1.7
Vn3 srcn3 0 1.6
Rp0 srcp0 inp0 10k
Rn0 srcn0 inn0 10k
Rp1 srcp1 inp1 10k
Rn1 srcn1 inn1 10k
Rp2 srcp2 inp2 10k
Rn2 srcn2 inn2 10k
Rp3 srcp3 inp3 10k
Rn3 srcn3 inn3 10k

* CONTROLLER
* Inputs move 25 ns after a rising clock edge, through 100 ohm. The wake is on channel 0, then
* 1, 2, 1 and 3 at 450 ns intervals, then a SAMPLE on channel 3, then EN falls. The 80-cycle
* hold and its droop are the fd_droop bench's, because the clock edges of four microseconds
* more would double the cost of this record.
Vclk clk_src 0 pulse(0 {vddl} 0 1n 1n 24n 50n)
Vrst rst_src 0 pwl(0 0 225n 0 226n {vddl})
Ven en_src 0 pwl(0 0 525n 0 526n {vddl} 4325n {vddl} 4326n 0)
Vch0 ch0_src 0 pwl(0 0 2025n 0 2026n {vddl} 2475n {vddl} 2476n 0 2925n 0 2926n {vddl})
Vch1 ch1_src 0 pwl(0 0 2475n 0 2476n {vddl} 2925n {vddl} 2926n 0 3375n 0 3376n {vddl})
Vsample sample_src 0 pwl(0 0 3825n 0 3826n {vddl} 3875n {vddl} 3876n 0)
Rclk clk_src clk 100
Rrst rst_src rst_n 100
Ren en_src en 100
Rch0 ch0_src ch0 100
Rch1 ch1_src ch1 100
Rsample sample_src sample 100

* VARIANT
Xdut inp0 inp1 inp2 inp3 inn0 inn1 inn2 inn3 outp outn vcm clk rst_n en ch0 ch1 sample ready vdd33 vddl 0
+ foster_mux_fd

* ADC SAMPLING CAPACITORS, 2 PF A SIDE
Xcsp outp 0 cap_cmim w=36.5u l=36.5u
Xcsn outn 0 cap_cmim w=36.5u l=36.5u
.ic v(outp)=0 v(outn)=0

.option method=gear reltol=1e-4 abstol=1e-12 vntol=1e-7 rshunt=1e13
.control
save all
tran 0.2n 4.5u 200n 5n
wrdata fd_scan.dat v(outp) v(outn) v(ready) v(en) v(clk) v(ch0) v(ch1) v(sample) v(vcm_src)
+ v(srcp0) v(srcn0) v(srcp1) v(srcn1) v(srcp2) v(srcn2) v(srcp3) v(srcn3)
write stress.raw
meas tran idd33_hold_a avg i(vdd33) from=4.1u to=4.3u
let idd33_hold_ua = -idd33_hold_a * 1e6
echo "idd33_hold_ua = $&idd33_hold_ua"
.endc
.end
