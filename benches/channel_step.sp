* channel_step: 0.5 to 1.7 V channel step and back through the drawn mux4 and seldrv, without the sequencer
.include cells/foster_mux.spice
.include cells/bias.spice
.include cells/ota_core.spice
.include cells/mux4.spice
.include cells/outsw.spice
.include cells/lvlshift.spice
.include cells/seldrv.spice
.include cells/vddl_det.spice

* SUPPLIES
* Both ramp from 0 V in 100 ns, so the operating point is the unpowered one.
Vdd33 vdd33 0 pwl(0 0 100n {vdd})
Vddl vddl 0 pwl(0 0 100n {vddl})

* DIVIDER TAPS, 10 KOHM SOURCES
Vsource0 source0 0 1.0
Vsource1 source1 0 0.5
Vsource2 source2 0 1.7
Vsource3 source3 0 1.3
Rsource0 source0 in0 10k
Rsource1 source1 in1 10k
Rsource2 source2 in2 10k
Rsource3 source3 in3 10k

* CONTROLS
* Kit buffers at VDDL, fed with 1 ns edges at the sequencer's wake counts from 200 ns (bias at
* cycle 0, OTA and SEL1 at cycle 6, OUT_EN at cycle 8). SEL1 falls and SEL2 rises together at
* 1.5 us, and they swap back at 2 us.
Vbias_in bias_in 0 pwl(0 0 200n 0 201n {vddl})
Vota_in ota_in 0 pwl(0 0 500n 0 501n {vddl})
Vout_in out_in 0 pwl(0 0 600n 0 601n {vddl})
Vselect1_in select1_in 0 pwl(0 0 500n 0 501n {vddl} 1500n {vddl} 1501n 0 2000n 0 2001n {vddl})
Vselect2_in select2_in 0 pwl(0 0 1500n 0 1501n {vddl} 2000n {vddl} 2001n 0)
Xbuffer_bias bias_en bias_in vddl 0 sg13g2_buf_1
Xbuffer_ota ota_en ota_in vddl 0 sg13g2_buf_1
Xbuffer_out out_en out_in vddl 0 sg13g2_buf_1
Xbuffer_select0 select0 0 vddl 0 sg13g2_buf_1
Xbuffer_select1 select1 select1_in vddl 0 sg13g2_buf_1
Xbuffer_select2 select2 select2_in vddl 0 sg13g2_buf_1
Xbuffer_select3 select3 0 vddl 0 sg13g2_buf_1

* CHANNEL AND ADC CAPACITOR
Xchannel in0 in1 in2 in3 out bias_en ota_en select0 select1 select2 select3 out_en vdd33 vddl 0
+ foster_mux_analog
Xsample out 0 cap_cmim w=36.5u l=36.5u
.ic v(out)=0

.option method=gear reltol=1e-4 abstol=1e-12 vntol=1e-7 rshunt=1e13
.control
save out select1 select2 vddl
tran 0.2n 2.6u 0 1n
wrdata channel_step.dat v(out) v(select1) v(select2) v(vddl)
.endc
.end
