.subckt foster_mux_fd_blocks INP0 INP1 INP2 INP3 INN0 INN1 INN2 INN3 OUTP OUTN VCM
+ BIAS_EN OTA_EN SEL0 SEL1 SEL2 SEL3 OUT_EN TRACK EQUALISE PH_EN VDD_LS VDD_BIAS VDD_OTA VDD_SW VDDL VSS

* LEVEL SHIFTERS
* hold clears every shifter while VDDL is absent, so the phases open and the OTA inputs are tied.
* The equaliser's shifter drives its transmission gate directly, from Y and YB.
Xdet VDDL hold VDD_LS VSS vddl_det
Xls_bias BIAS_EN bias_en33 bias_en33b hold VDDL VDD_LS VSS lvlshift
Xls_ota OTA_EN ota_en33 ota_en33b hold VDDL VDD_LS VSS lvlshift
Xls_sel0 SEL0 sel0_33 sel0_33b hold VDDL VDD_LS VSS lvlshift
Xls_sel1 SEL1 sel1_33 sel1_33b hold VDDL VDD_LS VSS lvlshift
Xls_sel2 SEL2 sel2_33 sel2_33b hold VDDL VDD_LS VSS lvlshift
Xls_sel3 SEL3 sel3_33 sel3_33b hold VDDL VDD_LS VSS lvlshift
Xls_out OUT_EN out_en33 out_en33b hold VDDL VDD_LS VSS lvlshift
Xls_track TRACK track33 track33b hold VDDL VDD_LS VSS lvlshift
Xls_eq EQUALISE eq eqb hold VDDL VDD_LS VSS lvlshift
Xls_ph PH_EN ph_en33 ph_en33b hold VDDL VDD_LS VSS lvlshift

* SWITCH AND PHASE DRIVERS
* One seldrv drives the gates of both muxes, so the P and N sides change channel together.
Xdrv sel0_33 sel1_33 sel2_33 sel3_33 g0 gb0 g1 gb1 g2 gb2 g3 gb3 VDD_SW VSS seldrv
Xph track33 track33b ph_en33 ph_en33b si sib az azb flip flipb tie VDD_SW VSS phdrv

* ANALOG PATH
* Each bottom plate goes to the OTA input that inverts its own side's output, so in track each
* side is a unity-gain follower through its autozero switch.
Xbias bias_en33 bias_en33b vbp vcn vcp VDD_BIAS VSS bias
Xmux_p INP0 INP1 INP2 INP3 g0 gb0 g1 gb1 g2 gb2 g3 gb3 mux_p VDD_SW VSS mux4
Xmux_n INN0 INN1 INN2 INN3 g0 gb0 g1 gb1 g2 gb2 g3 gb3 mux_n VDD_SW VSS mux4
Xsample mux_p mux_n xp xn otp otn si sib az azb flip flipb eq eqb tie VDD_SW VSS fd_sample
Xota xn xp otp otn cmc vbp vcn vcp ota_en33 ota_en33b VDD_OTA VSS fd_ota_core
Xcmfb otp otn VCM cmc vbp vcn vcp ota_en33 ota_en33b VDD_OTA VSS fd_cmfb
Xout_p otp OUTP out_en33 out_en33b VDD_SW VSS outsw
Xout_n otn OUTN out_en33 out_en33b VDD_SW VSS outsw

