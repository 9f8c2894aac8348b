* powerseq: VDD33 up with VDDL late, then a VDDL dip while awake, latches set both ways
.include cells/foster_mux.spice

* SUPPLIES
* VDDL is absent until 4 us, up from 4.3 to 6 us, and absent again from 6.1 to 8 us.
Vdd33 vdd33 0 {vdd}
Vdd33_b vdd33 vdd33_b 0
Vddl vddl 0 pwl(0 0 4u 0 4.3u {vddl} 6u {vddl} 6.1u 0 8u 0 8.3u {vddl})
Vdd33_a vdd33 vdd33_a 0

* CONTROLS
* Kit buffers on VDDL ask for the awake state on channel 1 whenever VDDL is up.
Rhigh vddl ask_high 1k
Rlow 0 ask_low 1k
XCw_high ask_high 0 cparasitic c=10f
XCw_low ask_low 0 cparasitic c=10f

* COPY A
Xbuf_bias_a bias_a ask_high vddl 0 sg13g2_buf_1
Xbuf_ota_a ota_a ask_high vddl 0 sg13g2_buf_1
Xbuf_sel0_a sel0_a ask_low vddl 0 sg13g2_buf_1
Xbuf_sel1_a sel1_a ask_high vddl 0 sg13g2_buf_1
Xbuf_sel2_a sel2_a ask_low vddl 0 sg13g2_buf_1
Xbuf_sel3_a sel3_a ask_low vddl 0 sg13g2_buf_1
Xbuf_out_a out_aen ask_high vddl 0 sg13g2_buf_1
Vsrc0_a src0_a 0 1.0
Rsrc0_a src0_a in0_a 10k
Vsrc1_a src1_a 0 0.5
Rsrc1_a src1_a in1_a 10k
Vsrc2_a src2_a 0 1.7
Rsrc2_a src2_a in2_a 10k
Vsrc3_a src3_a 0 1.3
Rsrc3_a src3_a in3_a 10k
Xmacro_a in0_a in1_a in2_a in3_a out_a bias_a ota_a sel0_a sel1_a sel2_a sel3_a out_aen vdd33_a vddl 0 foster_mux_analog
Xcs_a out_a 0 cap_cmim w=36.5u l=36.5u

* COPY B
Xbuf_bias_b bias_b ask_high vddl 0 sg13g2_buf_1
Xbuf_ota_b ota_b ask_high vddl 0 sg13g2_buf_1
Xbuf_sel0_b sel0_b ask_low vddl 0 sg13g2_buf_1
Xbuf_sel1_b sel1_b ask_high vddl 0 sg13g2_buf_1
Xbuf_sel2_b sel2_b ask_low vddl 0 sg13g2_buf_1
Xbuf_sel3_b sel3_b ask_low vddl 0 sg13g2_buf_1
Xbuf_out_b out_ben ask_high vddl 0 sg13g2_buf_1
Vsrc0_b src0_b 0 1.0
Rsrc0_b src0_b in0_b 10k
Vsrc1_b src1_b 0 0.5
Rsrc1_b src1_b in1_b 10k
Vsrc2_b src2_b 0 1.7
Rsrc2_b src2_b in2_b 10k
Vsrc3_b src3_b 0 1.3
Rsrc3_b src3_b in3_b 10k
Xmacro_b in0_b in1_b in2_b in3_b out_b bias_b ota_b sel0_b sel1_b sel2_b sel3_b out_ben vdd33_b vddl 0 foster_mux_analog
Xcs_b out_b 0 cap_cmim w=36.5u l=36.5u

