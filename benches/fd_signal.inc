* the signal path alone, VCM 1.12 V, +1.0 V on channel 0, its gates from sources in the order
* and at the gaps of phdrv: the wake's ten-cycle first track from 450 ns, then hold

* SUPPLY, VCM AND TAPS
Vdd33 vdd33 0 pwl(0 0 100n {vdd})
Vvcm vcm_src 0 1.12
Rvcm vcm_src vcm 1k
Vp0 srcp0 0 1.5
Vn0 srcn0 0 0.5
Rp0 srcp0 inp0 10k
Rn0 srcn0 inn0 10k
Vp1 srcp1 0 1.7
Vn1 srcn1 0 0.5
Rp1 srcp1 inp1 10k
Rn1 srcn1 inn1 10k

* ENABLES, CHANNEL 0 AND OUTPUT SWITCHES
Vbias bias_en 0 pwl(0 0 150n 0 151n {vdd})
Vbiasb bias_enb 0 pwl(0 0 100n {vdd} 150n {vdd} 151n 0)
Vota ota_en 0 pwl(0 0 450n 0 451n {vdd})
Votab ota_enb 0 pwl(0 0 100n {vdd} 450n {vdd} 451n 0)
Vg0 g0 0 pwl(0 0 450n 0 451n {vdd})
Vgb0 gb0 0 pwl(0 0 100n {vdd} 450n {vdd} 451n 0)
Vgoff goff 0 0
Vgboff gboff 0 pwl(0 0 100n {vdd})

* PHASES
* Track from 450 ns for ten cycles, the first with the outputs equalised, then AZ opens, SI 2 ns
* later and FLIP closes 2 ns after that.
Vsi si 0 pwl(0 0 450n 0 451n {vdd} 952n {vdd} 953n 0)
Vsib sib 0 pwl(0 0 100n {vdd} 450n {vdd} 451n 0 952n 0 953n {vdd})
Vaz az 0 pwl(0 0 450n 0 451n {vdd} 950n {vdd} 951n 0)
Vazb azb 0 pwl(0 0 100n {vdd} 450n {vdd} 451n 0 950n 0 951n {vdd})
Vflip flip 0 pwl(0 0 954n 0 955n {vdd})
Vflipb flipb 0 pwl(0 0 100n {vdd} 954n {vdd} 955n 0)
Vtie tie 0 pwl(0 0 100n {vdd} 450n {vdd} 451n 0)
Veq eq 0 pwl(0 0 450n 0 451n {vdd} 500n {vdd} 501n 0)
Veqb eqb 0 pwl(0 0 100n {vdd} 450n {vdd} 451n 0 500n 0 501n {vdd})

* SIGNAL PATH AS IN THE TOP LEVEL
Xbias bias_en bias_enb vbp vcn vcp vdd33 0 bias
Xmux_p inp0 inp1 inp1 inp1 g0 gb0 goff gboff goff gboff goff gboff mux_p vdd33 0 mux4
Xmux_n inn0 inn1 inn1 inn1 g0 gb0 goff gboff goff gboff goff gboff mux_n vdd33 0 mux4
Xsample mux_p mux_n xp xn otp otn si sib az azb flip flipb eq eqb tie vdd33 0 fd_sample
Xota xn xp otp otn cmc vbp vcn vcp ota_en ota_enb vdd33 0 fd_ota_core
Xcmfb otp otn vcm cmc vbp vcn vcp ota_en ota_enb vdd33 0 fd_cmfb
Xout_p otp outp ota_en ota_enb vdd33 0 outsw
Xout_n otn outn ota_en ota_enb vdd33 0 outsw
Xcsp outp 0 cap_cmim w=36.5u l=36.5u
Xcsn outn 0 cap_cmim w=36.5u l=36.5u
