# foster-mux-fd

foster-mux-fd is the second mode of the macro, for a differential ADC. It samples one of four differential inputs and holds their difference on OUTP and OUTN, whose common mode is the ADC's VCM. A fully differential OTA cannot follow a differential input at unity gain without a resistive or capacitive network, and resistors would load the 10 kohm taps, so the variant is a flip-around track-and-hold with autozero. In track each side's 0.5 pF sampling capacitor Cs follows its input while the OTA, in unity gain on each side, stores its own offset on the bottom plates. In hold Cs is flipped around the OTA, so the held difference equals the sampled input difference and the offset left is the OTA's divided by its gain. A continuous-time CMFB sets the output common mode in both phases.

```
INPk -[rppd]-|TG|-- mux_p --|SI|-- top_p --||Cs||-- xp --+------ INN  fd_ota_core  OUTP -- otp --|OUTSW|-- OUTP ==> 2 pF
(mux4, P side)               top_p --|FLIP|-- otp         +-|AZ|-- otp                         |
INNk -[rppd]-|TG|-- mux_n --|SI|-- top_n --||Cs||-- xn ------ INP               OUTN -- otn --|OUTSW|-- OUTN ==> 2 pF
                                                 fd_cmfb senses (otp + otn) / 2 against VCM and drives CMC
seldrv drives both muxes; phdrv makes SI, AZ, FLIP and TIE from TRACK and PH_EN; EQ shorts otp to otn from EQUALISE; bias, vddl_det, ten lvlshift
CLK RST_N EN CH[1:0] SAMPLE --> fd_sequencer --> READY
```

## Top level

`cells/foster_mux_fd.spice` holds three subcircuits in the single-ended pattern: `foster_mux_fd_blocks` (the analog blocks with split supplies, for the power-down bench), `foster_mux_fd_analog` (the same on one VDD33) and `foster_mux_fd` (with the sequencer in d_cosim, `cells/fd_sequencer.spice`).

| Block | Copies | Note |
|---|---|---|
| `mux4` | 2 | P and N sides, one set of gate lines from one `seldrv`, so both sides change channel together |
| `fd_sample` | 1 | Cs, SI, AZ, FLIP, TIE and the equaliser EQ of both sides (signal path note) |
| `fd_ota_core`, `fd_cmfb` | 1 each | signal path note |
| `outsw` | 2 | OUTP and OUTN, on one OUT_EN |
| `phdrv` | 1 | phase driver (phdrv note) |
| `lvlshift` | 10 | the seven of the single-ended macro, TRACK, PH_EN and EQUALISE |
| `seldrv`, `bias`, `vddl_det` | 1 each | as in the single-ended macro |

Each bottom plate goes to the OTA input that inverts its own side's output, xp to INN and xn to INP, so each side is a follower through its AZ switch in track. Wire loads estimated at 0.2 fF/um of Metal2 stand on every net between blocks, from a floorplan with the two muxes either side of the sampling network. The gate lines are 24 fF each, twice the single-ended figure, because they reach both muxes.

## Sequence

The sequencer's differential mode is described in the sequencer note. In short, the wake is that of the single-ended macro up to the OTA cycle, where the OTA, both output switches and the first track start together. The first track lasts ten cycles and READY rises six cycles into the first hold. A CH write or a SAMPLE edge starts a track of two cycles and READY follows six cycles after the registering edge. The first cycle of every track shorts the two outputs together (equalise). A hold that reaches 80 cycles drops READY and tracks again. EN low opens the sampling and output switches one cycle before the OTA and bias are switched off.

## Benches

