# Differential signal path

The signal path of `foster-mux-fd` is three blocks. `fd_ota_core` is a fully differential recycling folded cascode with K = 3, after The Recycling Folded Cascode: A General Enhancement of the Folded Cascode Amplifier (sections II and III). `fd_cmfb` senses the output common mode without loading the outputs and steers the core through CMC. `fd_sample` holds the two 0.5 pF sampling capacitors and the SI, AZ and FLIP switches of the flip-around track-and-hold. The bias block `cells/bias.spice` supplies VBP, VCN and VCP to both amplifiers, and the sizes that it copies (M0 as 13 units of MP1, the density of M6 in the VCN replica and of M7 in the VCP replica) are kept.

## fd_ota_core

The tail, the split PMOS quad and the cross-coupled 3:1 mirrors are those of `ota_core`. M1b drives the M4b diode and M2b the M3b diode, so each folding branch (x3 and x4) carries (1 + K) gm1 of signal. OUTP - OUTN = +A (INP - INN).

Each folding node feeds three NMOS cascodes:

- its own output cascode (M5 from x3 to OUTN, M6 from x4 to OUTP), 80/1.5 um at 13 uA,
- a replica cascode (M5r, M6r) of 0.8 of that width at the same density and on the same gate (VCN),
- a small control device (Mc5, Mc6) with its gate on CMC.

The replica and the control device of x3 drain into y5, and a drain cascode Mk5 (gate on VCP) takes their sum to n5, the diode node of the PMOS cascode mirror M7/M9. M8/M10, a 1:1 copy of that mirror, is the current source of OUTP. The x4 branch reaches the source of OUTN in the same way through y6, n6, M13/M15 and M14/M16. So each PMOS source is driven from the opposite folding branch, as the single-ended mirror load is, and never from an output.

### Slewing (F1)

When INP steps far above INN, M1a and M1b turn off, x4 rises until M6, M6r and Mc6 cut off, and the whole tail flows in M2b, so x3 carries K I_T. That current splits between M5 (OUTN falls) and M5r with Mc5, which the n5 mirror turns into the source current of OUTP (OUTP rises). M5 and M5r have equal density on one gate and one source, so the split stays at 1 : 0.8 at any current. Mc5 carries 0.2 at rest and grows less than the cascodes in slewing, so each output slews with a little less than K I_T / 2 (77 to 88% of it in the transient below), and the two sides stay within 3% of each other. The CMFB then has only that residual to correct.

We chose this over the paper's arrangement (section III-C), where M9 and M10 sit on the CMFB and the common-mode loop has to raise both sources to K I_T / 2 during each step. That needs a common-mode loop at least as fast as the differential one and an error amplifier that can drive three times the rest current into the sources. With 18 uA of CMFB current neither is available here.

The arrangement is also free of positive differential feedback. A rise of OUTP pushes current through the output resistance of M6 into x4, and the part that leaves x4 through M6r and Mc6 lowers the source current of OUTN by the same amount. OUTN, falling by symmetry, returns the same current to OUTP. With a 1:1 PMOS mirror the two terms cancel exactly, whatever the split, so the output conductance stays that of the cascodes. A mirror gain m above 1 leaves a net conductance of -(m - 1) gamma / ro at each output, with gamma the share of the folding current that goes to the replica. That is the latch-up hazard of cross-driven sources (see the failures below).

### Common-mode control

CMC is an input of the core. A higher CMC raises the output common mode, because Mc5 and Mc6 then take a larger share of the folding current into the PMOS sources and M5 and M6 a smaller one. The control devices are short (0.6 um) and small, so CMC carries little gate capacitance, and its pole stays above the common-mode crossover.

### Output bleed

In track both OTA inputs sit on the outputs. With both above about VDD - 1.2 V the quad, the folding branches and the output sources all carry nothing, and the outputs could rest there. MBp and MBn (0.3/10 um on VCN, about 0.15 uA at tt) pull them back into range. The CMFB takes the bleed up as a small shift of the control share.

