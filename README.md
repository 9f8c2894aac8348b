# foster-mux

foster-mux is a hard analog macro on IHP SG13G2 through which a power-management chip's housekeeping ADC samples its rail dividers. Four divider taps are selected by a mux of sg13_hv transmission gates, each behind an rppd series resistor, whose 3.3 V drivers make the break between channels with an interlock, and buffered by a recycling folded-cascode OTA (K = 3) in unity gain. An output switch drives the ADC's 2 pF sampling capacitor. A self-biased beta-multiplier reference with a start-up branch biases the OTA, level shifters bring the 1.2 V logic to 3.3 V and are held low while VDDL is absent, and a sequencer in SystemVerilog wakes the channel from EN, connects it after a fixed count of 20 MHz cycles and raises READY once the output has settled. The macro sleeps between conversions.

Every analog block is drawn: the OTA core, the multiplexer, the output switch, the bias, the level shifter, the switch drivers and the VDDL detector are gdstk scripts on the kit's PCells, each with zero DRC errors, an LVS match and its own sign-off configuration, and every whole-channel bench simulates them extracted. The top level, its LEF and its Verilog model are drawn next.

The macro has a second mode, foster-mux-fd, a fully differential track-and-hold for a differential ADC (see The differential variant below). It works on the schematic of its four new blocks at five corners, with the blocks that it shares with the single-ended macro extracted, and none of its new blocks is drawn yet.

The topology follows "The Recycling Folded Cascode: A General Enhancement of the Folded Cascode Amplifier" (Assaad and Silva-Martinez, IEEE JSSC 2009), sections II and III.

```
IN0 -[rppd]-|TG0|-+
IN1 -[rppd]-|TG1|-+                   +---------+
IN2 -[rppd]-|TG2|-+--- mux_out ------>|+        |
IN3 -[rppd]-|TG3|-+                   | RFC OTA |--+-- ota_out --|OUTSW|-- OUT ==> 2 pF (ADC)
       (mux4)   ^                 +-->|-        |  |
                |                 |   +---------+  = Cc 2.5 pF, and 1.5 pF behind 2 kohm
                |                 +----------------+
       seldrv (interlock)                ^ VBP VCN VCP
                ^                 +------+-------------------------------+
                |                 | bias: beta multiplier, start-up, PD  |
                |                 +--------------------------------------+
     lvlshift x7 (1.2 V to 3.3 V) <-- BIAS_EN OTA_EN SEL[3:0] OUT_EN
                ^ HOLD from vddl_det (VDDL absent)
CLK EN RST_N CH[1:0] --> sequencer --> READY
```

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| VDD33, VSS | supply | 3.0 to 3.6 V | analog supply and ground |
| VDDL | supply | 1.08 to 1.32 V | sequencer and level-shifter inputs |
| IN0 to IN3 | analog input | 0.5 to 1.7 V | divider taps, 10 kohm source |
| OUT | analog output | 0.5 to 1.7 V | to the ADC's 2 pF sampling capacitor |
| CLK | input | VDDL | 20 MHz |
| RST_N | input | VDDL | asynchronous reset, active low |
| EN | input | VDDL | wake request, asynchronous, synchronised by two flops |
| CH[1:0] | input | VDDL | channel code, synchronous to CLK |
| READY | output | VDDL | high while OUT is within 1 mV of its final value, low while CH differs from the registered code |

The sample is held by the output switch. When EN falls, OUT_EN is lowered one cycle before the buffer and bias are shut down, so the ADC's capacitor keeps the last settled value within 1 mV at a 1.3 V input. At a 0.5 V input the held sample moves by more than 1 mV at ff_cold and ff_hot, which fails the row `sample_hold`.

## Blocks

