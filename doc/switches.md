# Switches and level shifters

## Design

The mux, the output switch, the switch drivers and the level shifters are all sg13_hv circuits on VDD33 that carry no static current. The VDDL detector is the one exception, at about 62 nA while VDDL is up. Every SEL and enable line comes from its own level shifter, the four SEL lines then pass through the switch drivers, and every shifter is cleared by the detector while VDDL is absent.

- `mux4` has four channels. Each is a 2 kohm rppd followed by an NMOS and PMOS transmission gate onto the shared OUT (mux_out), which drives the OTA's PMOS input pair. Each channel also has a half-size NMOS and PMOS dummy on OUT, driven in the opposite phase, and a small inverter that makes the NMOS dummy's gate from SELn.
- `seldrv` turns the four level-shifted SEL lines into the gate pairs of mux4 with a break-before-make interlock (see below).
- `outsw` is one transmission gate from ota_out (A) to the ADC's 2 pF capacitor (B), with dummy devices of about half size on B that take up the channel charge when the switch opens.
- `lvlshift` has input gates at VDDL, a cascoded cross-coupled sg13_hv latch with a clear input (HOLD), and a VDD33 output chain. Seven copies are placed (BIAS_EN, OTA_EN, SEL0 to SEL3, OUT_EN).
- `vddl_det` raises HOLD while VDDL is absent.

With the NMOS body at VSS and the PMOS body at VDD33, the PMOS is off over the lower half of the signal range, and at 1.7 V both devices are close to cut-off. The on-resistance therefore peaks at the top of the range, and that is where the widths were set (ss_cold, 3.0 V, -40 C).

### Break-before-make

The sequencer moves SEL from the old channel to the new one on one clock edge, so the break is made in `seldrv`. For channel n the PMOS gate GBn is a four-input NAND of SELn and freeM of the three other channels, and the NMOS gate Gn is GBn inverted. freeM is high only while SELM is low and GM is below the NMOS threshold, which is about where a gate stops conducting for a 0.5 V tap. A channel is therefore granted only while it is the only one requested and every other channel's NMOS gate, the last of its pair to turn off, is off. Two requests at once grant nothing.

The release sense is a ratioed NOR: SELn and Gn pull its output down, and a weak PMOS (0.3/4 um) gated by Gn alone pulls it up and sets the break. Two inverters behind it sharpen freeM. A slow freeM edge let GBn fall slowly, so the new channel's NMOS dummy released its charge before the main NMOS turned on and mux_out dipped by a further 90 mV. Each gate carries a MOS capacitor (about 30 fF on Gn and 45 fF on GBn), which keeps it within about 50 mV of its rail while a sense input or mux_out steps (see Design failures).

While every channel is open mux_out floats for the break, so the charge that the turning-off pair leaves there must be taken back on the same node. The dummies on OUT do that: when channel n turns off, its PMOS dummy (gate Gn) and then its NMOS dummy (gate the inverse of Gn) turn on just after the main devices turn off, and the channel that turns on releases its dummies' charge just after its main devices have connected it to its tap.

### Level shifter

Each pull-down gate of the latch rises fast and falls slowly (0.15/2 um NMOS in the input gates), so the new pull-down is on before the old one lets go. The node being released is then pulled up by its PMOS while its pull-down is still turning off, and the pull-down's channel charge drains to VSS. A cascode (gate at VDD33) between each pull-down and the latch keeps the rising pull-down gate from lifting the high node above VDD33. The latch PMOS are the smallest that pass the ss_cold check at VDDL 0.95 V (0.3/0.6 um), because their gate area couples the falling node into the one being released. HOLD pulls X2 low through a 1/0.6 um NMOS, which clears Y (Y follows X2).

### VDDL detector

A chain of 48 PMOS of 0.3/10 um with their gates on VSS pulls node D towards VDD33, and one 1/2 um NMOS with its gate on VDDL pulls it down. With VDDL up the NMOS wins and the chain draws about 62 nA at ff_hot. With VDDL absent nothing pulls D down, so D rises, a 0.3/10 um PMOS driven from the first inverter takes it to the rail, and HOLD goes high. The chain then carries no current. VDDL must rise to about 0.83 V (ff_hot) to 0.94 V (ss_cold) to pull D down again, so HOLD is released only once the level shifters can flip. Every chain node carries 6 fF to VDD33, so it follows the supply, and no node of the detector is left without a DC path to a rail in any state.

