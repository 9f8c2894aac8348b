# mux4

mux4 connects one of four divider taps to the buffer's input (mux_out, port OUT). Each channel is a 2 kohm rppd in series with an sg13_hv transmission gate, and every channel has two half-size dummies on OUT and a small inverter that drives the NMOS dummy. The gates come from `seldrv`, which makes the break between channels, so mux4 itself holds no logic beyond the dummy inverters.

| Port | Direction | Function |
|---|---|---|
| IN0 to IN3 | analog input | divider taps, 10 kohm source, 0.5 to 1.7 V |
| SELn, SELnB | input, 3.3 V | NMOS and PMOS gate of channel n, from `seldrv` (GN and GBN) |
| OUT | analog output | mux_out, to the OTA's + input |
| VDD, VSS | supply | VDD33 and ground; PMOS wells on VDD |

## Sizes

The on-resistance budget is 1 kohm for the gate alone over 0.5 to 1.7 V at ss_cold (row `mux_on_resistance`). The resistance peaks at the top of the range, where body effect leaves both devices near cut-off. There the NMOS threshold rises from the table's 0.72 V to 1.01 V (source at 1.7 V) and the PMOS threshold from 0.71 V to 1.18 V (1.3 V below its well), which leaves 0.29 V and 0.52 V of overdrive. The gm/ID tables are taken at 0.6 V across the device, so their gm says little about a switch in triode, and R times W was read from a DC sweep at that point instead: 7.3 kohm um for the NMOS and 16.8 kohm um for the PMOS with 4 um fingers. Narrower fingers conduct more per um than that, so the final widths were checked on the pair as drawn.

| Device | W / L (um) | Reason |
|---|---|---|
| XRn (rppd) | 1 / 7.6 | 2.0 kohm at res_typ |
| XNn | 5.6 / 0.45, 2 fingers | three quarters of the conductance at 1.7 V; 820 ohm for the pair at ss_cold |
| XPn | 4.2 / 0.4, 2 fingers | the rest at 1.7 V, and the floor where the NMOS cuts off |
| XDNn, XDPn | 2.8 / 0.45, 2.1 / 0.4 | half of the switch, one finger of the same width, on OUT |
| XNIn, XPIn | 0.5 / 0.6, 1 / 0.5 | inverter from SELn to the NMOS dummy's gate |

L stays at 0.45 um (NMOS) and 0.4 um (PMOS), below the lengths for which the process specification rates HV gate oxide at 3.3 V. The reason is in the review table (L4): the largest Vds while a gate is high is a step of about 1.3 V for a few ns at connection, and the rated lengths would put 1.8 times the gate charge on mux_out.

The first sizes were 8 and 6 um (682 ohm at ss_cold). The review found them two to three times wider than the budget needs, which holds at tt (413 ohm) but not at ss_cold, the corner that binds. Resistance also falls less than the width: 0.8 times the width gave 762 ohm and 0.7 times gave 820 ohm. 0.7 times keeps 18% of the budget for model and extraction error. At ss_hot, where no row binds it, the pair reaches 1444 ohm, 400 ohm more than the first sizes and 3% of the path through source and rppd.

### Kick-back into the taps

When a channel connects, its tap must charge mux_out from the old channel's voltage, so most of the charge that a switch draws from or puts on a tap is the capacitance on mux_out times the step. The `switches` bench integrates the current through each 10 kohm source over a wake (mux_out left at 0.5 V by a previous conversion, channel 2 at 1.7 V) and over both full-range swaps, less the steady current before each event. The OTA input is stood in for by 100 fF, with 30 fF of bench wire. Smaller switches cut the charge by 12% at ss_cold, from 347.9 fC (first sizes) to 307.8 fC on the schematic with its wire loads, and the drawn block gives 301.9 fC. The turning-off channel puts at most 7.9 fC on its own tap (ff_hot). What is left is set by the buffer's input and the dummies of the three open channels, which are on by design.

The largest filter capacitor that a tap may carry (10 kohm source with Cf to ground) follows from that charge. It leaves Cf and mux_out at once, and the tap recovers with a time constant of 10 kohm times Cf. READY rises 5 cycles after the registering edge of a channel change and 8 cycles after SEL rises on a wake (cycles 6 and 14). With 10 ns from the edge to the gates, `python3 -m foster_mux.tap_filter` finds the error at READY above 1 mV for Cf between the figures below. Smaller capacitors recover in time, and larger ones absorb the charge with little step.

