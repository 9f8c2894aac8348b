* the whole differential variant with its supplies, taps, VCM at 1.08 V and the ADC capacitors;
* the deck that includes it drives CLK, RST_N, EN, CH0, CH1 and SAMPLE and sets the options

* SUPPLIES
* Both ramp from 0 V in 100 ns, so the operating point is the unpowered one. The record
* starts at 200 ns, so its figures cover the variant from its asleep state on.
Vdd33 vdd33 0 pwl(0 0 100n {vdd})
Vddl vddl 0 pwl(0 0 100n {vddl})

* ADC COMMON MODE
* The low end of the VCM range, where the quad's common mode in hold reaches 1.56 V on channel 3.
Vvcm vcm_src 0 1.08
Rvcm vcm_src vcm 1k

* DIFFERENTIAL TAPS, 10 KOHM A PIN
* Channel 0 carries the wake-up's +1.0 V, channels 1 and 2 the full-range -1.2 V and +1.2 V,
* and channel 3 a small difference near the top of the input range.
Vp0 srcp0 0 1.5
Vn0 srcn0 0 0.5
Vp1 srcp1 0 0.5
Vn1 srcn1 0 1.7
Vp2 srcp2 0 1.7
Vn2 srcn2 0 0.5
Vp3 srcp3 0 1.7
Vn3 srcn3 0 1.6
Rp0 srcp0 inp0 10k
Rn0 srcn0 inn0 10k
Rp1 srcp1 inp1 10k
Rn1 srcn1 inn1 10k
Rp2 srcp2 inp2 10k
Rn2 srcn2 inn2 10k
Rp3 srcp3 inp3 10k
Rn3 srcn3 inn3 10k

* VARIANT
Xdut inp0 inp1 inp2 inp3 inn0 inn1 inn2 inn3 outp outn vcm clk rst_n en ch0 ch1 sample ready vdd33 vddl 0
+ foster_mux_fd

* ADC SAMPLING CAPACITORS, 2 PF A SIDE
Xcsp outp 0 cap_cmim w=36.5u l=36.5u
Xcsn outn 0 cap_cmim w=36.5u l=36.5u
.ic v(outp)=0 v(outn)=0
