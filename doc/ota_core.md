# ota_core

The buffer amplifier is a recycling folded cascode with K = 3, after The Recycling Folded Cascode: A General Enhancement of the Folded Cascode Amplifier (sections II and III). The PMOS input pair is split into the halves M1a M1b and M2a M2b, whose n-wells are tied to the common source. The NMOS folding devices form the cross-coupled 3:1 mirrors M3a:M3b and M4a:M4b. M1b drives the M4b diode and M2b the M3b diode, so M3a and M4a carry signal as well as bias and the transconductance is (1 + K) gm1a. M11 and M12 put the diode drains at the same voltage as the folding nodes x3 and x4. M5 and M6 are the NMOS cascodes, M7 and M8 the PMOS cascodes on VCP, and M9 M10 the self-biased PMOS mirror whose gate is the drain of M7 (n5). The output is the drain of M6 and M8, and the loop is closed there, ahead of the output switch.

The tail M0 is 13 fingers of the bias unit device MP1 in `cells/bias.spice`, and the VCN and VCP replicas in the bias copy the densities of M6 and M7. A change of any of these sizes must be made in both files.

## Ports

| Port | Function |
|---|---|
| INP | non-inverting input (mux_out) |
| INN | inverting input, tied to OUT in use |
| OUT | output (ota_out), carries Cc |
| VBP | gate of M0 from the bias |
| VCN | gate of M5 M6 M11 M12 |
| VCP | gate of M7 M8 |
| EN, ENB | OTA_EN at 3.3 V and its complement |
| VDD, VSS | VDD33 and ground |

## Sizing

Sizes come from the gm/ID tables at tt and are given beside each device in the netlist.

| Device | W/L (um) | Current at tt | Basis |
|---|---|---|---|
| M0 | 67.34/1, 13 fingers | 52 uA | gm/ID 8 |
| M1a M1b M2a M2b | 44.8/0.6, 8 fingers | 13 uA | gm/ID 14 |
| M3b M4b | 14/1 | 13 uA | gm/ID 12 |
| M3a M4a | 42/1 | 39 uA | same density |
| M11 M12 | 26.7/1 | 13 uA | density of M5 |
| M5 M6 | 53.4/1 | 26 uA | gm/ID 15 |
| M7 M8 M9 M10 | 17.4/1 | 26 uA | gm/ID 6 |
| Cc | cap_cmim 40.8 x 40.8 | | 2.5 pF |

Mirrors, cascodes and current sources use L = 1 um for gain. The input quad uses L = 0.6 um, because its gate capacitance couples the half signal at the tail into INP, which hangs on the 2 kohm rppd, the transmission gate and the 10 kohm source. At L = 1 um this coupling cost about 10 degrees of phase margin, and at L = 0.6 um it costs about 7 degrees.

Every switch is idle while EN is high. With EN low, MS0 opens the tail, MSg3 and MSg4 pull the mirror gates to VSS and MSn5 pulls n5 to VDD. The tail opens before any pull acts, so the pulls never carry a bias current, and the core draws nothing while the bias is already running (0.11 nA at tt with the bias on and EN low).

## Results

Schematic figures, OTA with the bias, from `signoff sim signoff/foster_mux.toml BENCH --corner CORNER`. The loop bench drives INP through the 10 kohm source and mux4, and loads OUT with outsw and the 2 pF cap_cmim.

| Corner | dc_gain_db | phase_margin_deg | unity_mhz | headroom_mv (0.5 / 1.0 / 1.7 V in) | idd_ua_in100 |
|---|---|---|---|---|---|
| tt | 77.8 | 66.6 | 22.5 | 91.9 / 91.3 / 92.3 | 117.5 |
| ss_cold | 76.3 | 69.4 | 17.2 | 53.7 / 55.9 / 56.7 | 72.9 |
| ss_hot | 78.6 | 70.9 | 16.2 | -2.1 / 130.6 / 131.9 | 112.2 |
| ff_cold | 76.2 | 60.9 | 31.9 | 69.4 / 68.8 / 69.5 | 141.2 |
| ff_hot | 78.1 | 63.3 | 27.2 | -72.1 / 87.3 / 86.7 | 179.6 |

