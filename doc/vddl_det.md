# vddl_det

The VDDL detector raises HOLD while the logic supply is absent, and HOLD clears every level shifter. A chain of 48 sg13_hv_pmos of 0.3/10 um with their gates on VSS pulls node D towards VDD33, and XN (1/2 um, gate on VDDL) pulls it down. With VDDL up XN wins and the chain draws about 62 nA at ff_hot. With VDDL absent D rises, XPF (0.3/10 um, gate on DB) takes it to the rail, and the two inverters drive HOLD high. The chain is six copies of `vddl_det_link8`, eight devices with a 2/2 um cap_cmim (about 6 fF) from each node to VDD33, so every node follows the supply. The design and its sizes are in the switches note (section "VDDL detector"), and the layout keeps every device and size of `cells/vddl_det.spice`.

The netlist never carried wire loads of its own (no cparasitic line), so nothing was removed from it when it was drawn. The loads on hold and the other top-level nets stay in `cells/foster_mux.spice` until the top level is drawn.

| Port | Function | Pin |
|---|---|---|
| VDDL | logic supply, sensed by XN's gate | Metal2, west edge |
| HOLD | high while VDDL is absent, to the seven lvlshift clears | Metal3, west edge |
| VDD | VDD33 (VDD_LS at the top level), also the PMOS wells | Metal2, the line above the chain, west end |
| VSS | ground, also the chain gates and the substrate | Metal2, the rail along the bottom, west end |

## Layout

![vddl_det layout](vddl_det_layout.png)

`layout/vddl_det.py` draws the block with the primitives of `layout/draw.py` and reads every size from `cells/vddl_det.spice`, with the six links flattened into chain1_P1 to chain6_C8. `make layout` writes `build/gds/vddl_det.gds`. The picture is `layout/render.py` on the GDS of commit 4df7178.

### Folded chain

The 48 chain devices and XPF are one series string of 49 equal fingers from VDD33 back to VDD33, so we fold it into seven rows of seven fingers. Each row is one pmosHV PCell (ng = 7), whose shared diffusion between two fingers is the chain node itself, and the rows run as a serpentine: even rows east to west, odd rows back. Rows 0 and 1, 2 and 3, 4 and 5 form pairs that share one poly bar on VSS between them, with three contacts a finger and a Metal1 strap. The rows of a pair are joined at the west end by Metal1 across their bar, and each pair meets the next at the east end across the gap between them. Row 6 stands alone with its bar above it, split into the VSS bar of its six chain fingers and the DB bar of XPF, which ends the row at the west end. Every VSS strap runs east to a Metal2 spine that comes down to the VSS rail along the bottom.

The gaps between pairs hold the nodes' capacitors. Each node is reached once, by a Metal1 stub from its stripe into the gap and a via stack up to Metal5, 1.3 um beside the stripe, and its plate sits 2.6 um beside the stripe over the rows. A node whose stripe faces the gap from below takes the place east of its stripe and one from above the place west of it, so two plates share each stripe position. A node at a row end takes the place that lies inside the chain. The plates form four rows: 14 in each of the three gaps and 6 below row 0, whose nodes face down. The top plates are on TopMetal1 strips along each row of plates, joined by a TopMetal1 spine east of the last plates and taken down to the ntap bar below the chain. That ntap bar carries VDD33 to the chain's head (the east stripe of row 0) and the well.

### DC path of each stack node

Design review V7 asks every stack node for a DC path to a rail in every state. The drawing adds no node to the schematic's and cuts none of its paths.

| Node | Path with VDDL up | Path with VDDL absent |
|---|---|---|
| chain nodes (l1 to l7 of each link, s8 to s40) | conducting chain PMOS (gate at VSS) to VDD33 at the head, and through D and XN to VSS | conducting chain PMOS to VDD33 at the head, and through D and XPF to VDD33 |
| D | XN to VSS | XPF and the chain to VDD33 |
| DB, HOLD | inverter outputs, driven to a rail | the same |