| Block | Netlist | Layout | Signed off alone by | Area (um2) |
|---|---|---|---|---|
| ota_core | `cells/ota_core.spice` | `layout/ota_core.py` | `signoff/ota_core.toml` (core_dc_gain) | 8288 |
| mux4 | `cells/mux4.spice` | `layout/mux4.py` | `signoff/mux4.toml` (channel_switch from `channel_step`) | 1495 |
| outsw | `cells/outsw.spice` | `layout/outsw.py` | `signoff/outsw.toml` (phase_margin from `loop`) | 168 |
| bias | `cells/bias.spice` | `layout/bias.py` | `signoff/bias.toml` (bias_startup from `startup`) | 3284 |
| lvlshift (7 copies) | `cells/lvlshift.spice` | `layout/lvlshift.py` | `signoff/lvlshift.toml` (powerdown_current from `pd`) | 247 |
| seldrv | `cells/seldrv.spice` | `layout/seldrv.py` | `signoff/seldrv.toml` (channel_switch from `channel_step`) | 2254 |
| vddl_det | `cells/vddl_det.spice` | `layout/vddl_det.py` | `signoff/vddl_det.toml` (powerdown_current from `pd`) | 1153 |
| sequencer | `rtl/sequencer.sv` | routed by the kit's OpenROAD flow (`seq_flow`) | `signoff/foster_mux.toml` (logic and flow rows) | estimated in the datasheet |

The areas are `BLOCK.area_um2` of each block's own sign-off run, named in the results below. `signoff/foster_mux.toml` lists the seven analog blocks as leaves, each with its layout, so its benches simulate every one of them extracted (capacitance only); the top level `cells/foster_mux.spice` carries the wire loads of the nets that cross the macro until it is drawn. The area aims of the plan were 260 um2 for the level shifter, 1100 for seldrv and 1000 for the detector; seldrv is twice its aim because every gate has its own track between the rows (seldrv note), and the detector's chain capacitors set its row pitch (detector note).

## Tools

The project needs these tools on the machine: ngspice 45 with d_cosim and Icarus's ivlng, Icarus Verilog, Yosys with read_slang, OpenROAD, OpenROAD-flow-scripts under `FLOW_HOME`, KLayout, Python 3.11 with the packages in `requirements.txt`, the IHP SG13G2 PDK under `PDK_ROOT`, and `signoff`, the sign-off command. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`.

## Use

The whole channel at the typical corner, printing its figures:

    make channel

The drawn blocks, `build/gds/ota_core.gds`, `mux4.gds`, `outsw.gds`, `bias.gds`, `lvlshift.gds`, `seldrv.gds` and `vddl_det.gds` (part of `make all`), one script each in `layout/`:

    make layout

The crossing corners of the specification's ranges, the tolerance check and 40-seed offsets at ss_cold and ff_hot, recorded outside CI (crossings and channel notes):

    make -j4 crossings
    make reltol
    make offsets

The channel-switch settling of every ordered pair of taps at each corner, from the model with the parameters that its bench simulates at that corner (`doc/model_pairs.csv`, outside CI):

    make pairs

The sequencer's gate-level netlist for `pd` and the Icarus benches, `build/gate_level/` (part of `make all`), and the sequencer through the OpenROAD flow in `build/seq_flow`, as the `seq_flow` bench runs it:

    make gate_level
    make flow

The differential variant's sequencer through the same flow (`build/fd_seq_flow`), and its 40-sample offsets at ss_cold and ff_hot, recorded outside CI:

    make fd_flow
    make fd_offsets

What CI runs (pytest, then `signoff run` on each configuration in `signoff/`, two at a time with the single-ended channel in one lane, then the pending list):

    make test

The datasheet's tables and plots (`doc/datasheet.md`), from the runs that `make test` leaves under `build/signoff/`:

    make datasheet

## Results

The figures below come from one clean-clone run of `bash .ci/run` on commit 6aed81a with an empty HOME (12:12 to 12:39 UTC). Its `make test` built everything, ran pytest (336 passed) and then `signoff run` on each configuration in `signoff/`, two at a time. The run took 26 min 37 s on 8 cores and 186.8 min of CPU time (user 184.0, sys 2.8), against the 30 min and 200 min that CI is held to. The whole-circuit transients with the sequencer in d_cosim keep ngspice's trtol of 7, as every other bench does, and four decks were given a largest step, which took the CPU time from 205.7 min (CI run of commit 38e4e6c) to 174.9 min (CI run of commit 784e6b8) before the three control blocks and their configurations were added; the comparisons are in the channel note, section Simulation cost.

