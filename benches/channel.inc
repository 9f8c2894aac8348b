* channel on IN0, controls held by kit buffers, without the sequencer
* Supplies and control levels come from wake.inc.

* DIVIDER TAPS, 10 KOHM SOURCES
Vsrc0 src0 0 dc 1.0 ac 1
Vsrc1 src1 0 0.5
Vsrc2 src2 0 1.7
Vsrc3 src3 0 1.3
Rsrc0 src0 in0 10k
Rsrc1 src1 in1 10k
Rsrc2 src2 in2 10k
Rsrc3 src3 in3 10k

* CONTROLS
Xb_bias bias_en bias_in vddl 0 sg13g2_buf_1
Xb_ota ota_en ota_in vddl 0 sg13g2_buf_1
Xb_sel0 sel0 sel0_in vddl 0 sg13g2_buf_1
Xb_sel1 sel1 0 vddl 0 sg13g2_buf_1
Xb_sel2 sel2 0 vddl 0 sg13g2_buf_1
Xb_sel3 sel3 0 vddl 0 sg13g2_buf_1
Xb_out out_en out_in vddl 0 sg13g2_buf_1

* CHANNEL AND ADC CAPACITOR
Xchannel in0 in1 in2 in3 out bias_en ota_en sel0 sel1 sel2 sel3 out_en vdd33 vddl 0 foster_mux_analog
Xcs out 0 cap_cmim w=36.5u l=36.5u
