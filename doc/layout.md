# ota_core layout

The OTA core is drawn by `layout/ota_core.py`, a gdstk script that places the kit's SG13_dev PCells (nmosHV, pmosHV, cmim) and adds its own gate straps, tap rings and wiring. `make layout` writes `build/gds/ota_core.gds`. The script reads W, L and ng of every device from the device lines of `cells/ota_core.spice`, so a size change there is picked up on the next build. It stops with a message when a finger pattern no longer gives a device its ng, or when devices that share a diffusion differ in L or finger width.

![ota_core layout](ota_core_layout.png)

The picture is rendered from the GDS by `layout/render.py` with the kit's layer colours.

## Floorplan

The core is 91.8 um by 70.9 um (6507 um2, `ota_core.area_um2` of `signoff run signoff/ota_core.toml`). A vertical channel of Metal3 trunks, one a net, runs through the middle. Every device row gets Metal2 tracks, one a net, with a Via1 on each source or drain stripe of that net, and the tracks run to the channel. Blocks east of the channel reach their trunks on Metal2. The quad and the capacitor sit west of it, and their wires cross the channel on Metal4, so they never meet the Metal2 coming from the east.

| Place | Contents | Ring |
|---|---|---|
| east, bottom | MSg3 MSg4, the mirror row, then M5 M11 M12 M6 | ptap ring on VSS |
| east, top | M9 M7 M8 M10, then M0 MS0, then MSn5 | NWell with an ntap ring on VDD |
| west, top | the input quad, two rows | own NWell with an ntap ring on tail |
| west, bottom | Cc, cap_cmim 40.8 um by 40.8 um | |

Gates are joined by a poly bar with contacts and a Metal1 strap, above the row for one gate net and below it for the other. Cc has its top plate (TopMetal1) on OUT and its Metal5 plate on VSS. The top plate leaves through TopVia1 to a Metal5 island and a via stack onto the OUT trunk. The ports are labelled on the Metal3 trunks at the top edge of the channel (pin and text on 30/2, text on 30/25).

Trunk order matters for the loop. INP lies two trunks away from OUT and from INN, with VSS and VDD between them. In the first order, with INP beside OUT, the extraction gave 7.5 fF from INP to OUT and 8.4 fF from INP to INN.

## Matching

| Group | Pattern, one letter a pair of fingers | Dummies |
|---|---|---|
| Quad, upper row | M1a M1b M2a M2b M2b M2a M1b M1a | one finger at each end, all terminals on tail |
| Quad, lower row | M2a M2b M1a M1b M1b M1a M2b M2a | one finger at each end, all terminals on tail |
| Mirrors, one row | M3a M4a M3a M3b M4b M4a M4a M3a | one finger at each end, all terminals on VSS |

In the quad, the INP pair and the INN pair form ABBA over BAAB, and each of the four halves is symmetric about the centre of its row, so all four share one centroid. Each pair of fingers shares its drain, and the tail is the shared source between pairs. In the mirror row, M3a takes pair slots 0, 2 and 7 and M3b slot 3 (centroid 3 for both), and M4a takes slots 1, 5 and 6 and M4b slot 4 (centroid 4 for both), so each 3:1 mirror shares one centroid. The two mirrors are one slot apart, because a row of eight pairs cannot give both a one-pair device and a three-pair device the row centre. The cascodes, the PMOS mirror and the switches are single PCells placed symmetrically in their rows.

The dummies' gates are tied to their source net, so netgen drops them as shorted devices.

## Latch-up and taps

The NMOS block sits inside a ptap ring. Our own measurement (`python3 -m foster_mux.rules build/gds/ota_core.gds`, bench `rules`) puts every part of the N+ area outside an NWell within 15.2 um of a substrate tie, against 20 um for LU.b, and finds no space beside wide Metal1 to Metal5 or TopMetal2 under its bar. Both wells are closed by ntap rings. All tracks, straps and ring metal are 0.3 um wide at 0.3 um space, so the wide-metal rules can only apply near Cc's plate and its Metal4 and Metal5 connections.

