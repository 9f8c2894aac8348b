* fd_pd: power-down current, whole variant asleep, VDD33 split per group of blocks
.include cells/foster_mux_fd.spice

* SUPPLIES, ONE AMMETER A GROUP
* Both supplies ramp from 0 V in 100 ns, so the operating point is the unpowered one. The
* waveform is kept from 0.5 us only, so the stress figures cover the asleep state, not the ramp.
Vdd33 vdd33 0 pwl(0 0 100n {vdd})
Vddl vddl 0 pwl(0 0 100n {vddl})
Vls vdd33 vdd_ls 0
Vbias vdd33 vdd_bias 0
Vota vdd33 vdd_ota 0
Vsw vdd33 vdd_sw 0
Vctl vddl vddl_ctl 0

* TAPS AT THE TOP OF THE RANGE, VCM PRESENT
Vvcm vcm_src 0 1.12
Rvcm vcm_src vcm 1k
Vp0 srcp0 0 1.7
Vp1 srcp1 0 1.7
Vp2 srcp2 0 1.7
Vp3 srcp3 0 1.7
Vn0 srcn0 0 1.7
Vn1 srcn1 0 1.7
Vn2 srcn2 0 1.7
Vn3 srcn3 0 1.7
Rp0 srcp0 inp0 10k
Rp1 srcp1 inp1 10k
Rp2 srcp2 inp2 10k
Rp3 srcp3 inp3 10k
Rn0 srcn0 inn0 10k
Rn1 srcn1 inn1 10k
Rn2 srcn2 inn2 10k
Rn3 srcn3 inn3 10k

* CONTROLS ASLEEP
* Kit buffers hold every control low, as the sequencer leaves them asleep. The sequencer's own
* VDDL leakage is that of the single-ended pd bench and is not part of this supply split.
Xb_bias bias_en 0 vddl_ctl 0 sg13g2_buf_1
Xb_ota ota_en 0 vddl_ctl 0 sg13g2_buf_1
Xb_sel0 sel0 0 vddl_ctl 0 sg13g2_buf_1
Xb_sel1 sel1 0 vddl_ctl 0 sg13g2_buf_1
Xb_sel2 sel2 0 vddl_ctl 0 sg13g2_buf_1
Xb_sel3 sel3 0 vddl_ctl 0 sg13g2_buf_1
Xb_out out_en 0 vddl_ctl 0 sg13g2_buf_1
Xb_track track 0 vddl_ctl 0 sg13g2_buf_1
Xb_eq equalise 0 vddl_ctl 0 sg13g2_buf_1
Xb_ph ph_en 0 vddl_ctl 0 sg13g2_buf_1

* BLOCKS WIRED AS IN THE TOP LEVEL
Xblocks inp0 inp1 inp2 inp3 inn0 inn1 inn2 inn3 outp outn vcm bias_en ota_en sel0 sel1 sel2 sel3 out_en
+ track equalise ph_en vdd_ls vdd_bias vdd_ota vdd_sw vddl 0 foster_mux_fd_blocks
Xcsp outp 0 cap_cmim w=36.5u l=36.5u
Xcsn outn 0 cap_cmim w=36.5u l=36.5u
.ic v(outp)=0 v(outn)=0

* Asleep, several nodes have no DC path but junction leakage. rshunt gives each node 1e13 ohm.
.option method=gear reltol=1e-4 abstol=1e-12 vntol=1e-7 rshunt=1e13

.control
save all
tran 1n 2u 0.5u 10n
write stress.raw
meas tran idd33_a avg i(vdd33) from=1.5u to=2u
meas tran iddl_a avg i(vddl) from=1.5u to=2u
meas tran ictl_a avg i(vctl) from=1.5u to=2u
meas tran ils_a avg i(vls) from=1.5u to=2u
meas tran ibias_a avg i(vbias) from=1.5u to=2u
meas tran iota_a avg i(vota) from=1.5u to=2u
meas tran isw_a avg i(vsw) from=1.5u to=2u
let idd33_na = -idd33_a * 1e9
let iddl_na = -(iddl_a + ictl_a) * 1e9
let ls_na = ils_a * 1e9
let bias_na = ibias_a * 1e9
let ota_na = iota_a * 1e9
let sw_na = isw_a * 1e9
echo "idd33_na = $&idd33_na"
echo "iddl_na = $&iddl_na"
echo "ls_na = $&ls_na"
echo "bias_na = $&bias_na"
echo "ota_na = $&ota_na"
echo "sw_na = $&sw_na"
.endc
.end