### Stack nodes

Every internal node of a stack has a DC path to a rail in every state. In `seldrv` the nodes n0a to n3c of the grant NANDs are cut off from both rails while their channel is not requested and another channel is busy, so each has a long NMOS (0.3/10 um, gate on VDD33) to VSS and 20 fF to VSS against the coupling of the sense inputs. In `lvlshift`, HOLD ties the three input nodes AN, AA and AB to VSS while VDDL is absent, when their own drivers have no supply. In `ota_core` the stack nodes d3b and d4b between each mirror and its cascode have their own asleep pulls.

### Lengths of the switches

mux4 and outsw keep L of 0.45 um (NMOS) and 0.4 um (PMOS), below the 0.6 and 0.5 um for which the process specification (section HV-NMOS and HV-PMOS) rates the gate at 3.3 V. Their NMOS gate-source voltage is at most VDD33 less the 0.5 V bottom of the signal range, 3.1 V at the 3.6 V corners, and the PMOS gate-to-well voltage is the full VDD33, as accepted under R5. While a gate is high, the largest Vds is a short step at connection. In `switches` at tt, the channel that connects sees 1.29 V for a few ns, and outsw sees the difference between ota_out and the held sample (up to the 1.2 V signal range). Both fall to millivolts as the node settles. Lengthening both switches to the rated lengths at the same on-resistance raises the gate area about 1.8 times, and with it the charge that the dummies must cancel on mux_out and on the held sample, so the rated lengths are not used.

## Ports

| Subcircuit | Ports, in order | Notes |
|---|---|---|
| `mux4` | IN0 IN1 IN2 IN3 SEL0 SEL0B SEL1 SEL1B SEL2 SEL2B SEL3 SEL3B OUT VDD VSS | SELn high and SELnB low connect INn to OUT |
| `seldrv` | S0 S1 S2 S3 G0 GB0 G1 GB1 G2 GB2 G3 GB3 VDD VSS | Sn from the SEL level shifters, Gn and GBn to mux4 |
| `outsw` | A B EN ENB VDD VSS | EN = OUT_EN, ENB its complement, both at 3.3 V |
| `lvlshift` | A Y YB HOLD VDDL VDD VSS | A at VDDL levels, Y follows A and YB is its complement, HOLD high clears Y |
| `vddl_det` | VDDL HOLD VDD VSS | HOLD high while VDDL is absent |

The ports of `foster_mux`, `foster_mux_analog` and `foster_mux_blocks` are unchanged. The detector sits on VDD_LS and the switch drivers on VDD_SW, so `pd` counts them with the level shifters and the switches.

## Sizes

| Device | W / L (um) | Reason |
|---|---|---|
| mux4 rppd | 1 / 7.6 | 2.0 kohm at res_typ |
| mux4 NMOS | 5.6 / 0.45, 2 fingers | TG 820 ohm worst at ss_cold, sized in the mux4 note |
| mux4 PMOS | 4.2 / 0.4, 2 fingers | a quarter of the conductance at 1.7 V |
| mux4 dummies | 2.8 / 0.45 and 2.1 / 0.4 | half of the switch, on OUT only |
| seldrv NAND | 2 / 0.6 NMOS in series, 2 and 1 / 0.5 PMOS | GBn and Gn switch in a few 100 ps into about 35 fF |
| seldrv sense pull-up | 0.3 / 4 | sets the break, 1.2 to 3.5 ns |
| seldrv gate capacitors | 4 / 1.6 on Gn, 6 / 1.6 on GBn | about 30 and 45 fF |
| seldrv stack keepers | 0.3 / 10, gate on VDD33 | about 1 uA, only while a request waits for the old channel |
| seldrv stack capacitors | cap_cmim 3.6 / 3.6 | about 20 fF on each grant stack node |
| outsw NMOS | 32.4 / 0.45, 4 fingers | TG 282 ohm worst at ss_hot |
| outsw PMOS | 21.6 / 0.4, 3 fingers | carries the top of the range |
| outsw NMOS dummy | 15.1 / 0.45 | trimmed against ota_core, then scaled with the switch |
| outsw PMOS dummy | 12.3 / 0.4 | trimmed against ota_core, then scaled with the switch |
| lvlshift input gates | 0.15 / 2 NMOS, 1 / 0.13 PMOS (sg13_lv) | pull-down gates rise fast and fall slowly |
| lvlshift pull-downs | 10 / 0.6 | flip at VDDL 0.95 V with VDD33 3.6 V at ss and -40 C |
| lvlshift cascodes | 0.3 / 0.6 | gate at VDD33 |
| lvlshift latch PMOS | 0.3 / 0.6 | least gate area that still holds |
| lvlshift clear | 1 / 0.6 | beats a latch PMOS |
| lvlshift input holds | 0.5 / 0.6, gate on HOLD | tie AN, AA and AB to VSS while VDDL is absent |
| lvlshift output drivers | 2 and 4 / 0.6 | turn the outsw gate off 0.5 to 1.4 ns after A falls |
| vddl_det chain | 48 x 0.3 / 10, gates on VSS | about 62 nA at ff_hot with VDDL up |
| vddl_det chain capacitors | cap_cmim 2 / 2 | about 6 fF from every chain node to VDD33 |
| vddl_det pull-down | 1 / 2 | beats the chain and the feedback PMOS above 0.83 to 0.94 V of VDDL |