| Bench | Circuit | Prints |
|---|---|---|
| `fd_scan` | whole variant with the sequencer, VCM 1.08 V, 2 pF a side | wakeup_us on +1.0 V, settle_ns of the -1.2 to +1.2 V steps both ways, sample_ns, error_mv and ready_error_mv from READY to the end of each hold, cm_error_mv, device stress |
| `fd_droop` | analog blocks with kit buffers on the controls, VCM 1.12 V | droop_mv over the 80-cycle hold of +1.2 V, error_mv 300 ns into the hold |
| `fd_offset` | signal path alone with its gates from sources at phdrv's gaps, VCM 1.12 V | offset_mv, 40 samples at tt |
| `fd_active` | analog blocks, holding +1.0 V at VCM 1.12 V | idd33_ua, error_mv, cm_error_mv |
| `fd_pd` | analog blocks asleep, supplies split by group | idd33_na, iddl_na, device stress |
| `fd_gain`, `fd_loop`, `fd_headroom`, `fd_noise` | signal path | signal path note |
| `fd_phases` | phdrv behind two level shifters | phdrv note |
| `fd_model` | block decks, the signal path through the first track and the flip (`benches/fd_model/hold.sp`), and the whole variant's wake-up (`benches/fd_model/wake.sp`) | model_wakeup_us, transistor_wakeup_us, error_pct and the parameters (model note) |
| `fd_seq_bench`, `fd_seq_reset`, `fd_seq_flow` | sequencer | sequencer note |

The 80-cycle hold is not part of `fd_scan`. Its four microseconds of clock edges with the whole variant on transistors would double the cost of that record, which CI runs at five corners. The droop is therefore measured on the analog blocks with static controls over the same 80 cycles, at VCM 1.12 V, the other end of the range from `fd_scan`. The hold limit itself is checked on the RTL and the gate-level netlist by `fd_seq_bench`.

`fd_scan` and the model's wake deck share the circuit of `benches/fd_whole.inc`, and `fd_offset` and the model's hold deck share the signal path of `benches/fd_signal.inc`.

`fd_offset` leaves out the level shifters, phdrv, seldrv and the detector, whose mismatch does not reach the held difference, and drives the gates of the muxes, the switches and the enables from sources. AZ opens first, SI 2 ns later and FLIP closes 2 ns after that, the order and about the gaps of phdrv at tt. One sample then takes about 6 s at tt (three samples, a scratch `signoff sim` on the working tree of 879c355), where `fd_active` takes 35 s for 2.5 us of the whole analog circuit.

## Results

The figures of every row at the five corners are those of the clean-clone CI run of commit 6aed81a in the README, on the schematic of fd_ota_core, fd_cmfb, fd_sample and phdrv, with the blocks shared with the single-ended macro (bias, mux4, outsw, lvlshift, seldrv and vddl_det) extracted. The first whole-variant run at tt (scratch `signoff sim` of `fd_scan` on the working tree of 5a5b8be, before the equaliser) already met function_typical with 1.85 mV.

The 40-sample offsets outside CI (`make fd_offsets` on the working tree of 1e81998, before the CMFB's pb capacitor and the new ties of fd_sample) gave a sigma of 0.203 mV at ss_cold and 0.096 mV at ff_hot, against 2.5 mV.

## Failures

- **First track too short.** With the two-cycle first track of the first cut, the OTA had not brought the outputs up from the ADC capacitors' asleep level when the bottom plates were sampled, and the hold drove them below VSS. The first track is now ten cycles (sequencer note).
- **Slewing in track.** At ss_cold the outputs slewed back to VCM through most of each two-cycle track and dragged the top plates behind their inputs, 16 to 75 mV of error at READY. Every track now starts with a cycle of the outputs shorted together (sequencer note and signal path note).
- **Common-mode tail, wake edge on the CMFB, bottom plates at sleep.** Three faults of the first CMFB and sampling network that the whole variant showed at the corners, each with its runs in the signal path note.
- **Offset bench cost.** The first `fd_offset` ran the whole analog circuit with kit buffers on the controls, 40 samples in about 20 min on three cores beside other runs (working tree of 5a5b8be, offsets -0.06 to -0.27 mV). The signal path alone gave -0.16 to -0.20 mV on three samples, at a fifth of the cost or less.
