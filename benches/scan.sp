* scan: whole channel with the sequencer, wake-up and channel switches
.include cells/foster_mux.spice
.include cells/sequencer.spice

* SUPPLIES
* Both ramp from 0 V in 100 ns, so the operating point is the unpowered one, which converges
* without the transient fallback. The record starts at 200 ns, so its figures cover the macro
* from its asleep state on, not the ramp.
Vdd33 vdd33 0 pwl(0 0 100n {vdd})
Vddl vddl 0 pwl(0 0 100n {vddl})

* DIVIDER TAPS, 10 KOHM SOURCES
Vsrc0 src0 0 1.0
Vsrc1 src1 0 0.5
Vsrc2 src2 0 1.7
Vsrc3 src3 0 1.3
Rsrc0 src0 in0 10k
Rsrc1 src1 in1 10k
Rsrc2 src2 in2 10k
Rsrc3 src3 in3 10k

* CONTROLLER: CLOCK, RESET, WAKE AND CHANNEL CODE
* Inputs move mid-cycle, 25 ns after a rising clock edge, through 100 ohm. The wake starts on
* channel 1 and CH = 0 is registered at cycle 7 (the edge at 1000 ns, BIAS_EN rising at 650 ns),
* after the buffer starts on channel 1 and before connect, so the settle counter's reload during
* wake-up runs on transistors and the wake-up is measured on the 1.0 V channel.
Vclk clk_src 0 pulse(0 {vddl} 0 1n 1n 24n 50n)
Vrst rst_src 0 pwl(0 0 225n 0 226n {vddl})
Ven en_src 0 pwl(0 0 525n 0 526n {vddl} 7525n {vddl} 7526n 0)
Vch0 ch0_src 0 pwl(0 {vddl} 975n {vddl} 976n 0 3525n 0 3526n {vddl} 4525n {vddl} 4526n 0 5525n 0 5526n {vddl})
Vch1 ch1_src 0 pwl(0 0 4525n 0 4526n {vddl} 5525n {vddl} 5526n 0 6525n 0 6526n {vddl})
Rclk clk_src clk 100
Rrst rst_src rst_n 100
Ren en_src en 100
Rch0 ch0_src ch0 100
Rch1 ch1_src ch1 100

* MACRO
Xdut in0 in1 in2 in3 out clk rst_n en ch0 ch1 ready vdd33 vddl 0 foster_mux

* ADC SAMPLING CAPACITOR, 2 PF
Xcs out 0 cap_cmim w=36.5u l=36.5u
.ic v(out)=0

* rshunt (1e13 ohm a node) keeps the power-down operating point solvable on nodes that only
* junction leakage holds.
.option method=gear reltol=1e-4 abstol=1e-12 vntol=1e-7 rshunt=1e13
.control
* With an XSPICE A device ngspice lowers trtol from 7 to 1 for the whole circuit; xtrtol keeps
* the 7 of every other bench (comparison in the channel note).
set xtrtol=7
save all
tran 0.2n 8.1u 200n 1n
wrdata scan.dat v(out) v(ready) v(en) v(clk) v(ch0) v(ch1) v(src0) v(src1) v(src2) v(src3)
write stress.raw
meas tran idd33_scan_a avg i(vdd33) from=7.0u to=7.5u
let idd33_scan_ua = -idd33_scan_a * 1e6
echo "idd33_scan_ua = $&idd33_scan_ua"
.endc
.end
