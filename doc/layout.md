# ota_core layout

The OTA core is drawn by `layout/ota_core.py`, a gdstk script that places the kit's SG13_dev PCells (nmosHV, pmosHV, cmim, rppd) and adds its own gate straps, tap rings and wiring. `make layout` writes `build/gds/ota_core.gds`. The script reads W, L and ng of every device from the device lines of `cells/ota_core.spice`, so a size change there is picked up on the next build. It stops with a message when the floorplan no longer draws a device's ng fingers, when devices that share a diffusion differ in L or finger width, or when a finger is off the 10 nm grid (the PCell then draws no contacts and says nothing).

![ota_core layout](ota_core_layout.png)

The picture is rendered from the GDS by `layout/render.py` with the kit's layer colours.

The primitives that every block's script uses sit in `layout/draw.py`: the kit's PCells placed one at a time, contacts and vias, tap rings and bars, gate straps over rows of fingers, Metal2 tracks, Metal3 trunks and pins. Each block keeps its own floorplan and wiring in its own script. mux4, outsw and bias are drawn the same way; their notes give their floorplans and figures. The core gained asleep pulls on d3b and d4b after the figures below (see the switches note), which added one device pair to the pull band: 75.7 by 109.5 um, 8288 um2 (`signoff run signoff/ota_core.toml`, SIGNOFF PASS).

| Block | Script | Area (um2) | Note |
|---|---|---|---|
| ota_core | `layout/ota_core.py` | 8288 | this note |
| mux4 | `layout/mux4.py` | 1495 | mux4 note |
| outsw | `layout/outsw.py` | 168 | outsw note |
| bias | `layout/bias.py` | 3284 | bias note |

## Floorplan

The core is 75.7 um by 108.3 um (8196.7 um2, `ota_core.area_um2` of `signoff run signoff/ota_core.toml` on commit e7a5a94). A vertical channel of Metal3 trunks, one a net, runs through the middle. Every device row gets Metal2 tracks, one a net, with a Via1 on each source or drain stripe of that net, and the tracks run to the channel. Blocks east of the channel reach their trunks on Metal2. The quad and Rz sit west of it, and their wires cross the channel on Metal4, so they never meet the Metal2 coming from the east. Each internal trunk carries its net's name as Metal3 text (30/25), so the extraction and the layout test can name it.

| Place | Contents | Ring |
|---|---|---|
| east, bottom | the pulls MSx3 MSg3 MSg4 MSx4, two mirror rows, then M5 M6, M11 M12 and M6 M5 | ptap ring on VSS |
| east, top | M9 M7 M8 M10, then M0 MS0, then the pulls MSs7 MSn5 MSt0 MSs8 | NWell with an ntap ring on VDD |
| over the NMOS rows | Cc (cap_cmim 40.8 um by 40.8 um) from the bottom edge, Cz (31.6 um by 31.6 um) above it, both flush with the east edge | |
| west, top | the input quad, two rows | own NWell with an ntap ring on tail |
| west, middle | Rz (rppd 1 um by 7.69 um) beside the channel | |

Gates are joined by a poly bar with contacts and a Metal1 strap, above the row for one gate net and below it for the other. Each capacitor has its top plate (TopMetal1) on its first node (OUT for Cc, cz for Cz) and its Metal5 plate on VSS, so the plate on VSS lies between the top plate and the Metal1 to Metal4 wiring of the rows below. The blocks east of the channel are wired on Metal1 and Metal2 alone, so the plates need no space of their own. Each capacitor reaches west to its trunks: the Metal5 plate directly, the top plate through TopVia1 to a Metal5 island 1 um off the plate, each with a via stack onto its trunk. Cc is 4.3 um wider than the NMOS block and overhangs the east end of the channel, over the trunks of g4, n5, s7, s8, t0, tail, x3 and x4. Cz reaches 4.7 um over the PMOS block, over its ring and the VCP strap of its first row. The quad lies 9.4 um west of Cc's plate and 8.9 um above Cz's, so no plate covers it. M5 and M6 are drawn as two PCells of half their fingers each, in the first and third cascode rows, so that no row grows wider than the mirror rows. The ports are labelled on the Metal3 trunks at the top edge of the channel (pin and text on 30/2, text on 30/25).

The trunks lie in this order from west to east: OUT, VSS, INN, VDD, INP, VCN, VBP, VCP, EN, ENB, then the internal nets in alphabetical order (cz, d3b, d4b, g3, g4, n5, s7, s8, t0, tail, x3, x4). INP has VDD and VCN beside it, INN is two pitches west of it with VDD between them, and OUT four pitches west with VSS, INN and VDD between. In the first order, with INP beside OUT, the extraction gave 7.5 fF from INP to OUT and 8.4 fF from INP to INN. With the quad at the top edge the INP and INN trunks end at the quad, and they carry 19.6 fF and 22.5 fF in all.

