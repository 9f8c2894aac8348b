# Model

The channel model (`foster_mux/model.py`) predicts the wake-up time from EN and the channel-switch settling for any pair of taps. It treats the buffer as a two-pole loop with a current-limited output, the sequencer as its counts and its synchroniser, and the sampling capacitor as a charge share at connect. Every parameter comes from block simulations that the model bench runs at the corner it is given, and the same bench runs one transistor wake-up of the whole channel to compare.

## Equations

DC output for an input V_in, with the systematic offset V_os and the open-loop gain A0:

    V_out = (V_in + V_os) A0 / (1 + A0)

The loop gain is taken as L(s) = w0 w2 / (s (s + w2)), where w0 = Gm/C and w2 is the second pole. Both follow from the measured crossing w_c = 2 pi f_u and the phase margin PM:

    w2 = w_c tan(PM)
    w0 = w_c sqrt(w_c^2 + w2^2) / w2
    w_n = sqrt(w0 w2),  zeta = w2 / (2 w_n)

A step leaves an error e0 at the input. The output current can rise only through the second pole, and no further than C SR (SR_up for a rising output, SR_down for a falling one):

    i(t) = SR (1 - exp(-w2 t))
    e(t) = e0 - SR t + SR (1 - exp(-w2 t)) / w2

Slewing ends when the input pair asks for less than the limit, at e = SR / w0. From the error and slope at that instant the loop settles linearly:

    e'' + 2 zeta w_n e' + w_n^2 e = 0

The settling time is the last exit of |e| from the 1 mV band, found on a grid of the closed-form solution. A step smaller than SR / w0 settles linearly from rest.

Wake-up is counted from the EN pin, which rises a time phi after a clock edge (period T = 50 ns). The first flop takes EN at the next edge, the second one cycle later, and the state machine raises BIAS_EN on the edge after that:

    t_bias = (T - phi) + 2 T
    t_ota = t_bias + 6 T + t_ls          (OTA_EN and SEL[CH])
    t_connect = t_bias + 8 T + t_ls      (OUT_EN)

t_ls is the level-shifter delay. The buffer starts at the later of t_ota and t_bias + t_ls + t_start, where t_start is the bias start-up time, and settles onto ota_out with the switch open. Its Gm, slew current and second pole are those of the loaded loop, and w0 and SR scale by (C_o + C_s) / C_o for the lighter load. At connect the sampling capacitor C_s takes charge from ota_out (C_o), which leaves the buffer an error of

    e0 = C_s / (C_o + C_s) (V_final - V_OUT,0)

to settle with the loaded loop. If the buffer is not settled by t_connect, the connect step starts when it is.

A channel switch is timed from the registering clock edge: t_ls plus the settling of the step between the two final values.

Noise sampled on the ADC capacitor is kT/C_s plus the input-referred density e_n taken as white over the second-order noise bandwidth w_n / (8 zeta) in Hz. The .noise density at 100 kHz includes the 10 kohm source and the rppd, so this sum is an estimate from .noise and not a transient figure. The model takes the density from its own deck of the signal path alone (source, mux4 with its gates tied to the rails of a selected channel, bias, OTA, output switch and 2 pF). The channel's noise bench also holds the level shifters and switch drivers and needs nodesets of the awake state for its operating point; with the reference current changed by a planted fault, that operating point failed at ss_cold at every R1 length tried from 62.3 to 111.5 um except 65.3 um, even through the transient fallback (scratch runs of its deck). The signal-path deck needs no nodeset and reads the same density as the noise bench at all five corners (26.97 nV/rtHz at tt, 24.22 at ss_cold, `signoff sim signoff/foster_mux.toml model`, extracted core).

## Parameters

The bench writes the parameters to `model_parameters.json` in its run folder, and the model reads only that file. A missing file, a missing or unknown key, a value that is not a finite number, a capacitance that is not positive, a negative delay, and a phase margin of 90 degrees or more are refused.