### Compensation and power-down

Each output carries the single-ended compensation: 2.5 pF of cap_cmim on the output and 1.5 pF behind 2 kohm of rppd. With EN low the tail switch opens, tail and every NMOS-side node (g3, g4, x3, x4, d3b, d4b, OUTP, OUTN) are pulled to VSS and every PMOS-side node (t0, n5, n6, s7, s8, s13, s14) to VDD. VCP is at VDD while asleep, so Mk5 and Mk6 conduct and hold y5 and y6 with n5 and n6. Tail goes to VSS because the quad's gates sit on the tied bottom plates.

## fd_cmfb

Three PMOS source followers (MFP on OUTP, MFN on OUTN, MFR on VCM, one MP1 unit each) shift the outputs and the reference up by Vsg. Two 600 kohm rhigh resistors average fp and fn onto avg, with 96 fF of cap_cmim across each so that the average holds past the pole of the resistors. The followers keep every resistor off the outputs and stay linear over VCM +/- 0.6 V, where a plain differential pair would have steered all of its tail.

The NMOS pair MEA (avg) and MEB (fr) runs on a tail that copies the VCN branch of the bias (M6r over RN1 and RN2), one unit. MEB's current is mirrored by MLB and MLC into the diode MD, whose source sits on twice RN1 and RN2, the bias drop at half the current. CMC is the drain of MD. A rise of the output common mode lowers MEB's current and so CMC. CMC sees 1/gm of MD plus the resistors, about 140 kohm at tt, which sets the gain of the loop and, with the gates on CMC, its second pole.

MD is narrower than a density copy of Mc5 (4.0 um against 4.3 um), because the drains of Mc5 and MD sit at different levels. 4.0 um centres the common-mode error of `fd_gain` between ss_hot (-4.8 mV) and ff_cold (+3.5 mV).

The pair has NMOS cascodes MKA and MKB with their gates on VDD, so both drains sit about 1 V below VDD. Without them, fr rising by about 1.9 V at the wake edge pushed pb over VDD33 through MEB's gate-drain overlap while MLB was off (see Later changes).

The bias gates of the CMFB are switched (MSb, MSn), not its drains, so no switch drop enters the mirrors. While asleep the gate lines go to the rails and fp, fn, fr, cs, CMC and pb are pulled to a rail.

At tt the CMFB draws 18.2 uA, the core 104.5 uA and the bias 16.0 uA (a scratch copy of `fd_gain` with a supply for each block, commit eef8b90). `fd_gain` reads 122.7 uA for core and CMFB together.

## fd_sample

| Switch | Devices (um), each side | Function |
|---|---|---|
| SI | NMOS 5.6/0.45 and PMOS 4.2/0.4, two fingers | input onto the top plate, the mux channel's pair, about 820 ohm at ss_cold |
| AZ | NMOS 2/0.45 and PMOS 2/0.4 | bottom plate to the output in track |
| FLIP | as SI | top plate to the output in hold |
| TIE | NMOS 2/0.6 on the bottom plates, NMOS 1/0.6 across each Cs | bottom plates to VSS and Cs shorted asleep |
| EQ | as SI | OUTP to OUTN in the first cycle of every track |

Cs is cap_cmim 18.25 by 18.25 um (0.5 pF) a side, top plate on top_p and top_n. SI adds less than 1 ns to the 8 ns track constant. AZ opens first and its charge is common to both sides to first order. Its resistance and the 0.7 pF on each bottom plate form a pole in the track loop, so it is not made smaller than 2 um. The charge of SI at turn-off lands on a top plate whose bottom plate already floats, so it leaves the held charge alone.

## Ports

