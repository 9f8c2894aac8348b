# Channel

The top level `cells/foster_mux.spice` wires the blocks in three layers. `foster_mux_blocks` holds the seven level shifters, the bias, mux4, ota_core and outsw, with one VDD33 pin for each group so that the power-down bench can measure them apart. `foster_mux_analog` ties those pins to VDD33. `foster_mux` adds the sequencer, which runs the RTL in d_cosim behind the kit's sg13g2_buf_1 cells. The feedback is taken at ota_out, ahead of the output switch, so the switch resistance carries no DC error.

Wire loads (cparasitic) are placed on the top-level nets that cross the macro: mux_out, ota_out, OUT, the three bias nets, the 3.3 V enables and HOLD, the IN0 to IN3 routes from the pins to mux4 (20 fF each), the gate lines g0 to gb3 from seldrv to mux4 (12 fF) and the shifter outputs sel0_33 to sel3_33 (8 fF), at about 0.2 fF/um of Metal2 over the lengths of the planned floorplan. They stay until the top level is drawn. The drawn blocks (ota_core, mux4, outsw, bias) carry none of their own, since their extraction does. The quad's well junction to the substrate, which the capacitance-only extraction leaves out, is added on ota_core's tail by its flattened name (76.4 fF, see the outsw note).

## Benches