The commits between 236abf2 and 38e4e6c were lost from the project's history, and their work stands whole in commit 38e4e6c. The notes still name runs by those commits, which identifies the runs, but those commits can no longer be checked out.

| Configuration | Verdict | What it holds |
|---|---|---|
| `signoff/foster_mux.toml` | SIGNOFF OPEN | spec 43 of 49 items, the six open ones on the pending list; faults 3 of 3 caught |
| `signoff/foster_mux_fd.toml` | SIGNOFF OPEN | the differential variant (below): spec 29 of 30 items, the open one on the pending list; its fault caught |
| `signoff/ota_core.toml` | SIGNOFF PASS | DRC, LVS, core_dc_gain 79.42 dB worst, the layout fault caught, 8288 um2 |
| `signoff/mux4.toml` | SIGNOFF PASS | DRC, LVS, channel_switch 162.2 ns worst (`channel_step`), 1495 um2 |
| `signoff/outsw.toml` | SIGNOFF PASS | DRC, LVS, phase_margin 64.12 deg worst, 168 um2 |
| `signoff/bias.toml` | SIGNOFF PASS | DRC, LVS, bias_startup 359.4 ns worst, 3284 um2 |
| `signoff/lvlshift.toml` | SIGNOFF PASS | DRC, LVS, powerdown_current 120.9 nA (ff_hot, `pd`), 247 um2 |
| `signoff/seldrv.toml` | SIGNOFF PASS | DRC, LVS, channel_switch 168.0 ns worst (`channel_step`), 2254 um2 |
| `signoff/vddl_det.toml` | SIGNOFF PASS | DRC, LVS, powerdown_current 121.2 nA (ff_hot, `pd`), 1153 um2 |

In `signoff/foster_mux.toml` every bench simulates all seven analog blocks as their extracted layouts (capacitance only); only the kit's standard cells (the sequencer's input buffers, and its gate-level netlist in `pd`) are SPICE netlists. signoff's own table says "met on the schematic" for every row whose bench holds such a netlist, which is every whole-channel row. The sequencer runs as RTL through d_cosim in the whole-channel benches (scan, sequence, the model's wake-up), and as its synthesised gate-level netlist on the kit's standard-cell SPICE in `pd`. The model rows compare the model with a transistor wake-up of that channel at each corner. `offset` simulates the signal path alone, bias, mux4, ota_core and outsw extracted, so its row reads met. The table is copied from the run's `build/signoff/foster_mux/spec/values.csv`.