| Block | Port | Function |
|---|---|---|
| fd_ota_core | INP, INN | inputs, INN on XP and INP on XN at the top level |
| | OUTP, OUTN | outputs, carry the compensation |
| | CMC | common-mode control from fd_cmfb, a higher CMC raises the output common mode |
| | VBP, VCN, VCP | bias |
| | EN, ENB | OTA_EN at 3.3 V and its complement |
| fd_cmfb | OUTP, OUTN | sensed outputs, gates only |
| | VCM | reference, a gate only |
| | CMC | control output, falls as the output common mode rises |
| | VBP, VCN, VCP, EN, ENB | bias and enable, VCP unused |
| fd_sample | INP, INN | mux outputs |
| | XP, XN | bottom plates |
| | OUTP, OUTN | OTA outputs |
| | SI, SIB, AZ, AZB, FLIP, FLIPB, TIE | 3.3 V phases from phdrv |
| | EQ, EQB | equaliser gates from their own level shifter |

## Sizes

Sizes come from the gm/ID tables at tt and are given beside each device in the netlists.

| Device | W/L (um), fingers | Current at tt | Basis |
|---|---|---|---|
| M0 | 67.34/1, 13 | 52 uA | 13 MP1 units |
| M1a M1b M2a M2b | 44.8/0.6, 8 | 13 uA | gm/ID 14 |
| M3b M4b, M3a M4a | 37.6/1, 4 and 112.8/1, 12 | 13 and 39 uA | gm/ID 16.7, 3:1 |
| M11 M12 | 80/1.5, 8 | 13 uA | density of M5 |
| M5 M6 | 80/1.5, 8 | 13 uA | gm/ID 17.9, density of the VCN replica |
| M5r M6r | 64/1.5, 8 | 10.4 uA | 0.8 of M5 at equal density |
| Mc5 Mc6 | 5.6/0.6 | 2.6 uA | gm/ID 19 |
| Mk5 Mk6 | 80/1.5, 8 | 13 uA | density of M5 |
| M7 to M10, M13 to M16 | 8.7/1 | 13 uA | gm/ID 6, density of the VCP replica |
| MBp MBn | 0.3/10 | 0.15 uA | bleed |
| MBP MBN MBR | 5.18/1 | 4 uA | one MP1 unit |
| MFP MFN MFR | 23.6/1, 2 | 4 uA | gm/ID 14 |
| MEA MEB | 11.2/1, 2 | 2 uA | gm/ID 20 |
| MET | 24.6/1.5, 3 | 4 uA | copy of M6r in the bias |
| MLB, MLC | 4.5/1 | 2 uA | gm/ID 10 |
| MD | 4.0/0.6 | 2 uA | centred, see above |
| MKA MKB | 11.2/1, 2 | 2 uA | as MEA and MEB |
| MSpb, Cpb | 0.3/0.4, cap_cmim 5.2 x 5.2 | | least switch, 40 fF on pb |
| RAP RAN | rhigh 0.5/200 | | about 600 kohm |
| RD1 RD2 | rhigh 1/41.6, rppd 0.5/100.6 | | twice RN1 and RN2 |
| Cs | cap_cmim 18.25 x 18.25 | | 0.5 pF |

## Benches

| Bench | What it prints |
|---|---|
| `fd_gain` | `dc_gain_db`, open-loop differential DC gain with the outputs at VCM, the CMFB closed and INN fed back at DC through 1 Gohm and 1 F; also the gain at VCM +/- 0.6 V (`dc_gain_swing_db`), the common-mode error and `idd_ua` of core and CMFB |
| `fd_loop` | differential and common-mode loop gains in track and in hold, with both muxes, fd_sample at static gate levels, outsw and 2 pF a side and VCM through 1 kohm |
| `fd_headroom` | least vds - vdsat over the core and CMFB devices in hold, at VCM 1.08 and 1.12 V, inputs 0.5 and 1.7 V, outputs at VCM +/- 0.6 V |
| `fd_noise` | input-referred differential noise at 100 kHz in track, a .noise estimate |