| Kick-back, drawn block, worst corner (ss_hot) | Charge (fC) | Cf settles up to (pF) | Cf settles again from (pF) |
|---|---|---|---|
| full-range switch (250 ns to READY) | 303.5 | 5.9 | 278 |
| wake (400 ns to READY) | 296.2 | 12.0 | 254 |

A divider may therefore carry at most 5.9 pF of filter capacitance on a tap, or else about 280 pF or more. The figure is conservative. A scratch copy of `channel_step` with cap_cmim filters of about 3, 6 and 12 pF on both taps (`build/scratch/filter.sp`, three whole channels, extracted mux4, not a sign-off bench) gave these errors 250 ns after the select input changed:

| Cf (pF) | tt, step up | tt, step down | ss_cold, step up | ss_cold, step down |
|---|---|---|---|---|
| 3 | 0.04 mV | 0.01 mV | 0.22 mV | 0.01 mV |
| 6 | 0.20 mV | 0.48 mV | 0.06 mV | 0.57 mV |
| 12 | 1.43 mV | 1.88 mV | 1.35 mV | 2.02 mV |

The model predicts 0.98 mV at 6 pF and 3.3 mV at 12 pF from the tt kick-back, about twice the errors of the channel. Fitted to the channel, the charge is 160 to 170 fC, so the buffer's real input takes less than the 100 fF that stands in for it, because its input pair follows the step. With 170 fC the limit would be 7.6 pF.

## Layout

`layout/mux4.py` draws one channel as a cell of its own and places it four times side by side, all in one orientation, so the four channels are identical. Each channel is a column. The rppd lies at the column's west edge with its IN end at the south edge of the block. Beside it run seven Metal3 trunks, in the order tap, VSS, OUT, VDD, gd, SELB, SEL, and east of them the NMOS devices in a ptap ring with the PMOS devices above them in an NWell with an ntap ring. The switch and its dummy share one PCell in each ring (two switch fingers and the dummy finger on the shared OUT diffusion). Metal4 rails cross all four columns: VSS along the IN edge, and VDD and then mux_out (the OUT trunk) along the other edge, where the SEL pins also leave on Metal3.

![mux4 layout](mux4_layout.png)

The tap trunk lies between its own rppd and the VSS trunk, and OUT between VSS and VDD, so no gate line runs beside either. Between the gate lines of one channel and the tap of the next lie the tap rings of the first and the rppd of the next. Magic's extraction (capacitance only, `signoff extract signoff/mux4.toml`) finds at most 0.005 fF from a tap to any gate line of another channel, and 0.28 fF and 0.22 fF to its own SEL and SELB where their tracks cross.

| Net | Extracted wiring (fF) | Schematic wire load before |
|---|---|---|
| OUT | 36.5 (11.6 to VDD, 6.3 to VSS, 2.9 to each tap) | 30 |
| tap0 to tap3 | 4.8 each | 10 each |
| SELn, SELnB | 7.0, 3.5 | none |

The 2.9 fF from each tap to OUT sits where the Metal2 tracks of OUT and the tap run side by side inside the switch. `mux4.area_um2` is 1494.8 um2 (55.3 by 27.1 um), against an aim of 1500 um2, and `mux4.wiring_fF` is 103.9 fF. The project's own rule script (`python3 -m foster_mux.rules build/gds/mux4.gds`, run once by hand) puts every N+ area within 1.9 um of a substrate tie (LU.b, 20 um) and finds no space beside wide metal under its bar. The wire loads XCt0 to XCt3 and XCout have left `cells/mux4.spice`, since the extraction carries them.

## Results

### Sign-off of the drawn block

`signoff run signoff/mux4.toml` on commit 7f1302a ends SIGNOFF PASS: KLayout's deck finds no DRC error, LVS matches, and `channel_switch` is met on the extracted block at all five corners. `benches/channel_step.sp` runs the channel without the sequencer: kit buffers at VDDL feed the level shifters at the sequencer's wake counts, taps 1 and 2 sit at 0.5 and 1.7 V behind 10 kohm, OUT drives the 2 pF cap_cmim, and mux4 is the extracted block with every other block from its schematic. SEL1 falls and SEL2 rises together, and 500 ns later they swap back. `foster_mux/channel_step.py` times each step from the first select input to change, with `foster_mux/settling.py`. One corner takes about 25 s.

