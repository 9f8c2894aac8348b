# lvlshift

The level shifter brings one 1.2 V control (A, in the VDDL domain) to a 3.3 V pair, Y and its complement YB. The macro places seven of them, for BIAS_EN, OTA_EN, SEL0 to SEL3 and OUT_EN. Three sg13_lv inverters on VDDL make AN, AA and AB from A. AA and AB drive the pull-downs XN1 and XN2 (10/0.6 um) of a latch whose nodes X1 and X2 sit behind the cascodes XC1 and XC2 (gates on VDD) and are held by the small cross-coupled PMOS pair XP1 and XP2 (0.3/0.6 um). Y and YB both come from X2 through an inverter chain, and YB trails Y by one small inverter. HOLD, from the VDDL detector, clears X2 and ties AN, AA and AB to VSS while VDDL is absent. The sizes and their reasons are in `cells/lvlshift.spice`.

| Port | Function |
|---|---|
| A | control input, 0 to VDDL |
| Y, YB | the control at 3.3 V and its complement |
| HOLD | clears the latch while VDDL is absent |
| VDDL | 1.2 V supply of the input inverters |
| VDD, VSS | VDD33 and ground, also the HV bulks |

The netlist lost its wire loads XCx1 and XCx2 (3 fF each on X1 and X2) when the block was drawn, since the extraction carries the wiring. Every device and size stays as it was.

## Layout

![lvlshift layout](lvlshift_layout.png)

The picture is `layout/render.py` on the GDS that `make layout` writes from commit 95068ae (the same geometry as the sign-off run below).

`layout/lvlshift.py` draws the cell once, and the top level places it seven times. It uses the primitives of `layout/draw.py`, which gained a reader for the netlist's sg13_lv devices and a unit for the kit's thin-oxide nmos and pmos PCells. The cell has three tiers. A VSS tap bar runs across the middle. Above it, inside one thick-oxide area, are the latch and the output inverters, with the PMOS in a VDD NWell closed by an ntap bar along the top edge. Below it are the hold switches of AA, AB and AN (still thick oxide), then the 1.2 V inverters, whose PMOS sit in their own VDDL NWell over a VDDL tap bar along the bottom edge.

The latch is drawn mirror-symmetric about one vertical axis. XN1 and XN2 are one PCell of four 5 um fingers with the stripes VSS, C1, VSS, C2, VSS, so the pair shares its centre source and each drain is a single stripe. The schematic keeps each at w=10u and one finger, and LVS merges the two parallel fingers of each. Each cascode sits with its source on its own drain stripe, and the cross-coupled PMOS pair sits above the cascodes in the same columns, so X1 and X2 each run as one straight Metal1 line from the cascode drain to the PMOS drain. The gates of XN1 and XN2 are strapped by a poly bar under each half and contacted under the drain stripe, where AA and AB arrive on Metal2 straight up from the hold pair XHA and XHB, which is itself symmetric about the same axis. The input inverters of AA and AB (XPA and XNA, XPI and XNI) are drawn as a mirrored pair around a shared VSS stripe and a shared VDDL stripe. The only parts that break the symmetry are the crossing of the cross-coupled gates, whose two contacts lie 0.55 um apart in height so that the X1 and X2 wires pass each other on Metal2, and the loads that the circuit puts on X2 alone (XH and the output chain).

The output inverters stand east of the latch, each with its NMOS on the VSS bar and its PMOS in the well above. Each gate is one poly line across the well edge, contacted between the rows, so F, H and X2 cross to the next stage on short Metal2 runs. XPY and XPYB share their VDD stripe, as XNY and XNYB share VSS.

| Port | Layer | Place |
|---|---|---|
| A | Metal2 pin | on the A wire, south-centre |
| HOLD | Metal2 pin | on the HOLD wire under the VSS bar |
| Y, YB | Metal2 pins | on the drain stripes of XPY and XPYB, east |
| VSS, VDD, VDDL | Metal2 pins | on the VSS, VDD and VDDL tap bars |

