* headroom: vds - vdsat of every OTA device in unity gain at 0.5, 1.0 and 1.7 V input

* SUPPLY AND SOURCE
Vdd vdd 0 {vdd}
Vsrc src 0 1.0
Rsrc src inp 10k

* BUFFER WITH ITS LOAD
Xbias vdd 0 vbp vcn vcp vdd 0 bias
Xota inp ota_out ota_out vbp vcn vcp vdd 0 vdd 0 ota_core
* quad well junction on tail, left out by the extraction (gain bench)
Xwell xota.tail 0 cparasitic c=76.4f
Xsw ota_out out vdd 0 vdd 0 outsw
Xcs out 0 cap_cmim w=36.5u l=36.5u

* PROBES
* The extracted core renames its devices but keeps its labelled nets, so every OTA device is
* copied here as one finger of its width and length, on copies of the core's node voltages. The
* copies draw nothing from the core or its supply, and the probe's vds and vdsat are those of
* the device.
Bt0 c_t0 0 V=v(xota.t0)
Btail c_tail 0 V=v(xota.tail)
Bx3 c_x3 0 V=v(xota.x3)
Bx4 c_x4 0 V=v(xota.x4)
Bg3 c_g3 0 V=v(xota.g3)
Bg4 c_g4 0 V=v(xota.g4)
Bd3b c_d3b 0 V=v(xota.d3b)
Bd4b c_d4b 0 V=v(xota.d4b)
Bn5 c_n5 0 V=v(xota.n5)
Bs7 c_s7 0 V=v(xota.s7)
Bs8 c_s8 0 V=v(xota.s8)
Bout c_out 0 V=v(ota_out)
Bvdd c_vdd 0 V=v(vdd)

XPm0 c_t0 vbp c_vdd c_vdd sg13_hv_pmos w=5.18u l=1u
XPm1a c_x3 inp c_tail c_tail sg13_hv_pmos w=5.6u l=0.6u
XPm1b c_g4 inp c_tail c_tail sg13_hv_pmos w=5.6u l=0.6u
XPm2a c_x4 ota_out c_tail c_tail sg13_hv_pmos w=5.6u l=0.6u
XPm2b c_g3 ota_out c_tail c_tail sg13_hv_pmos w=5.6u l=0.6u
XPm3a c_x3 c_g3 0 0 sg13_hv_nmos w=9.4u l=1u
XPm3b c_d3b c_g3 0 0 sg13_hv_nmos w=9.4u l=1u
XPm4a c_x4 c_g4 0 0 sg13_hv_nmos w=9.4u l=1u
XPm4b c_d4b c_g4 0 0 sg13_hv_nmos w=9.4u l=1u
XPm11 c_g3 vcn c_d3b 0 sg13_hv_nmos w=10u l=1.5u
XPm12 c_g4 vcn c_d4b 0 sg13_hv_nmos w=10u l=1.5u
XPm5 c_n5 vcn c_x3 0 sg13_hv_nmos w=10u l=1.5u
XPm6 c_out vcn c_x4 0 sg13_hv_nmos w=10u l=1.5u
XPm7 c_n5 vcp c_s7 c_vdd sg13_hv_pmos w=8.7u l=1u
XPm8 c_out vcp c_s8 c_vdd sg13_hv_pmos w=8.7u l=1u
XPm9 c_s7 c_n5 c_vdd c_vdd sg13_hv_pmos w=8.7u l=1u
XPm10 c_s8 c_n5 c_vdd c_vdd sg13_hv_pmos w=8.7u l=1u

* REFERENCE CURRENT
* A copy of the bias unit MP1 on a copy of VBP, so the figure also holds for an extracted bias.
Bvbp c_vbp 0 V=v(vbp)
XPref d_ref c_vbp c_vdd c_vdd sg13_hv_pmos w=5.18u l=1u
Vref d_ref c_vbp 0

.control
let overall = 10
foreach level 050 100 170
  let vin = $level / 100
  alter vsrc dc = $&vin
  op

  * worst device
  * The enable switch MS0 and the power-down pulls sit in triode by design and are left out.
  let worst = 10
  set name = none
  foreach d m0 m1a m1b m2a m2b m7 m8 m9 m10
    let margin = abs(@n.xp{$d}.nsg13_hv_pmos[vds]) - abs(@n.xp{$d}.nsg13_hv_pmos[vdss])
    if margin < worst
      let worst = margin
      set name = $d
    end
  end
  foreach d m3a m3b m4a m4b m5 m6 m11 m12
    let margin = @n.xp{$d}.nsg13_hv_nmos[vds] - @n.xp{$d}.nsg13_hv_nmos[vdss]
    if margin < worst
      let worst = margin
      set name = $d
    end
  end

  let head_mv = worst * 1000
  let out_v = v(ota_out)
  let idd_ua = -i(vdd) * 1e6
  echo "headroom_mv_in$level = $&head_mv"
  echo "out_v_in$level = $&out_v"
  echo "idd_ua_in$level = $&idd_ua"
  echo "worst device at input $level: $name"
  if worst < overall
    let overall = worst
  end
end

let headroom_mv = overall * 1000
let iref_ua = abs(i(vref)) * 1e6
echo "headroom_mv = $&headroom_mv"
echo "iref_ua = $&iref_ua"
.endc
.end