The floorplan before this one, with Cc and Cz west of the channel, was 94.9 um by 108.3 um (10271 um2). The devices, their rows and the channel are unchanged, so the 2074 um2 saved is the capacitors' own area.

## Matching

| Group | Pattern, one letter a pair of fingers | Dummies |
|---|---|---|
| Quad, upper row | M1a M1b M2a M2b M2b M2a M1b M1a | one finger at each end, all terminals on tail |
| Quad, lower row | M2a M2b M1a M1b M1b M1a M2b M2a | one finger at each end, all terminals on tail |
| Mirrors, lower row | M3a M4a M3a M3b M4b M4a M4a M3a | one finger at each end, all terminals on VSS |
| Mirrors, upper row | M4a M3a M4a M4b M3b M3a M3a M4a | one finger at each end, all terminals on VSS |

In the quad, the INP pair and the INN pair form ABBA over BAAB, and each of the four halves is symmetric about the centre of its row, so all four share one centroid. Each pair of fingers shares its drain, and the tail is the shared source between pairs. In the lower mirror row, M3a takes pair slots 0, 2 and 7 and M3b slot 3 (centroid 3 for both), and M4a takes slots 1, 5 and 6 and M4b slot 4 (centroid 4 for both), so each 3:1 mirror shares one centroid within the row. The upper row exchanges M3 and M4, which puts M4a and M4b at 3 and M3a and M3b at 4. Over the two rows all four devices share the centre of the array, M3a takes both ends of the lower row and M4a both ends of the upper row, so each mirror sees the row edge equally. The cascodes, the PMOS mirror and the switches are single PCells placed symmetrically in their rows.

`tests/test_layout.py` checks this on the built GDS (it runs `make build/gds/ota_core.gds` first and fails if there is none). It names every finger from the layout itself: the gate's poly and the Metal1 stripes on both sides are traced through the contacts and Metal1 to Metal4 to the trunk labels, and the gate and drain nets are matched with the device lines of `cells/ota_core.spice`. Every device must come out with its ng fingers. On commit e7a5a94 the test prints, for the mirrors:

| Device | Fingers | Centroid (um) | Row ends |
|---|---|---|---|
| M3a | 12 | 56.380, 19.700 | 2 |
| M3b | 4 | 56.380, 19.700 | 0 |
| M4a | 12 | 56.380, 19.700 | 2 |
| M4b | 4 | 56.380, 19.700 | 0 |

The test fails when M3a and M3b, or M4a and M4b, differ in centroid by more than 10 nm, or when M3 and M4 hold different counts of row ends. Two planted floorplans, built by the test in a temporary folder, must fail it: the former upper row (the lower row mirrored), where M3 takes all four ends, and a lower row with M3b moved by one pair.

The dummies' gates are tied to their source net, so netgen drops them as shorted devices.

## Latch-up and taps

The NMOS block sits inside a ptap ring. Our own measurement (`python3 -m foster_mux.rules build/gds/ota_core.gds`, bench `rules`, run on commit 0e41a9c with the plates over the rows) puts every part of the N+ area outside an NWell within 17.8 um of a substrate tie, against 20 um for LU.b, and finds no space beside wide Metal1 to Metal5 or TopMetal2 under its bar. Both wells are closed by ntap rings. All tracks, straps and ring metal are 0.3 um wide at 0.3 um space, so the wide-metal rules can only apply near the capacitor plates and their Metal4 and Metal5 connections.

## Results

`signoff run signoff/ota_core.toml` ends in SIGNOFF PASS (on commit e7a5a94, and again on 0e41a9c with `-j 2`). KLayout's deck finds no DRC error, and LVS matches the 156 extracted devices (each MOS finger is one) against the schematic after parallel fingers are merged and the shorted dummies dropped. The planted fault (below) is caught.

Magic's extraction (capacitance only) gives 654.3 fF of wiring in all (`ota_core.wiring_fF`), against 624.3 fF with the capacitors beside the devices. The schematic carried 135 fF of wire loads before the core was drawn. The largest node totals are VCN 138.7 fF, g4 100.9 fF, x3 97.6 fF, x4 96.6 fF and g3 93.3 fF. The largest couplings are VCN to VSS (91.6 fF), whose gate bars and straps run the length of three cascode rows, g4 and g3 to VSS (32.6 fF and 29.9 fF), OUT to VSS (26.1 fF) and x3 to x4 (23.6 fF). The couplings to VSS grew by 1.0 to 6.9 fF, mostly under the VSS plates. INP and INN carry 19.6 fF and 22.5 fF, of which 10.9 fF and 12.0 fF go to tail. The quad's gate bars and straps run over its own well, which is tail.

The benches of the core add the quad's well junction on tail (see below). The table compares the extracted core with its schematic at the same sizes, which no longer carries wire loads, both from `signoff sim signoff/foster_mux.toml BENCH --corner CORNER` on commit e7a5a94 (the schematic column with `--schematic`). The other blocks are schematics in both, outsw without its wire loads.