| Parameter | Meaning | Deck | Taken from |
|---|---|---|---|
| dc_gain_db | open-loop gain at 1.0 V output | `benches/gain.sp` | dc_gain_db |
| offset_mv | systematic offset in unity gain | `benches/gain.sp` | out_v_100 (1 + A0) / A0 - 1.0 V |
| unity_mhz, phase_margin_deg | loop gain with outsw and 2 pF | `benches/loop.sp` | unity_mhz, phase_margin_deg |
| slew_up_vus, slew_down_vus | mean slope from 20% to 80% of a 0.5 to 1.7 V step and back, outsw closed onto 2 pF | `benches/model/slew.sp` | ota_out waveform |
| ota_cap_pf, sample_cap_pf | capacitance at ota_out with the switch open, and what closing it adds, at 1 MHz with the buffer asleep | `benches/model/load.sp` | AC current of a 1.0 V source |
| bias_start_ns | BIAS_EN to the reference current within 1%, after a long sleep | `benches/startup.sp` | settle_long_ns |
| shift_delay_ns | kit buffer input to the level shifter's rising output, loaded by outsw | `benches/model/shift.sp` | waveform |
| noise_nv | input-referred density at 100 kHz | `benches/model/noise.sp` | input_nv |
| ota_cycle, connect_cycle | sequencer counts | `rtl/sequencer.sv` | OTA_CYCLE, CONNECT_CYCLE |
| clock_ns, sync_stages | 50 ns, two flops | | fixed in the model |

The core is the extracted layout (capacitance only) in every deck, and the other blocks are schematics.

## Bench

`model` is a command bench (`python3 -m foster_mux.model bench`) that lists every leaf block in `cell`, since the wake-up deck simulates the whole channel. It writes each deck into its own folder under `$SIGNOFF_DIR` with `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` after the title line, and runs ngspice on one thread. The wake-up deck (`benches/model/wake.sp`) runs beside the block decks, which run one after another, so at most two simulations run at once. The bench exits non-zero when ngspice fails or prints an error, when a figure is missing, printed twice or not finite, or when a waveform is truncated.

The wake-up deck is the scan circuit cut short: the sequencer in d_cosim, EN at 525 ns (25 ns after a clock edge) with CH = 0 from the start, the 2 pF cap_cmim at 0 V, and 2.5 us of transient. Wake-up is measured with `foster_mux/settling.py` from the EN pin to the last exit from 1 mV around the value of the last 20 ns. The bench checks that the deck's clock period and EN phase are those that the model assumes.

It prints the parameters, the model's figures (`output_error_mv`, `ktc_uv`, `noise_bandwidth_mhz`, `buffer_noise_uv`, `sampled_noise_uv`), `model_wakeup_us`, `transistor_wakeup_us` and `error_pct`, the row model_wakeup (at most 15%). It also prints the settling of the two slew steps on transistors (`step_rise_ns`, `step_fall_ns`) beside the model's figure for the same steps (`model_step_rise_ns`, `model_step_fall_ns`), because those steps drive INP straight from the source and test the loop model without the mux.

`python3 -m foster_mux.model predict FILE` prints the wake-up events and noise of a parameter file. `make pairs` runs the bench with `--params-only` at each corner (`crossings/model_pairs.toml`) and writes `doc/model_pairs.csv`.

## Results

Figures from `signoff sim signoff/foster_mux.toml model --corner CORNER`, one corner at a time, on the tree of the change that added the model. Model figures come from the block simulations, and transistor figures from the whole channel with the extracted core.

| Corner | model_wakeup_us | transistor_wakeup_us | error_pct | run time (s) |
|---|---|---|---|---|
| tt | 0.5759 | 0.5810 | 0.88 | 120 |
| ss_cold | 0.5849 | 0.6065 | 3.56 | 113 |
| ss_hot | 0.5691 | 0.5926 | 3.98 | 128 |
| ff_cold | 0.5684 | 0.5802 | 2.03 | 154 |
| ff_hot | 0.5673 | 0.5724 | 0.90 | 156 |

The transistor figures agree with `scan` in the clean-clone run that the README quotes (0.581 us at tt, 0.6065 us at ss_cold).