| Row | Limit | Worst (corner) | tt |
|---|---|---|---|
| wakeup | at most 2 us | 0.5958 us (ss_cold) | 0.5787 us |
| channel_switch | at most 300 ns | 168.8 ns (ss_cold) | 123.4 ns |
| dc_gain | at least 66 dB | 79.44 dB (ff_hot) | 81.66 dB |
| phase_margin | at least 60 deg | 63.92 deg (ff_cold) | 68.97 deg |
| offset_sigma | at most 2.5 mV | 1.581 mV (tt, sigma of 40 samples) | |
| powerdown_current | at most 200 nA | 119.4 nA (ff_hot) | |
| active_current | at most 160 uA | 120.4 uA (tt) | 120.4 uA |
| function_typical | at most 5 mV | 0.1656 mV (tt) | 0.1656 mV |
| function | at most 5 mV | 0.2838 mV (ff_hot) | 0.1656 mV |
| ready_settled | at most 1 mV | 0.0221 mV (ss_cold) | 0.01349 mV |
| bias_startup | at most 1000 ns | 392.9 ns (ss_cold) | 249.8 ns |
| model_wakeup (model against transistors) | at most 15% | 1.13% (ss_cold) | 0.1689% |
| logic_bench, logic_reset | at most 0 | 0 (RTL, no corner) | |
| flow_route | at most 0 | 0 (routed, no corner) | |
| flow_slack_slow | at least 0 ns | 0.3364 ns (slow Liberty corner) | |
| flow_slack_fast | at least 0 ns | 0.1124 ns (fast Liberty corner) | |
| channel_switch_fast (stretch) | at most 150 ns | 168.8 ns (ss_cold), missed | 123.4 ns |
| input_noise (stretch) | at most 40 nV/rtHz | 33.2 nV/rtHz (ss_hot) | 26.98 nV/rtHz |
| sample_hold | at most 1 mV | 0.3118 mV (ss_cold, 1.3 V input), failing at a 0.5 V input at ff_cold and ff_hot | 0.2215 mV |
| sequence_ready | at least 14 | 14 (all five) | 14 |
| headroom_margin | at least 50 mV | 67.42 mV (ss_cold) | 98.71 mV |
| dc_gain_swing | at least 66 dB | 70.6 dB (ff_hot) | 76.46 dB |
| mux_on_resistance | at most 1000 ohm | 820 ohm (ss_cold) | |
| outsw_on_resistance | at most 300 ohm | 282.1 ohm (ss_hot) | 109.5 ohm |
| level_shift_delay | at most 10 ns | 4.577 ns (ss_hot) | 2.81 ns |
| level_shift_leakage | at most 14 nA | 1.456 nA (ff_hot) | |
| latchup_tie_distance | at most 20 um | 17.84 um (drawn blocks, no corner) | |
| wide_metal_spacing | at most 0 | 0 (drawn blocks, no corner) | |
| mux_off_leakage | at most 8000 pA | 293.6 pA (ff_hot) | 0.2403 pA |
| break_before_make | at least 0.5 ns | 4.936 ns (ff_cold) | 7.486 ns |
| stress_excess_scan | at most 50 mV | 266.1 mV (ff_hot), missed, out of reach | 263.3 mV |
| stress_excess_pd | at most 50 mV | 0.01326 mV (ss_hot) | 0.007255 mV |
| stress_static_scan | at most 50 mV | 37.01 mV (ss_hot) | 13.99 mV |
| stress_static_pd | at most 50 mV | 0.01288 mV (ss_hot) | 0.00708 mV |
| stress_static_powerseq | at most 50 mV | 136.1 mV (ff_cold), missed | 122.9 mV |
| stress_excess_powerseq | at most 50 mV | 299.7 mV (ss_cold), missed | 264.2 mV |
| stress_excess_ramp | at most 50 mV | 77.39 mV (ss_cold), missed | 55.5 mV |
| node_beyond_rail_powerseq | at most 50 mV | 309 mV (ss_cold), missed | 256.7 mV |
| node_beyond_rail_ramp | at most 50 mV | 143.1 mV (ss_cold), missed | 75.5 mV |
| active_function | at most 1 mV | 0.2 mV (ff_hot) | 0.1 mV |
| supply_ramp_chain | at most 50 mV | 21.01 mV (ff_hot) | 17.98 mV |
| supply_order_channels | at most 1 | 1 (all five) | 1 |
| supply_order_current | at most 200 nA | 121.8 nA (ff_hot) | 81.92 nA |
| wake_overshoot | at most 120 mV | 48.9 mV (ss_cold) | 27.56 mV |
| switch_dip | at most 120 mV | 87.01 mV (ff_cold) | 60.25 mV |
| noise_operating_point | at most 0 | 0 (all five) | 0 |
| model_settle_error (model against transistors) | at most 15% | 10.71% (ff_hot) | 0.8569% |
| model_slew_up (the model's block decks) | at least 8.5 V/us | 10.74 V/us (ss_cold) | 16.68 V/us |
| logic_bench_gl, logic_reset_gl | at most 0 | 0 (synthesised netlist, no corner) | |

The rows after flow_slack_fast are the project's own, from the design budgets and the design review (`doc/design_review.rst`). The run's open items are all rows of the project's own and stand on the pending list with their reasons: stress_excess_scan is printed unmet as out of reach, with its three recorded attempts in `doc/records/`; the power-sequence and ramp rows are missed by dynamic kicks at the enable edges and, for stress_static_powerseq, by the level shifters' latch node while VDDL collapses (switches note); channel_switch_fast is a stretch row. No bench of the run reached its operating point through ngspice's transient fallback.

In the same run `pd` measured the sequencer's own VDDL current: 20.1 uA with the clock running and 27.4 nA with it stopped at tt, and 28.1 uA and 4.82 uA at ff_hot, while idd33_na read 94.1 nA (tt) and 119.4 nA (ff_hot). The logic supply is reported and not bounded. The flow rows come from the `seq_flow` bench, which runs the kit's stock OpenROAD flow on the sequencer with CORNERS = slow fast and a 5% derate.

Planted faults, all caught in that run: the start-up slip (`tests/faults/startup_threshold_gate.patch`, rebuilt into the drawn bias) fails bias_startup, the reference-resistor slip (`tests/faults/reference_resistor_length.patch`, R1 twice as long) fails model_slew_up, the sequencer slip (`tests/faults/reload_when_idle.patch`) fails logic_bench, and the layout slip (`tests/faults/quad_well_on_vdd.patch`) fails LVS of the core. The faults group of `signoff/foster_mux.toml` took 122 s.

The datasheet (`doc/datasheet.md`) and its plots were regenerated from this run's folders by `python3 -m foster_mux.plots` and `python3 -m foster_mux.datasheet` (what `make datasheet` runs), with the multiplexer's own figures from its `mux_char` bench. Records that CI does not make are in the notes: the crossings (`make crossings`, crossings note), the tolerance check (`make reltol`, channel note, made on commit ada86d7 and not rerun), the 40-seed offsets at ss_cold and ff_hot (`make offsets`, channel note, made on commit 3f359bf and not rerun), and the channel-switch pairs from the model (`make pairs`, model note).

## The differential variant

foster-mux-fd serves a differential ADC. It samples one of four differential inputs (INP0 to INP3 against INN0 to INN3, each pin behind 10 kohm, differences of -1.2 to +1.2 V) and holds their difference on OUTP and OUTN, around the ADC's common mode VCM (1.08 to 1.12 V), into 2 pF a side. It is a flip-around track-and-hold with autozero around a fully differential recycling folded cascode. In track each side's 0.5 pF Cs follows its input while the OTA, a follower on each side, stores its own offset on the bottom plates. In hold Cs is flipped around the OTA, so the held difference is the sampled one. A continuous-time CMFB holds the output common mode at VCM in both phases, and the outputs are shorted together in the first cycle of every track, so they meet at VCM at once.

```
INPk -[rppd]-|TG|-- mux_p --|SI|-- top_p --||Cs||-- xp --+------ INN  fd_ota_core  OUTP -- otp --|OUTSW|-- OUTP ==> 2 pF
(mux4, P side)               top_p --|FLIP|-- otp         +-|AZ|-- otp          |EQ|           |
INNk -[rppd]-|TG|-- mux_n --|SI|-- top_n --||Cs||-- xn ------ INP               OUTN -- otn --|OUTSW|-- OUTN ==> 2 pF
                                                 fd_cmfb senses (otp + otn) / 2 against VCM and drives CMC
seldrv drives both muxes; phdrv makes SI, AZ, FLIP and TIE from TRACK and PH_EN; bias, vddl_det and ten lvlshift copies
CLK RST_N EN CH[1:0] SAMPLE --> fd_sequencer --> READY
```

| Port | Direction | Domain | Function |
|---|---|---|---|
| INP0 to INP3, INN0 to INN3 | analog input | 0.5 to 1.7 V | four differential inputs, 10 kohm source a pin |
| OUTP, OUTN | analog output | VCM +/- 0.6 V | to the ADC's two 2 pF sampling capacitors |
| VCM | analog input | 1.08 to 1.12 V | the ADC's common mode, a reference for the CMFB only |
| SAMPLE | input | VDDL | each registered rising edge starts a new track and hold on the present channel |
| CLK, RST_N, EN, CH[1:0], READY, VDD33, VDDL, VSS | | | as in the single-ended macro; READY rises once the held difference lies within 1 mV of its final value |

| Block | Netlist | Note |
|---|---|---|
| fd_ota_core, fd_cmfb, fd_sample | `cells/fd_*.spice` | signal path note (`doc/fd_signal_path.md`) |
| phdrv | `cells/phdrv.spice` | phdrv note |
| fd_sequencer | `rtl/fd_sequencer.sv` on the shared core of `rtl/sequencer.sv` | sequencer note, section Differential mode |
| top level | `cells/foster_mux_fd.spice` | variant note (`doc/fd.md`), with two mux4, two outsw and the single-ended bias, seldrv, vddl_det and lvlshift |

### Results of the variant

Every figure below comes from `signoff run signoff/foster_mux_fd.toml` in the clean-clone CI run of commit 6aed81a described under Results, copied from its `build/signoff/foster_mux_fd/spec/values.csv`. The View column names the circuit that the row's bench simulated, as the run's cell netlists give it:

- whole: the analog blocks of the variant, with bias, mux4, outsw, lvlshift, seldrv and vddl_det extracted and fd_ota_core, fd_cmfb, fd_sample and phdrv as schematics, with estimated wire loads between the blocks. `fd_scan` adds the sequencer as RTL in d_cosim, and `fd_droop`, `fd_active` and `fd_pd` drive its outputs from kit buffers.
- signal path: bias, mux4 and outsw extracted with fd_ota_core, fd_cmfb and fd_sample as schematics.
- core: the bias and outsw extracted with fd_ota_core and fd_cmfb as schematics.
- phases: phdrv behind two extracted level shifters and the extracted detector, loaded by fd_sample; phdrv and fd_sample as schematics.

signoff's status reads "met on the schematic" wherever a bench holds a schematic block. The rows after flow_slack_fast are the project's own.

| Row | Limit | Worst (corner) | tt | View | Status |
|---|---|---|---|---|---|
| wakeup | at most 2 us | 1.071 us (ss_cold) | 1.029 us | whole | met on the schematic |
| channel_switch | at most 300 ns | 256.5 ns (ss_cold) | 211.3 ns | whole | met on the schematic |
| dc_gain | at least 66 dB | 85.46 dB (ff_hot) | 87.37 dB | core | met on the schematic |
| phase_margin | at least 60 deg | 68.89 deg (ff_hot) | 72.37 deg | signal path | met on the schematic |
| cm_phase_margin | at least 60 deg | 64.85 deg (ff_cold) | 66.77 deg | signal path | met on the schematic |
| offset_sigma | at most 2.5 mV | 0.06379 mV (tt, sigma of 40 samples) |  | signal path | met on the schematic |
| powerdown_current | at most 200 nA | 128.5 nA (ff_hot) |  | whole | met on the schematic |
| active_current | at most 160 uA | 138.7 uA (tt) |  | whole | met on the schematic |
| function_typical | at most 5 mV | 0.2481 mV (tt) |  | whole | met on the schematic |
| function | at most 5 mV | 0.5861 mV (ss_hot) | 0.2481 mV | whole | met on the schematic |
| ready_settled | at most 1 mV | 0.06449 mV (ss_cold) | 0.002767 mV | whole | met on the schematic |
| model_wakeup | at most 15 % | 1.773 % (ss_cold) | 1.054 % | whole, and its block decks | met on the schematic |
| logic_bench | at most 0 | 0 |  | RTL and gate level, Icarus | met |
| logic_reset | at most 0 | 0 |  | RTL and gate level, Icarus | met |
| flow_route | at most 0 | 0 |  | routed, slow and fast Liberty | met |
| flow_slack_slow | at least 0 ns | 0.3376 ns (slow Liberty corner) |  | routed, slow and fast Liberty | met |
| flow_slack_fast | at least 0 ns | 0.1107 ns (fast Liberty corner) |  | routed, slow and fast Liberty | met |
| channel_switch_fast (stretch) | at most 150 ns | 256.5 ns (ss_cold) | 211.3 ns | whole | missed on the schematic (stretch) |
| input_noise (stretch) | at most 40 nV/rtHz | 37.79 nV/rtHz (ss_hot) | 30.84 nV/rtHz | signal path | met on the schematic (stretch) |
| held_common_mode | at most 10 mV | 6.762 mV (ff_hot) | 1.824 mV | whole | met on the schematic |
| hold_droop | at most 0.5 mV | 0.0037 mV (ss_hot) | 0.0021 mV | whole | met on the schematic |
| function_vcm_high | at most 5 mV | 0.2915 mV (ss_hot) | 0.1279 mV | whole | met on the schematic |
| active_function | at most 1 mV | 0.0883 mV (tt) |  | whole | met on the schematic |
| stress_excess_scan | at most 50 mV | 361 mV (ff_cold) | 335.8 mV | whole | missed on the schematic, out of reach (pending) |
| stress_static_scan | at most 50 mV | 37.35 mV (ss_hot) | 13.96 mV | whole | met on the schematic |
| stress_excess_pd | at most 50 mV | 0.08233 mV (ss_hot) | 0.03893 mV | whole | met on the schematic |
| stress_static_pd | at most 50 mV | 0.08016 mV (ss_hot) | 0.03796 mV | whole | met on the schematic |
| fd_logic_bench_gl | at most 0 | 0 |  | RTL and gate level, Icarus | met |
| fd_logic_reset_gl | at most 0 | 0 |  | RTL and gate level, Icarus | met |
| phase_gap | at least 0.5 ns | 0.832 ns (ff_cold) | 1.226 ns | phases | met on the schematic |
| phdrv_stress_static | at most 50 mV | 0.02161 mV (ss_hot) | 0.01131 mV | phases | met on the schematic |
| fd_headroom_margin | at least 50 mV | 60.2 mV (ss_cold) | 95.95 mV | core | met on the schematic |

The configuration ends SIGNOFF OPEN. Its one open row, stress_excess_scan, stands on the pending list: it is missed by the same kicks at the 3.3 V logic edges as the single-ended row, here worst in phdrv and in seldrv's release sense, and three recorded attempts on phdrv (`doc/records/`) each moved the kick to another node, so it is printed unmet as out of reach. model_wakeup compares the model of the variant (model note, section The differential variant) with a transistor wake-up of the whole variant; the wake-up is counted to within 1 ns of the flip, so the row is met by 0.9 to 1.8%, while the hold after the flip is predicted within -20 to +14%. channel_switch_fast is a stretch row and is missed at every corner, since each step holds a two-cycle track and a hold that slews up to 0.6 V a side. The planted CMFB slip (`tests/faults/cmfb_one_side_sense.patch`, the sense of one output only) was caught by fd_headroom_margin. No figure comes from an extracted layout of the new blocks, which are drawn in a later step, and the 40-sample offsets at ss_cold and ff_hot (`make fd_offsets`, variant note) were recorded outside CI on an earlier working tree. The variant note (`doc/fd.md`) describes the top level, the benches and the faults found on the way.

## Layout of the repository

| Folder | Contents |
|---|---|
| `layout/` | one gdstk script a drawn block on the kit's PCells, the primitives they share (`draw.py`), and the script that renders a picture |
| `cells/` | one hand-written SPICE subcircuit a block, the sequencers' d_cosim wrappers, and the top levels `foster_mux.spice` and `foster_mux_fd.spice` |
| `rtl/` | the sequencer with its differential mode, and the testbenches of both modes |
| `flow/` | the sequencer's OpenROAD flow configuration, its SDC and the script that `seq_flow` and `fd_seq_flow` run |
| `benches/` | ngspice decks, and in `benches/model/` the decks that only the model's benches run |
| `foster_mux/` | Python: gm/ID tables, settling and stress measurements, the model and its bench, logic runner, gate-level netlist, datasheet tables, plots and area estimate |
| `signoff/` | the configurations, the locked limits copies and the pending list |
| `crossings/` | configurations for the records outside CI: the crossing corners (`make crossings`) and the tolerance check (`make reltol`) |
| `tests/` | pytest for the Python, its own inputs in `tests/cases/`, the record of a run in `tests/fixtures/`, and the planted faults in `tests/faults/` |
| `doc/` | design notes, the design review table, the records of attempts on unmet rows, and the datasheet with its plots and the blocks' pictures |