| Corner | dc_gain_db, schematic / extracted | dc_gain_swing_db | phase_margin_deg | gain_margin_db | unity_mhz |
|---|---|---|---|---|---|
| tt | 81.54 / 81.54 | 76.45 / 76.45 | 69.97 / 69.08 | 17.66 / 16.11 | 17.81 / 17.84 |
| ss_cold | 82.17 / 82.17 | 78.04 / 78.04 | 72.35 / 71.41 | 18.04 / 16.54 | 14.72 / 14.71 |
| ss_hot | 79.98 / 79.98 | 72.99 / 72.99 | 73.46 / 72.48 | 19.40 / 17.77 | 13.64 / 13.62 |
| ff_cold | 81.43 / 81.43 | 76.22 / 76.22 | 65.13 / 64.27 | 15.81 / 14.33 | 23.15 / 23.28 |
| ff_hot | 79.99 / 79.99 | 70.53 / 70.53 | 66.49 / 65.60 | 17.01 / 15.43 | 21.23 / 21.30 |

`core_dc_gain` in `signoff run signoff/ota_core.toml` (benches/core_gain.sp, extracted) gave the same dc_gain_db at the five corners, worst 79.98 dB at ss_hot. The DC gain does not depend on capacitance. The phase margin loses 0.86 to 0.98 deg to the extraction, and the gain margin 1.5 to 1.6 dB. With the capacitors beside the devices the extraction lost 0.6 deg at ff_cold (63.9 against 64.5), so the plates over the rows cost about 0.3 deg there. Without the well junction the extracted core gave 64.24 deg at ff_cold and 69.05 deg at tt. `scan` at tt (same command and commit, extracted core) gave wakeup 0.580 us, channel_switch 119.6 ns, error 0.165 mV, sample_hold 0.172 mV and wake_overshoot 29.6 mV. `scan` was not run at the other corners on this floorplan.

## Well junction of the quad

The quad's NWell is tied to tail. Magic extracts capacitance only and leaves out the junction between that well and the substrate, so the benches of the core (`gain`, `loop`, `core_gain`) add it on tail as the kit's capacitance. The kit's ngspice diode models give an NWell-to-substrate junction only for the well of an isolation box (subcircuit ddnwpsub, model doutcaparea_mod): 70.13 aF/um2 and 471.3 aF/um of edge at zero bias, the largest value over the tail's range of 1.06 to 2.49 V. The drawn well is 23.34 um by 21.10 um, 492.5 um2 with 88.9 um of edge, which gives 34.5 fF plus 41.9 fF, 76.4 fF in all. Each bench carries, with its reason beside it:

    Xwell xota.tail 0 cparasitic c=76.4f

ngspice names the inner nodes of an instance by its flattened path, and an element of the deck that uses such a name lands on that node, at the top level and inside a parent subcircuit alike (where the path is relative to the parent). `tests/cases/inner_node.sp` shows both: a 1 nF capacitor named onto the middle of a 1 kohm divider, from the top (`xtop.inner`) and from inside a parent (`xd.inner`, which becomes `xnested.xd.inner`), puts the node at 0.707 of the input at the RC corner, against 0.999 without it, and `tests/test_layout.py` runs it. In the real loop bench (`signoff sim` at tt, extracted outsw, commit e7a5a94) the phase margin read 69.947 deg with 0 F, 69.976 deg with 76.4 fF and 72.755 deg with 7.64 pF on that line, so the capacitor is on the core's own tail. A misspelt path makes a new node with only the capacitor on it: the operating point then fails and the run is void (a scratch copy with `xota.tial` stopped with "timestep too small"), so a slip does not pass silently in these benches. `tests/test_layout.py` also measures the well in the built GDS and fails when a bench's value differs from it by more than 0.05 fF, or when the line names another node.

The first floorplan, drawn for the earlier sizes (one mirror row, 1 um cascodes, Cc alone), was 6507 um2 with 361.6 fF of wiring. It gave 61.6 deg at ff_cold against 60.9 deg for its schematic with wire loads, and the same DC gain at every corner. The second, for the resized core before the sleep pulls and the new VCN bias, was 9797 um2 with 577.8 fF and gave 63.8 deg at ff_cold. The third, the present devices with Cc and Cz west of the channel, was 10271 um2 with 624.3 fF and gave 63.9 deg at ff_cold.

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

- **None new with the plates over the rows.** The floorplan with Cc and Cz over the NMOS rows passed DRC, LVS and the rule measurement on its first build.

## Open items

- The `headroom` bench probes the OTA's devices by their schematic names (`@n.xota.xm6...`). The extracted core numbers its devices afresh, so with the layout key set the bench stops with "no such device" and `headroom_margin` gets no figure. The bench needs a way to find the devices in the extracted netlist, or the figure has to come from another bench.
