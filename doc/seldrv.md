# seldrv

seldrv turns the four level-shifted select lines S0 to S3 into the gate pairs of mux4, with the break-before-make interlock that the switches note describes. Each channel has its release sense (a NOR of Sn and Gn with a weak pull-up, then two inverters to freen), its grant NAND (four NMOS in series from GBn, with a keeper and a cap_cmim on each of the three stack nodes), the output inverter to Gn, and a MOS capacitor on each of Gn and GBn. The sizes and their reasons are in `cells/seldrv.spice` and the switches note, and the layout keeps every one of them.

| Port | Direction | Function |
|---|---|---|
| S0 to S3 | input, 3.3 V | channel requests from the SEL level shifters |
| Gn, GBn | output, 3.3 V | NMOS and PMOS gates of mux4 channel n (its SELn and SELnB) |
| VDD, VSS | supply | VDD33 and ground; PMOS wells on VDD |

## Layout

`layout/seldrv.py` draws one channel as a cell of its own and places it four times side by side, channel 0 at the west end, in the order of the mux4 channels. The script checks that the other three channels have the same devices and sizes as channel 0 once their nets are renamed (the three other channels' free lines become fa, fb and fc in ascending order), so the four columns are copies of one.

![seldrv layout](seldrv_layout.png)

Each column holds, from the south edge up:

- a ptap bar on VSS, with the Metal4 VSS rail over it;
- the three 0.3/10 um keepers, one above the other under one poly plate on VDD, their sources joined on a Metal1 bar down to the tap;
- the three 3.6 um cap_cmim of the stack nodes over the keepers, each bottom plate reaching past its own MIM edge onto a via stack on the keeper drain wire, the top plates (VSS) joined on TopMetal1;
- the NMOS row, hanging from one baseline: the grant NAND and the output NMOS in one diffusion (GB, na, nb, nc, VSS, G), then XNRb, XNRa with XNBa, XNBb and XCg. The source and drain tracks run on Metal2 inside the row, and the short devices reach them on Metal1. The stack nodes drop from the NAND straight onto their keepers, nc to the top keeper and na to the bottom one, so no drop crosses another node's wire;
- eight Metal2 gate tracks for the NMOS gates and eight for the PMOS gates, each gate carried to its own net's track on poly;
- the PMOS row in an NWell, standing on one baseline: XPGb to XPGd in one diffusion, XPGa, XPO, XCgb, XPBb with XPBa, and XPR;
- an ntap bar on VDD, the Metal4 VDD rail, and the four Metal4 buses free0 to free3.

Eleven Metal3 trunks, 1.2 um apart, cross each column and join the tracks of a net. The free trunk of channel n meets bus n, and its fa, fb and fc trunks meet the buses of the other three channels. S leaves on Metal3 at the north edge, and Gn and GBn leave on Metal3 at the south edge, where mux4's SEL and SELB pins face them when seldrv is placed on mux4's gate edge. VDD and VSS are Metal4 pins at the west end of their rails. Gn and GBn are 4.8 um apart, and the channel pitch is 17.5 um against mux4's 14.0 um (13.975), so the top level must still jog the gate lines between the two blocks.

The block is 70.0 um by 32.2 um, and `seldrv.area_um2` is 2254 um2, about twice the 1100 um2 aim. The sixteen gate tracks between the rows take 9.6 um of the height, and a column must be as wide as the PMOS row (15.8 um), which the 4 um XPR and 6 um XCgb lengthen. A denser cut would share gate columns between the NMOS and PMOS devices of one net, standard-cell fashion, instead of giving every gate a track.

The netlist had no wire loads of its own to remove. The top level's estimates on g0 to gb3 in `cells/foster_mux.spice` stay there until the top level is drawn. Magic's extraction (capacitance only) gives `seldrv.wiring_fF` = 329.5 fF in all, with these net totals:

| Net | Extracted wiring (fF) |
|---|---|
| Gn, GBn | 11.4, 10.0 |
| Sn | 8.0 |
| slown, busyn | 12.9, 12.1 |
| free0 to free3 | 55.2, 57.6, 56.7, 44.4 |

The free lines carry the most, because each bus runs the whole 70 um of the block to meet the other three channels. That load is on the edge that releases a channel, so it can lengthen the break, which was not measured (see below).

## Results

`signoff run signoff/seldrv.toml` on commit 784e6b8 with this block's files added (the files of this change, unaltered since) ends SIGNOFF PASS: KLayout's deck finds no DRC error, LVS matches, and `channel_switch` is met on the extracted seldrv at all five corners. The row runs `benches/channel_step.sp`, which now includes `cells/mux4.spice` as well, so that mux4 is its schematic when seldrv is the listed cell (the mux4 configuration still replaces it with its extraction). Every other block is its schematic.

| Corner | settle_ns, extracted seldrv (limit 300) | mux4 note, extracted mux4 and schematic seldrv |
|---|---|---|
| tt | 114.9 | 109.2 |
| ss_cold | 168.1 | 163.0 |
| ss_hot | 137.6 | 129.0 |
| ff_cold | 111.7 | 109.0 |
| ff_hot | 93.6 | 87.6 |

The two columns differ in which block is extracted, so they only suggest the cost of the drawn seldrv. With every block as a schematic, `signoff sim signoff/seldrv.toml channel_step --corner ss_cold --schematic` gave 162.2 ns, so the drawn seldrv adds about 6 ns at ss_cold. Which of its nets costs the most was not looked at. After the include was added, `signoff sim signoff/mux4.toml channel_step --corner tt` gave 109.28 ns, as before.

## Design failures

- **Tap bars at the column edges.** The first build ran the tap bars to the column edges, so that neighbours abutted. At the two ends of the block the NWell and the thick oxide then ended on the ntap and ptap edges (NW.e1, TGO.a), and inside the block the Metal1 of neighbouring bars was 0.1 um apart (M1.b). The bars now stop 0.7 um inside each column.
- **Short Metal2 tracks.** A track that met one stripe beside its own trunk was 0.47 um long, under the Metal2 area (M2.d). Tracks are now at least 0.6 um long.
- **The bench lacked mux4.** `channel_step` was written for the mux4 configuration, where signoff supplies mux4, and did not include `cells/mux4.spice`. Listed alone, seldrv ran the deck without mux4, and ngspice stopped on an unknown subcircuit at every corner.

## Not run

- `switches` and `scan` with the extracted seldrv. The break time and the gate kicks (`gate_under_mv`) with the 55 fF free buses were not measured.
- The project's own latch-up script was not run on this block. Every NMOS lies within 9 um of the ptap bar.