| Corner | dc_gain_db | offset_mv | unity_mhz | phase_margin_deg | slew_up_vus | slew_down_vus | ota_cap_pf | sample_cap_pf | bias_start_ns | shift_delay_ns | noise_nv |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 81.54 | 0.184 | 17.74 | 69.27 | 16.65 | 22.11 | 4.293 | 2.157 | 147.7 | 2.77 | 26.97 |
| ss_cold | 82.17 | 0.148 | 14.62 | 71.59 | 10.69 | 14.66 | 4.693 | 2.358 | 200.7 | 2.49 | 24.22 |
| ss_hot | 79.98 | 0.190 | 13.54 | 72.66 | 15.97 | 20.28 | 4.703 | 2.360 | 177.3 | 4.57 | 33.12 |
| ff_cold | 81.43 | 0.235 | 23.16 | 64.50 | 18.19 | 25.16 | 3.878 | 1.955 | 119.7 | 1.95 | 22.39 |
| ff_hot | 79.99 | 0.290 | 21.18 | 65.82 | 26.62 | 33.52 | 3.893 | 1.956 | 148.4 | 3.68 | 30.68 |

Of the 0.58 us, 525 ns are the synchroniser and the eight cycles to connect, and the rest is the level shifter and the settling after connect. The model is short at every corner, by 5 to 24 ns. The transistor output overshoots by about 30 mV after connect and, at ff_hot, comes back through a 1 mV undershoot about 40 ns after connect, a slow part that the two-pole loop has no term for.

The sampled noise is 125 uV rms (ss_cold) to 193 uV rms (ff_hot), of which kT/C_s is 37 to 53 uV. The rest is the input-referred density, source and rppd included, over a noise bandwidth of 22 to 40 MHz.

## Channel-switch pairs

`make pairs` gave the settling of the twelve ordered pairs of two sets of taps, 0.5, 0.9, 1.3 and 1.7 V, and the bench taps 1.0, 0.5, 1.7 and 1.3 V, at each corner (`doc/model_pairs.csv`, model figures). The 0.5 to 1.7 V rise is the slowest pair at every corner, and a 0.4 V fall the fastest.

| Corner | 0.5 to 1.7 V (ns) | 1.7 to 0.5 V (ns) | fastest pair (ns) |
|---|---|---|---|
| tt | 102.9 | 86.4 | 45.8 (1.3 to 1.0 V) |
| ss_cold | 140.9 | 114.2 | 52.8 (1.3 to 1.0 V) |
| ss_hot | 98.1 | 94.7 | 39.0 (1.3 to 1.0 V) |
| ff_cold | 91.0 | 73.3 | 37.6 (1.3 to 1.0 V) |
| ff_hot | 74.7 | 65.9 | 39.4 (1.3 to 1.0 V) |

These are short of the transistors. In the clean-clone scan run that the README quotes, channel_switch (the worse direction) was 119.5 ns at tt, 163.5 ns at ss_cold and 133.0 ns at ss_hot, and the tolerance record in the channel note gives 134.0 ns for the fall at ss_cold. The model misses the full-range step by 14% at tt, 14% (rise) and 15% (fall) at ss_cold and 26% at ss_hot. Scan has no figure for the fast corners apart from the worst case. The same miss shows without the mux, in the slew steps of the model bench:

| Corner | step_rise_ns | model_step_rise_ns | step_fall_ns | model_step_fall_ns |
|---|---|---|---|---|
| tt | 104.4 | 100.1 | 87.5 | 83.7 |
| ss_cold | 159.7 | 138.4 | 128.4 | 111.7 |
| ss_hot | 127.1 | 93.5 | 104.2 | 90.1 |
| ff_cold | 107.5 | 89.0 | 81.9 | 71.4 |
| ff_hot | 80.8 | 71.0 | 65.6 | 62.2 |

