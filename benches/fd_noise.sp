* fd_noise: input-referred differential noise at 100 kHz in track, a .noise estimate

* The figure is the noise of the difference that the sampling capacitors hold, top plate less
* bottom plate on each side, referred to a differential source at the two 10 kohm taps.

* SUPPLY AND GATE LEVELS, TRACK
Vdd vdd 0 {vdd}
Vsi si 0 {vdd}
Vsib sib 0 0
Vaz az 0 {vdd}
Vazb azb 0 0
Vfl fl 0 0
Vflb flb 0 {vdd}

* DIFFERENTIAL SOURCE ON CHANNEL 0, 10 KOHM EACH SIDE
Vcms cms 0 1.1
Vdiff dsrc 0 dc 0 ac 1
Esp srcp cms dsrc 0 0.5
Esn srcn cms dsrc 0 -0.5
Rp0 srcp inp0 10k
Rn0 srcn inn0 10k
Vtap1 tap1 0 0.5
Vtap2 tap2 0 1.7
Vtap3 tap3 0 1.3
Rp1 tap1 inp1 10k
Rp2 tap2 inp2 10k
Rp3 tap3 inp3 10k
Rn1 tap1 inn1 10k
Rn2 tap2 inn2 10k
Rn3 tap3 inn3 10k
Xmuxp inp0 inp1 inp2 inp3 vdd 0 0 vdd 0 vdd 0 vdd mux_p vdd 0 mux4
Xmuxn inn0 inn1 inn2 inn3 vdd 0 0 vdd 0 vdd 0 vdd mux_n vdd 0 mux4
XCwp mux_p 0 cparasitic c=30f
XCwn mux_n 0 cparasitic c=30f

* SIGNAL PATH
Vvcm vcm_src 0 1.1
Rvcm vcm_src vcm 1k
Xbias vdd 0 vbp vcn vcp vdd 0 bias
Xsample mux_p mux_n xp xn ota_p ota_n si sib az azb fl flb 0 vdd 0 vdd 0 fd_sample
Xota xn xp ota_p ota_n cmc vbp vcn vcp vdd 0 vdd 0 fd_ota_core
Xcmfb ota_p ota_n vcm cmc vbp vcn vcp vdd 0 vdd 0 fd_cmfb
Xswp ota_p outp vdd 0 vdd 0 outsw
Xswn ota_n outn vdd 0 vdd 0 outsw
XCap outp 0 cap_cmim w=36.5u l=36.5u
XCan outn 0 cap_cmim w=36.5u l=36.5u
XCwop ota_p 0 cparasitic c=30f
XCwon ota_n 0 cparasitic c=30f
* quad well junction on tail (fd_gain)
Xwell xota.tail 0 cparasitic c=76.4f

* SAMPLED DIFFERENCE
Bsamp samp 0 V = v(xsample.top_p) - v(xp) - v(xsample.top_n) + v(xn)

* STARTING GUESS (fd_loop)
.option itl1=1000
.nodeset v(ota_p)=1.1 v(ota_n)=1.1 v(xp)=1.1 v(xn)=1.1 v(cmc)=0.93
.nodeset v(xota.tail)=1.8 v(xota.x3)=0.23 v(xota.x4)=0.23 v(xota.n5)=2.35 v(xota.n6)=2.35
.nodeset v(xota.g3)=0.67 v(xota.g4)=0.67 v(xcmfb.avg)=1.8 v(xcmfb.cs)=0.95 v(xcmfb.pb)=2.5

.control
* one point at 100 kHz, because meas does not read noise plots
noise v(samp) Vdiff lin 1 100k 100k
setplot noise1
let input_nv = inoise_spectrum * 1e9
let output_nv = onoise_spectrum * 1e9
echo "input_nv = $&input_nv"
echo "output_nv = $&output_nv"
.endc
.end
