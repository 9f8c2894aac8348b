* fd_phases bench for phdrv, fed by two level shifters, TRACK edges both ways and an EN fall and rise

.option method=gear reltol=1e-4 num_threads=1

* SUPPLIES
* Both ramp from 0 V, VDD33 first, so the operating point is that of an unpowered circuit.
* The phase driver has its own ammeter.
Vdd vdd33 0 pwl(0 0 20n {vdd})
Vddl vddl 0 pwl(0 0 30n 0 50n {vddl})
Vdriver vdd33 driver_supply 0

* VDDL DETECTOR
Xdetector vddl hold vdd33 0 vddl_det
XCwire_hold hold 0 cparasitic c=15f

* SEQUENCER OUTPUTS
* track and ph_en as the sequencer gives them: both rise at the OTA cycle, then holds and tracks.
* ph_en falls in a hold at 700 ns and, with track, in a track at 1300 ns.
Vtrack track_source 0 pwl(0 0 100n 0 101n {vddl} 250n {vddl} 251n 0 400n 0 401n {vddl} 550n {vddl} 551n 0
+ 850n 0 851n {vddl} 1000n {vddl} 1001n 0 1150n 0 1151n {vddl} 1300n {vddl} 1301n 0)
Vphase phase_source 0 pwl(0 0 100n 0 101n {vddl} 700n {vddl} 701n 0 850n 0 851n {vddl} 1300n {vddl} 1301n 0)
Rtrack track_source track_drive 1k
Rphase phase_source phase_drive 1k
Xbuffer_track track_in track_drive vddl 0 sg13g2_buf_1
Xbuffer_phase phase_in phase_drive vddl 0 sg13g2_buf_1
XCwire_track_in track_in 0 cparasitic c=10f
XCwire_phase_in phase_in 0 cparasitic c=10f

* LEVEL SHIFTERS
Xshifter_track track_in track trackb hold vddl vdd33 0 lvlshift
Xshifter_phase phase_in enable enableb hold vddl vdd33 0 lvlshift
XCwire_track track 0 cparasitic c=20f
XCwire_trackb trackb 0 cparasitic c=20f
XCwire_enable enable 0 cparasitic c=20f
XCwire_enableb enableb 0 cparasitic c=20f

* PHASE DRIVER
Xdriver track trackb enable enableb si sib az azb flip flipb tie driver_supply 0 phdrv

* SWITCH GATES
* The switches of fd_sample load the phase lines, with their channels held at 1.1 V. The
* equaliser is held open, because its gates come from a level shifter and not from phdrv.
Vsignal signal 0 1.1
Vequalise_off equalise_off 0 0
Xsample signal signal signal signal signal signal si sib az azb flip flipb equalise_off vdd33 tie vdd33 0
+ fd_sample
XCwire_si si 0 cparasitic c=15f
XCwire_sib sib 0 cparasitic c=15f
XCwire_az az 0 cparasitic c=15f
XCwire_azb azb 0 cparasitic c=15f
XCwire_flip flip 0 cparasitic c=15f
XCwire_flipb flipb 0 cparasitic c=15f
XCwire_tie tie 0 cparasitic c=10f

.control
save all
tran 0.1n 1450n 80n 0.5n
write stress.raw

meas tran vdd_v find v(vdd33) at=90n
meas tran vddl_v find v(vddl) at=90n
let half_supply = vdd_v / 2
let half_logic = vddl_v / 2
let start_off = 0.9 * vdd_v
let start_off_b = 0.1 * vdd_v
let missing = 0
let gap = 1
let hold_az = 0
let hold_si = 0
let hold_flip = 0
let track_flip = 0
let track_si = 0
let track_az = 0

