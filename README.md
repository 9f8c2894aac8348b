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

The figures below come from one clean-clone `signoff run signoff/foster_mux.toml` of commit 58af081, as `make test` runs it. Every bench there simulates the OTA core as its extracted layout (capacitance only) and every other block as its schematic, with the sequencer in d_cosim. The drawn core's own configuration, `signoff run signoff/ota_core.toml` of the same commit, ends in SIGNOFF PASS: zero DRC errors, an LVS match, core_dc_gain met on the extracted core at all five corners, the planted layout fault caught, and `ota_core.area_um2` = 10271 um2 (94.9 by 108.3 um). That commit had no model. The model and its bench (row model_wakeup) are described in `doc/model.md`, whose figures come from single-bench runs at each corner.

| Row | Limit | Worst (corner) | tt |
|---|---|---|---|
| wakeup | at most 2 us | 0.6065 us (ss_cold) | 0.581 us |
| channel_switch | at most 300 ns | 163.5 ns (ss_cold) | 119.5 ns |
| dc_gain (extracted core) | at least 66 dB | 79.98 dB (ss_hot) | 81.54 dB |
| phase_margin (extracted core) | at least 60 deg | 64.5 deg (ff_cold) | 69.27 deg |
| offset_sigma | at most 2.5 mV | 1.99 mV (tt, sigma of 40 samples) | |
| powerdown_current | at most 200 nA | 67.54 nA (ff_hot) | |
| active_current | at most 160 uA | 119.1 uA (tt) | 119.1 uA |
| function_typical | at most 5 mV | 0.1601 mV (tt) | 0.1601 mV |
| function | at most 5 mV | 0.2685 mV (ff_hot) | 0.1601 mV |
| ready_settled | at most 1 mV | 0.01143 mV (ss_cold) | 0.005836 mV |
| bias_startup | at most 1000 ns | 200.7 ns (ss_cold) | 149.2 ns |
| logic_bench | at most 0 | 0 (tt) | 0 |
| logic_reset | at most 0 | 0 (tt) | 0 |
| channel_switch_fast (stretch) | at most 150 ns | 163.5 ns (ss_cold) | 119.5 ns |
| input_noise (stretch) | at most 40 nV/rtHz | 33.12 nV/rtHz (ss_hot) | 26.97 nV/rtHz |
| sample_hold | at most 1 mV | 0.4532 mV (ff_cold) | 0.1844 mV |
| sequence_ready | at least 34 | 34 (ff_cold) | 34 |
| headroom_margin | at least 50 mV | 68.2 mV (ss_cold) | 94.42 mV |
| dc_gain_swing | at least 66 dB | 70.53 dB (ff_hot) | 76.45 dB |
| mux_on_resistance | at most 1000 ohm | 681.8 ohm (ss_cold) | |
| outsw_on_resistance | at most 300 ohm | 282.1 ohm (ss_hot) | 109.5 ohm |
| level_shift_delay | at most 10 ns | 5.003 ns (ss_hot) | 3.051 ns |
| level_shift_leakage | at most 14 nA | 1.904 nA (ff_hot) | |
| latchup_tie_distance | at most 20 um | 17.84 um (tt) | 17.84 um |
| wide_metal_spacing | at most 0 | 0 (tt) | 0 |
| break_before_make | at least 0.5 ns | 1.537 ns (ff_cold) | 2.246 ns |
| stress_excess_scan | at most 50 mV | 365.8 mV (ss_cold) | 348.1 mV |
| stress_excess_pd | at most 50 mV | 0.01315 mV (ss_hot) | 0.007159 mV |
| supply_order_channels | at most 1 | 1 (tt, ss_hot, ff_hot), no operating point at ss_cold and ff_cold | 1 |
| supply_order_current | at most 200 nA | 61.27 nA (ff_hot), no operating point at ss_cold and ff_cold | 24.14 nA |
| wake_overshoot | at most 120 mV | 35.58 mV (ff_cold) | 29.06 mV |
| switch_dip | at most 120 mV | 92.89 mV (ff_cold) | 61.49 mV |

The sequencer's flow and gate-level rows came later and are not in that run. `signoff sim signoff/foster_mux.toml seq_flow` on commit 67f4c9f routed the sequencer through the kit's OpenROAD flow with no violation, with a worst slack of 0.340 ns at the slow corner and 0.113 ns at the fast corner (hold in both, 5% derate). The self-checking testbench and the reset test pass on the synthesised netlist as on the RTL (logic_bench_gl and logic_reset_gl at 0). From that commit on, `pd` simulates the sequencer as its synthesised netlist on the kit's standard-cell SPICE, not placed and routed and without d_cosim, so `iddl_na` holds the sequencer's own current. At tt the sequencer draws 18.7 uA from VDDL with the clock running and 26.2 nA with it stopped, and 26.5 uA and 4.56 uA at ff_hot, while idd33_na stays at 46.5 nA (tt) and 67.5 nA (ff_hot) (`signoff sim signoff/foster_mux.toml pd` at tt and ff_hot on commit 82ffc43, schematic). The logic supply is reported and not bounded. The figures are in the sequencer note (`doc/sequencer.md`).

Rows of the project's own are included: they come from the design budgets and the design review (`doc/design_review.rst`). stress_excess_scan is missed and stands on the pending list with its three attempts, and so do the supply-order rows at the two cold corners, where powerseq finds no operating point. The stretch row channel_switch_fast is missed at ss_cold only.

The spec group of that run took 1148 s on 8 cores, with scan at five corners and the 40 offset samples sharing them (R7). Records that CI does not make are in the notes: the crossings (`make crossings`, `doc/crossings.md`) and the tolerance check (`make reltol`, settle_ns 163.51 ns at reltol 1e-4 against 163.71 ns at 1e-5 at ss_cold, `doc/channel.md`). The offset run with 40 seeds at ss_cold and ff_hot (`make offsets`) has not been recorded.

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
