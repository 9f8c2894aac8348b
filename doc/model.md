# Model

The channel model (`foster_mux/model.py`) predicts the wake-up time from EN and the channel-switch settling for any pair of taps. It treats the sequencer as its counts and its synchroniser, and the buffer as a recycling folded cascode driving its real output node: Cc, the compensation capacitor Cz behind Rz, and the sampling capacitor behind the output switch. Every parameter comes from block simulations that the model bench runs at the corner it is given, and the same bench runs one transistor wake-up of the whole channel to compare. The code that runs the decks and reads their figures is in `foster_mux/model_bench.py`.

## Equations

DC output for an input V_in, with the systematic offset V_os and the open-loop gain A0:

    V_out = (V_in + V_os) A0 / (1 + A0)

**Output node.** ota_out carries C_c, and C_z behind R_z; when the switch is closed the sampling capacitor C_s hangs on it behind R_on:

    Y(s) = s C_c + s C_z / (1 + s R_z C_z) + s C_s / (1 + s R_on C_s)

The node is stepped exactly (matrix exponential of its state equations) with the OTA current held over each step.

**Loop.** The OTA is a transconductance Gm with a second pole tau2, L(s) = Gm / (Y(s) (1 + s tau2)). Both follow from the measured crossing w_c = 2 pi f_u and phase margin PM on this load:

    atan(w_c tau2) = arg(1/Y(j w_c)) + 180 - PM
    Gm = |Y(j w_c)| sqrt(1 + (w_c tau2)^2)

**Input pair and folding branches.** The tail current I_T splits between the input halves as

    x = (1 + tanh(e / V_T)) / 2,    V_T = (K + 1) I_T / (2 Gm)

with e = V_in - V_ota_out and K = 3, and the split reaches the folding branches through the second pole, tau2 x_d' = x - x_d. The branch that sources OUT (M5, mirrored to the output by M7 to M10) and the one that sinks it (M6) ask for

    I_source = I_T (K x_d - (1 - x_d)) / 2
    I_sink   = I_T (K (1 - x_d) - x_d) / 2

and the OTA delivers I_source - I_sink, which is Gm e for a small error and K I_T / 2 at full slew. I_T comes from the slew current of the direction, K I_T / 2 = SR (C_c + C_z + C_s).

**Folding nodes.** A cascode cannot carry a negative current. When a branch asks for one, its folding node (x3 or x4) charges with that current instead, and the cascode stays off until the charge has been returned. This keeps the slewing current flowing after the error has gone, which is the overshoot of slew recovery. A folding node rises no further than where the input device that feeds it leaves saturation, a reach V_r above the lower of the two inputs, so the charge it holds is at most

    Q_max = C_x (min(V_in, V_ota_out) + V_r - V_rest)

**Settling.** The settling time is the last exit of OUT (ota_out while the switch is open) from the 1 mV band.

**Wake-up** is counted from the EN pin, which rises a time phi after a clock edge (period T = 50 ns). The first flop takes EN at the next edge, the second one cycle later, and the state machine raises BIAS_EN on the edge after that:

    t_bias = (T - phi) + 2 T
    t_ota = t_bias + 6 T + t_ls          (OTA_EN and SEL[CH])
    t_connect = t_bias + 8 T + t_ls      (OUT_EN)

t_ls is the level-shifter delay. The buffer starts at the later of t_ota and t_bias + t_ls + t_start, where t_start is the time the reference takes to reach 90% of its current, and settles onto ota_out with the switch open (the two-pole loop below, with Gm and the slew current scaled for the lighter load). At connect the switch closes onto the sampling capacitor at 0 V with the buffer settled: the output node starts from (V_final, V_final, 0) and the charge sharing through R_on, the recovery of C_z and the slewing of the buffer follow from the equations above. If the buffer is not settled by t_connect, the connect step starts when it is.

A channel switch is timed from the registering clock edge: t_ls plus the settling of the output node from the old final value to the new one.

**Two-pole loop.** The settling before connect and the noise bandwidth use L(s) = w0 w2 / (s (s + w2)) with w2 = w_c tan(PM), w0 = w_c sqrt(w_c^2 + w2^2) / w2, w_n = sqrt(w0 w2) and zeta = w2 / (2 w_n). A step slews with the output current rising through the second pole until e = SR / w0, and settles linearly from there.