| Corner | settle_ns (limit 300) |
|---|---|
| tt | 109.2 |
| ss_cold | 163.0 |
| ss_hot | 129.0 |
| ff_cold | 109.0 |
| ff_hot | 87.6 |

The schematic, which has no wire loads now, gives 108.9 ns at tt and 163.0 ns at ss_cold in the same bench (`signoff sim signoff/mux4.toml channel_step --corner C --schematic`), so the drawn wiring costs under 0.3 ns.

### Switches with the drawn block

`signoff sim build/scratch_mux.toml switches --corner C`, where `build/scratch_mux.toml` is `signoff/foster_mux.toml` with mux4's layout key and the `mux_char` bench added. Extracted mux4, every other block schematic, commit 7f1302a.

| Corner | mux_ron_ohm | break_ns | mux_charge_mv | kickback_fc | kickback_wake_fc | mux_vds_on_mv |
|---|---|---|---|---|---|---|
| tt | 567 | 2.27 | 34.0 | 286.5 | 278.3 | 1289 |
| ss_cold | 820 | 2.11 | 25.2 | 301.9 | 295.0 | 1279 |
| ss_hot | 1444 | 3.65 | 22.7 | 303.5 | 296.2 | 1259 |
| ff_cold | 292 | 1.54 | 47.8 | 270.2 | 261.2 | 1307 |
| ff_hot | 560 | 2.70 | 43.5 | 271.9 | 262.0 | 1287 |

The schematic runs that the sizing used gave 567 ohm at tt and 820 ohm at ss_cold, break 2.26 and 2.10 ns, and kick-back 253.7 fC at tt and 307.8 fC at ss_cold. The tt run is `signoff sim signoff/foster_mux.toml switches --corner tt` on commit e62040e, whose schematic no longer has the wire loads. The ss_cold run used the same bench in a scratch copy of that configuration while the schematic still had them (10 fF on each tap, 30 fF on OUT).

### Channel with the sequencer

`scan` at ss_cold on commit 7f1302a, once with the extracted mux4 and OTA core (`signoff sim build/scratch_mux.toml scan --corner ss_cold`) and once as `signoff/foster_mux.toml` has it today, with the mux4 schematic that has lost its wire loads (`signoff sim signoff/foster_mux.toml scan --corner ss_cold`). The first sizes gave 163.5 ns and 0.6065 us at ss_cold in the clean-clone CI run of 0ce93a0.

| Figure (row, limit) | Extracted mux4 | mux4 schematic |
|---|---|---|
| settle_ns (channel_switch, 300 ns) | 163.1 | 162.9 |
| switch_dip_mv (switch_dip, 120 mV) | 48.6 | 48.6 |
| wakeup_us (wakeup, 2 us) | 0.606 | 0.606 |
| error_mv (function, 5 mV) | 0.136 | 0.136 |
| ready_error_mv (ready_settled, 1 mV) | 0.022 | 0.022 |
| hold_error_mv (sample_hold, 1 mV) | 0.404 | 0.404 |
| overstress_excess_mv (stress_excess_scan, 50 mV, pending) | 353.9 | 375.1 |

The switch resize leaves the settling where it was, since the 12 kohm of source and rppd set the input time constant. The stress excess still sits on XPR0 of `seldrv`.

### Multiplexer figures

`benches/mux_char.sp` gives the figures of a multiplexer datasheet on the extracted block. Every input has a 10 kohm source, as the divider taps do.

