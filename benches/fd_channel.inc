* differential channel, controls held by kit buffers, without the sequencer
* Supplies and control levels come from fd_wake.inc or fd_droop.sp, which select the channel.

* ADC COMMON MODE
* The top of the VCM range, where OUTP reaches 1.72 V on channel 2. fd_scan runs at the bottom.
Vvcm vcm_src 0 1.12
Rvcm vcm_src vcm 1k

* DIFFERENTIAL TAPS, 10 KOHM A PIN
Vp0 srcp0 0 1.5
Vn0 srcn0 0 0.5
Vp1 srcp1 0 0.5
Vn1 srcn1 0 1.7
Vp2 srcp2 0 1.7
Vn2 srcn2 0 0.5
Vp3 srcp3 0 1.3
Vn3 srcn3 0 0.9
Rp0 srcp0 inp0 10k
Rn0 srcn0 inn0 10k
Rp1 srcp1 inp1 10k
Rn1 srcn1 inn1 10k
Rp2 srcp2 inp2 10k
Rn2 srcn2 inn2 10k
Rp3 srcp3 inp3 10k
Rn3 srcn3 inn3 10k

* CONTROLS
Xb_bias bias_en bias_in vddl 0 sg13g2_buf_1
Xb_ota ota_en ota_in vddl 0 sg13g2_buf_1
Xb_sel0 sel0 sel0_in vddl 0 sg13g2_buf_1
Xb_sel1 sel1 sel1_in vddl 0 sg13g2_buf_1
Xb_sel2 sel2 sel2_in vddl 0 sg13g2_buf_1
Xb_sel3 sel3 sel3_in vddl 0 sg13g2_buf_1
Xb_out out_en out_in vddl 0 sg13g2_buf_1
Xb_track track track_in vddl 0 sg13g2_buf_1
Xb_eq equalise eq_in vddl 0 sg13g2_buf_1
Xb_ph ph_en ph_in vddl 0 sg13g2_buf_1

* VARIANT AND ADC CAPACITORS
Xchannel inp0 inp1 inp2 inp3 inn0 inn1 inn2 inn3 outp outn vcm bias_en ota_en sel0 sel1 sel2 sel3 out_en
+ track equalise ph_en vdd33 vddl 0 foster_mux_fd_analog
Xcsp outp 0 cap_cmim w=36.5u l=36.5u
Xcsn outn 0 cap_cmim w=36.5u l=36.5u