* GOING TO HOLD
* A gate pair is off once the NMOS gate is below 0.5 V and the PMOS gate above 1.7 V, outside
* the signal range. An opening pair starts to move when either gate leaves 10% of the supply
* from its rail, and a closing pair when either gate enters the signal range.
foreach edge 250n 550n 1000n
  let t_in = -1
  let az_n = -1
  let az_p = -1
  let si_n_start = -1
  let si_p_start = -1
  let si_n = -1
  let si_p = -1
  let flip_n_start = -1
  let flip_p_start = -1
  let az_half = -1
  let si_half = -1
  let flip_half = -1
  meas tran t_in when v(track_in)=$&half_logic fall=1 td=$edge
  meas tran az_n when v(az)=0.5 fall=1 td=$edge
  meas tran az_p when v(azb)=1.7 rise=1 td=$edge
  meas tran si_n_start when v(si)=$&start_off fall=1 td=$edge
  meas tran si_p_start when v(sib)=$&start_off_b rise=1 td=$edge
  meas tran si_n when v(si)=0.5 fall=1 td=$edge
  meas tran si_p when v(sib)=1.7 rise=1 td=$edge
  meas tran flip_n_start when v(flip)=0.5 rise=1 td=$edge
  meas tran flip_p_start when v(flipb)=1.7 fall=1 td=$edge
  meas tran az_half when v(az)=$&half_supply fall=1 td=$edge
  meas tran si_half when v(si)=$&half_supply fall=1 td=$edge
  meas tran flip_half when v(flip)=$&half_supply rise=1 td=$edge
  if t_in < 0 | az_n < 0 | az_p < 0 | si_n_start < 0 | si_p_start < 0 | si_n < 0 | si_p < 0
    let missing = missing + 1
  end
  if flip_n_start < 0 | flip_p_start < 0 | az_half < 0 | si_half < 0 | flip_half < 0
    let missing = missing + 1
  end
  let gap = min(gap, min(si_n_start, si_p_start) - max(az_n, az_p))
  let gap = min(gap, min(flip_n_start, flip_p_start) - max(si_n, si_p))
  let hold_az = max(hold_az, az_half - t_in)
  let hold_si = max(hold_si, si_half - t_in)
  let hold_flip = max(hold_flip, flip_half - t_in)
end

* GOING TO TRACK
foreach edge 400n 1150n
  let t_in = -1
  let flip_n = -1
  let flip_p = -1
  let si_n_start = -1
  let si_p_start = -1
  let az_n_start = -1
  let az_p_start = -1
  let flip_half = -1
  let si_half = -1
  let az_half = -1
  meas tran t_in when v(track_in)=$&half_logic rise=1 td=$edge
  meas tran flip_n when v(flip)=0.5 fall=1 td=$edge
  meas tran flip_p when v(flipb)=1.7 rise=1 td=$edge
  meas tran si_n_start when v(si)=0.5 rise=1 td=$edge
  meas tran si_p_start when v(sib)=1.7 fall=1 td=$edge
  meas tran az_n_start when v(az)=0.5 rise=1 td=$edge
  meas tran az_p_start when v(azb)=1.7 fall=1 td=$edge
  meas tran flip_half when v(flip)=$&half_supply fall=1 td=$edge
  meas tran si_half when v(si)=$&half_supply rise=1 td=$edge
  meas tran az_half when v(az)=$&half_supply rise=1 td=$edge
  if t_in < 0 | flip_n < 0 | flip_p < 0 | si_n_start < 0 | si_p_start < 0 | az_n_start < 0 | az_p_start < 0
    let missing = missing + 1
  end
  if flip_half < 0 | si_half < 0 | az_half < 0
    let missing = missing + 1
  end
  let gap = min(gap, min(si_n_start, si_p_start) - max(flip_n, flip_p))
  let gap = min(gap, min(az_n_start, az_p_start) - max(flip_n, flip_p))
  let track_flip = max(track_flip, flip_half - t_in)
  let track_si = max(track_si, si_half - t_in)
  let track_az = max(track_az, az_half - t_in)
end

* INPUT TIE
* At the sleep in track TIE may close only once AZ is off, and at each wake AZ may close
* only once TIE is off. TIE counts as off below 0.5 V.
let tie_on = -1
let az_n = -1
let az_p = -1
meas tran tie_on when v(tie)=0.5 rise=1 td=1300n
meas tran az_n when v(az)=0.5 fall=1 td=1300n
meas tran az_p when v(azb)=1.7 rise=1 td=1300n
if tie_on < 0 | az_n < 0 | az_p < 0
  let missing = missing + 1