| Bench | Circuit | Notes |
|---|---|---|
| scan | `foster_mux` with the sequencer, 2 pF cap_cmim, 10 kohm sources at 1.0, 0.5, 1.7 and 1.3 V | supplies ramp from 0 V in 100 ns and the record starts at 200 ns, EN at 525 ns with CH = 1, CH = 0 registered at cycle 7 of wake-up (after the buffer starts on channel 1 and before connect, so the settle counter's reload runs on transistors), then 0 to 1, 1 to 2, 2 to 1 and 1 to 3 a microsecond apart, EN low at 7.525 us |
| active, offset | `foster_mux_analog` with its controls held by kit buffers (`benches/channel.inc`, `benches/wake.inc`) | supplies ramp from 0 V, the channel wakes in the sequencer's order with OUT_EN from its own source two cycles after SEL0; `active` also prints OUT's error against IN0 over the microsecond of its current |
| noise | the signal path at DC: source, mux4 with its gates on the rails of a selected channel, bias, OTA, outsw and 2 pF | one point at 100 kHz |
| pd | gate-level sequencer (`sequencer_gl`) and `foster_mux_blocks`, EN low | VDD33 split per block, VDDL with the clock running and stopped |

`foster_mux/scan.py` finds every event in the waveform itself: the EN edges, the CH writes and the clock edge that registers each write. Wake-up is timed from the EN pin to the last exit from a 1 mV band around the value reached before the next write. Each switch is timed from the registering edge. The function error is taken at READY against the source voltage of the channel that CH selects at that instant. The READY error is the worst distance of OUT from the settled output of its segment over the whole stretch from READY to the end of the segment, since a conversion may start at any time while READY is high. The held sample is OUT 0.5 us after EN falls, against OUT at the falling edge of EN.

`foster_mux/stress.py` flattens the deck's netlist and reads every node of the transient from its raw file. It prints the count of HV devices with more than 3.3 V between gate and any other terminal, or from drain to source, and the worst such voltage; the worst voltage between any two terminals less VDD33 at that instant (`overstress_excess_mv`); the worst such excess that lasts 10 ns or more (`overstress_static_mv`); and the worst node inside a block below VSS or above the higher supply (`node_beyond_rail_mv`). `scan`, `pd`, `powerseq` and `ramp` run it.

## Tolerance

`make reltol` ran `scan` at ss_cold once at the deck's reltol of 1e-4 and once at 1e-5, outside CI, on commit ada86d7 (schematic, with the extracted ota_core).

| Figure | reltol 1e-4 | reltol 1e-5 |
|---|---|---|
| settle_ns | 163.51 | 163.71 |
| rise_ns, fall_ns | 163.51, 134.01 | 163.71, 134.10 |
| wakeup_us | 0.6065 | 0.6066 |
| error_mv | 0.126 | 0.126 |
| hold_error_mv | 0.403 | 0.405 |

The settling figures agree within 0.2%, inside the 2% that the tolerance check asks for.

## Simulation cost

CI is held to 200 minutes of CPU time in all. The clean-clone CI run of commit 38e4e6c took 205.7 min (user 202.3, sys 3.4), and the whole-circuit transients were the largest part: `scan` and `fd_scan` about 15 min of wall time a corner each with eight cores shared, and the steps of both cluster within a few nanoseconds of the clock edges (median step 14 ps in `fd_scan` at tt). Two changes cut their cost, each compared against that CI run or against the deck before the change, at tt and at ss_cold for the first:

- **xtrtol.** With an XSPICE A device in the circuit, ngspice lowers trtol, its factor on the truncation-error estimate, from 7 to 1 for the whole circuit ("Reducing trtol to 1 for xspice 'A' devices"). Every bench without the sequencer in d_cosim runs at 7. `set xtrtol=7` in the control section of `scan`, `fd_scan`, `sequence` and the two model wake decks keeps 7 there too. reltol, abstol and vntol are unchanged.
- **tmax.** Three decks gave no largest step, so ngspice took their print step: 0.1 ns in `fd_phases` and `mux_char`, and 50 ps in `switches`. They now give 0.5 ns; the edges still take the small steps that the truncation error asks for. `sequence` was tried with 1 ns, but its wake count, the time from BIAS_EN to READY in clock periods, then read 13.998 at ff_cold in the CI run of commit 784e6b8 (sequence_ready asks for 14), because the edge times were interpolated across longer steps; with 0.1 ns it reads 14 there again (scratch `signoff sim` at ff_cold), so it keeps 0.1 ns. `pd` gives 10 ns, as `fd_pd` does, for its asleep stretch after the clock stops.
- **Record length.** The model's wake decks ran well past the slowest settling: 2.5 us for the single-ended channel (settled by 1.13 us) and 2 us for the variant (by 1.6 us). They now end at 1.6 and 1.75 us. Cut at those times, the records of the CI run of 784e6b8 give the same wake-up within 0.05 ns at every corner.

Scratch `signoff sim` runs on the working tree of 38e4e6c (extracted ota_core, mux4, outsw and bias as in CI), against the CI run of 38e4e6c (trtol 1):

| Figure | tt, trtol 1 | tt, xtrtol 7 | ss_cold, trtol 1 | ss_cold, xtrtol 7 |
|---|---|---|---|---|
| scan wakeup_us | 0.58049 | 0.58052 | 0.59324 | 0.59312 |
| scan settle_ns | 117.14 | 117.59 | 163.48 | 163.40 |
| scan error_mv | 0.16481 | 0.16481 | 0.13413 | 0.13414 |
| scan ready_error_mv | 0.01274 | 0.01275 | 0.02111 | 0.02112 |
| scan hold_error_mv | 0.1971 | 0.1938 | 0.3065 | 0.2929 |
| scan overstress_excess_mv | 287.9 | 288.2 | 304.1 | 304.8 |
| fd_scan wakeup_us | 1.02922 | 1.02909 | 1.07213 | 1.0715 |
| fd_scan settle_ns | 211.24 | 211.29 | 256.69 | 256.62 |
| fd_scan error_mv | 0.2314 | 0.2211 | 0.3650 | 0.3534 |
| fd_scan cm_error_mv | 1.816 | 1.825 | 6.273 | 6.282 |
| fd_scan overstress_static_mv | 13.08 | 13.07 | 33.58 | 33.41 |
| model (single-ended) error_pct | | | 1.115 | 1.119 |

The data rows of the tt record fell from 17416 to 9551 in `fd_scan` and from 24849 to 16724 in `scan`, and each ran in under 5 minutes of wall time beside five other simulations. Every settling figure moved by less than 0.5 ns and every error by less than 15 uV.

The decks given a largest step, at tt unless named (the same working tree for the first four, 0.1 ns or 50 ps against 0.5 ns or 1 ns; `pd` on the working tree of commit cf167fd, 1 ns against 10 ns):

| Deck | Figure | Before | After | Wall time before, after (s) |
|---|---|---|---|---|
| fd_phases | phase_gap_ns, hold_flip_ns | 1.2259, 4.6465 | 1.2267, 4.648 | 43, 18 |
| mux_char | charge_injection_pc, break_before_make_ns | 0.010742, 2.3022 | 0.010808, 2.3022 | 111, 52 |
| switches | kickback_fc, ls_delay_ns, break_before_make | 286.5, 3.0528, 2.302 | 285.1, 3.0511, 2.3018 | 109, 29 |
| sequence (1 ns, not kept) | wake_ready_cycles, switch_ready_cycles | 14, 5.0096 | 14, 5.0092 | 47, 15 |
| pd (10 ns) | idd33_na at tt, at ff_hot | 94.18, 119.44 | 94.11, 119.36 | 224, 182 (tt) |

With these changes the clean-clone CI run of commit 784e6b8 took 174.9 min of CPU time, and that of commit 6aed81a, which adds the configurations of lvlshift, seldrv and vddl_det (two more `pd` runs at ff_hot, `channel_step` at five corners and their DRC and LVS) and simulates every analog block extracted, 186.8 min in 26 min 37 s.

## Offset at the corners

`make offsets` ran `offset` with 40 fixed-seed mismatch samples at ss_cold and at ff_hot, outside CI (schematic, with the extracted ota_core). Since commit c345af3 the `offset` deck holds the signal path alone, bias, mux4, ota_core and outsw with the top level's wire loads, with the shifter outputs and gate lines driven by sources at the times of the wake. The level shifters, the detector and the switch drivers, which carry no offset to OUT, are left out, so a sample takes about 6 s at tt (five samples, working tree of 22e78f9). The draws of the samples change with the netlist, so the records below were made with the whole channel and were not made again. The row `offset_sigma` itself is judged at 27 C, where the specification sets it. The first record was made on commit 571c436; after the capacitors of the bias start-up chain it was made again on commit 3f359bf, in a clean clone.

| Corner | sigma of offset_mv, 3f359bf | lowest, highest sample, 3f359bf | sigma of offset_mv, 571c436 | lowest, highest sample, 571c436 |
|---|---|---|---|---|
| ss_cold | 1.89 | -2.91, 3.45 | 1.96 | -3.42, 3.37 |
| ff_hot | 1.93 | -2.98, 3.85 | 2.00 | -3.26, 3.39 |

Both stay under the 2.5 mV limit, so the mirror and quad budget holds at both ends of temperature.

## Design failures

- **Operating points of the asleep circuit.** With every switch open, OUT and mux_out are held only by junction leakage. The pd bench failed its operating point with 1.7 V on every input (it passed at 1.5 V and failed at 1.3 and 1.6 V), and 8 of the 40 offset samples failed theirs. The pd and scan decks now set OUT to 0 V with `.ic` and give every node 1e13 ohm (rshunt), well under 0.1 nA in all. The channel benches instead ramp the supplies from 0 V, which made every offset sample converge.
- **Awake operating point of the channel.** The DC solution of the whole channel fails at tt and ff_cold, both directly and in ngspice's transient fallback, which the level shifters' latches and the cold lv models of their input stages make hard. A fallback from a deck whose sources start at 0 V left VDDL at 0 V, and the ss_hot noise figure read 233819 nV/rtHz. The noise bench then took DC sources only, nodesets of the awake state one node a line, `noopiter` and rshunt of 1e11 ohm, which converged at all five corners. With the VDDL detector's 48-device chain, the seldrv stack keepers and the bias's new VCN branch, the same deck failed at ss_cold even in the fallback (`signoff sim signoff/foster_mux.toml noise --corner ss_cold`, with the detector's taps added to the nodesets). A swap of cells in that deck put the failure on the new bias together with the other changes: the old bias reached a point through the fallback. The bench now holds the signal path alone, with the gates of mux4 and outsw on the rails of a selected channel, as the model's noise deck had done since the model landed and read the same density as the whole channel at all five corners. It converges without the fallback at every corner, and the model bench now runs this deck for its noise parameter.
- **Start-up stack kicked far below ground.** `stress.py` first printed 14 to 17 V on the bias start-up device MU0 in scan. Its floating stack was kicked to -10 V at each wake. The bias note has the fix.
- **Measures printed as figures.** Every `meas` result is printed as `name = value`, and signoff takes each one as a figure. Measures in amperes are named with an `_a` suffix, so that no raw current is read as a figure in microamperes.
