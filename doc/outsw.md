# outsw

The output switch joins ota_out (A) to the ADC's 2 pF sampling capacitor (B). It is a transmission gate of an sg13_hv_nmos (XN, 32.4/0.45 um, 4 fingers) on EN and an sg13_hv_pmos (XP, 21.6/0.4 um, 3 fingers) on ENB. Two dummies on the sampled side, XND (15.1/0.45 um on ENB) and XPD (12.3/0.4 um on EN), with drain and source both on B, take up the channel charge that the main pair leaves on B at turn-off. Their widths were trimmed in transient on the schematic, and the reasons are in `cells/outsw.spice`, so the layout keeps every size.

| Port | Function |
|---|---|
| A | ota_out, driven by the OTA |
| B | OUT, the held sample on the ADC's capacitor |
| EN, ENB | OUT_EN at 3.3 V and its complement |
| VDD, VSS | VDD33 and ground, also the PMOS and NMOS bulks |

## Layout

![outsw layout](outsw_layout.png)

`layout/outsw.py` draws the four devices as one row of the kit's PCells, dummy, switch, switch, dummy: XND, XN, then XP and XPD in their NWell. Each switch has its dummy beside it on the outer side, so the row reads the same in kind from either end. A ptap bar on VSS closes the west end and an ntap bar on VDD, inside the NWell, the east end, so every active lies within 7 um of its tap. The EN gates (XN, XPD) are strapped above the row and the ENB gates (XND, XP) below it, each by a poly bar, contacts and a Metal1 strap that runs the length of the row.

A and B are wired on opposite sides of the row. The Metal2 track of A runs near the top of the fingers, 0.5 um below the top of the shorter PMOS, and the track of B near the bottom, so neither track runs along the other. Within each device the source and drain stripes still alternate, and their Metal1 faces each other across every gate. A short Metal1 run of B, 2.2 um long, lies beside the east end of the ENB strap below the row and joins the B track through a Via1 and a Metal2 jog. It is the charge trim of the drawn switch (below).

The ports are Metal2 pins (10/2, with text on 10/2 and 10/25): A at the west end of its track, B at the east end of its own, EN and ENB on the stubs of their straps, and VSS and VDD on a Metal2 bar over each tap. The block is 15.9 um by 10.58 um, 168.2 um2 against an aim of 300 um2. The actives are 1.3 um apart across the well edge, which leaves the 0.62 um that NW.c1 and NW.d1 ask on each side inside the thick-oxide layer.

The netlist lost its wire loads XCa and XCb (20 fF on A and on B), and the extraction carries 17.2 fF of wiring in all.

| Net pair | Extracted coupling |
|---|---|
| A to B | 3.40 fF |
| B to EN, B to ENB | 1.13 fF, 1.72 fF (1.25 fF without the trim) |
| A to EN, A to ENB | 0.73 fF, 0.46 fF |
| EN to VSS, ENB to VSS | 2.51 fF, 1.59 fF |

A carries 5.0 fF in all and B 8.7 fF. The A to B coupling comes from the facing stripes across each gate, so it scales with the total width (54 um) whatever the finger count.

## Results

`signoff run -j 2 signoff/outsw.toml` on commit 0e41a9c ended SIGNOFF PASS: no DRC error, an LVS match of the 11 extracted fingers against the four devices, `outsw.area_um2` = 168.2 um2 and `outsw.wiring_fF` = 17.2 fF. Its one row, `phase_margin`, runs `benches/loop.sp` with the extracted outsw and with mux4, bias and ota_core as the schematics that the deck includes. ota_core there is its schematic without wire loads, with the quad's well junction on tail.

| Corner | phase_margin_deg, extracted outsw |
|---|---|
| tt | 69.98 |
| ss_cold | 72.36 |
| ss_hot | 73.48 |
| ff_cold | 65.14 |
| ff_hot | 66.50 |

With every block as a schematic (`signoff sim signoff/foster_mux.toml loop --corner ff_cold --schematic` on commit e7a5a94) the margin is 65.13 deg at ff_cold, so the drawn switch changes the loop by nothing measurable.

`outsw_on_resistance` on the schematic path reads 109.5 ohm at tt (`signoff sim signoff/foster_mux.toml switches --corner tt` on commit 1319296, after the wire loads left the netlist), as before. The layout does not change it. With the extracted switch in a scratch copy of `signoff/foster_mux.toml` that gives outsw its layout key, `switches` read 109.5 ohm at tt and 55.8 ohm at ff_cold.

