* fd_gain: differential open-loop DC gain of fd_ota_core, CMFB closed, outputs at VCM

* SUPPLIES AND REFERENCES
* The bias has its own supply, so idd_ua is the core and the CMFB alone.
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Vvcm vcm_src 0 1.1
Rvcm vcm_src vcm 1k
Vin inp 0 dc 1.1 ac 1

* CORE, CMFB AND LOADS
Xbias vddb 0 vbp vcn vcp vddb 0 bias
Xota inp inn ota_p ota_n cmc vbp vcn vcp vdd 0 vdd 0 fd_ota_core
Xcmfb ota_p ota_n vcm cmc vbp vcn vcp vdd 0 vdd 0 fd_cmfb
Xswp ota_p outp vdd 0 vdd 0 outsw
Xswn ota_n outn vdd 0 vdd 0 outsw
XCap outp 0 cap_cmim w=36.5u l=36.5u
XCan outn 0 cap_cmim w=36.5u l=36.5u

* WELL JUNCTION OF THE QUAD
* The same estimate as the single-ended quad (76.4 fF), which the drawn core is expected to repeat.
Xwell xota.tail 0 cparasitic c=76.4f

* DC FEEDBACK
* INN follows ota_p through a corner near 1e-10 Hz, so the outputs sit at VCM plus the input
* difference and the loop is open at every frequency of the sweep.
Rfb ota_p inn 1G
Cfb inn 0 1

.control
let swing = 1000
let idd_ua = 0
foreach level 050 170 110
  let vin = $level / 100
  alter vin dc = $&vin
  op
  let p_v = v(ota_p)
  let n_v = v(ota_n)
  let cm_mv = ((p_v + n_v) / 2 - v(vcm)) * 1000
  echo "outp_v_$level = $&p_v"
  echo "outn_v_$level = $&n_v"
  echo "cm_error_mv_$level = $&cm_mv"
  let idd_ua = -i(vdd) * 1e6

  ac dec 10 0.1 10
  let gain = vm(ota_p, ota_n) / vm(inp)
  let gain_db = db(gain[0])
  echo "dc_gain_db_$level = $&gain_db"
  if $level ne 110
    if gain_db < swing
      let swing = gain_db
    end
  end
end

let dc_gain_db = gain_db
echo "dc_gain_db = $&dc_gain_db"
echo "dc_gain_swing_db = $&swing"
echo "idd_ua = $&idd_ua"
.endc
.end