* WRONG START
* Copy A starts with every shifter high (four channels, the buffer and the bias on) and copy B
* with every shifter low, and both detectors start as if VDDL were up (D at 0 V). The first
* 1.5 us are left out of the figures, because this state is set on purpose at t = 0.
* The transient starts from these values (uic) with every other node at 0 V. A DC solution of
* this forced state failed at the cold corners, and the latches only need a start, not a
* solved point. At ss_hot the detector needs about 2.5 us to lift D from the forced 0 V, and
* copy A stays awake until then, so the late window is 3.5 to 4 us.
* A 5 ns maximum step stopped on a timestep too small at the crossings ss_cold_3v6 and ff_cold_wcs.
.ic v(xmacro_a.xblocks.xls_bias.x1)=0 v(xmacro_a.xblocks.xls_bias.x2)={vdd} v(xmacro_a.xblocks.xls_ota.x1)=0 v(xmacro_a.xblocks.xls_ota.x2)={vdd} v(xmacro_a.xblocks.xls_sel0.x1)=0 v(xmacro_a.xblocks.xls_sel0.x2)={vdd} v(xmacro_a.xblocks.xls_sel1.x1)=0 v(xmacro_a.xblocks.xls_sel1.x2)={vdd} v(xmacro_a.xblocks.xls_sel2.x1)=0 v(xmacro_a.xblocks.xls_sel2.x2)={vdd} v(xmacro_a.xblocks.xls_sel3.x1)=0 v(xmacro_a.xblocks.xls_sel3.x2)={vdd} v(xmacro_a.xblocks.xls_out.x1)=0 v(xmacro_a.xblocks.xls_out.x2)={vdd}
.ic v(xmacro_b.xblocks.xls_bias.x1)={vdd} v(xmacro_b.xblocks.xls_bias.x2)=0 v(xmacro_b.xblocks.xls_ota.x1)={vdd} v(xmacro_b.xblocks.xls_ota.x2)=0 v(xmacro_b.xblocks.xls_sel0.x1)={vdd} v(xmacro_b.xblocks.xls_sel0.x2)=0 v(xmacro_b.xblocks.xls_sel1.x1)={vdd} v(xmacro_b.xblocks.xls_sel1.x2)=0 v(xmacro_b.xblocks.xls_sel2.x1)={vdd} v(xmacro_b.xblocks.xls_sel2.x2)=0 v(xmacro_b.xblocks.xls_sel3.x1)={vdd} v(xmacro_b.xblocks.xls_sel3.x2)=0 v(xmacro_b.xblocks.xls_out.x1)={vdd} v(xmacro_b.xblocks.xls_out.x2)=0
.ic v(xmacro_a.xblocks.xdet.d)=0 v(xmacro_b.xblocks.xdet.d)=0
.ic v(xmacro_a.xblocks.xdet.db)={vdd} v(xmacro_b.xblocks.xdet.db)={vdd}
.ic v(xmacro_a.xblocks.hold)=0 v(xmacro_b.xblocks.hold)=0
.ic v(out_a)=0 v(out_b)=0

.option method=gear reltol=1e-4 rshunt=1e13

.control
* Every node is kept for the stress and rail figures, from 1.5 us on, when the forced start is over.
save all
tran 2n 9u 1.5u 1n uic
write stress.raw

* CHANNELS ON
* A channel counts as on while its NMOS gate is above 1 V or its PMOS gate is more than 1 V
* below VDD33, which is short of conducting for any tap in the 0.5 to 1.7 V range.
let time_mask = time ge 1.5u
let on_a = (((v(xmacro_a.xblocks.g0) gt 1) or (v(xmacro_a.xblocks.gb0) lt (v(vdd33) - 1))) + ((v(xmacro_a.xblocks.g1) gt 1) or (v(xmacro_a.xblocks.gb1) lt (v(vdd33) - 1))) + ((v(xmacro_a.xblocks.g2) gt 1) or (v(xmacro_a.xblocks.gb2) lt (v(vdd33) - 1))) + ((v(xmacro_a.xblocks.g3) gt 1) or (v(xmacro_a.xblocks.gb3) lt (v(vdd33) - 1)))) * time_mask
let on_b = (((v(xmacro_b.xblocks.g0) gt 1) or (v(xmacro_b.xblocks.gb0) lt (v(vdd33) - 1))) + ((v(xmacro_b.xblocks.g1) gt 1) or (v(xmacro_b.xblocks.gb1) lt (v(vdd33) - 1))) + ((v(xmacro_b.xblocks.g2) gt 1) or (v(xmacro_b.xblocks.gb2) lt (v(vdd33) - 1))) + ((v(xmacro_b.xblocks.g3) gt 1) or (v(xmacro_b.xblocks.gb3) lt (v(vdd33) - 1)))) * time_mask
let channels = vector(2)
let channels[0] = vecmax(on_a)
let channels[1] = vecmax(on_b)
let channels_on_max = vecmax(channels)
echo "channels_on_max = $&channels_on_max"
meas tran awake_a find on_a at=5.9u
meas tran awake_b find on_b at=5.9u
let awake_channels = min(awake_a, awake_b)
echo "awake_channels = $&awake_channels"

* VDD33 CURRENT WHILE VDDL IS ABSENT
meas tran late_a avg i(vdd33_a) from=3.5u to=4u
meas tran late_b avg i(vdd33_b) from=3.5u to=4u
meas tran dip_a avg i(vdd33_a) from=7.5u to=8u
meas tran dip_b avg i(vdd33_b) from=7.5u to=8u
meas tran awake_a_a avg i(vdd33_a) from=5.5u to=6u
let absent = vector(4)
let absent[0] = abs(late_a)
let absent[1] = abs(late_b)
let absent[2] = abs(dip_a)
let absent[3] = abs(dip_b)
let idd33_absent_na = vecmax(absent) * 1e9
let idd33_awake_ua = abs(awake_a_a) * 1e6
echo "idd33_absent_na = $&idd33_absent_na"
echo "idd33_awake_ua = $&idd33_awake_ua"
.endc
.end