The input gates use sg13_lv devices because they only see VDDL. An sg13_hv inverter would have about 0.35 V of overdrive at 1.08 V and -40 C.

Both level-shifter outputs are taken from the same latch node (X2), and YB is one small inverter behind Y. When A falls, Y drops 0.15 to 0.3 ns before YB rises. The outsw dummies cancel only in this order (see below).

## Testbench

`benches/switches.sp` measures every block at the corner it is run at. The level shifter is fed by a kit sg13g2_buf_1 at VDDL from a 1 ns edge and is loaded with an outsw gate, which is about four times the gate area of a mux4 SEL pair (14.6 um2 against 3.6 um2 on the EN side). The outsw under test sees the OTA as its closed-loop output resistance (1/Gm, a 1.6 kohm rppd) and a copy of the Cc of ota_core (cap_cmim, 40.8 um square) on A, with the 2 pF cap_cmim on B. This stand-in must follow Cc if ota_core changes, because the held-sample error depends on how the charge splits between A and B.

The channel swap drives SEL1 and SEL2 from kit buffers through four level shifters and `seldrv` into a mux4 whose taps sit at 1.0, 0.5, 1.7 and 1.3 V behind 10 kohm. Channel 1 is on from the start and opens at 400 ns, as at a sleep, so mux_out is left at 0.5 V. Channel 2 wakes at 500 ns, SEL2 falls and SEL1 rises on one source edge at 600 ns, and they swap back at 700 ns. Taps 1 and 2 are fed through ammeters. The OTA input is stood in for by 100 fF of cap_cmim, with 30 fF of wire. The transient supplies ramp from 0 V (VDD33 by 20 ns, VDDL from 30 to 50 ns), so the operating point is that of an unpowered circuit and needs no transient fallback, and the on-resistance sweep has its own constant supplies.

| Figure | Definition |
|---|---|
| mux_ron_ohm | worst TG resistance of one mux4 channel over 0.5 to 1.7 V, rppd excluded, DC sweep |
| outsw_ron_ohm | the same for outsw |
| ls_delay_ns | worst of the four delays, buffer output at VDDL/2 to Y or YB at VDD/2 |
| ls_leak_na | worse VDD current of one lvlshift in its two static states, transient average over 50 ns, 150 ns after each edge |
| mux_leak_na | current drawn from the on channel's 10 kohm source by three off channels at the other end of the range, OUT at 0.5 V and at 1.7 V |
| outsw_kick_mv | worst change of the held sample at 0.5, 1.0 and 1.7 V when EN falls while A is still driven |
| break_ns | least time, over both swap directions, from the later gate of the old channel off to the earlier gate of the new channel on; a gate is off with the NMOS gate below 0.5 V and the PMOS gate above 1.7 V, outside the signal range |
| mux_charge_mv | mux_out against the old tap just before the new channel's PMOS gate starts to fall, the worse swap |
| kickback_fc | worst charge drawn from or put on tap 1 or tap 2 by the wake and the two full-range swaps, integrated through its 10 kohm source from 5 ns before the event to 95 ns after, less the steady current of the 40 ns before |
| kickback_switch_fc, kickback_wake_fc | the same for the two swaps alone and for the wake alone |
| wake_from_v | mux_out just before the wake |
| idle_gate_mv | highest NMOS gate of an unused channel during the swaps |
| gate_under_mv, gate_over_mv | how far the switched channel's NMOS gate goes below VSS and its PMOS gate above VDD33 |
| mux_vds_on_mv, outsw_vds_on_mv | largest drain-source voltage of a switch while its NMOS gate is above 1 V |

