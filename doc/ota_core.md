# ota_core

The buffer amplifier is a recycling folded cascode with K = 3, after The Recycling Folded Cascode: A General Enhancement of the Folded Cascode Amplifier (sections II and III). The PMOS input pair is split into the halves M1a M1b and M2a M2b, whose n-wells are tied to the common source. The NMOS folding devices form the cross-coupled 3:1 mirrors M3a:M3b and M4a:M4b. M1b drives the M4b diode and M2b the M3b diode, so M3a and M4a carry signal as well as bias and the transconductance is (1 + K) gm1a. M11 and M12 put the diode drains at the same voltage as the folding nodes x3 and x4. M5 and M6 are the NMOS cascodes, M7 and M8 the PMOS cascodes on VCP, and M9 M10 the self-biased PMOS mirror whose gate is the drain of M7 (n5). The output is the drain of M6 and M8, and the loop is closed there, ahead of the output switch.

The tail M0 is 13 fingers of the bias unit device MP1 in `cells/bias.spice`, and the VCP replica in the bias copies the density of M7. The VCN generator in the bias is trimmed against M6 (see the bias note). A change of any of these sizes must be made in both files.

## Ports

| Port | Function |
|---|---|
| INP | non-inverting input (mux_out) |
| INN | inverting input, tied to OUT in use |
| OUT | output (ota_out), carries the compensation |
| VBP | gate of M0 from the bias |
| VCN | gate of M5 M6 M11 M12 |
| VCP | gate of M7 M8 |
| EN, ENB | OTA_EN at 3.3 V and its complement |
| VDD, VSS | VDD33 and ground |

## Sizing

Sizes come from the gm/ID tables at tt and are given beside each device in the netlist.

| Device | W/L (um), fingers | Current at tt | Basis |
|---|---|---|---|
| M0 | 67.34/1, 13 | 52 uA | gm/ID 8 |
| M1a M1b M2a M2b | 44.8/0.6, 8 | 13 uA | gm/ID 14 |
| M3b M4b | 37.6/1, 4 | 13 uA | gm/ID 16.7 |
| M3a M4a | 112.8/1, 12 | 39 uA | same density |
| M11 M12 | 80/1.5, 8 | 13 uA | density of M5 |
| M5 M6 | 160/1.5, 16 | 26 uA | gm/ID 17.9 |
| M7 M8 M9 M10 | 17.4/1, 2 | 26 uA | gm/ID 6 |
| Cc | cap_cmim 40.8 x 40.8 | | 2.5 pF on OUT |
| Rz, Cz | rppd 1/7.69, cap_cmim 31.6 x 31.6 | | 2 kohm and 1.5 pF, zero near 53 MHz |

The quad halves have eight fingers for the ABBA/BAAB common centroid, and each 3:1 mirror uses equal unit fingers (9.4 um) for interdigitation.

The stack that binds is M4a under M6 at 0.5 V output and 125 C. Both devices must keep 50 mV above vdsat there, so x4 - vdsat4a and 0.5 V - x4 - vdsat6 are each at least 50 mV. At 125 C vdsat falls only slowly with width or with less current, because the devices are near weak inversion. Wider devices (M4a at gm/ID 16.7, M6 at 17.9) brought vdsat4a + vdsat6 at ff_hot from 402 to 337 mV, and the new VCN generator places the folding node inside the window that is left. The cascodes are 1.5 um long, because the gain at 0.5 V output rests on gm6 ro6 with M6 only about 70 mV out of triode at ff_hot. At L = 1 um the gain there was about 66 dB in scratch runs, at 1.5 um it is 70.5 dB.

The mirrors went to 1 um and 37.6 um for the offset. At 0.8 um and 30 um (the first width that met the headroom) the offset bench gave 2.83 mV over 39 seeds, because the mirrors' input-referred share grows with their gm/ID. At 1 um their gate capacitance lowers the mirror doublet, and the phase margin at ff_cold fell to 58 degrees with a single 3.5 pF Cc. The series zero of Rz and Cz recovers it. Most of the capacitance stays on OUT itself, because the output switch's charge at turn-off divides by the impedance on each side. With all of Cc behind 1 kohm the held sample moved by 4.7 mV at ss_cold.

The quad uses L = 0.6 um, because its gate capacitance couples the half signal at the tail into INP, which hangs on the 2 kohm rppd, the transmission gate and the 10 kohm source. At L = 1 um this coupling cost about 10 degrees of phase margin, and at L = 0.6 um it costs about 7 degrees.

