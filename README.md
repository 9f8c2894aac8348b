# foster-mux

foster-mux is a hard analog macro on IHP SG13G2 through which a power-management chip's housekeeping ADC samples its rail dividers. Four divider taps are selected by a mux of sg13_hv transmission gates, each behind an rppd series resistor, whose 3.3 V drivers make the break between channels with an interlock, and buffered by a recycling folded-cascode OTA (K = 3) in unity gain. An output switch drives the ADC's 2 pF sampling capacitor. A self-biased beta-multiplier reference with a start-up branch biases the OTA, level shifters bring the 1.2 V logic to 3.3 V and are held low while VDDL is absent, and a sequencer in SystemVerilog wakes the channel from EN, connects it after a fixed count of 20 MHz cycles and raises READY once the output has settled. The macro sleeps between conversions.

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

## Results

The figures below come from one clean-clone run of `bash .ci/run` on commit 0ce93a0 (empty HOME), whose `make test` ran pytest and then `signoff run` on `signoff/foster_mux.toml` and `signoff/ota_core.toml`. The table is copied from that run's `build/signoff/foster_mux/spec/values.csv`. Every bench there simulates the OTA core as its extracted layout (capacitance only) and every other block as its schematic. The sequencer runs as RTL through d_cosim in the whole-channel benches (scan, sequence), and as its synthesised gate-level netlist on the kit's standard-cell SPICE in `pd`, not placed and routed. The model bench simulates its blocks in the same views and compares the model with a transistor wake-up of the channel at each corner.

The drawn core's own configuration, `signoff run signoff/ota_core.toml` in the same run, ended SIGNOFF PASS: zero DRC errors, an LVS match, core_dc_gain met on the extracted core at all five corners, the planted layout fault caught, and `ota_core.area_um2` = 10271 um2 (94.9 by 108.3 um).

| Row | Limit | Worst (corner) | tt |
|---|---|---|---|
| wakeup | at most 2 us | 0.6065 us (ss_cold) | 0.581 us |
| channel_switch | at most 300 ns | 163.5 ns (ss_cold) | 119.5 ns |
| dc_gain (extracted core) | at least 66 dB | 79.98 dB (ss_hot) | 81.54 dB |
| phase_margin (extracted core) | at least 60 deg | 64.5 deg (ff_cold) | 69.27 deg |
| offset_sigma | at most 2.5 mV | 1.914 mV (tt, sigma of 40 samples) | |
| powerdown_current | at most 200 nA | 67.55 nA (ff_hot) | |
| active_current | at most 160 uA | 119.1 uA (tt) | 119.1 uA |
| function_typical | at most 5 mV | 0.1659 mV (tt) | 0.1659 mV |
| function | at most 5 mV | 0.2722 mV (ff_hot) | 0.1659 mV |
| ready_settled | at most 1 mV | 0.02175 mV (ss_cold) | 0.01161 mV |
| bias_startup | at most 1000 ns | 212.6 ns (ss_cold) | 148.9 ns |
| model_wakeup (model against extracted core) | at most 15% | 3.975% (ss_hot) | 0.8842% |
| logic_bench | at most 0 | 0 (RTL, no corner) | |
| logic_reset | at most 0 | 0 (RTL, no corner) | |
| flow_route | at most 0 | 0 (routed, no corner) | |
| flow_slack_slow | at least 0 ns | 0.3382 ns (slow Liberty corner) | |
| flow_slack_fast | at least 0 ns | 0.1125 ns (fast Liberty corner) | |
| channel_switch_fast (stretch) | at most 150 ns | 163.5 ns (ss_cold) | 119.5 ns |
| input_noise (stretch) | at most 40 nV/rtHz | 33.12 nV/rtHz (ss_hot) | 26.97 nV/rtHz |
| sample_hold | at most 1 mV | 0.4532 mV (ff_cold) | 0.1843 mV |
| sequence_ready | at least 14 | 14 (all five) | 14 |
| headroom_margin | at least 50 mV | 68.2 mV (ss_cold) | 94.42 mV |
| dc_gain_swing | at least 66 dB | 70.53 dB (ff_hot) | 76.45 dB |
| mux_on_resistance | at most 1000 ohm | 681.8 ohm (ss_cold) | |
| outsw_on_resistance | at most 300 ohm | 282.1 ohm (ss_hot) | 109.5 ohm |
| level_shift_delay | at most 10 ns | 5.003 ns (ss_hot) | 3.051 ns |
| level_shift_leakage | at most 14 nA | 1.904 nA (ff_hot) | |
| latchup_tie_distance | at most 20 um | 17.84 um (drawn core, no corner) | |
| wide_metal_spacing | at most 0 | 0 (drawn core, no corner) | |
| break_before_make | at least 0.5 ns | 1.537 ns (ff_cold) | 2.246 ns |
| stress_excess_scan | at most 50 mV | 365.8 mV (ss_cold), missed | 348.1 mV |
| stress_excess_pd | at most 50 mV | 0.01315 mV (ss_hot) | 0.007159 mV |
| supply_ramp_chain | at most 50 mV | 26.14 mV (ff_hot) | 18.54 mV |
| supply_order_channels | at most 1 | 1 (all five) | 1 |
| supply_order_current | at most 200 nA | 61.52 nA (ff_hot) | 24.25 nA |
| wake_overshoot | at most 120 mV | 35.61 mV (ff_cold) | 29.11 mV |
| switch_dip | at most 120 mV | 92.9 mV (ff_cold) | 61.49 mV |
| noise_operating_point | at most 0 | 0 (all five) | 0 |
| model_slew_up (model bench, extracted core) | at least 8.5 V/us | 10.69 V/us (ss_cold) | 16.65 V/us |
| logic_bench_gl | at most 0 | 0 (synthesised netlist, no corner) | |
| logic_reset_gl | at most 0 | 0 (synthesised netlist, no corner) | |