`benches/powerseq.sp` holds two copies of `foster_mux_analog`, each driven by kit buffers that ask for the awake state on channel 1 (IN0 to IN3 at 1.0, 0.5, 1.7 and 1.3 V behind 10 kohm, 2 pF on OUT). VDD33 is up from the start. VDDL is absent until 4 us, rises to its level by 4.3 us, stays up to 6 us, falls by 6.1 us and is absent again until 8 us. At t = 0 every level shifter of copy A is set high by `.ic` (four channels, the OTA and the bias on) and every one of copy B low, and both detectors start with D low, as if VDDL were up. The transient starts from these values with every other node at 0 V (`uic`), since a DC solution of the forced state failed at the cold corners. The first 1.5 us are left out of the figures, because that state is set on purpose.

| Figure | Definition |
|---|---|
| channels_on_max | most channels on at once in either copy from 1.5 us; a channel is on while its NMOS gate is above 1 V or its PMOS gate is more than 1 V below VDD33 |
| awake_channels | channels on at 4.9 us, awake, the fewer of the two copies |
| idd33_absent_na | highest VDD33 current of either copy averaged over 3.5 to 4 us and 7.5 to 8 us, with VDDL absent |
| idd33_awake_ua | VDD33 current of copy A awake, 5.5 to 6 us |

`foster_mux/stress.py`, the post script of `scan` and `pd`, also prints `overstress_excess_mv`. That is the worst voltage between any two terminals of any HV device less VDD33 at the same instant, so a node 30 mV below VSS facing a gate at VDD33 reads 30 mV.

## Results

Schematic figures, run with `signoff sim signoff/foster_mux.toml BENCH --corner CORNER` from the project root on the switches branch.

### switches

The table was made with the first mux4 sizes (8 and 6 um switches) and the earlier swap sequence. The figures of the resized and drawn mux4 are in the mux4 note. The ff_cold row was run after the rise-node PMOS went into `seldrv` (see scan below), the other rows before it. All rows have 45 fF on GBn.

| Corner | mux_ron_ohm | outsw_ron_ohm | ls_delay_ns | ls_leak_na | mux_leak_na | outsw_kick_mv | break_ns | mux_charge_mv | gate_under_mv | gate_over_mv |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 413 | 110 | 3.05 | 0.883 | 0.00094 | 0.924 | 2.15 | 39.4 | 27.9 | 42.6 |
| ss_cold | 682 | 208 | 2.76 | 0.719 | 4.9e-05 | 0.559 | 1.99 | 27.9 | 25.2 | 46 |
| ss_hot | 1047 | 282 | 5 | 1.38 | 0.274 | 0.476 | 3.48 | 26.4 | 25 | 40.4 |
| ff_cold | 213 | 55.8 | 2.15 | 0.652 | 0.0145 | 1.52 | 1.19 | 55.8 | 39.7 | 45.6 |
| ff_hot | 394 | 99.2 | 3.99 | 1.9 | 0.596 | 1.37 | 2.59 | 53.2 | 33.9 | 50.7 |

The budgets are TG resistance below 1 kohm (mux4) and 300 ohm (outsw) at ss_cold, level-shifter delay below 10 ns at ss_cold, at most 14 nA per level shifter at ff_hot, and a break of at least 0.5 ns. Note that the mux4 TG reaches 1047 ohm at ss_hot. That is outside its budget corner and adds under 1% to the 12 kohm source path. Below about 0.15 nA the leakage figures are the ngspice gmin floor.

