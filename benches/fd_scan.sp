* fd_scan: whole differential variant with the sequencer, wake-up, channel switches, a sample and the longest hold
.include cells/foster_mux_fd.spice
.include cells/fd_sequencer.spice

.include benches/fd_whole.inc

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

.option method=gear reltol=1e-4 abstol=1e-12 vntol=1e-7 rshunt=1e13
.control
* With an XSPICE A device ngspice lowers trtol from 7 to 1 for the whole circuit; xtrtol keeps
* the 7 of every other bench (comparison in the channel note).
set xtrtol=7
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