Rows of the project's own come from the design budgets and the design review (`doc/design_review.rst`). `signoff run signoff/foster_mux.toml` ended SIGNOFF OPEN, with its spec group open and its faults group passed: stress_excess_scan is missed at every corner and stands on the pending list with its three recorded attempts, and the stretch row channel_switch_fast is missed at ss_cold only. No bench of that run reached its operating point through ngspice's transient fallback (its run logs hold no such note). The datasheet (`doc/datasheet.md`) and its plots were regenerated from the same run by `make datasheet`, and its tables agree with this one.

In the same run `pd` measured the sequencer's own VDDL current: 18.69 uA with the clock running and 26.7 nA with it stopped at tt, and 26.6 uA and 4.70 uA at ff_hot, while idd33_na read 46.5 nA (tt) and 67.5 nA (ff_hot). The logic supply is reported and not bounded. The flow rows come from the `seq_flow` bench, which runs the kit's stock OpenROAD flow on the sequencer with CORNERS = slow fast and a 5% derate; both slacks are hold.

Planted faults in that run: the start-up slip (`tests/faults/startup_threshold_gate.patch`) turned bias_startup from met to missed (1948.6 to 1949 ns over the five corners), the sequencer slip (`tests/faults/reload_when_idle.patch`) failed logic_bench (30 failures), the reference-resistor slip (`tests/faults/reference_resistor_length.patch`) turned model_slew_up from met to missed at every corner (3.66 V/us at ss_cold to 8.40 V/us at ff_hot), and the layout slip (`tests/faults/quad_well_on_vdd.patch`) failed LVS, so all four are caught. The reference-resistor slip was a listed miss until the model bench's slew deck gave each step 1 us to settle: with 400 ns the faulted rise was still ringing at the end of its window and the bench stopped without a figure (see the model note).

That `bash .ci/run` took 26 minutes on 8 cores (20:53 to 21:19 UTC), of which the spec group of `signoff/foster_mux.toml` took 1223 s and its faults 278 s. Records that CI does not make are in the notes: the crossings (`make crossings`, `doc/crossings.md`), the tolerance check (`make reltol`, settle_ns 163.51 ns at reltol 1e-4 against 163.71 ns at 1e-5 at ss_cold, `doc/channel.md`), the offset with 40 seeds at ss_cold and ff_hot (`make offsets` on commit 3f359bf, sigma 1.89 and 1.93 mV, `doc/channel.md`), and the settling of all twelve channel pairs from the model (`make pairs`, `doc/model_pairs.csv`, `doc/model.md`).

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

The sample is held by the output switch. When EN falls, OUT_EN is lowered one cycle before the buffer and bias are shut down, so the ADC's capacitor keeps the last settled value.

## Tools

The project needs these tools on the machine: ngspice 45 with d_cosim and Icarus's ivlng, Icarus Verilog, Yosys with read_slang, OpenROAD, OpenROAD-flow-scripts under `FLOW_HOME`, KLayout, Python 3.11 with the packages in `requirements.txt`, the IHP SG13G2 PDK under `PDK_ROOT`, and `signoff`, the sign-off command. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`.

## Use

The whole channel at the typical corner, printing its figures:

    make channel

The drawn OTA core, `build/gds/ota_core.gds` (part of `make all`):

    make layout

The channel-switch settling of every ordered pair of taps at each corner, from the model with the parameters that its bench simulates at that corner (`doc/model_pairs.csv`, outside CI):

    make pairs

The sequencer's gate-level netlist for `pd` and the Icarus benches, `build/gate_level/` (part of `make all`), and the sequencer through the OpenROAD flow in `build/seq_flow`, as the `seq_flow` bench runs it:

    make gate_level
    make flow

What CI runs (pytest, then `signoff run` on each configuration in `signoff/`, then the pending list):

    make test

The datasheet's tables and plots (`doc/datasheet.md`), from the runs that `make test` leaves under `build/signoff/`:

    make datasheet

## Layout of the repository

| Folder | Contents |
|---|---|
| `layout/` | the gdstk script that draws the OTA core from the kit's PCells, and the script that renders its picture |
| `cells/` | one hand-written SPICE subcircuit a block, the sequencer's d_cosim wrapper, and the top level `foster_mux.spice` |
| `rtl/` | the sequencer and its testbench |
| `flow/` | the sequencer's OpenROAD flow configuration, its SDC and the `seq_flow` script |
| `benches/` | ngspice decks, and in `benches/model/` the decks that only the model bench runs |
| `foster_mux/` | Python: gm/ID tables, settling and stress measurements, the model and its bench, logic runner, gate-level netlist, datasheet tables, plots and area estimate |
| `signoff/` | the configuration, the locked limits copy and the pending list |
| `crossings/` | configurations for the records outside CI: the crossing corners (`make crossings`), the tolerance check (`make reltol`) and the model's parameters alone (`make pairs`) |
| `tests/` | pytest for the Python |
| `doc/` | design notes, the design review table, and the datasheet with its plots |
