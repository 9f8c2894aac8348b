# Crossings

The five corners hold process, supply and temperature together. Each block's shortest bench was also run once at the crossings that the specification's ranges allow, with `make -j3 crossings` (configuration `crossings/foster_mux_crossings.toml`, the locked corners plus the crossings below). All figures are schematic, except ota_core, which is its extracted layout. The first run was made on commit ada86d7. The table below is from a second run, `make -j4 crossings` on commit 3f359bf in a clean clone (29 minutes), after the start-up chain capacitors and the new settle counts; every figure that both runs print is the same to the digits shown, except the start-up (201.4, 144.8, 142.2 and 152.1 ns on ada86d7) and the wake count (34 then, 14 now). Neither run is part of CI. In the second, `signoff sim` of switches exited non-zero at ss_hot_bcs because of the mux4 on-resistance there (see Failures), and the Makefile logged that as "failed to run"; all of that bench's rows have figures.

| Crossing | Process | VDD33 | VDDL | Temp | res, cap |
|---|---|---|---|---|---|
| ss_cold_3v6 | ss | 3.6 | 1.32 | -40 | wcs |
| ff_hot_3v0 | ff | 3.0 | 1.08 | 125 | bcs |
| ss_hot_bcs | ss | 3.0 | 1.08 | 125 | bcs |
| ff_cold_wcs | ff | 3.6 | 1.32 | -40 | wcs |
| sf_hot | sf | 3.0 | 1.08 | 125 | typ |
| fs_hot | fs | 3.6 | 1.32 | 125 | typ |

The results table below predates sf_hot and fs_hot, which are covered in their own section.

## Results

| Bench and figure | Limit | ss_cold_3v6 | ff_hot_3v0 | ss_hot_bcs | ff_cold_wcs |
|---|---|---|---|---|---|
| gain, dc_gain_db | at least 66 dB | 82.2 | 79.6 | 79.6 | 82.1 |
| gain, dc_gain_swing_db | at least 66 dB | 77.2 | 71.2 | 70.3 | 77.3 |
| headroom, headroom_mv | at least 50 mV | 71.2 | 80.7 | 74.1 | 59.4 |
| loop, phase_margin_deg | at least 60 deg | 71.5 | 66.0 | 67.0 | 70.5 |
| startup, settle_ns | at most 1000 ns | 216.8 | 144.8 | 142.5 | 192.8 |
| switches, break_ns | at least 0.5 ns | 1.76 | 3.18 | 3.63 | 1.54 |
| switches, ls_delay_ns | at most 10 ns | 2.64 | 4.25 | 4.95 | 2.17 |
| switches, mux_ron_ohm | at most 1000 ohm at ss_cold | 270 | 682 | 1047 | 213 |
| switches, outsw_ron_ohm | at most 300 ohm | 72.3 | 180.9 | 282.1 | 55.8 |
| pd, idd33_na | at most 200 nA at ff_hot | 62.7 | 49.5 | 32.4 | 76.9 |
| powerseq, channels_on_max | at most 1 | 1 | 1 | 1 | 1 |
| powerseq, idd33_absent_na | at most 200 nA | 11.2 | 59.6 | 46.6 | 10.8 |
| sequence, wake_ready_cycles | at least 14, the wake count | 14 | 14 | 14 | 14 |

## Process skew, hot

sf_hot and fs_hot split the NMOS and PMOS corners at 125 C, where a bias level built from both kinds of device stops tracking the NMOS stack it sets (V9). `make crossings` now runs every crossing bench there too; so far only `headroom` has been run at them, with `signoff sim crossings/foster_mux_crossings.toml headroom --corner NAME`, once on commit 01dd928 with the old VCN (through a scratch configuration holding the same two corners, before they entered the crossings file) and once on commit d895489 with VCN from the NMOS replica (see the bias note). The four older crossings were run again on d895489 for the same row. Bias schematic, OTA core extracted.

| Crossing | headroom_mv, old VCN | headroom_mv, d895489 | worst device, d895489 |
|---|---|---|---|
| sf_hot | 33.6 (01dd928), missed | 78.3 | M4a |
| fs_hot | 44.7 (01dd928), missed | 73.5 | M6 |
| ss_cold_3v6 | 71.2 (3f359bf) | 70.6 | M9 |
| ff_hot_3v0 | 80.7 (3f359bf) | 70.0 | M4a |
| ss_hot_bcs | 74.1 (3f359bf) | 69.1 | M4a |
| ff_cold_wcs | 59.4 (3f359bf) | 58.3 | M9 |

The row holds at 50 mV at every crossing. The other crossing benches have not been run at sf_hot and fs_hot.

## Failures

- **powerseq at the cold crossings.** The bench's operating point failed at ss_cold_3v6 and ff_cold_wcs ("Transient op failed, timestep too small"), so the supply-order rows had no figure there. The bench now starts its transient from the forced latch states without a DC solution (`uic`), with a 1 ns maximum step, and later holds VDDL absent for 4 us. The powerseq rows above come from that deck, run at the four crossings with `signoff sim` on the crossings configuration (through a scratch configuration that names the same deck), schematic with the extracted core.
- **pd printed its stress figure below the printing gate.** At ff_hot_3v0, ss_hot_bcs and ff_cold_wcs `overstress_excess_mv` read 0.008 to 0.013 mV, which signoff took for a figure in the wrong unit, so the run counted as failed. The pd bench now lists the figure as printed in mV.
- **mux4 on-resistance at ss_hot_bcs.** 1047 ohm at 125 C with the low-resistance passives, against the 1000 ohm that the project row holds at ss_cold only. The same device reads 1047 ohm at ss_hot, where the row does not bind, because the on-resistance budget is set at ss_cold. The series rppd is left out of this figure, so the crossing adds nothing of its own.