The break is held at 0.5 ns because that is about three gate delays of `seldrv` at ff_cold, the fastest corner, where the least break (1.19 ns) is measured. A smaller break would leave the interlock resting on the sense threshold alone, which moves with the NMOS threshold across corners. The channel that connects sees up to 1.31 V across it for a few ns (mux_vds_on_mv at ff_cold), and an unused channel's NMOS gate moves by at most 6 mV.

### powerseq

Run of `signoff sim signoff/foster_mux.toml powerseq` at the five corners with the `uic` start and a 1 ns maximum step, schematic with the extracted core:

| Corner | channels_on_max | awake_channels | idd33_absent_na (late, lost) | idd33_awake_ua |
|---|---|---|---|---|
| tt | 1 | 1 | 24.2 (4.85, 24.2) | 119 |
| ss_cold | 1 | 1 | 14.7 (2.33, 14.7) | 83.2 |
| ss_hot | 1 | 1 | 46.5 (37.4, 46.5) | 126 |
| ff_cold | 1 | 1 | 10.9 (1.79, 10.9) | 121 |
| ff_hot | 1 | 1 | 61.5 (31.8, 61.5) | 178 |

The larger of the two cases is the lost one, 1.5 us after the dip, where the detector's stack is still bringing D to the rail. From the forced start, the detector needs about 2.5 us at ss_hot to lift D from 0 V, and copy A draws its awake current (about 144 uA) until then, with at most one channel on. A real power-up starts D at 0 V too, so the macro can sit awake for that long after VDD33 rises with VDDL late. The late window was first 2.5 to 3 us, which still held the tail of that state (142 nA at ss_hot). It now runs from 3.5 to 4 us.

Earlier versions of the bench solved the forced state as a DC point, which failed at ss_cold and ff_cold ("Transient op failed, timestep too small"), and a 5 ns maximum step stopped on a timestep too small at the crossings ss_cold_3v6 and ff_cold_wcs.

### pd

| Corner | idd33_na | ls_na (shifters and detector) | sw_na | overstress_excess_mv |
|---|---|---|---|---|
| tt | 46.4 | 45.6 | 0.658 | 0.0045 |
| ss_cold | 35.7 | 35.6 | 0.0868 | 0 |
| ss_hot | 26.3 | 23.8 | 0.967 | 0 |
| ff_cold | 72.9 | 72.6 | 0.179 | 0 |
| ff_hot | 62 | 49.9 | 4.47 | 0 |

ls_na now includes the detector, which draws most of it. The seven shifters of the first cut drew 4.9 nA at ff_hot. With the detector's feedback PMOS, the asleep operating point at tt failed in the transient fallback too, so `pd` now ramps both supplies from 0 V in 100 ns and keeps its waveform from 0.5 us. The tt row was run that way, the others before the change. Kept from t = 0, the ramp at tt showed 7.65 V on the bias start-up devices MU8 and MU9 (excess 5.9 V), which is outside this note's blocks and is left to the bias note. The bias note gives the cause and the capacitors that removed it (row supply_ramp_chain).

### scan

`scan` with main's sequencer merged (SEL moves on one edge) reached its operating point at ff_cold and missed it at tt (see Open items).

| Figure | ff_cold, first seldrv | ff_cold, rise nodes pinned |
|---|---|---|
| wakeup_us | 0.582 | 0.5824 |
| settle_ns | 112.2 | 112 |
| switch_dip_mv | 87.4 | 87.09 |
| hold_error_mv | 0.416 | 0.4166 |
| error_mv | 0.204 | 0.2044 |
| overstress_excess_mv | 1551 | 604 |

In the first run the worst device above the supply was XPR0b of `seldrv`. The node between the two series PMOS of each release sense floated while both were off, and the gate edges kicked it about 1.5 V below VSS. A 0.3/0.6 um PMOS from VDD to that node, gated by the NOR output, now holds it at VDD33 whenever the NOR output is low. That brought the excess down to 604 mV, still on the release sense (XPR1b). The series PMOS gated by SELn was then removed, so the pull-up is one weak PMOS gated by Gn and no stack node is left. A level-shifter edge on SELn had kicked that node about 0.6 V above VDD33, where the drain junction clamped it. SELn high with Gn low now draws the pull-up's few microamperes through the NMOS of SELn, which only lasts for the break, or while the interlock refuses two requests. In a scratch copy of `switches` at ff_cold that keeps every node, the worst device then sat 344 mV above VDD33 (XNG0a, the stack node n0a of the grant NAND, and the NOR output slow1 kicked below VSS as G1 falls), so the fix is still not complete (see Open items).