The cell is 13.90 um by 17.76 um, 246.9 um2 against an aim of 260 um2. The VDDL NWell lies 8.4 um from the VDD NWell, well beyond NW.b1.

Magic's extraction (capacitance only) from the sign-off run below gives 21.4 fF of wiring in all. The nets of the latch:

| Net | Extracted wiring (fF) | Of which |
|---|---|---|
| X1 | 1.56 | 0.47 to VDD, 0.28 to VSS, 0.78 to X2 |
| X2 | 3.15 | 0.95 to VDD, 1.05 to VSS, 0.78 to X1, 0.22 to F |
| C1, C2 | 0.85, 0.86 | 0.25 to AA and to AB alike |
| AA, AB | 2.70, 2.86 | 1.81 and 1.72 to VSS |

The schematic had carried 3 fF on each of X1 and X2. The drawn halves of the latch load C1 and C2 within 0.01 fF of each other and AA and AB within 0.16 fF, and X2 carries about twice the wiring of X1 because the clear switch and the first output inverter hang on it.

## Results

`signoff run signoff/lvlshift.toml` on commit 95068ae of branch draw_lvlshift ended SIGNOFF PASS: no DRC error in the kit's KLayout deck, an LVS match of the 26 extracted devices against the 24 of the schematic (XN1 and XN2 are two fingers each), `lvlshift.area_um2` = 246.86 um2 and `lvlshift.wiring_fF` = 21.44 fF. Its one row, `powerdown_current`, runs `benches/pd.sp` at ff_hot with the seven shifters extracted and every other block from its schematic, the sequencer at gate level.

| Figure (extracted lvlshift, ff_hot) | Value |
|---|---|
| idd33_na (`powerdown_current`, at most 200 nA) | 120.98 |
| ls_na, the seven shifters and the VDDL detector | 107.92 |
| bias_na, ota_na, sw_na | 1.52, 6.27, 5.26 |
| overstress_excess_mv, overstress_static_mv | 0.0066, 0.0064 |
| node_beyond_rail_mv | 156.1, on a node of the sequencer's gate-level netlist |

The row was met with 39% to spare. The pd run took 263 s. The same bench on the schematic without its wire loads (`signoff sim signoff/lvlshift.toml pd --corner ff_hot --schematic` on commit 95068ae) reads 121.53 nA for idd33_na and 108.47 nA for ls_na, so the drawn cell lowers the asleep current by 0.55 nA. The cause of that small difference was not looked into.

## Design failures

- **Poly neck at the 1.2 V gates.** The thin gate line of XPA and XPI (0.13 um) first met the long gate of XNA and XNI (2 um) with its edge 0.03 um beyond the long gate's edge, so the join was a 0.1 um neck (Gat.a). Running the line 0.2 um into the long gate then reached past its 0.18 um end cap into the channel, and LVS read XNA and XNI as 0.22 um wide instead of 0.15 um (with Act.c, Gat.f and Gat.d in DRC). The line now widens 0.3 um inwards below the long gate and joins it along that width, outside the active.
- **Metal1 space at the inverter input.** The contact pad of A on XNN and XPN sat 0.1 um above XPN's source stripe (M1.b). XPN moved 0.2 um down.
- **Metal2 area at the VDD via stack.** The Via1 and Via2 landing that takes the cascode gates' Metal3 line onto the VDD bar was 0.09 um2 (M2.d). It is now 0.55 um long.
- **pd gave no value.** `benches/pd.sp` relied on `signoff/foster_mux.toml` listing every block, so with lvlshift alone ngspice found no vddl_det. The deck now includes every block as its schematic. The cells that a configuration lists come first, and signoff drops the deck's own copies of them, so the run deck holds only the extracted lvlshift.

## Not run

- `level_shift_delay` and `level_shift_leakage` (the `switches` bench of `signoff/foster_mux.toml`) were not run on the extracted cell, nor on the schematic without its wire loads. They stay on the schematic until the caller gives lvlshift its layout key there.
- No mismatch run, and no supply-ramp or power-sequence bench, on the extracted cell.