Noise sampled on the ADC capacitor is kT/C_s plus the input-referred density e_n taken as white over the second-order noise bandwidth w_n / (8 zeta) in Hz. The .noise density at 100 kHz includes the 10 kohm source and the rppd, so this sum is an estimate from .noise and not a transient figure. The model takes the density from the `noise` bench, the signal path alone (source, mux4 with its gates tied to the rails of a selected channel, bias, OTA, output switch and 2 pF), which needs no nodeset.

## Parameters

The bench writes the parameters to `model_parameters.json` in its run folder, and the model reads only that file. A missing file, a missing or unknown key, a value that is not a finite number, a capacitance or resistance that is not positive, a negative delay, and a phase margin of 90 degrees or more are refused.

| Parameter | Meaning | Deck | Taken from |
|---|---|---|---|
| dc_gain_db | open-loop gain at 1.0 V output | `benches/gain.sp` | dc_gain_db |
| offset_mv | systematic offset in unity gain | `benches/gain.sp` | out_v_100 (1 + A0) / A0 - 1.0 V |
| unity_mhz, phase_margin_deg | loop gain with outsw and 2 pF | `benches/loop.sp` | unity_mhz, phase_margin_deg |
| slew_up_vus, slew_down_vus | mean slope from 20% to 80% of a 0.5 to 1.7 V step and back, outsw closed onto 2 pF | `benches/model/slew.sp` | ota_out waveform |
| ota_cap_pf, sample_cap_pf | capacitance at ota_out with the switch open, and what closing it adds, at 1 MHz with the buffer asleep | `benches/model/load.sp` | AC current of a 1.0 V source |
| cc_pf, cz_pf, rz_kohm | ota_cap_pf split into C_c and C_z behind R_z | `benches/model/load.sp` | admittance at 1 MHz and 100 MHz: with a = w R_z C_z, G = w C_z a / (1 + a^2) and C = C_c + C_z / (1 + a^2) |
| switch_ohm | R_on of the output switch | `benches/model/load.sp` | real part of 1 / (Y_closed - Y_open) at 100 MHz |
| fold_cap_pf | C_x | `benches/model/slew.sp` | (I_up / K) over the slope of x4 between 20% and 50% of its rise on the rising step |
| fold_rest_v, fold_reach_v | V_rest and V_r | `benches/model/slew.sp` | x3 and x4 before the rising step; the highest rise of x4 (rising step) or x3 (falling step) above the lower of INP and ota_out |
| bias_start_ns | BIAS_EN to the reference current's first rise to 90% of its final value, after a long sleep | `benches/startup.sp` | rise_long_ns |
| shift_delay_ns | kit buffer input to the level shifter's rising output, loaded by outsw | `benches/model/shift.sp` | waveform |
| noise_nv | input-referred density at 100 kHz | `benches/noise.sp` | input_nv |
| ota_cycle, connect_cycle | sequencer counts | `rtl/sequencer.sv` | OTA_CYCLE, CONNECT_CYCLE |
| clock_ns, sync_stages | 50 ns, two flops | | fixed in the model |

## Bench

`model` is a command bench (`python3 -m foster_mux.model_bench`) that lists every leaf block in `cell`, since the wake-up deck simulates the whole channel. It writes each deck into its own folder under `$SIGNOFF_DIR` with `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` after the title line, and runs ngspice on one thread. The wake-up deck (`benches/model/wake.sp`) runs beside the block decks, which run one after another, so at most two simulations run at once. The bench exits non-zero when ngspice fails or prints an error, when a figure is missing, printed twice or not finite, or when a waveform is truncated.

The wake-up deck is the scan circuit cut short: the sequencer in d_cosim, EN at 525 ns (25 ns after a clock edge) with CH = 0 from the start, the 2 pF cap_cmim at 0 V, and 1.6 us of transient, about 470 ns past the slowest settling (it was 2.5 us; in the CI run of 784e6b8 the settling read the same within 0.05 ns with the record cut at 1.6 us). Wake-up is measured with `foster_mux/settling.py` from the EN pin to the last exit from 1 mV around the value of the last 20 ns, and connect from the EN pin to the output switch's gate crossing half of VDD33. The bench checks that the deck's clock period and EN phase are those that the model assumes.