### Level shifter alone

A scratch deck of one level shifter fed by a kit buffer and loaded by an outsw (not a signoff bench) gave the figures below for the shifter as built.

| Corner | latch nodes, least (mV) | first inverter, least (mV) | Y, YB above VDD33 (mV) | delay rise, fall (ns) |
|---|---|---|---|---|
| ff_cold | -30, -33 | -35 | 32, 48 | 2.0 |
| ff_hot | -36, -37 | -42 | 31, 49 | 3.7 |
| ss_cold | | | | 2.57, 1.34 |
| ss, -40 C, 3.6 V, VDDL 0.95 V | | | | 3.64, 3.52 |

The outputs Y and YB rise above VDD33 by up to 49 mV at the fast corners. That comes from the outsw gate they drive, whose channel couples the two outputs, and it sits just inside the 50 mV of the stress rows.

### Earlier figures

These were made with the first level shifter and outsw, before this revision, and are kept for the trim history. A scratch channel switch from 0.5 V to 1.7 V, with two level shifters, a 50 ns break, 10 kohm sources and 0.5 pF on mux_out, settled within 1 mV in 55 ns (tt), 66 ns (ss_cold) and 71 ns (ss_hot) from the source edge of SEL1. A scratch run with bias and ota_core in unity gain driving the first outsw gave held-sample changes of 0.18 to 0.95 mV over 0.5 to 1.7 V at tt, ss_cold, ss_hot and ff_hot.

## Design failures

- **Charge left on the sample.** The plain outsw moved the held 2 pF sample by 9 to 25 mV at tt when EN fell, most at 0.5 V where only the NMOS conducts. Its channel charge is split between A and B, and nothing on B takes back the share that lands there. Dummy devices on B, driven by the opposite phase, were added. The NMOS dummy moves the sample by about 2.7 mV per um.
- **Level-shifter skew against the dummies.** With Y and YB taken from opposite latch nodes, YB rose 1.7 ns after EN fell, because that node is pulled up by the weak latch PMOS. The PMOS dummy then turned on through a still-closed main PMOS, and the sample moved by up to 4.8 mV at 1.7 V (ff_hot). With pulse sources, ENB 0.2 ns early gave 11 mV. Both outputs now come from X2 with YB one inverter behind, so ENB trails by 0.15 to 0.3 ns at every corner.
- **Trim against the wrong load.** The first trim (12.2 and 9.5 um) was made with 1.5 pF on A and held the sample within 0.52 mV in the testbench. With ota_core in unity gain, whose Cc is larger, it moved the sample by 3.0 mV at 0.5 V (tt), because more of the charge now goes to A. We trimmed the dummies again with ota_core driving A (11.2 and 9.1 um) and gave the testbench stand-in the same Cc.
- **Thin level-shifter margin.** The first latch (4 um pull-downs, 0.5/1 um PMOS) met 10 ns at ss_cold, but at 3.6 V it needed 9 ns at VDDL 1.0 V and did not flip within 100 ns at 0.95 V. The pull-downs were widened to 6 um and the PMOS lengthened to 2 um.
- **Operating point with open switches.** With every switch open, mux_out and B float. A scratch operating point failed at tt (all gmin and source stepping failed, with a nonsense supply current), while at ff_hot it converged with mux_out at 3.42 V, held there by junction leakage. Currents in this state must come from a transient. At ff_hot the converged point gave 0.25 nA for mux4 and 0.18 nA for outsw from VDD33.
- **Output switch above 300 ohm at ss_hot.** The first outsw (24 and 16 um) reached 377 ohm at ss_hot in the `switches` bench of the whole signoff run, against the 300 ohm budget. The switch and both dummies were widened by 1.35 (32.4 and 21.6 um, dummies 15.1 and 12.3 um), which gives 282 ohm at ss_hot and 56 ohm at ff_cold. In `scan` the held sample then moved 0.34 mV at tt and 0.14 mV at ff_cold, and the loop margin at ff_cold stayed at 60.9 degrees.
- **Latch node below ground (L4).** The first level shifter took both pull-down gates straight from A and its inverse. The pull-down that turned off dumped its channel charge onto a latch node that nothing held at that moment, so the low node went 0.61 V below VSS at ff_cold in a scratch deck of one shifter driving an outsw (4.22 V across oxide in `scan`). The high node also rose 0.15 V above VDD33 as the other pull-down's gate rose. The attempts, all schematic, ff_cold, in that scratch deck:
  1. Cross-coupled NMOS keepers (1/0.6 um) on the latch nodes: -0.14 and -0.22 V.
  2. Half-size dummies on the latch nodes driven from the opposite input: -0.23 and -0.32 V alone, -0.10 and -0.15 V with the keepers. The input inverter's delay left the dummy late.
  3. Cascodes with their gate at VDD33 between pull-downs and latch, with keepers: the overshoot went to 0.01 V, the dip stayed at -0.10 and -0.14 V.
  4. Non-overlapping pull-down gates from a NOR pair, so the old pull-down was off before the new one turned on, with keepers: -0.10 and -0.14 V. The dip then came from the falling node coupling into the released one through the latch PMOS gate, because the released node had no driver left.
  5. The opposite order, as built: the new pull-down turns on fast and the old one turns off slowly, without keepers, with 0.3/0.6 um latch PMOS and 10 um pull-downs: -0.030 and -0.033 V at ff_cold, -0.036 and -0.037 V at ff_hot, the first output inverter -0.035 V. The flip at ss_cold takes 2.6 ns, and 3.6 ns at VDDL 0.95 V with VDD33 at 3.6 V.
