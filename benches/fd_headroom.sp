* fd_headroom: vds - vdsat of every fd_ota_core and fd_cmfb device in hold at both ends of VCM

* SUPPLY AND COMMON-MODE REFERENCE
Vdd vdd 0 {vdd}
Vvcm vcm_src 0 1.1
Rvcm vcm_src vcm 1k

* CORE, CMFB AND LOADS
Xbias vdd 0 vbp vcn vcp vdd 0 bias
Xota inp inn ota_p ota_n cmc vbp vcn vcp vdd 0 vdd 0 fd_ota_core
Xcmfb ota_p ota_n vcm cmc vbp vcn vcp vdd 0 vdd 0 fd_cmfb
* quad well junction on tail (fd_gain)
Xwell xota.tail 0 cparasitic c=76.4f
Xswp ota_p outp vdd 0 vdd 0 outsw
Xswn ota_n outn vdd 0 vdd 0 outsw
XCap outp 0 cap_cmim w=36.5u l=36.5u
XCan outn 0 cap_cmim w=36.5u l=36.5u

* HELD STATE
* In hold the inputs sit at 2 VCM - Vin_cm, and the held difference puts the outputs at VCM plus
* or minus half of it. The sources place the input common mode and close an ideal difference
* loop, so the core holds the outputs where the sampling capacitors would.
.param vicm = 1.1
.param vdif = 1.2
Binp inp 0 V = vicm + (vdif - v(ota_p) + v(ota_n)) / 2
Binn inn 0 V = vicm - (vdif - v(ota_p) + v(ota_n)) / 2

.option itl1=1000
.nodeset v(ota_p)=1.1 v(ota_n)=1.1 v(cmc)=0.93 v(xota.x3)=0.23 v(xota.x4)=0.23
.nodeset v(xota.n5)=2.35 v(xota.n6)=2.35 v(xcmfb.avg)=1.8 v(xcmfb.cs)=0.95 v(xcmfb.pb)=2.5

.control
let overall = 10
let idd_ua = 0
foreach vcm 108 112
  foreach vin 050 170
    foreach sign 1 -1
      let vcm_v = $vcm / 100
      let vicm_v = 2 * vcm_v - $vin / 100
      let vdif_v = 1.2 * $sign
      alterparam vicm = $&vicm_v
      alterparam vdif = $&vdif_v
      reset
      alter vvcm dc = $&vcm_v
      op

      * worst device
      * Enable switches, gate switches and asleep pulls sit in triode by design and are left out.
      let worst = 10
      set name = none
      foreach d m0 m1a m1b m2a m2b m7 m8 m9 m10 m13 m14 m15 m16
        let margin = abs(@n.xota.x{$d}.nsg13_hv_pmos[vds]) - abs(@n.xota.x{$d}.nsg13_hv_pmos[vdss])
        if margin < worst
          let worst = margin
          set name = ota.$d
        end
      end
      foreach d m3a m3b m4a m4b m11 m12 m5 m6 m5r m6r mc5 mc6 mbp mbn
        let margin = @n.xota.x{$d}.nsg13_hv_nmos[vds] - @n.xota.x{$d}.nsg13_hv_nmos[vdss]
        if margin < worst
          let worst = margin
          set name = ota.$d
        end
      end
      foreach d mbp mbn mbr mfp mfn mfr mlb mlc
        let margin = abs(@n.xcmfb.x{$d}.nsg13_hv_pmos[vds]) - abs(@n.xcmfb.x{$d}.nsg13_hv_pmos[vdss])
        if margin < worst
          let worst = margin
          set name = cmfb.$d
        end
      end
      foreach d mea meb mka mkb met md
        let margin = @n.xcmfb.x{$d}.nsg13_hv_nmos[vds] - @n.xcmfb.x{$d}.nsg13_hv_nmos[vdss]
        if margin < worst
          let worst = margin
          set name = cmfb.$d
        end
      end

      let head_mv = worst * 1000
      let cm_mv = ((v(ota_p) + v(ota_n)) / 2 - v(vcm)) * 1000
      if $sign > 0
        set case = vcm{$vcm}_in{$vin}_pos
      else
        set case = vcm{$vcm}_in{$vin}_neg
      end
      echo "headroom_mv_$case = $&head_mv"
      echo "cm_error_mv_$case = $&cm_mv"
      let p_v = v(ota_p)
      let tail_v = v(xota.tail)
      echo "outp_v_$case = $&p_v"
      echo "tail_v_$case = $&tail_v"
      echo "worst device in $case: $name"
      if worst < overall
        let overall = worst
      end
      let idd_ua = -i(vdd) * 1e6
    end
  end
end

let headroom_mv = overall * 1000
echo "headroom_mv = $&headroom_mv"
echo "idd_ua = $&idd_ua"
.endc
.end
