* gain: OTA open-loop DC gain at 0.5, 1.0 and 1.7 V output, DC loop closed through a bench RC

* SUPPLY AND SOURCE
Vdd vdd 0 {vdd}
Vsrc src 0 dc 1.0 ac 1
Rsrc src inp 10k

* BUFFER WITH ITS LOAD
Xbias vdd 0 vbp vcn vcp vdd 0 bias
Xota inp inn ota_out vbp vcn vcp vdd 0 vdd 0 ota_core
Xsw ota_out out vdd 0 vdd 0 outsw
Xcs out 0 cap_cmim w=36.5u l=36.5u

* DC FEEDBACK
* The RC corner sits near 1e-10 Hz, so the loop is open at every frequency of the sweep.
Rfb ota_out inn 1G
Cfb inn 0 1

.control
let swing = 1000
foreach level 050 170 100
  let vin = $level / 100
  alter vsrc dc = $&vin
  op
  let out_v = v(ota_out)
  echo "out_v_$level = $&out_v"

  ac dec 10 0.1 10
  let gain = vm(ota_out) / vm(inp)
  let gain_db = db(gain[0])
  echo "dc_gain_db_$level = $&gain_db"
  if $level ne 100
    if gain_db < swing
      let swing = gain_db
    end
  end
end

let dc_gain_db = gain_db
echo "dc_gain_db = $&dc_gain_db"
echo "dc_gain_swing_db = $&swing"
let iref_ua = abs(@n.xbias.xmp1.nsg13_hv_pmos[ids]) * 1e6
echo "iref_ua = $&iref_ua"
.endc
.end