- **Switch gates beyond the rails.** A first `seldrv` turned the gates off slowly (weak NMOS), so that the channel charge could drain to the tap. The off gates were then held so weakly that mux_out's 1.2 V step pushed them 140 to 160 mV past the rails (ff_cold), and the charge still dipped mux_out by 150 to 230 mV, because the 12 kohm source with about 200 fF needs more than a few ns. The drivers are now strong and the dummies on OUT take up the charge.
- **Dummies released early.** With a slowly rising freeM, GBn fell over 3 ns and the new channel's NMOS dummy, then driven from GBn, released its charge before the main NMOS turned on, which added about 90 mV to the dip. freeM is now sharpened by two inverters, and the NMOS dummy is driven from the inverse of Gn inside mux4.
- **Gate kicks from the sense inputs.** The last sense input to rise kicked GBn up through its NAND PMOS before the NMOS stack could pull down (58 mV above VDD33 at tt), and GBn's fall kicked Gn below VSS (44 mV). Capacitors of 30 fF on each gate brought this to 46 and 29 mV at tt, and 45 fF on GBn to 43 and 28 mV (51 mV above VDD33 at ff_hot). Made with cap_cmim, these capacitors broke the operating point of `pd` (gmin and source stepping and the transient fallback all failed). MOS capacitors in accumulation on the kicked side did not.
- **Detector crawling up.** Without the feedback PMOS, D rose towards VDD33 only on the stack current (about 120 nA into about 60 fF, including a cap_cmim to VDD33) after VDDL was lost, so the first inverter sat in its switching region. `powerseq` at tt read 3.76 uA 1.5 us into the VDDL dip. With the feedback PMOS and without the capacitor it reads 26.6 nA.
- **Operating point of switches (L6).** The bench reached its operating point only through the transient fallback, and with the new latches and drivers the fallback failed too. Nodesets of the static states and rshunt of 1e13 ohm did not help, because the held outsw samples at 0.5 V are set by junction leakage alone. The transient supplies now ramp from 0 V, and the log carries no fallback note at any corner.

