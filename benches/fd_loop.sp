* fd_loop: differential and common-mode loop gains in track and in hold, by double injection

* SUPPLY AND GATE LEVELS
Vdd vdd 0 {vdd}
Vsi si 0 {vdd}
Vsib sib 0 0
Vaz az 0 {vdd}
Vazb azb 0 0
Vfl fl 0 0
Vflb flb 0 {vdd}

* CHANNEL 0 OF BOTH MUXES, 10 KOHM SOURCES, ZERO DIFFERENCE AT VCM
Vsrc src 0 1.1
Rp0 src inp0 10k
Rn0 src inn0 10k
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
Xota xn_b xp_b ota_p ota_n cmc_b vbp vcn vcp vdd 0 vdd 0 fd_ota_core
Xcmfb ota_p ota_n vcm cmc_a vbp vcn vcp vdd 0 vdd 0 fd_cmfb
Xswp ota_p outp vdd 0 vdd 0 outsw
Xswn ota_n outn vdd 0 vdd 0 outsw
XCap outp 0 cap_cmim w=36.5u l=36.5u
XCan outn 0 cap_cmim w=36.5u l=36.5u
XCwop ota_p 0 cparasitic c=30f
XCwon ota_n 0 cparasitic c=30f
* quad well junction on tail (fd_gain)
Xwell xota.tail 0 cparasitic c=76.4f

* HOLD OPERATING POINT
* In hold x_p and x_n keep the charge of the track phase. The inductors give them the track
* level at DC and are open over the sweep.
Lhp ota_p xp 1G
Lhn ota_n xn 1G

* LOOP BREAKS
* A series source and a shunt current at each OTA input and at the CMC pin. Two runs of each
* give the loop gain with the loading of both sides kept (Middlebrook's double injection).
Vip xp_b xp dc 0 ac 0
Vin xn_b xn dc 0 ac 0
Iip 0 xp_b dc 0 ac 0
Iin 0 xn_b dc 0 ac 0
Vic cmc_b cmc_a dc 0 ac 0
Iic 0 cmc_b dc 0 ac 0

* STARTING GUESS
* With both inputs on the outputs the solver's gmin steps walk towards the state with the
* outputs high and every branch off, which only the 0.15 uA bleed leaves. The guess starts the
* solver near VCM.
.option itl1=1000
.nodeset v(ota_p)=1.1 v(ota_n)=1.1 v(xp)=1.1 v(xn)=1.1 v(xp_b)=1.1 v(xn_b)=1.1 v(cmc_a)=0.92 v(cmc_b)=0.92
.nodeset v(xota.tail)=1.8 v(xota.x3)=0.23 v(xota.x4)=0.23 v(xota.n5)=2.35 v(xota.n6)=2.35
.nodeset v(xota.g3)=0.67 v(xota.g4)=0.67 v(xcmfb.avg)=1.8 v(xcmfb.cs)=0.95 v(xcmfb.pb)=2.5

.control
let worst_dm = 1000
let worst_cm = 1000
let vddv = 0

foreach phase 1 2
  set name = track
  if $phase = 2
    set name = hold
    alter vsi dc = 0
    alter vaz dc = 0
    alter vazb dc = $&vddv
    alter vsib dc = $&vddv
    alter vfl dc = $&vddv
    alter vflb dc = 0
  end
  op
  let vddv = v(vdd)
  let cm_mv = ((v(ota_p) + v(ota_n)) / 2 - v(vcm)) * 1000
  let cmc_v = v(cmc_a)
  echo "cm_error_mv_$name = $&cm_mv"
  echo "cmc_v_$name = $&cmc_v"

  * differential, voltage then current
  alter @vip[acmag] = 0.5
  alter @vin[acmag] = -0.5
  ac dec 40 1k 1G
  let tv = -(v(xp) - v(xn)) / (v(xp_b) - v(xn_b))
  set ac_v = $curplot
  alter @vip[acmag] = 0
  alter @vin[acmag] = 0
  alter @iip[acmag] = 0.5
  alter @iin[acmag] = -0.5
  ac dec 40 1k 1G
  alter @iip[acmag] = 0
  alter @iin[acmag] = 0
  let iab = i(vin) - i(vip)
  let ti = -iab / (1 + iab)
  let tvv = {$ac_v}.tv
  let loop = (tvv * ti - 1) / (tvv + ti + 2)
  let loop_db = db(loop)
  let loop_deg = 180 / pi * cph(loop)
  meas ac unity_hz when loop_db=0
  meas ac crossing_deg find loop_deg at=unity_hz
  let pm = 180 + crossing_deg
  let fu = unity_hz / 1e6
  let low_db = loop_db[0]
  echo "pm_{$name}_deg = $&pm"
  echo "unity_mhz_$name = $&fu"
  echo "loop_gain_1khz_db_$name = $&low_db"
  if pm < worst_dm
    let worst_dm = pm
  end

  * common mode, voltage then current
  alter @vic[acmag] = 1
  ac dec 40 1k 1G
  let tv = -v(cmc_a) / v(cmc_b)
  set ac_v = $curplot
  alter @vic[acmag] = 0
  alter @iic[acmag] = 1
  ac dec 40 1k 1G
  alter @iic[acmag] = 0
  let iab = -i(vic)
  let ti = -iab / (1 + iab)
  let tvv = {$ac_v}.tv
  let loop = (tvv * ti - 1) / (tvv + ti + 2)
  let loop_db = db(loop)
  let loop_deg = 180 / pi * cph(loop)
  meas ac cm_unity_hz when loop_db=0
  meas ac cm_crossing_deg find loop_deg at=cm_unity_hz
  let pm = 180 + cm_crossing_deg
  let fu = cm_unity_hz / 1e6
  let low_db = loop_db[0]
  echo "cm_pm_{$name}_deg = $&pm"
  echo "cm_unity_mhz_$name = $&fu"
  echo "cm_loop_gain_1khz_db_$name = $&low_db"
  if pm < worst_cm
    let worst_cm = pm
  end
end

let phase_margin_deg = worst_dm
let cm_phase_margin_deg = worst_cm
echo "phase_margin_deg = $&phase_margin_deg"
echo "cm_phase_margin_deg = $&cm_phase_margin_deg"
.endc
.end
