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

All figures below are schematic figures, taken before the OTA core was drawn (the model is not written yet). The drawn core's own figures, extracted, are in `doc/layout.md`. They come from one `signoff run signoff/foster_mux.toml`, as `make test` runs it, with the blocks as transistors and the sequencer in d_cosim. Where the specification holds a row on the extracted core, the figure here is still the schematic's.

| Row | Limit | Worst (corner) | tt | Status |
|---|---|---|---|---|
| wakeup, EN to 1 mV of final, 1.0 V input | at most 2 us | 0.797 us (ss_cold) | 0.574 us | met on the schematic |
| channel_switch, 0.5 to 1.7 V both ways | at most 300 ns | 200.6 ns (ss_cold) | 156.4 ns | met on the schematic |
| dc_gain at 1.0 V output | at least 66 dB | 76.2 dB (ff_cold) | 77.8 dB | met on the schematic |
| phase_margin, with outsw, 2 pF and the source through mux4 | at least 60 deg | 60.9 deg (ff_cold) | 66.6 deg | met on the schematic |
| offset_sigma, 40 fixed seeds at 27 C | at most 2.5 mV | 2.21 mV (tt) | 2.21 mV | met on the schematic |
| powerdown_current at ff_hot | at most 200 nA | 10.5 nA (ff_hot) | | met on the schematic |
| active_current at tt | at most 160 uA | 117.3 uA (tt) | 117.3 uA | met on the schematic |
| function_typical and function, error at READY | at most 5 mV | 0.41 mV (ff_hot) | 0.24 mV | met on the schematic |
| ready_settled, OUT against its final value at READY | at most 1 mV | 0.010 mV (ss_cold) | 0.001 mV | met on the schematic |
| bias_startup, long and one-cycle sleep | at most 1000 ns | 588 ns (ss_cold) | 354 ns | met on the schematic |
| logic_bench, logic_reset | 0 | 0 | 0 | met |
| model_wakeup | at most 15% | | | pending, no model yet |
| flow_route, flow_slack_slow, flow_slack_fast | 0, 0 ns, 0 ns | | | pending, no flow yet |
| channel_switch_fast (stretch) | at most 150 ns | 200.6 ns (ss_cold) | 156.4 ns | missed, printed only |
| input_noise at 100 kHz (stretch, .noise estimate) | at most 40 nV/rtHz | 35.4 (ss_hot) | 28.3 | met at four corners, ff_cold not converged |

The project adds rows of its own from the design budgets and the design review.

| Row | Limit | Worst (corner) | tt | Status |
|---|---|---|---|---|
| sample_hold, OUT 0.5 us after EN falls | at most 1 mV | 0.44 mV (ss_hot) | 0.34 mV | met on the schematic |
| sequence_ready, READY cycle in ngspice | at least 34 | 34 | 34 | met |
| headroom_margin, vds - vdsat of the OTA at 0.5 to 1.7 V | at least 50 mV | -71.7 mV (ff_hot) | 91.3 mV | missed at ss_hot and ff_hot, pending |
| mux_on_resistance at ss_cold | at most 1000 ohm | 682 ohm | | met on the schematic |
| outsw_on_resistance | at most 300 ohm | 282 ohm (ss_hot) | 110 ohm | met on the schematic |
| level_shift_delay | at most 10 ns | 4.78 ns (ss_hot) | 2.97 ns | met on the schematic |
| level_shift_leakage at ff_hot | at most 14 nA | 0.75 nA | | met on the schematic |

Other figures of the same run: unity-gain frequency 22.4 MHz at tt and 16.1 MHz at ss_hot; 3.3 V current while scanning 72.6 uA (ss_cold) to 179.1 uA (ff_hot); in power-down at ff_hot the level shifters draw 4.9 nA, the bias 1.5 nA, the OTA 2.7 nA and the switches 1.4 nA. The logic supply reads 868 nA at ff_hot, but that covers the kit buffers and level-shifter inputs only, because d_cosim draws no supply current, so the sequencer's own leakage is missing until its gate-level netlist is simulated. Gate-oxide stress (R5 of the design review): at 3.6 V, 119 of 137 HV devices see more than 3.3 V in scan at ff_cold, and the worst is 4.22 V, where the level-shifter output stages dip about 0.56 V below ground at each edge (3.86 V at tt).

One `scan` run at tt takes about 1 min 47 s of one core, and the whole `signoff run` took 6 minutes on 8 cores (R7).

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

The project needs these tools on the machine: ngspice 45 with d_cosim and Icarus's ivlng, Icarus Verilog, Python 3.11 with the packages in `requirements.txt`, the IHP SG13G2 PDK under `PDK_ROOT`, and `signoff`, the sign-off command. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`.

## Use

The whole channel at the typical corner, printing its figures:

    make channel

The drawn OTA core, `build/gds/ota_core.gds` (part of `make all`):

    make layout

What CI runs (pytest, then `signoff run` on each configuration in `signoff/`, then the pending list):

    make test

## Layout of the repository

| Folder | Contents |
|---|---|
| `layout/` | the gdstk script that draws the OTA core from the kit's PCells, and the script that renders its picture |
| `cells/` | one hand-written SPICE subcircuit a block, the sequencer's d_cosim wrapper, and the top level `foster_mux.spice` |
| `rtl/` | the sequencer and its testbench |
| `benches/` | ngspice decks |
| `foster_mux/` | Python: gm/ID tables, settling and stress measurements, logic runner |
| `signoff/` | the configuration, the locked limits copy and the pending list |
| `tests/` | pytest for the Python |
| `doc/` | design notes and the design review table |