The supply current is that of the OTA and the bias together at 1.0 V input. The headroom figure is the worst vds - vdsat of M0 to M12 (magnitudes for PMOS). The enable switch MS0 and the power-down pulls sit in triode by design and are left out. In a separate transient with EN low at ff_hot, the OTA drew 1.4 nA.

## Design failures

- **Phase margin 57 degrees at tt with Cc = 1.5 pF.** With INP driven through the mux instead of an ideal source, the signal coupled through the quad cost 10 degrees, and the margin was 67 degrees with an ideal source. We shortened the quad to L = 0.6 um, returned the mirrors from gm/ID 15 to 12 to raise their doublet, and raised Cc to 2.5 pF. The margin is now 66.6 degrees at tt and 60.9 degrees at ff_cold, at the cost of f_u (22.5 MHz at tt against about 28 MHz planned) and slew rate.
- **M6 in triode at 0.5 V output at ss_hot and ff_hot.** The VCN replica sets the folding nodes in proportion to the overdrive, which doubles from ss_cold to ff_hot, while vdsat of M4a rises only from 0.12 V to 0.21 V. A replica that holds ss_cold above 50 mV leaves x4 at 0.38 V at ff_hot, and vds - vdsat of M6 is -72 mV there. Wider mirrors and cascodes (gm/ID 15) were tried. They cut the shortfall from 93 mV to 57 mV but cost phase margin, and the mirrors went back to gm/ID 12. This is still open (see below).
- **A capacitor at s7 looked like free phase margin.** Up to 380 fF from s7 to VDD raised the margin reading to 75 degrees, but it peaks the diode loop of M9 through M7. The loop gain came back to -2.6 dB near 100 MHz, and the gain margin at ff_cold fell below 1 dB, so it was not used. Without it the gain margin is 22 dB at tt and 20 dB at ff_cold (scratch AC runs of the loop deck).
- **M7 near triode at ff_hot.** The VCP replica had the same proportional law and left M7 with 11 mV. Trimming Mr9 to take less drop at tt moved the worst device at ff_hot for 1.0 V and 1.7 V input to M11 (87 mV) and kept ss_cold above 50 mV.

## Open items

- Headroom at 0.5 V input fails at ss_hot (-2 mV on M6) and ff_hot (-72 mV on M6). For 50 mV on both M4a and M6, x4 must lie between vdsat4a + 0.05 V and 0.45 V - vdsat6. That window is 0.17 to 0.34 V at ss_cold, 0.21 to 0.31 V at tt and 0.24 to 0.28 V at ss_hot, and it is empty at ff_hot, where vdsat4a + vdsat6 is 0.40 V. No VCN generator can close ff_hot with these sizes. The branch currents at 125 C must come down (a reference with a flatter current, for example part of R1 as a triode PMOS, at some cost in f_u at ss_hot), or M4a and M6 must widen with the phase margin recovered elsewhere. The gain and scan rows at those corners should be checked against it.
- f_u is 22.5 MHz at tt and 16.2 MHz at ss_hot, below the planned 28 MHz and 20 MHz, and the ideal slew rate falls to about 3 x 52 uA / 4.7 pF = 33 V/us at tt. The channel-switch budget must be rechecked with these figures.
- The quad has 26.9 um2 a half rather than 40 um2. From the sizes, the offset sigma is estimated at 1.96 mV (mirrors), 0.97 mV (quad) and 0.35 mV (M9 M10), 2.2 mV in all. This is a hand estimate, and the `offset` bench has not been run.
- A scratch transient of a 0.5 V to 1.7 V step through the mux settled within 1 mV in 90 ns (rise) and 72 ns (fall) at tt, and 101 ns and 71 ns at ss_cold, but overshot by 71 mV at tt and 115 mV at ff_cold after slewing. The `scan` bench should confirm this with the sequencer.
- The gain, headroom and startup benches probe devices by their schematic names, so they will need the labels of the drawn core once it is extracted.
