* Reach this file by .include, because signoff fills in $ROOT only in decks and their includes.
* Keep the output delay at 100 ps or more: at 10 ps Icarus ran ahead of ngspice and the shim
* reported time reversal.
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"] delay=100p

.subckt sequencer CLK RST_N EN CH0 CH1 READY BIAS_EN OTA_EN SEL0 SEL1 SEL2 SEL3 OUT_EN VDDL VSS

* INPUT RECEIVERS
* Each pin drives a kit buffer, so it presents a gate load, and the bridge sees full-swing edges.
XBclk clk_r CLK VDDL VSS sg13g2_buf_1
XBrst rst_r RST_N VDDL VSS sg13g2_buf_1
XBen en_r EN VDDL VSS sg13g2_buf_1
XBch1 ch1_r CH1 VDDL VSS sg13g2_buf_1
XBch0 ch0_r CH0 VDDL VSS sg13g2_buf_1

Aadc [%vd(clk_r VSS) %vd(rst_r VSS) %vd(en_r VSS) %vd(ch1_r VSS) %vd(ch0_r VSS)]
+ [clk_d rst_d en_d ch1_d ch0_d] sequencer_adc
.model sequencer_adc adc_bridge in_low={vddl/2} in_high={vddl/2} rise_delay=10p fall_delay=10p

* RTL
* Icarus maps a vector port most significant bit first, so ch and sel are listed from the top bit down.
Artl [clk_d rst_d en_d ch1_d ch0_d] [ready_d bias_d ota_d sel3_d sel2_d sel1_d sel0_d out_d] sequencer_rtl

* OUTPUT BRIDGES
* An unknown output reads as low, so the analog blocks stay off until reset has acted.
Adac [ready_d bias_d ota_d sel3_d sel2_d sel1_d sel0_d out_d]
+ [%vd(ready_b VSS) %vd(bias_b VSS) %vd(ota_b VSS) %vd(sel3_b VSS) %vd(sel2_b VSS) %vd(sel1_b VSS) %vd(sel0_b VSS) %vd(out_b VSS)]
+ sequencer_dac
.model sequencer_dac dac_bridge out_low=0 out_high={vddl} out_undef=0 t_rise=200p t_fall=200p

* OUTPUT BUFFERS
XBready READY ready_b VDDL VSS sg13g2_buf_1
XBbias BIAS_EN bias_b VDDL VSS sg13g2_buf_1
XBota OTA_EN ota_b VDDL VSS sg13g2_buf_1
XBsel3 SEL3 sel3_b VDDL VSS sg13g2_buf_1
XBsel2 SEL2 sel2_b VDDL VSS sg13g2_buf_1
XBsel1 SEL1 sel1_b VDDL VSS sg13g2_buf_1
XBsel0 SEL0 sel0_b VDDL VSS sg13g2_buf_1
XBout OUT_EN out_b VDDL VSS sg13g2_buf_1

* OUTPUT ROUTING
XCready READY VSS cparasitic c=5f
XCbias BIAS_EN VSS cparasitic c=5f
XCota OTA_EN VSS cparasitic c=5f
XCsel3 SEL3 VSS cparasitic c=5f
XCsel2 SEL2 VSS cparasitic c=5f
XCsel1 SEL1 VSS cparasitic c=5f
XCsel0 SEL0 VSS cparasitic c=5f
XCout OUT_EN VSS cparasitic c=5f
.ends
