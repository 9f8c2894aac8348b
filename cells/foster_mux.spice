.subckt foster_mux_blocks IN0 IN1 IN2 IN3 OUT BIAS_EN OTA_EN SEL0 SEL1 SEL2 SEL3 OUT_EN
+ VDD_LS VDD_BIAS VDD_OTA VDD_SW VDDL VSS

* LEVEL SHIFTERS
* hold clears every shifter while VDDL is absent, so nothing is enabled from VDD33 alone.
Xdet VDDL hold VDD_LS VSS vddl_det
Xls_bias BIAS_EN bias_en33 bias_en33b hold VDDL VDD_LS VSS lvlshift
Xls_ota OTA_EN ota_en33 ota_en33b hold VDDL VDD_LS VSS lvlshift
Xls_sel0 SEL0 sel0_33 sel0_33b hold VDDL VDD_LS VSS lvlshift
Xls_sel1 SEL1 sel1_33 sel1_33b hold VDDL VDD_LS VSS lvlshift
Xls_sel2 SEL2 sel2_33 sel2_33b hold VDDL VDD_LS VSS lvlshift
Xls_sel3 SEL3 sel3_33 sel3_33b hold VDDL VDD_LS VSS lvlshift
Xls_out OUT_EN out_en33 out_en33b hold VDDL VDD_LS VSS lvlshift

* SWITCH DRIVERS
Xdrv sel0_33 sel1_33 sel2_33 sel3_33 g0 gb0 g1 gb1 g2 gb2 g3 gb3 VDD_SW VSS seldrv

* ANALOG PATH
Xbias bias_en33 bias_en33b vbp vcn vcp VDD_BIAS VSS bias
Xmux IN0 IN1 IN2 IN3 g0 gb0 g1 gb1 g2 gb2 g3 gb3 mux_out VDD_SW VSS mux4
Xota mux_out ota_out ota_out vbp vcn vcp ota_en33 ota_en33b VDD_OTA VSS ota_core
* The quad's NWell, tied to tail, has about 76 fF of junction to the substrate that the
* capacitance-only extraction leaves out (see the gain bench for its figure).
Xwell xota.tail VSS cparasitic c=76.4f
Xout ota_out OUT out_en33 out_en33b VDD_SW VSS outsw

* WIRE LOADS
Xw_mux mux_out VSS cparasitic c=30f
Xw_ota ota_out VSS cparasitic c=30f
Xw_out OUT VSS cparasitic c=20f
Xw_vbp vbp VSS cparasitic c=25f
Xw_vcn vcn VSS cparasitic c=25f
Xw_vcp vcp VSS cparasitic c=25f
Xw_bias bias_en33 VSS cparasitic c=15f
Xw_biasb bias_en33b VSS cparasitic c=15f
Xw_ota_en ota_en33 VSS cparasitic c=15f
Xw_ota_enb ota_en33b VSS cparasitic c=15f
Xw_out_en out_en33 VSS cparasitic c=10f
Xw_out_enb out_en33b VSS cparasitic c=10f
Xw_hold hold VSS cparasitic c=15f

* Top-level routes, about 0.2 fF/um of Metal2 over the lengths that the floorplan gives: the taps
* from the pins to mux4 about 100 um, the gate lines from seldrv to mux4 about 60 um, and the
* shifter outputs to seldrv about 40 um.
Xw_in0 IN0 VSS cparasitic c=20f
Xw_in1 IN1 VSS cparasitic c=20f
Xw_in2 IN2 VSS cparasitic c=20f
Xw_in3 IN3 VSS cparasitic c=20f
Xw_g0 g0 VSS cparasitic c=12f
Xw_gb0 gb0 VSS cparasitic c=12f
Xw_g1 g1 VSS cparasitic c=12f
Xw_gb1 gb1 VSS cparasitic c=12f
Xw_g2 g2 VSS cparasitic c=12f
Xw_gb2 gb2 VSS cparasitic c=12f
Xw_g3 g3 VSS cparasitic c=12f
Xw_gb3 gb3 VSS cparasitic c=12f
Xw_sel0 sel0_33 VSS cparasitic c=8f
Xw_sel1 sel1_33 VSS cparasitic c=8f
Xw_sel2 sel2_33 VSS cparasitic c=8f
Xw_sel3 sel3_33 VSS cparasitic c=8f
.ends foster_mux_blocks

.subckt foster_mux_analog IN0 IN1 IN2 IN3 OUT BIAS_EN OTA_EN SEL0 SEL1 SEL2 SEL3 OUT_EN VDD33 VDDL VSS
Xblocks IN0 IN1 IN2 IN3 OUT BIAS_EN OTA_EN SEL0 SEL1 SEL2 SEL3 OUT_EN VDD33 VDD33 VDD33 VDD33 VDDL VSS
+ foster_mux_blocks
.ends foster_mux_analog

.subckt foster_mux IN0 IN1 IN2 IN3 OUT CLK RST_N EN CH0 CH1 READY VDD33 VDDL VSS
Xseq CLK RST_N EN CH0 CH1 READY bias_en ota_en sel0 sel1 sel2 sel3 out_en VDDL VSS sequencer
Xanalog IN0 IN1 IN2 IN3 OUT bias_en ota_en sel0 sel1 sel2 sel3 out_en VDD33 VDDL VSS foster_mux_analog
.ends foster_mux