It prints the parameters, the model's figures (`output_error_mv`, `ktc_uv`, `noise_bandwidth_mhz`, `buffer_noise_uv`, `sampled_noise_uv`, `gm_us`, `second_pole_ns`), `model_wakeup_us`, `transistor_wakeup_us` and `error_pct` (row model_wakeup, at most 15%). Most of the wake-up is the synchroniser and the eight cycles to connect, which the model counts exactly, so it also prints the part that it predicts from its parameters: `model_after_connect_ns` and `transistor_after_connect_ns`, the settling from connect, and `settle_error_pct`, their difference over the transistors' figure (project row model_settle_error, at most 15%). The settling of the two slew steps on transistors (`step_rise_ns`, `step_fall_ns`) is printed beside the model's figure for the same steps (`model_step_rise_ns`, `model_step_fall_ns`), because those steps drive INP straight from the source and test the buffer's large-signal model without the mux.

`python3 -m foster_mux.model predict FILE` prints the wake-up events and noise of a parameter file. `model_params` is the same command with `--params-only`: the block decks and the parameters without the whole-channel wake-up. It carries the row model_slew_up, so the planted fault aimed at that parameter reruns only the block decks. `make pairs` runs it at each corner and writes `doc/model_pairs.csv`.

## Results

Figures of the `model` bench in the clean-clone CI run of commit b95dea4, one command a corner. The blocks run as that configuration gives them: ota_core, mux4, outsw and bias extracted, the level shifters, switch drivers and VDDL detector as schematics. Model figures come from the block decks, and transistor figures from the whole-channel wake-up deck.

| Corner | model_wakeup_us | transistor_wakeup_us | error_pct | model_after_connect_ns | transistor_after_connect_ns | settle_error_pct (signed) |
|---|---|---|---|---|---|---|
| tt | 0.5789 | 0.5798 | 0.16 | 51.1 | 51.5 | -0.76 |
| ss_cold | 0.5993 | 0.6060 | 1.12 | 71.8 | 77.8 | -7.79 |
| ss_hot | 0.5891 | 0.5914 | 0.40 | 59.5 | 61.2 | -2.76 |
| ff_cold | 0.5836 | 0.5787 | 0.85 | 56.6 | 51.3 | +10.42 |
| ff_hot | 0.5762 | 0.5718 | 0.76 | 47.5 | 42.7 | +11.30 |

| Corner | gm_us | second_pole_ns | cc_pf | cz_pf | rz_kohm | switch_ohm | fold_cap_pf | fold_reach_v | bias_start_ns |
|---|---|---|---|---|---|---|---|---|---|
| tt | 790.7 | 4.23 | 2.771 | 1.516 | 2.039 | 60.5 | 0.467 | 0.817 | 11.6 |
| ss_cold | 698.6 | 4.57 | 3.020 | 1.665 | 2.220 | 60.2 | 0.497 | 0.892 | 17.3 |
| ss_hot | 642.9 | 4.68 | 3.029 | 1.667 | 2.272 | 112.7 | 0.475 | 0.794 | 22.4 |
| ff_cold | 979.7 | 4.02 | 2.505 | 1.366 | 1.832 | 38.2 | 0.455 | 0.805 | 6.2 |
| ff_hot | 884.2 | 4.15 | 2.521 | 1.368 | 1.872 | 69.0 | 0.465 | 0.721 | 9.5 |

The fitted C_c + C_z equals ota_cap_pf, C_z and R_z come out near the netlist's 1.5 pF behind 2 kohm with the kit's corners, and C_x near 0.47 pF at every corner. The reference reaches 90% of its current 6 to 22 ns after BIAS_EN, well before OTA_EN, and then creeps into its 1% band over a few hundred ns (bias_startup), which the model therefore does not wait for. Before this change the model waited for the 1% band, and with the extracted bias's slower creep it started the buffer after connect at ss_cold, 84.5% long (run of the working tree of c9bec77).

The slew steps of the same runs, without the mux:

| Corner | step_rise_ns | model_step_rise_ns | step_fall_ns | model_step_fall_ns |
|---|---|---|---|---|
| tt | 104.5 | 128.2 | 84.1 | 101.7 |
| ss_cold | 161.4 | 176.4 | 123.5 | 124.2 |
| ss_hot | 126.3 | 126.2 | 100.2 | 99.7 |
| ff_cold | 105.7 | 114.2 | 79.5 | 90.3 |
| ff_hot | 80.2 | 93.9 | 64.9 | 79.5 |