Every chain node is the diffusion shared by two fingers, or at a row end a Metal1 join between the two stripes of the same node, and its only other connection is the via stack to its own plate. With VDD33 absent every node sits near 0 V with the supply, and the 6 fF to VDD33 keeps it there while VDD33 ramps.

### Output stage

A column west of the chain holds the rest. XPA sits over XNA and XPB over XNB, as two inverters whose gate poly crosses the NWell edge between them, with the input contact in that gap. XN lies below them, and a ptap bar on VSS runs along the west edge. D reaches the first inverter's gate and XN's drain on Metal2 from the second stripe of row 6, and DB comes from XPF's strap on Metal2 to the first inverter's drains, which join the second inverter's gate on Metal1. The output PMOS share the chain's NWell. Their sources and XPF's source meet on the VDD line above the chain, which a Metal3 drop just west of the chain ties to the ntap bar.

### Size

The block is 79.66 um by 14.47 um, so `vddl_det.area_um2` is 1152.7 um2, 15% over the aim of 1000 um2. The 49 fingers at their pitch of 10.38 um and 1.725 um a row fill about 877 um2 by themselves (hand arithmetic). The pair pitch of 3.45 um is set by the plates (3.2 um of Metal5 at the 0.24 um wide-metal space), where the rows with their stubs and stacks would need about 2.94 um. The six plates of row 0 need their own row below the chain, and the output column takes the 5.9 um west of the chain. By hand estimate, rows of six fingers (eight rows, XPF in the column) or of eight fingers (six rows) come to 1150 to 1180 um2, so the seven-row fold was kept. Neither was drawn.

## Results

`signoff run signoff/vddl_det.toml` on commit 4df7178 ended `SIGNOFF PASS vddl_det`: no DRC error in the kit's deck, an LVS match, `vddl_det.area_um2` = 1152.7 um2 and `vddl_det.wiring_fF` = 164.5 fF. Netgen matched the flattened layout against the schematic with its links flattened: 49 PMOS of 0.3/10 um, 48 cap_cmim and the five devices of the output stage, uniquely.

The configuration includes the locked `signoff/vddl_det.limits.toml` and lists vddl_det alone. Its one row, `powerdown_current`, runs `benches/pd.sp` at ff_hot with the extracted detector and every other block as its schematic.

| Figure of `pd` at ff_hot | Extracted vddl_det | Schematic vddl_det |
|---|---|---|
| idd33_na (the row, at most 200 nA) | 121.303 | 121.53 |
| ls_na (the seven shifters and the detector on VDD_LS) | 108.245 | 108.47 |
| node_beyond_rail_mv (worst node, a sequencer net) | 156.1 | 156.1 |

The schematic column comes from `signoff sim signoff/vddl_det.toml pd --corner ff_hot --schematic` on the same commit. The drawn detector lowers the row by 0.22 nA. The stress script's worst node beyond the rails is a net of the gate-level sequencer, so no detector node went further beyond a rail in this run.

## Design failures

- **pd found no level shifter in the block's configuration.** The first run of `signoff/vddl_det.toml` stopped in ngspice with "unknown subckt ... lvlshift". `benches/pd.sp` included only `cells/foster_mux.spice`, whose leaf blocks signoff supplies only where the configuration lists them, and this configuration lists the detector alone. The deck now includes every leaf block's schematic after the top level. Signoff drops the deck's copy of each cell that a configuration lists, so `signoff/foster_mux.toml` still runs its own.

DRC and LVS were clean at the first build.

## Not run

- `pd` at the other four corners: the row is set at ff_hot alone.
- `ramp` and `powerseq`, which print the V7 figures at five corners, with the extracted detector. They run in `signoff/foster_mux.toml`, which still simulates vddl_det as its schematic until its layout key is added there.
- The non-quasi-static check (`rfmode=1`) of the chain nodes, and mismatch.
