# ota_core layout

The OTA core is drawn by `layout/ota_core.py`, a gdstk script that places the kit's SG13_dev PCells (nmosHV, pmosHV, cmim, rppd) and adds its own gate straps, tap rings and wiring. `make layout` writes `build/gds/ota_core.gds`. The script reads W, L and ng of every device from the device lines of `cells/ota_core.spice`, so a size change there is picked up on the next build. It stops with a message when the floorplan no longer draws a device's ng fingers, when devices that share a diffusion differ in L or finger width, or when a finger is off the 10 nm grid (the PCell then draws no contacts and says nothing).

![ota_core layout](ota_core_layout.png)

The picture is rendered from the GDS by `layout/render.py` with the kit's layer colours.

## Floorplan

The core is 94.9 um by 108.3 um (10271 um2, `ota_core.area_um2` of `signoff run signoff/ota_core.toml`). A vertical channel of Metal3 trunks, one a net, runs through the middle. Every device row gets Metal2 tracks, one a net, with a Via1 on each source or drain stripe of that net, and the tracks run to the channel. Blocks east of the channel reach their trunks on Metal2. The quad, the two capacitors and Rz sit west of it, and their wires cross the channel on Metal4, so they never meet the Metal2 coming from the east.

| Place | Contents | Ring |
|---|---|---|
| east, bottom | the pulls MSx3 MSg3 MSg4 MSx4, two mirror rows, then M5 M6, M11 M12 and M6 M5 | ptap ring on VSS |
| east, top | M9 M7 M8 M10, then M0 MS0, then the pulls MSs7 MSn5 MSt0 MSs8 | NWell with an ntap ring on VDD |
| west, top | the input quad, two rows | own NWell with an ntap ring on tail |
| west, middle | Cz (cap_cmim 31.6 um by 31.6 um) with Rz (rppd 1 um by 7.69 um) beside it | |
| west, bottom | Cc, cap_cmim 40.8 um by 40.8 um | |

Gates are joined by a poly bar with contacts and a Metal1 strap, above the row for one gate net and below it for the other. Each capacitor has its top plate (TopMetal1) on its first node (OUT for Cc, cz for Cz) and its Metal5 plate on VSS. The top plate leaves through TopVia1 to a Metal5 island and a via stack onto its trunk. M5 and M6 are drawn as two PCells of half their fingers each, in the first and third cascode rows, so that no row grows wider than the mirror rows. The ports are labelled on the Metal3 trunks at the top edge of the channel (pin and text on 30/2, text on 30/25).

Trunk order matters for the loop. INP lies two trunks away from OUT and from INN, with VSS and VDD between them. In the first order, with INP beside OUT, the extraction gave 7.5 fF from INP to OUT and 8.4 fF from INP to INN.

## Matching

| Group | Pattern, one letter a pair of fingers | Dummies |
|---|---|---|
| Quad, upper row | M1a M1b M2a M2b M2b M2a M1b M1a | one finger at each end, all terminals on tail |
| Quad, lower row | M2a M2b M1a M1b M1b M1a M2b M2a | one finger at each end, all terminals on tail |
| Mirrors, upper row | M3a M4a M4a M4b M3b M3a M4a M3a | one finger at each end, all terminals on VSS |
| Mirrors, lower row | M3a M4a M3a M3b M4b M4a M4a M3a | one finger at each end, all terminals on VSS |

In the quad, the INP pair and the INN pair form ABBA over BAAB, and each of the four halves is symmetric about the centre of its row, so all four share one centroid. Each pair of fingers shares its drain, and the tail is the shared source between pairs. In the lower mirror row, M3a takes pair slots 0, 2 and 7 and M3b slot 3 (centroid 3 for both), and M4a takes slots 1, 5 and 6 and M4b slot 4 (centroid 4 for both), so each 3:1 mirror shares one centroid within the row. The upper row is the lower one mirrored, where both centroids move to 4 and 3, so over the two rows all four devices share the centre of the array. The cascodes, the PMOS mirror and the switches are single PCells placed symmetrically in their rows.

The dummies' gates are tied to their source net, so netgen drops them as shorted devices.

## Latch-up and taps

The NMOS block sits inside a ptap ring. Our own measurement (`python3 -m foster_mux.rules build/gds/ota_core.gds`, bench `rules`) puts every part of the N+ area outside an NWell within 17.8 um of a substrate tie, against 20 um for LU.b, and finds no space beside wide Metal1 to Metal5 or TopMetal2 under its bar. Both wells are closed by ntap rings. All tracks, straps and ring metal are 0.3 um wide at 0.3 um space, so the wide-metal rules can only apply near the capacitor plates and their Metal4 and Metal5 connections.

## Results

`signoff run signoff/ota_core.toml` ends in SIGNOFF PASS. KLayout's deck finds no DRC error, and LVS matches the 156 extracted devices (each MOS finger is one) against the schematic after parallel fingers are merged and the shorted dummies dropped. The planted fault (below) is caught.

