# Channel

The top level `cells/foster_mux.spice` wires the blocks in three layers. `foster_mux_blocks` holds the seven level shifters, the bias, mux4, ota_core and outsw, with one VDD33 pin for each group so that the power-down bench can measure them apart. `foster_mux_analog` ties those pins to VDD33. `foster_mux` adds the sequencer, which runs the RTL in d_cosim behind the kit's sg13g2_buf_1 cells. The feedback is taken at ota_out, ahead of the output switch, so the switch resistance carries no DC error.

Wire loads (cparasitic) are placed on mux_out, ota_out, OUT, the three bias nets and the 3.3 V enables, which cross the macro.

## Benches

| Bench | Circuit | Notes |
|---|---|---|
| scan | `foster_mux` with the sequencer, 2 pF cap_cmim, 10 kohm sources at 1.0, 0.5, 1.7 and 1.3 V | supplies ramp from 0 V in 100 ns and the record starts at 200 ns, EN at 525 ns with CH = 1, CH = 0 written at cycle 3 of wake-up, then 0 to 1, 1 to 2, 2 to 1 and 1 to 3 a microsecond apart, EN low at 7.525 us |
| active, offset | `foster_mux_analog` with its controls held by kit buffers (`benches/channel.inc`, `benches/wake.inc`) | supplies ramp from 0 V, the channel wakes in the sequencer's order |
| noise | the same channel at DC (`benches/awake.inc`) | one point at 100 kHz |
| pd | gate-level sequencer (`sequencer_gl`) and `foster_mux_blocks`, EN low | VDD33 split per block, VDDL with the clock running and stopped |

`foster_mux/scan.py` finds every event in the waveform itself: the EN edges, the CH writes and the clock edge that registers each write. Wake-up is timed from the EN pin to the last exit from a 1 mV band around the value reached before the next write. Each switch is timed from the registering edge. The error at READY is taken against the source voltage of the channel that CH selects at that instant, and against the settled output of that segment. The held sample is OUT 0.5 us after EN falls, against OUT at the falling edge of EN.

`foster_mux/stress.py` flattens the deck's netlist and reads every node of the transient from its raw file. It prints the count of HV devices with more than 3.3 V between gate and any other terminal, or from drain to source, and the worst such voltage.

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

## Offset at the corners

`make offsets` ran `offset` with 40 fixed-seed mismatch samples at ss_cold and at ff_hot, outside CI (schematic, with the extracted ota_core). The row `offset_sigma` itself is judged at 27 C, where the specification sets it. The first record was made on commit 571c436; after the capacitors of the bias start-up chain it was made again on commit 3f359bf, in a clean clone.

| Corner | sigma of offset_mv, 3f359bf | lowest, highest sample, 3f359bf | sigma of offset_mv, 571c436 | lowest, highest sample, 571c436 |
|---|---|---|---|---|
| ss_cold | 1.89 | -2.91, 3.45 | 1.96 | -3.42, 3.37 |
| ff_hot | 1.93 | -2.98, 3.85 | 2.00 | -3.26, 3.39 |

Both stay under the 2.5 mV limit, so the mirror and quad budget holds at both ends of temperature.

## Design failures

- **Operating points of the asleep circuit.** With every switch open, OUT and mux_out are held only by junction leakage. The pd bench failed its operating point with 1.7 V on every input (it passed at 1.5 V and failed at 1.3 and 1.6 V), and 8 of the 40 offset samples failed theirs. The pd and scan decks now set OUT to 0 V with `.ic` and give every node 1e13 ohm (rshunt), well under 0.1 nA in all. The channel benches instead ramp the supplies from 0 V, which made every offset sample converge.
- **Awake operating point of the channel.** The DC solution of the whole channel fails at tt and ff_cold, both directly and in ngspice's transient fallback, which the level shifters' latches and the cold lv models of their input stages make hard. A fallback from a deck whose sources start at 0 V left VDDL at 0 V, and the ss_hot noise figure read 233819 nV/rtHz. The noise bench now takes DC sources only (`benches/awake.inc`) and uses `noopiter` with rshunt of 1e12 ohm, which converges at four corners. ff_cold is on the pending list.
- **Start-up stack kicked far below ground.** `stress.py` first printed 14 to 17 V on the bias start-up device MU0 in scan. Its floating stack was kicked to -10 V at each wake. The bias note has the fix.
- **Measures printed as figures.** Every `meas` result is printed as `name = value`, and signoff takes each one as a figure. Measures in amperes are named with an `_a` suffix, so that no raw current is read as a figure in microamperes.