## Charge trim

The held sample is where the drawn switch differs from its schematic. The scratch copy of `signoff/foster_mux.toml` with outsw's layout key (ota_core extracted as well, the other blocks schematic) ran `scan` at each corner, and `switches` at tt and ff_cold, whose kick is the change of the held sample when EN falls while A is still driven, at 0.5, 1.0 and 1.7 V.

| View | sample_hold (scan), tt / ss_cold / ss_hot / ff_cold / ff_hot | kick at 0.5 / 1.0 / 1.7 V, tt | the same, ff_cold |
|---|---|---|---|
| schematic outsw, no wire loads | 0.172 mV at tt | +0.96 / +0.1 / -0.6 mV | |
| extracted, untrimmed (commit e7a5a94) | 0.922 / 0.905 / 0.901 / 0.637 / 0.792 mV | -0.28 / -0.79 / -1.2 mV | -0.09 / -0.62 / -1.4 mV |
| extracted, 2.2 um trim (commit 0e41a9c) | 0.201 / 0.307 / 0.304 / 0.232 / 0.075 mV | +0.43 / -0.06 / -0.5 mV | +0.77 / +0.3 / -0.5 mV |

The kicks are read from the bench's printed held values, which carry five digits, so they are good to about 0.1 mV. The earlier record with the wire loads (the switches note) is +0.92 mV at tt and 1.52 mV at ff_cold for the worst level.

Untrimmed, the row was met at every corner but with 8% left at tt, and the kick at 1.7 V had doubled. A scratch `scan` at tt that wrote OUT, ota_out and the switch gates showed where it comes from: OUT fell 0.874 mV in the turn-off edge (0.172 mV with the schematic switch), then 0.05 mV more over the next 350 ns as ota_out sagged by 30 mV through the 3.4 fF from A to B. Scratch copies of the extraction at tt told the parts apart: without the A to B coupling sample_hold read 0.873 mV, without the couplings of EN and ENB to B 1.216 mV, and with the kit's pre-layout gate fringe and overlap switched back on in the extracted devices (`pre_layout=1`) 1.593 mV. The schematic devices carry the kit's estimate of the gate fringe, the extracted ones Magic's, and the balance that the dummies were trimmed to moved by about 1.5 fC, near 3% of the 55 fC or so (a hand estimate) that XN leaves on B.

The sizes stay as trimmed. The layout adds ENB-to-B coupling instead, whose charge at turn-off (ENB rising) offsets the whole kick curve by the same amount at every level. In `switches` at tt, 6 um of the trim run (1.19 fF more) moved the kick by +1.84 to +1.9 mV, about 1.57 mV/fF, and the 2.2 um run (0.47 fF) centres the kick over the range at tt and ff_cold. Such a trim rests on Magic's coupling figures, and any later change of the row, its straps or the dummies must be checked again with `switches` and `scan` on the extracted switch.

## Failures met

- **pSD.b on the first build.** XP and XPD were 0.6 um apart, and each PCell's pSD reaches 0.18 um past its active, which left 0.24 um of pSD space against 0.31 um. The PMOS PCells are now 0.7 um apart.
- **The held sample moved on the extracted switch.** The kick and the scan's sample_hold are in the table above, and the trim is the fix.
- **B shorted to ENB in the first trim.** The trim was first drawn as Metal2 over the ENB strap along its length, and it ran into the Metal2 stub of ENB's pin at the west end, which LVS reported as the ports B and ENB shorted. Over the strap it also gave only 0.022 fF per um, so the trim is now a Metal1 run beside the strap at its east end, and the script stops when the run would reach the pin.

## Not run

- `signoff/foster_mux.toml` gives outsw its layout key, so its runs use the drawn, trimmed switch with every other analog block extracted too. There `scan` judges sample_hold at a 1.3 V input only. The kick at 0.5 V in the table above was taken on `switches` with the other blocks as schematics and carries no limit, and the held sample at 0.5 V stands in the datasheet, section Unmet and pending.
- Mismatch of the trim was not simulated, and the kick at ss_cold, ss_hot and ff_hot was not taken from `switches`.