end
let tie_gap = tie_on - max(az_n, az_p)
foreach edge 100n 850n
  let tie_off = -1
  let az_n_start = -1
  let az_p_start = -1
  meas tran tie_off when v(tie)=0.5 fall=1 td=$edge
  meas tran az_n_start when v(az)=0.5 rise=1 td=$edge
  meas tran az_p_start when v(azb)=1.7 fall=1 td=$edge
  if tie_off < 0 | az_n_start < 0 | az_p_start < 0
    let missing = missing + 1
  end
  let tie_gap = min(tie_gap, min(az_n_start, az_p_start) - tie_off)
end

* SLEEP IN HOLD
let t_sleep = -1
let flip_sleep = -1
let tie_sleep = -1
meas tran t_sleep when v(phase_in)=$&half_logic fall=1 td=700n
meas tran flip_sleep when v(flip)=$&half_supply fall=1 td=700n
meas tran tie_sleep when v(tie)=$&half_supply rise=1 td=700n
if t_sleep < 0 | flip_sleep < 0 | tie_sleep < 0
  let missing = missing + 1
end

if missing > 0
  echo "Error: phdrv missed $&missing groups of phase events"
  quit 1
end

* FIGURES
let phase_gap_ns = gap * 1e9
let tie_gap_ns = tie_gap * 1e9
let hold_az_ns = hold_az * 1e9
let hold_si_ns = hold_si * 1e9
let hold_flip_ns = hold_flip * 1e9
let track_flip_ns = track_flip * 1e9
let track_si_ns = track_si * 1e9
let track_az_ns = track_az * 1e9
let sleep_flip_ns = (flip_sleep - t_sleep) * 1e9
let sleep_tie_ns = (tie_sleep - t_sleep) * 1e9
echo "phase_gap_ns = $&phase_gap_ns"
echo "tie_gap_ns = $&tie_gap_ns"
echo "hold_az_ns = $&hold_az_ns"
echo "hold_si_ns = $&hold_si_ns"
echo "hold_flip_ns = $&hold_flip_ns"
echo "track_flip_ns = $&track_flip_ns"
echo "track_si_ns = $&track_si_ns"
echo "track_az_ns = $&track_az_ns"
echo "sleep_flip_ns = $&sleep_flip_ns"
echo "sleep_tie_ns = $&sleep_tie_ns"

* ASLEEP STATE AND CURRENT
* Every switch open and TIE closed once ph_en has fallen, and the driver's supply current in the
* hold before it and asleep after it, each over 50 ns ending just before the next edge.
meas tran asleep_si max v(si) from=1350n to=1450n
meas tran asleep_az max v(az) from=1350n to=1450n
meas tran asleep_flip max v(flip) from=1350n to=1450n
meas tran asleep_sib min v(sib) from=1350n to=1450n
meas tran asleep_azb min v(azb) from=1350n to=1450n
meas tran asleep_flipb min v(flipb) from=1350n to=1450n
meas tran asleep_tie min v(tie) from=1350n to=1450n
let asleep_high = max(max(asleep_si, asleep_az), asleep_flip)
let asleep_low = vdd_v - min(min(min(asleep_sib, asleep_azb), asleep_flipb), asleep_tie)
let asleep_error_mv = max(asleep_high, asleep_low) * 1e3
echo "asleep_error_mv = $&asleep_error_mv"
meas tran driver_hold avg i(vdriver) from=650n to=700n
meas tran driver_asleep avg i(vdriver) from=1400n to=1450n
let driver_hold_na = abs(driver_hold) * 1e9
let driver_asleep_na = abs(driver_asleep) * 1e9
echo "driver_hold_na = $&driver_hold_na"
echo "driver_asleep_na = $&driver_asleep_na"
.endc

.end