* WIRE LOADS
* Block-to-block nets at about 0.2 fF/um of Metal2 over the lengths of a floorplan with the two
* muxes either side of the sampling network: taps 100 um, gate lines 120 um to reach both muxes,
* shifter outputs 40 um, analog nets between neighbours 100 to 150 um.
Xw_inp0 INP0 VSS cparasitic c=20f
Xw_inp1 INP1 VSS cparasitic c=20f
Xw_inp2 INP2 VSS cparasitic c=20f
Xw_inp3 INP3 VSS cparasitic c=20f
Xw_inn0 INN0 VSS cparasitic c=20f
Xw_inn1 INN1 VSS cparasitic c=20f
Xw_inn2 INN2 VSS cparasitic c=20f
Xw_inn3 INN3 VSS cparasitic c=20f
Xw_mux_p mux_p VSS cparasitic c=30f
Xw_mux_n mux_n VSS cparasitic c=30f
Xw_xp xp VSS cparasitic c=20f
Xw_xn xn VSS cparasitic c=20f
Xw_otp otp VSS cparasitic c=30f
Xw_otn otn VSS cparasitic c=30f
Xw_outp OUTP VSS cparasitic c=20f
Xw_outn OUTN VSS cparasitic c=20f
Xw_cmc cmc VSS cparasitic c=20f
Xw_vcm VCM VSS cparasitic c=20f
Xw_vbp vbp VSS cparasitic c=30f
Xw_vcn vcn VSS cparasitic c=30f
Xw_vcp vcp VSS cparasitic c=30f
Xw_g0 g0 VSS cparasitic c=24f
Xw_gb0 gb0 VSS cparasitic c=24f
Xw_g1 g1 VSS cparasitic c=24f
Xw_gb1 gb1 VSS cparasitic c=24f
Xw_g2 g2 VSS cparasitic c=24f
Xw_gb2 gb2 VSS cparasitic c=24f
Xw_g3 g3 VSS cparasitic c=24f
Xw_gb3 gb3 VSS cparasitic c=24f
Xw_sel0 sel0_33 VSS cparasitic c=8f
Xw_sel1 sel1_33 VSS cparasitic c=8f
Xw_sel2 sel2_33 VSS cparasitic c=8f
Xw_sel3 sel3_33 VSS cparasitic c=8f
Xw_si si VSS cparasitic c=15f
Xw_sib sib VSS cparasitic c=15f
Xw_az az VSS cparasitic c=15f
Xw_azb azb VSS cparasitic c=15f
Xw_flip flip VSS cparasitic c=15f
Xw_flipb flipb VSS cparasitic c=15f
Xw_tie tie VSS cparasitic c=10f
Xw_eq eq VSS cparasitic c=10f
Xw_eqb eqb VSS cparasitic c=10f
Xw_track track33 VSS cparasitic c=8f
Xw_trackb track33b VSS cparasitic c=8f
Xw_ph ph_en33 VSS cparasitic c=8f
Xw_phb ph_en33b VSS cparasitic c=8f
Xw_bias bias_en33 VSS cparasitic c=15f
Xw_biasb bias_en33b VSS cparasitic c=15f
Xw_ota_en ota_en33 VSS cparasitic c=20f
Xw_ota_enb ota_en33b VSS cparasitic c=20f
Xw_out_en out_en33 VSS cparasitic c=15f
Xw_out_enb out_en33b VSS cparasitic c=15f
Xw_hold hold VSS cparasitic c=20f
.ends foster_mux_fd_blocks

.subckt foster_mux_fd_analog INP0 INP1 INP2 INP3 INN0 INN1 INN2 INN3 OUTP OUTN VCM
+ BIAS_EN OTA_EN SEL0 SEL1 SEL2 SEL3 OUT_EN TRACK EQUALISE PH_EN VDD33 VDDL VSS
Xblocks INP0 INP1 INP2 INP3 INN0 INN1 INN2 INN3 OUTP OUTN VCM
+ BIAS_EN OTA_EN SEL0 SEL1 SEL2 SEL3 OUT_EN TRACK EQUALISE PH_EN VDD33 VDD33 VDD33 VDD33 VDDL VSS foster_mux_fd_blocks
.ends foster_mux_fd_analog

.subckt foster_mux_fd INP0 INP1 INP2 INP3 INN0 INN1 INN2 INN3 OUTP OUTN VCM
+ CLK RST_N EN CH0 CH1 SAMPLE READY VDD33 VDDL VSS
Xseq CLK RST_N EN CH0 CH1 SAMPLE READY bias_en ota_en sel0 sel1 sel2 sel3 out_en track equalise ph_en VDDL VSS
+ fd_sequencer
Xanalog INP0 INP1 INP2 INP3 INN0 INN1 INN2 INN3 OUTP OUTN VCM
+ bias_en ota_en sel0 sel1 sel2 sel3 out_en track equalise ph_en VDD33 VDDL VSS foster_mux_fd_analog
.ends foster_mux_fd