`fd_loop` breaks the differential loop at both OTA inputs and the common-mode loop at CMC, with a series source and a shunt current source at each break. Two runs of each give the loop gain with the loading of both sides kept (Middlebrook's double injection), which matters because in hold the bottom plates float between Cs and the OTA gates. The bottom plates get their DC level from 1 GH inductors to the outputs, open over the sweep. Each figure is the worse of track and hold.

`fd_headroom` holds the state of a hold with ideal sources. The inputs sit at 2 VCM - Vin_cm and a difference loop through the sources puts the outputs at VCM +/- 0.6 V. Enable and gate switches and the asleep pulls sit in triode by design and are left out. The headroom and gain benches read devices by their schematic names.

`fd_noise` refers to a differential source at the two 10 kohm taps the noise of the difference that the capacitors hold (top plate less bottom plate on each side).

The planted fault `tests/faults/cmfb_one_side_sense.patch` moves the gate of MFN to OUTP, so the CMFB holds OUTP alone at VCM and a held difference drives OUTN 1.2 V away from it. `signoff run signoff/foster_mux_fd.toml --only faults` passed on the working tree of 3a2fc46, with `headroom_mv` at -63.4 to -119.3 mV over the five corners under the fault and 60.2 to 95.9 mV in its clean run. The loop figures do not see this slip, because a common-mode injection at CMC moves both outputs alike and the sensed output with them.

With both inputs on the outputs, the solver's gmin steps walked into the dead state described under the bleed, so the decks of the closed loop carry a starting guess near VCM (`.nodeset`) and `itl1=1000`.

## Results

Figures from `signoff sim signoff/foster_mux_fd.toml fd_gain fd_loop fd_headroom fd_noise --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2` on the working tree of 3a2fc46, where only this note had changed. The same run on the cells of eef8b90 gave the same figures to the printed digits. The three new blocks are their schematics, and bias, mux4 and outsw their extracted layouts. These figures precede the later changes below, and the README gives those of the clean-clone CI run of commit 71ddce1.

| Corner | dc_gain_db (at VCM +/- 0.6 V) | pm_track_deg / pm_hold_deg | unity_mhz track / hold | cm_pm_track_deg / cm_pm_hold_deg | cm_unity_mhz track / hold | headroom_mv (worst device) | input_nv | common-mode error at VCM (mV) |
|---|---|---|---|---|---|---|---|---|
| tt | 87.4 (84.4) | 72.4 / 77.3 | 16.7 / 13.2 | 72.6 / 71.6 | 3.39 / 3.63 | 95.9 (M9) | 30.8 | -3.2 |
| ss_cold | 87.9 (85.5) | 74.4 / 78.3 | 13.7 / 11.2 | 72.4 / 71.3 | 3.29 / 3.52 | 60.2 (M9) | 27.6 | -8.7 |
| ss_hot | 86.6 (81.5) | 73.6 / 78.9 | 12.5 / 10.4 | 74.3 / 73.4 | 2.54 / 2.71 | 63.7 (M5) | 37.8 | -4.5 |
| ff_cold | 86.9 (84.2) | 68.9 / 75.0 | 22.3 / 16.7 | 71.0 / 70.0 | 4.14 / 4.42 | 68.8 (M9) | 25.8 | -1.2 |
| ff_hot | 85.5 (79.9) | 68.9 / 75.7 | 19.9 / 15.3 | 71.2 / 70.3 | 3.51 / 3.73 | 66.9 (M5) | 35.2 | 4.4 |

dc_gain, phase_margin, cm_phase_margin, fd_headroom_margin and the stretch row input_noise are met at every corner on the schematic. `signoff run signoff/foster_mux_fd.toml --only spec` on 2c0caf2 passed these four locked and project rows with the note that fd_ota_core and fd_cmfb are simulated from their netlists with no layout extracted. The rows on fd_ota_core move to its extraction once its layout key is set.

A scratch transient of one track and hold (both muxes on 10 kohm sources, VCM 1.1 V, +1.2 V input difference, AZ opening at 200 ns, SI at 204 ns and FLIP closing at 208 ns, on the netlists of the same runs) gave:

| Corner | Held difference less 1.2 V (mV) | I_T (uA) | Slewing current OUTP up / OUTN down (uA) | K I_T / 2 (uA) | Common mode during the step (mV) | Last crossing of 1.199 V after FLIP (ns) |
|---|---|---|---|---|---|---|
| tt | -0.16 | 52.5 | 66.4 / 63.7 | 78.7 | -14 to +18 | 78 |
| ss_cold | -0.18 | 36.7 | 47.4 / 48.7 | 55.1 | -20 to +11 | 114 |
| ff_hot | -0.19 | 78.4 | 92.6 / 90.6 | 117.7 | -5 to +26 | 53 |

The slewing current is the peak of the source less the sink current of each output (M8 less M6, M14 less M5).

## Design failures

- **270 uA asleep.** Tail was first pulled to VDD while asleep, like t0. The quad's gates sit on the tied bottom plates, so the quad then conducted from that pull into the pulls on x3, x4, g3 and g4, and core, CMFB and sample drew 270 uA at ff_hot (scratch operating point with EN low and the bias asleep on its own supply, commit eef8b90). A pull on y5 also fought the one on n5 through Mk5, whose gate VCP is at VDD asleep. Tail now goes to VSS, y5 and y6 are left to Mk5 and Mk6, and the same operating point reads 8.1 nA (commit 3a2fc46), with no node of the three blocks away from a rail but y5 and y6 (VDD less a threshold).
- **Dead state in the double unity-gain operating point.** With the replica cascodes on CMC the track operating point did not converge: gmin and source stepping and the transient fallback all failed. Both inputs follow the outputs in track, and with the outputs high every branch is off, so the outputs can rest there. The bleed removes that state from the circuit, and a starting guess near VCM keeps the solver out of it.
- **Common-mode margin of 5 to 12 degrees with CMC on the replica cascodes.** The first cut put the replica cascodes, equal to M5 and M6, on CMC, with CMC made by MD over a resistor copy of the folding-node level. The replica gates put of the order of 1 pF on CMC, and the resistor in MD's source gave it about 140 kohm, so the CMC pole sat near 2 MHz by estimate. `fd_loop` at tt read 5.4 degrees, and 12.2 degrees with 1 pF across the resistor, which moved the lag to 1.4 to 7 MHz, right at the crossover.
- **CMC as a current into diodes on the folding nodes.** Diodes of 1:8 of the replicas on x3 and x4 made CMC self-aligning, but the replica gates still set a pole near 5 MHz (36 degrees at tt). A diode on x3 also makes CMC follow x3 during a step, which holds the replica current and loses the even split, so this was not pursued.
- **Positive differential feedback with a 1:3 mirror.** Replicas of a third of the output cascodes with a 1:3 PMOS mirror cut the CMC capacitance but left a net output conductance of -(m - 1) gamma / ro = -1/(2 ro) at each output. `fd_gain` fell from 88 dB to 61.8 dB at tt. The 1:1 mirror returned to 87 dB.
- **Common-mode error with a resistor from VCN to CMC.** In the run with the 1:3 mirror, a push-pull CMFB with 15 kohm from VCN to CMC had a gain of only about 0.3. It left 13.6 mV of common-mode error at tt, and the 0.35 uA that it drew from VCN moved VCN by 30 mV.
- **Common-mode pole from the resistors under MD.** With MD at 1 uA on four times RN1 and RN2 (about 285 kohm into CMC) the CMC pole sat near 6 MHz by estimate, and `cm_phase_margin` was 64.3 degrees at ff_cold (working tree of 943991c). MD at 2 uA on twice the resistors keeps the DC gain and doubles the pole frequency, and the margin is now at least 70.0 degrees. A control share of 0.3 instead of 0.2 then raised the common-mode crossover to 4.4 to 6.2 MHz at tt, ss_cold and ff_cold but left 61.9 degrees at ff_cold (a scratch change on the working tree of 0522fc1), and it was not kept.
- **Common-mode error from the replica drain level.** With the replica and control drains on n5, 1.3 V above the outputs, the replicas carried 0.88 of M5 instead of 0.8 at ff_hot, and the common mode sat 13.2 mV above VCM there. The drain cascodes Mk5 and Mk6 moved the error to -4.7 mV at ff_hot but -13.5 mV at ss_cold. A narrower MD centres it, now -8.7 to +4.4 mV.

## Later changes

These came with the whole variant, from `fd_scan` on the schematic of the new blocks.

- **Equaliser.** At ss_cold the outputs slewed back to VCM through most of the two-cycle track, and the bottom plates, which follow them through AZ, dragged the top plates behind their inputs: channel 3 was held 75 mV wrong (scratch `signoff sim` of `fd_scan`, working tree of 5a5b8be). fd_sample now has EQ, a transmission gate between the outputs, closed in the first cycle of every track by the sequencer's equalise output through a tenth level shifter. The worst error at READY fell to 1.1 mV at ss_cold (commit 827443f).
- **Wake edge on pb.** fr rising at the wake pushed pb 110 to 160 mV over VDD33 through MEB's gate-drain overlap, and pb stayed there while MLB was off, so `stress_static_scan` read 80 to 110 mV over the corners (working tree of 879c355). The cascodes MKA and MKB took it to 58.6 mV at ss_cold (working tree of 349caf4). What remained was MSpb's own channel charge at the edge, 80 mV at ff_cold in a scratch deck of the analog blocks through a wake and a sleep, and a least MSpb with 40 fF on pb took that deck's worst held excess to 9.6 mV. The capacitor costs about 3 degrees: `cm_phase_margin` at ff_cold went from 67.5 degrees without it (working tree of 349caf4 with the 600 kohm averaging) to 64.8 degrees (commit 1e81998).
- **Common-mode tail.** After the flip the common mode jumped by up to 110 mV and returned with a time constant of a few hundred ns, set by the 1.2 Mohm resistors and the capacitance at avg. `held_common_mode` read 28.7 mV at ss_cold in the wake hold. Larger capacitors across the resistors (200 and 300 fF) made it worse, 55.7 and 84.3 mV, because the tail became slower. 600 kohm resistors with the 96 fF kept gave 7.6 mV at ss_cold (working tree of 349caf4), with `cm_phase_margin` at 67.5 degrees before the capacitor on pb.

- **Bottom plates under VSS at sleep.** The OTA's tail falls to VSS a cycle after TIE rises and kicks the bottom plates through the quad's gates. With 0.5 um ties on both plates they sat 0.2 V under VSS long enough for `stress_static_scan` to read 75.5 mV at ss_hot (working tree of 22e78f9). Long ties on the bottom plates alone left them 0.4 V under VSS (a scratch deck of the analog blocks through a wake and a sleep), so the bottom ties are 2 um wide and the top plates reach VSS through a 1 um short across each Cs. `fd_scan` then read 38.1 mV at ss_hot and 33.6 mV at ss_cold (working tree of 22e78f9 with this change).

## Open items

- The common-mode loop crosses at 2.5 to 4.4 MHz against 10.4 to 22.3 MHz for the differential loop, so it is not yet as fast as the differential loop. Its gain near the crossover is gm of Mc5 times the CMFB's gain into MD, and a faster loop needs more CMFB current or a larger control share, which would weaken the even split in slewing.
- The common-mode error is -8.7 mV at ss_cold against the 10 mV budget of the held common mode.
- AZ charge injection and the offset over seeds are left to `fd_offset`, and the wake from sleep with the bleed to `fd_scan`.
- The gain and headroom benches read devices by their schematic names and will need probes on labelled nets once the core is drawn.
