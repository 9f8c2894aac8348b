* wake: whole channel with the sequencer, one wake-up on channel 0 at 1.0 V
* The model bench puts the header and the cell netlist after this title line, and writes a copy
* of cells/sequencer.spice with $ROOT filled in beside the deck, because signoff fills in $ROOT
* only in the decks that it runs itself.
.include cells/foster_mux.spice
.include sequencer.spice

* SUPPLIES
* Both ramp from 0 V, as in scan, so the operating point is the unpowered one.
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

* CONTROLLER
* EN rises mid-cycle, 25 ns after a rising clock edge, with CH at 0 throughout.
Vclk clk_src 0 pulse(0 {vddl} 0 1n 1n 24n 50n)
Vrst rst_src 0 pwl(0 0 225n 0 226n {vddl})
Ven en_src 0 pwl(0 0 525n 0 526n {vddl})
Rclk clk_src clk 100
Rrst rst_src rst_n 100
Ren en_src en 100

* MACRO AND ADC SAMPLING CAPACITOR
Xdut in0 in1 in2 in3 out clk rst_n en 0 0 ready vdd33 vddl 0 foster_mux
Xcs out 0 cap_cmim w=36.5u l=36.5u
.ic v(out)=0

.option method=gear reltol=1e-4 abstol=1e-12 vntol=1e-7 rshunt=1e13
.control
* With an XSPICE A device ngspice lowers trtol from 7 to 1 for the whole circuit; xtrtol keeps
* the 7 of every other bench (comparison in the channel note).
set xtrtol=7
save v(out) v(en) v(clk) v(ready) v(xdut.xanalog.xblocks.out_en33) v(vdd33)
tran 0.2n 1.6u 200n 1n
wrdata wake.dat v(out) v(en) v(clk) v(ready) v(xdut.xanalog.xblocks.out_en33) v(vdd33)
.endc
.end