Magic's extraction (capacitance only) gives 624.3 fF of wiring in all (`ota_core.wiring_fF`). The schematic carried 135 fF of wire loads before the core was drawn. The largest node totals are VCN 132.2 fF, g4 94.9 fF, x3 94.5 fF, x4 89.8 fF and g3 89.1 fF. The largest couplings are VCN to VSS (84.7 fF), whose gate bars and straps run the length of three cascode rows, g4 and g3 to VSS (28.7 fF and 27.2 fF), OUT to VSS (25.1 fF) and x3 to x4 (22.7 fF). INP and INN carry 21.4 fF and 24.4 fF, of which 10.9 fF and 12.0 fF go to tail. The quad's gate bars and straps run over its own well, which is tail.

The table compares the extracted core with its schematic at the same sizes, which no longer carries wire loads (`signoff sim ... --schematic`).

| Figure | Bench and corner | Schematic | Extracted |
|---|---|---|---|
| dc_gain_db (1.0 V output) | gain, tt | 81.5 | 81.5 |
| dc_gain_db | gain, ss_cold | 82.2 | 82.2 |
| dc_gain_db | gain, ss_hot | 80.0 | 80.0 |
| dc_gain_db | gain, ff_cold | 81.4 | 81.4 |
| dc_gain_db | gain, ff_hot | 80.0 | 80.0 |
| dc_gain_swing_db (0.5 and 1.7 V) | gain, ss_hot | 73.0 | 73.0 |
| dc_gain_swing_db | gain, ff_hot | 70.5 | 70.5 |
| phase_margin_deg | loop, ff_cold | 64.5 | 63.9 |
| phase_margin_deg | loop, tt | 69.7 | 69.0 |
| gain_margin_db | loop, ff_cold | 15.5 | 14.0 |
| unity_mhz | loop, ff_cold | 23.2 | 23.3 |
| unity_mhz | loop, tt | 17.8 | 17.8 |
| wakeup_us | scan, ss_cold | 0.612 | 0.624 |
| settle_ns (channel_switch) | scan, ss_cold | 228.9 | 227.9 |
| error_mv (function) | scan, ss_cold | 0.124 | 0.134 |
| hold_error_mv (sample_hold) | scan, ss_cold | 0.422 | 0.406 |
| wake_overshoot_mv | scan, ss_cold | 29.8 | 36.5 |

The extracted gain figures come from `gain` (benches/core_gain.sp) in `signoff/ota_core.toml`, and `gain` in `signoff/foster_mux.toml` gave the same at ss_hot and ff_hot. The DC gain does not depend on capacitance, so it is unchanged. The phase margin loses 0.6 to 0.7 deg, the gain margin 1.5 dB at ff_cold, and the wake-up 12 ns with 6.7 mV more overshoot.

The first floorplan, drawn for the earlier sizes (one mirror row, 1 um cascodes, Cc alone), was 6507 um2 with 361.6 fF of wiring. It gave 61.6 deg at ff_cold against 60.9 deg for its schematic with wire loads, and the same DC gain at every corner. The second, for the resized core before the sleep pulls and the new VCN bias, was 9797 um2 with 577.8 fF and gave 63.8 deg at ff_cold.

## Planted fault

`tests/faults/quad_well_on_vdd.patch` joins the quad's ntap ring to VDD instead of tail, which is the usual well tie and an easy slip here. The circuit still works with body effect, so only LVS sees it. The [[fault]] entry in `signoff/ota_core.toml` rebuilds the GDS with `make layout`, and `signoff run signoff/ota_core.toml` reports it caught by lvs.

## Failures met

- **Metal1 under its minimum area (M1.d).** The gate strap of a single-finger device (MSn5) was 0.26 um by 0.3 um. Straps are now at least 0.43 um long.
- **Metal3 under its minimum area (M3.d).** Nets met in one row only (t0, s7 and s8) got a trunk of a single via landing. Such nets now stay on their Metal2 track and get no trunk.
- **Shorts after the quad moved west of the channel.** Its Metal2 tracks met the Metal2 coming from the east block in the channel, and LVS reported ENB and VDD merged with x3, g4 and x4. The west side now crosses the channel on Metal4.
- **Metal3 area again at the Metal4 crossings.** The Metal3 landing of each Via2 and Via3 stack was 0.3 um square. It is now 0.5 um long.
- **The mirrored mirror row did not build.** Reversing the finger list kept each finger's source and drain in their old order, and the script stopped on a finger that shared no net with its neighbour. Each finger's ends are now swapped as well.
- **Port pin past the end of its trunk (Pin.f_M3).** With the labels staggered over 4 um, the pin of EN, whose trunk is short, stuck out below the Metal3. Every port trunk now reaches at least 4 um down from the top edge.
- **function rows not measured at ss_cold after the resizing.** `scan` printed error_mv = 0.123, and signoff took so small a figure against a 5 mV limit for one that lacks its unit prefix. The figure is in mV (foster_mux/scan.py), so the scan bench lists it in `as_printed`.
- **Phase margin 60.4 deg at ff_cold on the first extraction.** OUT and INN trunks lay beside INP, with 7.5 fF and 8.4 fF of coupling into the + input, which hangs on the mux resistance. With INP moved two trunks away the margin was 61.9 deg, and 61.6 deg after the floorplan was compacted from 8829 um2 to 6507 um2.

## Open items

- The `headroom` bench probes the OTA's devices by their schematic names (`@n.xota.xm6...`). The extracted core numbers its devices afresh, so with the layout key set the bench stops with "no such device" and `headroom_margin` gets no figure. The bench needs a way to find the devices in the extracted netlist, or the figure has to come from another bench.