- On-resistance: channel 0 on with its gates at the rails, IN0 fed from 0.2 V above the swept OUT through 10 kohm. `ron_ohm` is IN to OUT with the rppd, `tg_ron_ohm` the gate alone (tap to OUT), each the worst over 0.5 to 1.7 V, and the flatness is the largest less the smallest.
- Charge injection: every tap at 0.5, 1.0 or 1.7 V behind 10 kohm, gates from kit buffers through level shifters and `seldrv`, OUT held at the tap voltage through an ammeter (the limit of a datasheet's 1 nF load). The charge is the integral of that current over 100 ns, less the steady current, for a turn-off, a turn-on and both swaps. The worst is printed.
- Off isolation and crosstalk at 1 MHz: the aggressor IN0 and every other input behind 10 kohm, OUT loaded by 100 fF (the buffer's input as in `switches`). Isolation has every channel off, with 10 Mohm from OUT to 1.0 V only to bias it. Crosstalk has channel 1 on.
- Off leakage: every channel off, the inputs at 1.7 V and OUT at 0.5 V, then the reverse. The source figure is the worst input, the drain figure is OUT, which carries four channels. gmin is 1e-15 S, so the figures are not the ngspice floor.
- Break-before-make at the gates: as in `switches`, through kit buffers, level shifters and `seldrv`, on the 1.0 V copy.

`signoff sim build/scratch_mux.toml mux_char --corner C` on commit 7f1302a, extracted mux4, about 2 minutes a corner:

| Corner | ron_ohm | ron_flatness_ohm | tg_ron_ohm | tg_flatness_ohm | charge_injection_pc | off_isolation_db | crosstalk_db | leak_source_pa | leak_drain_pa | break_before_make_ns |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2591 | 276 | 568 | 276 | 0.0108 | -36.8 | -73.0 | 0.055 | 0.24 | 2.27 |
| ss_cold | 3030 | 572 | 828 | 572 | 0.0085 | -37.3 | -72.9 | 0.0051 | 0.021 | 2.10 |
| ss_hot | 3718 | 975 | 1463 | 975 | 0.0080 | -37.3 | -72.7 | 20.9 | 182.8 | 3.65 |
| ff_cold | 2107 | 94 | 293 | 94 | 0.0137 | -36.3 | -73.3 | 0.79 | 3.15 | 1.54 |
| ff_hot | 2418 | 209 | 561 | 209 | 0.0131 | -36.3 | -73.1 | 40.5 | 293.6 | 2.70 |

The worst injection is a turn-on at 0.5 V, where only the NMOS conducts. A lone turn-on or turn-off leaves 8 to 14 fC that the half-size dummies do not cancel, and in a swap the two residues are of opposite sign, so a swap leaves at most 2.4 fC. Isolation with every channel off is poor, about -37 dB, because OUT then floats on 100 fF and the open channels couple into it through their off capacitance. With a channel on, OUT is held by that channel's 12 kohm, and the crosstalk from an open one is about -73 dB. The datasheet takes the leakage at 125 C: 40.5 pA from one input and 294 pA into OUT at ff_hot.

The `mux_char` bench belongs in `signoff/foster_mux.toml` once mux4 has its layout key there. It has no row.

## Design failures

- **Thick oxide and Metal2 area.** The first drawing had the NMOS and PMOS rings each in its own thick-oxide area, 0.86 um short of TGO.e apart, and the Metal2 landing of the IN via under M2.d. One thick-oxide area now covers both rings of a channel, and the landing is 0.6 um long.
- **OUT beside the tap and the dummy gate.** With the trunks in the order VSS, tap, OUT, the extraction gave 3.9 fF from each tap to OUT. Putting VDD between them moved OUT next to gd, the NMOS dummy's gate (2.5 fF, which the dummy charge then carries). The order tap, VSS, OUT, VDD leaves 2.9 fF from the tap (inside the switch) and 0.9 fF from gd.
- **Review figure for the widths.** Two to three times too wide held at tt only. Sizing at ss_cold gave 0.7 times the first widths, not a half or a third, because body effect at 1.7 V and the sublinear fall of resistance with width leave less room than the tt figure suggests.
- **Slow characterisation run.** The first `mux_char` used a 20 ps print step, which ngspice also takes as the largest time step, and one corner ran for 7 minutes. A 0.1 ns step gives the same charges within 0.3 fC in about 2 minutes.

## Open items

- `kickback_fc` stands the OTA's input in with 100 fF, which the filter runs above show to be about twice the charge of the real buffer. The charge of the whole channel was only inferred from those runs, not measured at the taps of `scan`.
- `gate_under_mv` in `switches` reads 50.6 mV at tt, 56.9 mV at ff_cold and 58.5 mV at ff_hot on the drawn block (49.8 mV at tt on the schematic). That is the NMOS gate from `seldrv` pushed below VSS as mux_out steps. No row judges it, and it belongs to the `seldrv` note.