The model is now long on the full-range step by up to 23% (tt), where the two-pole loop was short by up to 26%. In a scratch run of the slew deck at tt that kept x3 and x4, x4 rose to 2.17 V on the rising step, tracking ota_out about 0.78 V above it, and fell back from 1.79 V to 0.38 V within 10 ns once the output had passed its final value, sooner than the model returns the same charge at the cascode's demand. The settling after connect, which the row judges, is a step of a third of a volt and within 11.3% at every corner.

## Channel-switch pairs

`make pairs` on commit b95dea4 (this tree's netlists, `model_params` at each corner, extracted drawn blocks) gave the settling of the twelve ordered pairs of two sets of taps, 0.5, 0.9, 1.3 and 1.7 V, and the bench taps 1.0, 0.5, 1.7 and 1.3 V (`doc/model_pairs.csv`, model figures). The 0.5 to 1.7 V rise is the slowest pair at every corner, and a 0.3 V fall the fastest.

| Corner | 0.5 to 1.7 V (ns) | 1.7 to 0.5 V (ns) | fastest pair (ns) |
|---|---|---|---|
| tt | 131.0 | 104.5 | 45.4 (1.3 to 1.0 V) |
| ss_cold | 178.9 | 126.7 | 55.8 (1.3 to 1.0 V) |
| ss_hot | 130.7 | 104.2 | 53.5 (1.3 to 1.0 V) |
| ff_cold | 116.1 | 92.2 | 48.2 (1.3 to 1.0 V) |
| ff_hot | 97.5 | 83.2 | 40.5 (1.3 to 1.0 V) |

Against `scan` in the same CI run (channel_switch 117.1 ns at tt and 163.5 ns at ss_cold), the model is long on the full-range step by 12% at tt and 9% at ss_cold, as on the slew steps above, so these curves bound the pairs from above at those corners rather than rank them exactly.

## Slew-rate row

The project row model_slew_up holds `model_params.slew_up_vus` at 8.5 V/us or more, so a slip that halves the slew current fails it at ss_cold. The worst corner is ss_cold at 10.74 V/us (26% above the bar), and the others lie at 16 to 27 V/us (CI run of b95dea4). In scratch runs of the slew deck with schematic cells, halving M3a and M4a (K = 1.5) gave 6.93 V/us at ss_cold and 10.79 to 18.55 V/us elsewhere, and halving the width of M0 gave 6.35 V/us at ss_cold. A slip in ota_core reaches this bench only through the drawn core, so such a fault must rebuild the layout.

The planted fault on this row (`tests/faults/reference_resistor_length.patch`) gives R1 twice its length, a wrong reference resistor, which cuts the reference current to about a quarter. It made a different slip before the bias's VCN was reworked, R1 taking the length of the VCN resistor RN, which no longer exists (bias note). The faults group of the clean-clone CI run of commit b95dea4 caught it: model_slew_up read 4.06 V/us at ss_cold and under 8.5 V/us at four of the five corners, 9.54 V/us at the fifth. The fault is rebuilt into the drawn bias (`make layout`), so the extracted bias carries the slip too, and it runs through `model_params`, the block decks alone.

Until an earlier stop the fault was a listed miss: with 400 ns a step, the faulted rise was still ringing at the end of its window and the bench stopped without a figure (see Design failures).

## The differential variant

The model of foster-mux-fd (`foster_mux/fd_model.py`) predicts its wake-up from EN to OUTP - OUTN within 1 mV of the held difference. Its bench, `fd_model` in `signoff/foster_mux_fd.toml` (`python3 -m foster_mux.fd_model_bench`), runs the block decks at the corner and one transistor wake-up of the whole variant with the sequencer in d_cosim, as the single-ended bench does.

**Sequence.** The synchroniser and the counts to the OTA cycle are those of the single-ended channel:

    t_bias = (T - phi) + 2 T
    t_ota = t_bias + 6 T + t_ls                   (OTA_EN, SEL, OUT_EN and the first track)
    t_track = max(t_ota, t_bias + t_ls + t_start) + t_cm
    t_flip = t_bias + (6 + N_track) T + t_flip_delay

with N_track = 10, the first track's cycles (TRACK_WAKE). t_cm is the time the outputs' common mode takes to come from the asleep ADC capacitors to VCM in track, read to 95% of its rise, since its slow tail is the CMFB's and the difference does not wait for it. t_flip_delay is the time from TRACK's fall at the level shifter's input to FLIP at half of VDD33, through the level shifter and phdrv. If the track were not done by t_flip, the hold is taken to start when it is.

**Hold.** From the equalised start the flip-around loop brings the difference to the sampled input difference V_d. Both sides slew together, so the difference slews at SR_d, twice the rate of one side, and the loop is the two-pole loop of the single-ended model on the difference, with the crossing and margin of the differential loop gain in hold:

    t_settled = max(t_flip, t_track) + t_settle(L_hold, V_d, 1 mV)

| Parameter | Meaning | Deck | Taken from |
|---|---|---|---|
| unity_mhz, phase_margin_deg | differential loop gain in hold, OUTSW and 2 pF a side | `benches/fd_loop.sp` | unity_mhz_hold, pm_hold_deg |
| slew_vus | 20 to 80% of the held +1.0 V of OUTP - OUTN after FLIP closes | `benches/fd_model/hold.sp` | waveform |
| track_cm_ns | OTA on to the outputs' common mode at 95% of its rise in the first track | `benches/fd_model/hold.sp` | waveform |
| flip_delay_ns | TRACK at the level shifter's input falling to FLIP at half of VDD33 | `benches/fd_phases.sp` | hold_flip_ns |
| bias_start_ns | as in the single-ended model | `benches/startup.sp` | rise_long_ns |
| shift_delay_ns | as in the single-ended model | `benches/model/shift.sp` | waveform |
| ota_cycle, track_wake | sequencer counts | `rtl/sequencer.sv` | OTA_CYCLE, TRACK_WAKE |
| clock_ns, sync_stages | 50 ns, two flops | | fixed in the model |

The hold deck is the signal path of `fd_offset` (`benches/fd_signal.inc`: bias, both muxes, fd_sample, fd_ota_core, fd_cmfb and both output switches, the gates from sources in phdrv's order), without mismatch. The wake deck (`benches/fd_model/wake.sp`) is the circuit of `fd_scan` (`benches/fd_whole.inc`) with EN at 525 ns, eight cycles after reset, which the sequencer counts as a sleep, and 1.75 us of transient, 150 ns past the slowest settling. The bench checks that the deck's clock and EN phase are those that the model assumes and that FLIP closes once. It prints the parameters, `model_wakeup_us`, `transistor_wakeup_us` and `error_pct` (locked row model_wakeup, at most 15%), and for the part that the model predicts from its parameters, `model_after_flip_ns`, `transistor_after_flip_ns` and `settle_error_pct`, with the hold of the hold deck on transistors beside the model's figure for it (`transistor_hold_ns`, `model_hold_ns`, `hold_error_pct`). These last figures carry no row.

Figures of `fd_model` in the clean-clone CI run of commit 6aed81a, one command a corner, with bias, mux4, outsw, lvlshift, seldrv and vddl_det extracted and the new blocks of the variant as schematics. Model figures come from the block decks, transistor figures from the whole-variant wake-up deck and, for the hold, from the hold deck.

| Corner | model_wakeup_us | transistor_wakeup_us | error_pct | model_flip_ns | transistor_flip_ns | model_after_flip_ns | transistor_after_flip_ns | model_hold_ns | transistor_hold_ns |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.0181 | 1.0289 | 1.05 | 929.5 | 930.0 | 88.5 | 98.9 | 88.5 | 100.2 |
| ss_cold | 1.0520 | 1.0710 | 1.77 | 929.7 | 930.3 | 122.3 | 140.7 | 122.3 | 141.9 |
| ss_hot | 1.0402 | 1.0277 | 1.22 | 932.3 | 932.8 | 108.0 | 94.9 | 108.0 | 102.5 |
| ff_cold | 0.9980 | 1.0157 | 1.74 | 928.1 | 928.5 | 69.9 | 87.2 | 69.9 | 88.5 |
| ff_hot | 0.9933 | 1.0023 | 0.89 | 929.9 | 930.3 | 63.4 | 72.0 | 63.4 | 73.2 |

| Corner | unity_mhz | phase_margin_deg | slew_vus | track_cm_ns | flip_delay_ns | shift_delay_ns | bias_start_ns |
|---|---|---|---|---|---|---|---|
| tt | 13.20 | 77.4 | 18.47 | 220.7 | 4.54 | 2.55 | 11.3 |
| ss_cold | 11.16 | 78.3 | 12.33 | 404.9 | 4.70 | 2.26 | 16.8 |
| ss_hot | 10.37 | 79.0 | 17.43 | 270.8 | 7.26 | 4.18 | 22.1 |
| ff_cold | 16.66 | 75.0 | 20.34 | 182.0 | 3.09 | 1.82 | 6.0 |
| ff_hot | 15.25 | 75.7 | 27.23 | 123.4 | 4.94 | 3.42 | 9.3 |

The wake-up is within 0.9 to 1.8% at every corner, because the flip comes on a fixed count and the model places it within 1 ns of the transistors. The settling after the flip is short by 10 to 20% at four corners and long by 14% at ss_hot; the model's hold against the hold deck's ranges from 21% short (ff_cold) to 5% long (ss_hot). The differential slew rate of the hold deck, 12 to 27 V/us, is well under the rate that the side currents of the signal path note give (66 uA onto about 2.5 pF a side at tt), so the step is limited partly by the crossing of the loop and partly by its slewing, where the two-pole form is least exact. The first track's common mode reaches 95% of its rise 123 to 405 ns after the OTA starts, inside the 500 ns of the track at every corner, so the flip is never late.

## Design failures

- **Charge share from two slew rates.** The first form of the connect step took C_s / (C_o + C_s) as 1 - SR_loaded / SR_open from the same slew deck run with the switch open and closed. At tt (scratch run) that gave 0.23, and 0.28 from the steepest slopes, against 0.33 from the capacitances. With the switch open the slopes imply 8 to 13% less slew current than with it closed, so their ratio is no measure of the load. The capacitances are now measured by AC in `benches/model/load.sp`.
- **ngspice exits 0 after an error in the control section.** `load.sp` first indexed a scalar, and ngspice printed errors and empty figures with exit status 0. The bench now fails a deck on any line that begins with "Error", on an aborted simulation and on a time step that became too small, besides a missing figure.
- **Slew steps too short for a slower buffer.** The slew deck stepped the source up at 200 ns and down at 600 ns and ended at 1 us, and the bench measured each step's settling within its 400 ns. With the reference-resistor fault the buffer slews at about 3.7 V/us at ss_cold, the rise was still 20 mV above its final value at 600 ns, and the bench stopped without any figure, so the fault check could not judge model_slew_up. Each step now has 1 us (rise at 200 ns, fall at 1.2 us, end at 2.2 us), and an error from the settling measurement names the deck and step it came from. With the design as built the figures did not move (step_rise_ns 104.42 ns at tt and 159.68 ns at ss_cold, as before).
- **The two-pole loop missed the settling after connect.** The wake-up row was met mostly by the fixed counts: connect comes about 528 ns after EN, and the settling after it is 43 to 79 ns. Measured from connect, the two-pole model was short by 10 to 37% (39.5 against 62.4 ns at ss_hot, with the connect instant read from the output switch's gate). Three forms were tried, each against the model bench's transistor wake-up. An output node with C_z behind R_z and the switch, with Gm and the second pole fitted to the measured crossing and margin, read -1.9% (tt), -23.0% (ss_cold), -29.8% (ss_hot), -16.6% (ff_cold) and -3.4% (ff_hot) (`signoff sim signoff/foster_mux.toml model`, commit 6c11701). Moving the current limit behind the second pole gave -7.7%, -23.5% and -16% at tt, ss_cold and ss_hot (scratch script on the same runs' parameters and waveforms). In a scratch transient of the wake deck at tt with every node kept, x4 rose from 0.25 V to 1.38 V in the 20 ns after connect and came back only at 40 ns, and OUT overshot by 28 mV; the transistor output overshot by 20 to 28 mV after connect at every corner, which no linear term gives. M6 had turned off: its branch asked for a negative current, and the folding node took M2a's current instead. The model now holds that charge on the folding nodes, with C_x, their resting level and their reach measured on the slew deck (x4 rose at 79 V/us to 0.8 V above the lower input at tt), and read -2.9% at tt and -4.3% at ss_hot in its first run.