## Results

`signoff run signoff/ota_core.toml` ends in SIGNOFF PASS. KLayout's deck finds no DRC error, and LVS matches 101 extracted devices against the schematic after parallel fingers are merged and the shorted dummies dropped. The planted fault (below) is caught.

Magic's extraction (capacitance only) gives 361.6 fF of wiring in all (`ota_core.wiring_fF`), against 135 fF of wire loads that the schematic carried. The largest node totals are g4 60.8 fF, g3 57.9 fF, tail 55.9 fF, x4 54.3 fF and x3 50.7 fF, against 15 to 20 fF estimated. The largest couplings are OUT to VSS (19.2 fF), INN to tail (12.1 fF) and INP to tail (11.0 fF). The quad's gate bars and straps run over its own well, which is tail.

| Figure | Bench and corner | Schematic | Extracted |
|---|---|---|---|
| dc_gain_db | gain (ota_core.toml), tt | 77.8 | 77.8 |
| dc_gain_db | gain (ota_core.toml), ss_cold | 76.3 | 76.3 |
| dc_gain_db | gain (ota_core.toml), ss_hot | 78.6 | 78.6 |
| dc_gain_db | gain (ota_core.toml), ff_cold | 76.2 | 76.2 |
| dc_gain_db | gain (ota_core.toml), ff_hot | 78.1 | 78.1 |
| dc_gain_db | gain (foster_mux.toml), ss_hot and ff_hot | 78.6, 78.1 | 78.6, 78.1 |
| phase_margin_deg | loop, ff_cold | 60.9 | 61.6 |
| phase_margin_deg | loop, tt | 66.6 | 67.2 |
| unity_mhz | loop, tt | 22.5 | 22.6 |
| wakeup_us | scan, ss_cold | 0.797 | 0.778 |
| settle_ns (channel_switch) | scan, ss_cold | 200.6 | 200.0 |

The schematic column is the README's run, with the wire loads. The DC gain does not depend on capacitance, so it is unchanged. The phase margin gained 0.6 to 0.7 deg even though the extracted folding and mirror nodes carry more than their estimates. We have not traced the gain to one node.

## Planted fault

`tests/faults/quad_well_on_vdd.patch` joins the quad's ntap ring to VDD instead of tail, which is the usual well tie and an easy slip here. The circuit still works with body effect, so only LVS sees it. The [[fault]] entry in `signoff/ota_core.toml` rebuilds the GDS with `make layout`, and `signoff run signoff/ota_core.toml` reports it caught by lvs.

## Failures met

- **Metal1 under its minimum area (M1.d).** The gate strap of a single-finger device (MSn5) was 0.26 um by 0.3 um. Straps are now at least 0.43 um long.
- **Metal3 under its minimum area (M3.d).** Nets met in one row only (t0, s7 and s8) got a trunk of a single via landing. Such nets now stay on their Metal2 track and get no trunk.
- **Shorts after the quad moved west of the channel.** Its Metal2 tracks met the Metal2 coming from the east block in the channel, and LVS reported ENB and VDD merged with x3, g4 and x4. The west side now crosses the channel on Metal4.
- **Metal3 area again at the Metal4 crossings.** The Metal3 landing of each Via2 and Via3 stack was 0.3 um square. It is now 0.5 um long.
- **Phase margin 60.4 deg at ff_cold on the first extraction.** OUT and INN trunks lay beside INP, with 7.5 fF and 8.4 fF of coupling into the + input, which hangs on the mux resistance. With INP moved two trunks away the margin was 61.9 deg, and 61.6 deg after the floorplan was compacted from 8829 um2 to 6507 um2.

## Open items

- The `headroom` bench probes the OTA's devices by their schematic names (`@n.xota.xm6...`). The extracted core numbers its devices afresh, so with the layout key set the bench stops with "no such device" and `headroom_margin` gets no figure. The bench needs a way to find the devices in the extracted netlist, or the figure has to come from another bench.
