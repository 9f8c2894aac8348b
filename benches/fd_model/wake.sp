* wake: whole differential variant with the sequencer, one wake-up on channel 0 at +1.0 V
* The model bench puts the header and the cell netlist after this title line, and writes a copy
* of cells/fd_sequencer.spice with $ROOT filled in beside the deck, because signoff fills in
* $ROOT only in the decks that it runs itself. The circuit is that of fd_scan.
.include cells/foster_mux_fd.spice
.include fd_sequencer.spice
.include benches/fd_whole.inc

* CONTROLLER
* EN rises mid-cycle, 25 ns after a rising clock edge and eight cycles after reset, which the
* sequencer counts as a sleep, with CH at 0 and SAMPLE low throughout.
Vclk clk_src 0 pulse(0 {vddl} 0 1n 1n 24n 50n)
Vrst rst_src 0 pwl(0 0 225n 0 226n {vddl})
Ven en_src 0 pwl(0 0 525n 0 526n {vddl})
Vch0 ch0_src 0 0
Vch1 ch1_src 0 0
Vsample sample_src 0 0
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
save v(outp) v(outn) v(en) v(clk) v(ready) v(vdd33) v(xdut.xanalog.xblocks.flip)
tran 0.2n 1.75u 200n 5n
wrdata wake.dat v(outp) v(outn) v(en) v(clk) v(ready) v(vdd33) v(xdut.xanalog.xblocks.flip)
.endc
.end