So the gap lies in the buffer's large-signal response. In a scratch run of the slew deck at ss_cold (schematic core), the output kept slewing at about 10.8 V/us to within 40 mV of 1.7 V, where the model leaves slewing at 110 mV. It then overshot by 38 mV and came back with a time constant of about 18 ns, against 7.2 ns for the linear loop. A 50 mV step in the same circuit settled in 32.7 ns, against 25.3 ns from the model with the ss_cold parameters. The model has no term for this recovery, and the channel-switch pairs are therefore optimistic by up to a quarter. The wake-up step left after the charge share is a third of a volt, where the miss is smaller.

## Slew-rate row

The project row model_slew_up holds `model.slew_up_vus` at 8.5 V/us or more, so a slip that halves the slew current fails it at ss_cold. The worst corner is ss_cold at 10.69 V/us (26% above the bar), and the others lie at 16 to 27 V/us. In scratch runs of the slew deck with schematic cells, halving M3a and M4a (K = 1.5) gave 6.93 V/us at ss_cold and 10.79 to 18.55 V/us elsewhere, and halving the width of M0 gave 6.35 V/us at ss_cold. A slip in ota_core reaches this bench only through the drawn core, so such a fault must rebuild the layout.

The planted fault on this row, R1 lengthened from 50.3 to 111.5 um (`tests/faults/reference_resistor_length.patch`, the length of RN copied onto R1), cuts the reference current to about a fifth. With it applied, one `signoff sim` of the model bench at all five corners (scratch, in a patched clone of the commit that lengthened the slew deck's steps) read slew_up_vus from 3.66 (ss_cold) to 8.40 V/us (ff_hot), so the row misses at every corner; the faults group of the clean-clone CI run of commit 0ce93a0 caught it with the same figures. The scratch run read model_wakeup from 5.9 to 93.8% (ss_cold): under the fault bias_start_ns is 867 ns at ss_cold, and the model waits for the reference to come within 1% before the buffer starts, where the transistors settled OUT 0.70 us after EN. That row is not the one the fault is aimed at, and with the design as built bias_start_ns (212.6 ns at ss_cold) lies inside the six cycles (300 ns) from BIAS_EN to OTA_EN.

Until then the fault was a listed miss. In the clean-clone CI runs of commits 860adaf and f41ec1e the faulted bench stopped at ss_cold on "waveform is still outside the band at the end of the window". The record of those runs put this on the wake deck; rerun with the same patch, the message came from the slew deck, whose rising step had 400 ns to settle and was still ringing at 1.72 V at its end (see Design failures). The 60.3 um trial quoted then, with a transistor wake-up of 0 us at two corners, came from a scratch run whose folder could have been written by another run; rerun alone with the longer slew steps it read slew 8.35 (ss_cold) to 20.36 V/us and a transistor wake-up of 0.574 to 0.629 us at all five corners.

## Design failures

- **Charge share from two slew rates.** The first form of the connect step took C_s / (C_o + C_s) as 1 - SR_loaded / SR_open from the same slew deck run with the switch open and closed. At tt (scratch run) that gave 0.23, and 0.28 from the steepest slopes, against 0.33 from the capacitances. With the switch open the slopes imply 8 to 13% less slew current than with it closed, so their ratio is no measure of the load. The capacitances are now measured by AC in `benches/model/load.sp`.
- **ngspice exits 0 after an error in the control section.** `load.sp` first indexed a scalar, and ngspice printed errors and empty figures with exit status 0. The bench now fails a deck on any line that begins with "Error", on an aborted simulation and on a time step that became too small, besides a missing figure.
- **Slew steps too short for a slower buffer.** The slew deck stepped the source up at 200 ns and down at 600 ns and ended at 1 us, and the bench measured each step's settling within its 400 ns. With the reference-resistor fault the buffer slews at about 3.7 V/us at ss_cold, the rise was still 20 mV above its final value at 600 ns, and the bench stopped without any figure, so the fault check could not judge model_slew_up. Each step now has 1 us (rise at 200 ns, fall at 1.2 us, end at 2.2 us), and an error from the settling measurement names the deck and step it came from. With the design as built the figures did not move (step_rise_ns 104.42 ns at tt and 159.68 ns at ss_cold, as before).
