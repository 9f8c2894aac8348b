* pd: power-down current, whole circuit asleep, VDD33 split per block
.include cells/foster_mux.spice
.include build/gate_level/sequencer_gl.spice

* Every block as its schematic, so a configuration that lists one block alone runs it extracted
* among the others. The cells a configuration lists come first and take the place of these copies.
.include cells/bias.spice
.include cells/mux4.spice
.include cells/ota_core.spice
.include cells/outsw.spice
.include cells/lvlshift.spice
.include cells/seldrv.spice
.include cells/vddl_det.spice

* SUPPLIES, ONE AMMETER A BLOCK
* Both supplies ramp from 0 V in 100 ns, so the operating point is the unpowered one. The
* waveform is kept from 0.5 us only, so the stress figures cover the asleep state, not the ramp.
Vdd33 vdd33 0 pwl(0 0 100n {vdd})
Vddl vddl 0 pwl(0 0 100n {vddl})
Vls vdd33 vdd_ls 0
Vbias vdd33 vdd_bias 0
Vota vdd33 vdd_ota 0
Vsw vdd33 vdd_sw 0
Vseq vddl vddl_seq 0

* DIVIDER TAPS AT THE TOP OF THE RANGE
Vsrc0 src0 0 1.7
Vsrc1 src1 0 1.7
Vsrc2 src2 0 1.7
Vsrc3 src3 0 1.7
Rsrc0 src0 in0 10k
Rsrc1 src1 in1 10k
Rsrc2 src2 in2 10k
Rsrc3 src3 in3 10k

* CONTROLLER: RESET RELEASED, EN LOW, CLOCK STOPPED LOW AT 0.75 US
Vclk clk_src 0 pulse(0 {vddl} 0 1n 1n 24n 50n 15)
Vrst rst_src 0 pwl(0 0 225n 0 226n {vddl})
Ven en 0 0
Vch0 ch0 0 0
Vch1 ch1 0 0
Rclk clk_src clk 100
Rrst rst_src rst_n 100

* MACRO, SEQUENCER AND BLOCKS WIRED AS IN THE TOP LEVEL
Xseq clk rst_n en ch0 ch1 ready bias_en ota_en sel0 sel1 sel2 sel3 out_en vddl_seq 0 sequencer_gl
Xblocks in0 in1 in2 in3 out bias_en ota_en sel0 sel1 sel2 sel3 out_en vdd_ls vdd_bias vdd_ota vdd_sw vddl 0
+ foster_mux_blocks
Xcs out 0 cap_cmim w=36.5u l=36.5u
.ic v(out)=0

.option method=gear reltol=1e-4 abstol=1e-12 vntol=1e-7 rshunt=1e13

* Asleep, several nodes have no DC path but junction leakage, and the operating point fails
* on them at some input levels. rshunt gives each node 1e13 ohm, under 0.1 nA in all.

* The sequencer's own current is measured on Vseq as well as the whole of VDDL, which also feeds
* the level shifters' input gates and the detector's pull-down gate.

.control
save all
tran 1n 2u 0.5u 10n
write stress.raw
meas tran idd33_a avg i(vdd33) from=1.5u to=2u
meas tran iddl_a avg i(vddl) from=0.5u to=0.75u
meas tran iddl_stopped_a avg i(vddl) from=1.5u to=2u
meas tran iseq_a avg i(vseq) from=0.5u to=0.75u
meas tran iseq_stopped_a avg i(vseq) from=1.5u to=2u
meas tran ils_a avg i(vls) from=1.5u to=2u
meas tran ibias_a avg i(vbias) from=1.5u to=2u
meas tran iota_a avg i(vota) from=1.5u to=2u
meas tran isw_a avg i(vsw) from=1.5u to=2u
let idd33_na = -idd33_a * 1e9
let iddl_na = -iddl_a * 1e9
let iddl_stopped_na = -iddl_stopped_a * 1e9
let ls_na = ils_a * 1e9
let bias_na = ibias_a * 1e9
let ota_na = iota_a * 1e9
let sw_na = isw_a * 1e9
let seq_na = iseq_a * 1e9
let seq_stopped_na = iseq_stopped_a * 1e9
echo "idd33_na = $&idd33_na"
echo "iddl_na = $&iddl_na"
echo "iddl_stopped_na = $&iddl_stopped_na"
echo "ls_na = $&ls_na"
echo "bias_na = $&bias_na"
echo "ota_na = $&ota_na"
echo "sw_na = $&sw_na"
echo "seq_na = $&seq_na"
echo "seq_stopped_na = $&seq_stopped_na"
.endc
.end