Every switch is idle while EN is high. With EN low, MS0 opens the tail, MSg3 and MSg4 pull the mirror gates to VSS and MSn5 pulls n5 to VDD. MSx3 and MSx4 hold the folding nodes at VSS, and MSt0, MSs7 and MSs8 hold t0, s7 and s8 at VDD, so no node of the core floats while asleep. The tail opens before any pull acts, so the pulls never carry a bias current.

## Results

Schematic figures, OTA with the bias, from `signoff sim signoff/foster_mux.toml BENCH --corner CORNER`. The loop bench drives INP through the 10 kohm source and mux4, and loads OUT with outsw and the 2 pF cap_cmim. The gain bench prints the gain at 0.5, 1.0 and 1.7 V output, and the project row `dc_gain_swing` holds the worse of 0.5 and 1.7 V at 66 dB.

| Corner | dc_gain_db at 0.5 / 1.0 / 1.7 V | phase_margin_deg | gain_margin_db | unity_mhz | headroom_mv (worst device) |
|---|---|---|---|---|---|
| tt | 76.5 / 81.5 / 83.3 | 69.0 | 17.4 | 17.7 | 94.4 (M4a) |
| ss_cold | 78.0 / 82.2 / 83.8 | 71.5 | 17.8 | 14.6 | 68.2 (M9) |
| ss_hot | 73.0 / 80.0 / 81.5 | 72.6 | 19.1 | 13.5 | 69.6 (M4a) |
| ff_cold | 76.2 / 81.4 / 83.3 | 63.9 | 15.5 | 23.1 | 77.3 (M9) |
| ff_hot | 70.5 / 80.0 / 82.0 | 65.4 | 16.6 | 21.1 | 71.8 (M6) |

The headroom figure is the worst vds - vdsat of M0 to M12 (magnitudes for PMOS) at 0.5, 1.0 and 1.7 V input. The enable switch MS0 and the power-down pulls sit in triode by design and are left out. The OTA and the bias draw 119.0 uA at tt, 83.1 uA at ss_cold and 178.4 uA at ff_hot (headroom bench, 1.0 V input).

The folding node x4 at 0.5 V output sits at 0.200 V (ss_cold), 0.224 V (tt), 0.235 V (ss_hot), 0.219 V (ff_cold) and 0.264 V (ff_hot), and x4 - vdsat4a is 70 to 110 mV at every corner (scratch operating points of the headroom circuit). The old replica gave 55 mV at ss_cold and 170 mV at ff_hot.

Offset over 40 fixed seeds at tt (`signoff sim ... offset --corner tt --samples 40`, schematic) is 1.94 mV sigma, against 2.21 mV before. The same OTA sizes gave 1.82 mV before the last start-up change, which changed the draws of the fixed seeds.

In `scan` (schematic, whole channel with the sequencer) the channel gave, at ss_cold, wakeup 0.617 us, channel_switch 227.4 ns, error 0.12 mV, ready_error 0.010 mV and sample_hold 0.41 mV, and at ff_hot wakeup 0.605 us, channel_switch 148.1 ns, error 0.27 mV, ready_error 0.004 mV and sample_hold 0.09 mV. Before this change the ss_cold figures were 0.797 us and 200.6 ns. `active` at tt reads 119.0 uA and `pd` at ff_hot 11.16 nA (3.27 nA for the OTA).

## Drawn core

The core is drawn by `layout/ota_core.py` (see the layout note), with Cc and Cz over the NMOS rows and the quad clear of them. `signoff run signoff/ota_core.toml` on commit e7a5a94 ended SIGNOFF PASS with `ota_core.area_um2` = 8196.7 um2 (75.7 um by 108.3 um, against 10271 um2 with the capacitors beside the devices), 654.3 fF of extracted wiring and `core_dc_gain` at least 79.98 dB (ss_hot). The benches of the core now add the quad's well junction on tail, 76.4 fF, which the capacitance-only extraction leaves out.

Extracted core, other blocks as schematics, from `signoff sim signoff/foster_mux.toml gain` and `... loop` at each corner on commit e7a5a94:

| Corner | dc_gain_db at 0.5 / 1.0 / 1.7 V | phase_margin_deg | gain_margin_db | unity_mhz |
|---|---|---|---|---|
| tt | 76.45 / 81.54 / 83.25 | 69.08 | 16.11 | 17.84 |
| ss_cold | 78.04 / 82.17 / 83.76 | 71.41 | 16.54 | 14.71 |
| ss_hot | 72.99 / 79.98 / 81.50 | 72.48 | 17.77 | 13.62 |
| ff_cold | 76.22 / 81.43 / 83.34 | 64.27 | 14.33 | 23.28 |
| ff_hot | 70.53 / 79.99 / 81.99 | 65.60 | 15.43 | 21.30 |

