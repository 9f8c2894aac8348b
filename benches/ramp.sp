* ramp: the bias start-up chain through a fast supply ramp and the sleep edges after it

* SUPPLY
* VDD33 rises from 0 V in 100 ns, so the operating point is the unpowered
* one and every node starts at VSS. A supply that rises faster than the chain's channels fill
* is the hardest case for the chain's internal nodes.
Vdd vdd 0 pwl(0 0 100n {vdd})

* COPY A: ASLEEP THROUGH THE RAMP
* BIAS_EN is low through the ramp, then a 300 ns wake at 1 us and a 2 us wake at 2 us, so that
* MUP lifts su10 once from a short and once from a long awake period. Two HV inverters on VDD33
* stand for the level shifter's output stage.
Vbias_en bias_en_src 0 pwl(0 0 1u 0 1.001u {vdd} 1.3u {vdd} 1.301u 0 2u 0 2.001u {vdd} 4u {vdd} 4.001u 0)
Rbias_en bias_en_src bias_en 1k
XNi enb bias_en 0 0 sg13_hv_nmos w=2u l=0.6u
XPi enb bias_en vdd vdd sg13_hv_pmos w=4u l=0.6u
XNo en enb 0 0 sg13_hv_nmos w=2u l=0.6u
XPo en enb vdd vdd sg13_hv_pmos w=4u l=0.6u
XCw1 en 0 cparasitic c=15f
XCw2 enb 0 cparasitic c=15f
* The tap comes up with the supply, so no input sits above a dead VDD33.
Vsrc src 0 pwl(0 0 100n 1.0)
Rsrc src inp 10k
Xbias en enb vbp vcn vcp vdd 0 bias
Xota inp ota_out ota_out vbp vcn vcp en enb vdd 0 ota_core
* quad well junction on tail, left out by the extraction (gain bench)
Xwell xota.tail 0 cparasitic c=76.4f

* REFERENCE CURRENT OF COPY A
* A copy of the bias unit MP1 on copies of VBP and VDD33, so the figure also holds for an extracted
* bias.
Bvdd c_vdd 0 V=v(vdd)
Bvbp c_vbp 0 V=v(vbp)
XPref d_ref c_vbp c_vdd c_vdd sg13_hv_pmos w=5.18u l=1u
Vref d_ref c_vbp 0

* COPY B: AWAKE THROUGH THE RAMP
* BIAS_EN follows the supply, so MUS joins su10 to sk while the chain powers up, and MUP lifts
* su10 from where the awake chain left it at the sleep edge at 0.5 us. A 100 ns wake at 1.5 us
* follows.
Vbias_enB bias_en_srcB 0 pwl(0 0 100n {vdd} 0.5u {vdd} 0.501u 0 1.5u 0 1.501u {vdd} 1.6u {vdd} 1.601u 0)
Rbias_enB bias_en_srcB bias_enB 1k
XNiB enbB bias_enB 0 0 sg13_hv_nmos w=2u l=0.6u
XPiB enbB bias_enB vdd vdd sg13_hv_pmos w=4u l=0.6u
XNoB enB enbB 0 0 sg13_hv_nmos w=2u l=0.6u
XPoB enB enbB vdd vdd sg13_hv_pmos w=4u l=0.6u
XCw1B enB 0 cparasitic c=15f
XCw2B enbB 0 cparasitic c=15f
RsrcB src inpB 10k
XbiasB enB enbB vbpB vcnB vcpB vdd 0 bias
XotaB inpB ota_outB ota_outB vbpB vcnB vcpB enB enbB vdd 0 ota_core
XwellB xotab.tail 0 cparasitic c=76.4f

.option method=gear reltol=1e-4
.control
save all
tran 1n 5u 0 1n uic
write stress.raw

* excursion of every chain node and sk of both copies outside VSS and VDD33 at that instant
* the larger of a and b, point by point, is (a + b + |a - b|) / 2; -VDD33 is below any excursion
let outside = -v(vdd)
foreach node xbias.sk xbias.su1 xbias.su2 xbias.su3 xbias.su4 xbias.su5 xbias.su6 xbias.su7 xbias.su8 xbias.su9 xbias.su10 xbiasb.sk xbiasb.su1 xbiasb.su2 xbiasb.su3 xbiasb.su4 xbiasb.su5 xbiasb.su6 xbiasb.su7 xbiasb.su8 xbiasb.su9 xbiasb.su10
  let below = -v($node)
  let above = v($node) - v(vdd)
  let outside = (outside + below + abs(outside - below)) / 2
  let outside = (outside + above + abs(outside - above)) / 2
end
meas tran worst max outside
let chain_outside_mv = worst * 1e3
echo "chain_outside_mv = $&chain_outside_mv"

* the reference after the long wake
meas tran iref_long avg i(vref) from=3.8u to=3.95u
let iref_ua = abs(iref_long) * 1e6
echo "iref_ua = $&iref_ua"
.endc
.end