- **Floating grant stack nodes (static stress).** A stack node of the grant NAND floats while its channel is not requested and another channel is busy: n0a sat 0.3 V below VSS for as long as that state lasted, which put XNG0a's drain to source 337 mV and XNG1b's gate to source 304 mV over VDD33. `scan` at tt read 303.8 mV held for 10 ns or more (`overstress_static_mv`, first run of the new measurement). A long keeper to VSS on each node took it to 3.7 mV, but the instantaneous figure rose from 348 to 561 mV: a falling sense input now coupled n2a and n2b from 0 V to -0.56 V through XNG2b's gate, where before they had floated higher. 10 fF on each node brought that back to 377.7 mV at tt, with the static figure at 4.3 mV (`signoff sim signoff/foster_mux.toml scan --corner tt`, schematic seldrv), but a whole run still read 431 mV at ff_cold on the keeper of n2a. 20 fF read 328.4 mV at ff_cold, below the 350 mV of the seldrv before the keepers (`signoff sim ... scan --corner ff_cold`).
- **Detector chain pumped past the rails.** The 24-device chain with its gates on VDDL coupled its nodes 0.64 V above VDD33 when VDDL rose (powerseq at ff_cold, s11 at 4.236 V), where the PMOS wells clamped them. The same deck of the detector alone read 4.236 V with the quasi-static model and 4.342 V with rfmode=1 on XPS1 to XPS24, so the coupling is real and not a model artefact. Gates on VSS remove that coupling, but a 100 ns VDD33 ramp then pumped the chain 5.3 to 6.5 V past the rails (scratch deck of the detector alone, ff_cold, ss_cold and ff_hot). 6 fF from every chain node to VDD33 held it to 0.26 V, and one long NMOS in place of the stacked pair, whose middle node floated with VDDL absent (237 mV held at ff_cold in powerseq), to 3 to 6 mV. With its gates on VSS the chain needs 48 devices to stay near the old current: 24 drew 124 nA, 36 drew 83 nA and 48 draw 62 nA at ff_hot (scratch operating points), against 44 nA before.
- **Level-shifter inputs with VDDL absent.** As VDDL fell, AB floated and the latch edge that HOLD forces coupled it 0.52 V below VSS through XN2 (powerseq at ff_cold, 6.15 us). HOLD now ties AN, AA and AB to VSS. The latch node X1 still floats at -0.14 V for the 50 ns between the loss of VDDL and HOLD, because XN1's channel charge lands on it as AA falls, which `overstress_static_mv` reads as 146.5 mV at ff_cold (see Open items).

## Open items

- The dummy trim of outsw holds for the present ota_core only. It must be checked again whenever Cc or the output stage of ota_core changes, and at ff_cold once that corner converges. outsw_kick_mv reads 0.92 mV at tt in `switches`.
- mux4 keeps 0.45 and 0.4 um gates, below the lengths of the oxide rating (see Lengths of the switches).
- The charge left on mux_out at the end of the break is 39 mV at tt (mux_charge_mv) with the first sizes. The mux4 note has the figure of the drawn block. It is restored through the new channel, and `switch_dip_mv` in `scan` judges what reaches OUT.
- `overstress_excess_mv` in `scan` reads 348 mV at tt and 350 mV at ff_cold (on XPR0 and XNG0a of `seldrv`), against 50 mV, so the row `stress_excess_scan` is on the pending list. Three attempts are recorded above: gate capacitors on Gn and GBn (gate kicks down to 28 to 51 mV in `switches`), a PMOS that held the node between the release sense's series PMOS at VDD33 (1551 mV down to 604 mV), and a release sense without that node (604 mV down to about 350 mV). What is left is the stack nodes of the grant NAND and the NOR output, which the gate edges kick past the rails. A scratch `scan` at tt that kept every node (the stress post script deletes the raw file) then showed where the rest comes from. The NOR output slow0 falls to -0.35 V as G0 falls, because XNR0b turns off and XPR0 turns on through the same gate edge, and nothing holds the node for about 0.3 ns. The grant stack node n0a falls to -0.33 V as S0 falls while the device below it is off. Past these, more than forty nodes go beyond 50 mV of a rail at the logic edges: free0 0.28 V above VDD33, the bias node yr 0.25 V above, the OTA's d3b and d4b 0.17 V below VSS, and the level-shifter inputs 0.1 V below. A fourth fix in seldrv alone would therefore leave the row missed, so it stays pending as out of reach without reworking every 3.3 V edge of the macro.
- `scan` failed its asleep operating point once the new switch path was in. Its supplies now ramp from 0 V and its record starts at 200 ns, so the figures above come from the asleep state on.
- The detector releases HOLD at VDDL of about 0.97 V at ss_cold (a scratch ramp of the detector alone), 110 mV below the lowest VDDL. A VDDL that droops towards that level would clear the enables.
- At the 3.6 V corners every level-shifter device and every TG gate holds the full supply across its oxide (R5). This is accepted and not designed against here.