dc_gain, dc_gain_swing and phase_margin are met at every corner. The well junction moved the phase margin by +0.04 deg at ff_cold and +0.02 deg at tt, and left the DC gain unchanged.

## Design failures

- **Phase margin 57 degrees at tt with Cc = 1.5 pF.** With INP driven through the mux instead of an ideal source, the signal coupled through the quad cost 10 degrees. We shortened the quad to L = 0.6 um, returned the mirrors to gm/ID 12 and raised Cc to 2.5 pF. This held until the headroom repair below.
- **M6 in triode at 0.5 V output at ss_hot and ff_hot (L1).** The old VCN replica (a copy of M6 over a triode device with its gate on VCN) set x4 in proportion to the overdrive, 55 mV above vdsat4a at ss_cold but 170 mV at ff_hot, and vdsat4a + vdsat6 was 0.40 V at ff_hot. Headroom at 0.5 V was -71.7 mV (ff_hot) and -1.9 mV (ss_hot). The attempts, all scratch runs of the headroom circuit at ff_hot unless named:
  - M5 M6 at L = 0.5 um: vdsat4a + vdsat6 fell from 402 to 380 mV, gain at 1.0 V fell to 73.3 dB.
  - Mirrors in 10 um fingers at L = 0.8 um with the short cascodes: 353 mV and 63.0 degrees at ff_cold, but the gain at 0.5 V output peaked at 64.3 dB at ss_hot for any VCN.
  - Part of R1 as rsil (positive TC, 25% and 50%): the sum fell only 5 and 10 mV, because vdsat at 125 C is close to its weak-inversion floor, and the current at ff_cold rose. Not adopted.
  - A VCN that holds x4 near 0.25 V at every corner (the window centre) with mirrors of 90/0.8 um, cascodes of 160/1.5 um and Cc 3.5 pF: headroom at least 68 mV and 0.5 V gain at least 68.8 dB, but offset 2.83 mV (39 seeds).
  - The adopted sizes, mirrors 112.8/1 um with the split compensation: the figures above.
- **A resistor in front of all of Cc moved the held sample.** Cc of 3.0 pF behind 1 kohm gave 66.7 degrees at ff_cold, but `scan` at ss_cold gave sample_hold 4.72 mV, because ota_out no longer looked like a capacitor to the output switch's charge at turn-off. With 2.5 pF on OUT and 1.5 pF behind 2 kohm it is 0.41 mV, and a scratch transient of the channel gave -0.27 mV for a plain 3.0 pF.
- **A capacitor at s7 looked like free phase margin.** Up to 380 fF from s7 to VDD raised the margin reading to 75 degrees, but it peaks the diode loop of M9 through M7. The loop gain came back to -2.6 dB near 100 MHz and the gain margin at ff_cold fell below 1 dB, so it was not used. The loop bench now prints gain_margin_db, which is at least 15.5 dB.
- **M7 near triode at ff_hot.** The VCP replica had the same proportional law and left M7 with 11 mV. Trimming Mr9 to take less drop at tt moved the worst device at ff_hot for 1.0 V and 1.7 V input to M7 and M11 and kept ss_cold above 50 mV.
- **Floating nodes driven past the rails at the enable edges.** In `scan` at ss_cold (VDD33 3.0 V, a scratch rerun of its deck that keeps the waveforms) s8 sat near 0 V after the sleeping operating point, and when OTA_EN rose the fall of n5 coupled it to -0.63 V through M10, which then held 3.63 V. s7, s8 and t0 reached 3.23 to 3.28 V at shut-down, and x4 drifted to -0.21 V asleep. The sizes before the headroom repair gave 3.60 V on M0 in the same bench and corner. Five small pulls on EN and ENB (MSx3, MSx4, MSt0, MSs7, MSs8) now hold those nodes at a rail while asleep. A scratch transient of the channel (kit buffers and level shifters, wake and sleep in the sequencer's order, after a supply ramp) then left no OTA device more than 50 mV above VDD33 at tt, ss_cold, ff_cold and ff_hot. The largest excess left in that run is on the bias power-down devices, whose ENB input overshoots VDD33 by 47 to 65 mV at the level shifter's edge.

## Open items

- f_u is 17.7 MHz at tt and 13.5 MHz at ss_hot, below the planned 28 MHz and 20 MHz, so channel_switch at ss_cold moved from 200.6 to 227.3 ns (limit 300 ns) and the stretch row channel_switch_fast is further off (148.1 ns at ff_hot).
- The gain, headroom and startup benches probe devices by their schematic names, so they will need the labels of the drawn core once it is extracted.
