# foster-mux datasheet

foster-mux is a hard analog macro on IHP SG13G2 through which a power-management chip's housekeeping ADC samples four rail-divider taps. Each tap passes a 2 kohm rppd resistor and an sg13_hv transmission gate onto a shared node, and a recycling folded-cascode OTA (K = 3) in unity gain buffers it onto the ADC's 2 pF sampling capacitor through an output switch. A self-biased beta-multiplier reference biases the OTA, seven level shifters bring the 1.2 V controls to 3.3 V, and a sequencer clocked at 20 MHz wakes the channel from EN and raises READY once OUT lies within 1 mV of its final value. The macro sleeps between conversions, with its bias and OTA off.

## Block diagram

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

The feedback is taken at ota_out, ahead of the output switch, so the switch resistance adds no DC error.

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| VDD33 | supply | 3.0 to 3.6 V | analog supply |
| VDDL | supply | 1.08 to 1.32 V | sequencer and level-shifter inputs |
| VSS | supply | 0 V | common ground, p-substrate |
| IN0 to IN3 | analog input | 0.5 to 1.7 V | divider taps |
| OUT | analog output | 0.5 to 1.7 V | to the ADC's sampling capacitor |
| CLK | input | VDDL | 20 MHz clock |
| RST_N | input | VDDL | asynchronous reset, active low |
| EN | input | VDDL | wake request, asynchronous, synchronised by two flops |
| CH[1:0] | input | VDDL | channel code, synchronous to CLK |
| READY | output | VDDL | high while OUT is within 1 mV of its final value, low while CH differs from the registered code |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD33 | 3.0 | 3.3 | 3.6 | V |
| VDDL | 1.08 | 1.2 | 1.32 | V |
| Temperature | -40 | 27 | 125 | C |
| CLK frequency | | 20 | | MHz |
| Input voltage, IN0 to IN3 | 0.5 | | 1.7 | V |
| Source resistance of each input | | 10 | | kohm |
| Load on OUT (cap_cmim) | | 2 | | pF |

The figures below come from the five corners of the table. The resistor, capacitor and bipolar models follow the process corner (wcs at ss, bcs at ff). The benches drive each analog input through 10 kohm, and the scan bench drives CLK, RST_N, EN and CH through 100 ohm with 1 ns edges.

| Corner | Process | VDD33 (V) | VDDL (V) | Temperature (C) |
|---|---|---|---|---|
| tt | tt | 3.3 | 1.2 | 27 |
| ss_cold | ss | 3.0 | 1.08 | -40 |
| ss_hot | ss | 3.0 | 1.08 | 125 |
| ff_cold | ff | 3.6 | 1.32 | -40 |
| ff_hot | ff | 3.6 | 1.32 | 125 |

## Operation

The sequencer counts CLK cycles from the edge at which it first sees the synchronised EN high, two to three cycles after the EN pin rises.

| Event | Cycle | Action |
|---|---|---|
| wake | 0 | bias released |
| OTA on | 6 | OTA enabled and the channel in CH selected |
| connect | 8 | output switch closed |
| ready | 14 | READY high, 700 ns after the wake edge |
| channel change | k, the edge that registers a new CH | old channel opened and new one closed on this edge, READY low |
| ready after a change | k + 5 | READY high, 250 ns after the registering edge |
| sleep | s, EN seen low | output switch opened, READY low |
| shut-down | s + 1 | channel, OTA and bias off |
| next wake | s + 9 at the earliest | a wake request waits out the minimum sleep |

The wake and switch counts cover the slowest settling found on transistors, at ss_cold, with 35% and 53% margin (see the sequencer note). The break between two channels is made by an interlock in the 3.3 V switch drivers, so no clock cycle is spent with every channel open. When EN falls the output switch opens one cycle before the buffer is shut down, so the ADC's capacitor holds the last settled value. A new wake request waits until the bias has been off for eight cycles. With VDDL absent the VDDL detector holds every level shifter low, so no channel or bias is enabled from VDD33 alone.

## Electrical characteristics

Typ is the figure at tt, and Min and Max are taken over the corners listed for the row. A row that the specification sets at one corner is simulated there only. The view says what was simulated:

- extracted core: the OTA core from its drawn layout, extracted by Magic (capacitance only), and every other block as its schematic with estimated wire loads
- schematic: every block as its schematic
- model: the Python model

The sequencer runs as RTL in ngspice through d_cosim behind the kit's sg13g2_buf_1 cells in the benches of the whole channel (scan, sequence), and as its synthesised gate-level netlist on the kit's standard-cell SPICE in the power-down bench, so that its own leakage is counted. Offset is the sigma of fixed-seed mismatch samples at 27 C. Noise is a .noise estimate, because ngspice has no periodic noise analysis and its devices are silent in transient.

The tables are generated by `make datasheet` from the runs that they name, and the status of each row is copied from that run's own table. A `signoff sim` run reports "met on the schematic" because some of its blocks are schematics, and only a whole `signoff run` signs a row off. A row marked "not in these runs" was not simulated for this version of the table. A whole `signoff run signoff/foster_mux.toml` fills every row, and `make datasheet` with no arguments reads it.

<!-- BEGIN GENERATED characteristics -->
Generated by `python3 -m foster_mux.datasheet` (`make datasheet`) from these runs, made on commit 571c436 with the data files that benches/loop.sp and benches/noise.sp now write.

| Run | Command | Folder |
|---|---|---|
| R1 | `signoff sim signoff/foster_mux.toml scan --corner tt` | `build/signoff/foster_mux.sim.scan` |
| R2 | `signoff sim signoff/foster_mux.toml scan --corner ss_cold` | `build/signoff/foster_mux.sim.scan_ss_cold` |
| R3 | `signoff sim signoff/foster_mux.toml loop --corner tt` | `build/signoff/foster_mux.sim.loop` |
| R4 | `signoff sim signoff/foster_mux.toml noise --corner tt` | `build/signoff/foster_mux.sim.noise` |
| R5 | `signoff sim signoff/foster_mux.toml offset --corner tt --samples 40` | `build/signoff/foster_mux.sim.offset` |

**Rows of the specification**

| Parameter | Row | Limit | Min | Typ | Max | Unit | Corners | View | Run | Status |
|---|---|---|---|---|---|---|---|---|---|---|
| Wake-up time, EN to OUT within 1 mV | `wakeup` | at most 2 | 0.581 | 0.581 | 0.6065 | us | tt, ss_cold | extracted core | R1, R2 | met on the schematic |
| Channel switch settling, 0.5 to 1.7 V step to 1 mV | `channel_switch` | at most 300 | 119.5 | 119.5 | 163.5 | ns | tt, ss_cold | extracted core | R1, R2 | met on the schematic |
| OTA open-loop DC gain at 1.0 V output | `dc_gain` | at least 66 | | | | dB | | | | not in these runs |
| Unity-gain phase margin, output switch and 2 pF | `phase_margin` | at least 60 | 69.27 | 69.27 | 69.27 | deg | tt | extracted core | R3 | met on the schematic |
| Channel offset, sigma over fixed-seed mismatch | `offset_sigma` | at most 2.5 | 1.99 | 1.99 | 1.99 | mV, sigma | tt, sigma of 40 samples | extracted core | R5 | met on the schematic |
| VDD33 current asleep | `powerdown_current` | at most 200 | | | | nA | | | | not in these runs |
| VDD33 current awake | `active_current` | at most 160 | | | | uA | | | | not in these runs |
| Channel error at READY, typical | `function_typical` | at most 5 | 0.1601 | 0.1601 | 0.1601 | mV | tt | extracted core | R1 | met on the schematic |
| Channel error at READY | `function` | at most 5 | 0.1261 | 0.1601 | 0.1601 | mV | tt, ss_cold | extracted core | R1, R2 | met on the schematic |
| OUT against its final value at READY | `ready_settled` | at most 1 | 0.005836 | 0.005836 | 0.01143 | mV | tt, ss_cold | extracted core | R1, R2 | met on the schematic |
| Bias start-up to 1% of final current | `bias_startup` | at most 1000 | | | | ns | | | | not in these runs |
| Model wake-up against transistors | `model_wakeup` | at most 15 | | | | % | | | | pending |
| Channel switch settling (stretch) | `channel_switch_fast` | at most 150 | 119.5 | 119.5 | 163.5 | ns | tt, ss_cold | extracted core | R1, R2 | R1: met on the schematic (stretch); R2: missed on the schematic (stretch); on the pending list |
| Input-referred noise at 100 kHz (stretch) | `input_noise` | at most 40 | 26.97 | 26.97 | 26.97 | nV/rtHz | tt | extracted core | R4 | met on the schematic (stretch) |

**Rows of the project**

| Parameter | Row | Limit | Min | Typ | Max | Unit | Corners | View | Run | Status |
|---|---|---|---|---|---|---|---|---|---|---|
| Held sample 0.5 us after EN falls | `sample_hold` | at most 1 | 0.1844 | 0.1844 | 0.4033 | mV | tt, ss_cold | extracted core | R1, R2 | met on the schematic |
| READY after wake-up, in clock cycles | `sequence_ready` | at least 34 | | | |  | | | | not in these runs |
| Least OTA vds - vdsat | `headroom_margin` | at least 50 | | | | mV | | | | not in these runs |
| OTA DC gain at 0.5 and 1.7 V output | `dc_gain_swing` | at least 66 | | | | dB | | | | not in these runs |
| Mux on-resistance | `mux_on_resistance` | at most 1000 | | | | ohm | | | | not in these runs |
| Output switch on-resistance | `outsw_on_resistance` | at most 300 | | | | ohm | | | | not in these runs |
| Level shifter delay | `level_shift_delay` | at most 10 | | | | ns | | | | not in these runs |
| Level shifter leakage | `level_shift_leakage` | at most 14 | | | | nA | | | | not in these runs |
| Break before make between channels | `break_before_make` | at least 0.5 | | | | ns | | | | not in these runs |
| Device voltage above VDD33, awake | `stress_excess_scan` | at most 50 | 348.1 | 348.1 | 365.8 | mV | tt, ss_cold | extracted core | R1, R2 | missed on the schematic; on the pending list |
| Device voltage above VDD33, asleep | `stress_excess_pd` | at most 50 | | | | mV | | | | not in these runs |
| Channels on with VDDL absent | `supply_order_channels` | at most 1 | | | |  | | | | pending |
| VDD33 current with VDDL absent | `supply_order_current` | at most 200 | | | | nA | | | | pending |
| OUT overshoot at wake-up | `wake_overshoot` | at most 120 | 25.45 | 29.06 | 29.06 | mV | tt, ss_cold | extracted core | R1, R2 | met on the schematic |
| OUT outside the tap interval at a switch | `switch_dip` | at most 120 | 48.72 | 61.49 | 61.49 | mV | tt, ss_cold | extracted core | R1, R2 | met on the schematic |
<!-- END GENERATED characteristics -->

### Unmet and pending

The pending list `signoff/pending` is the record. At this writing it holds these items:

- `stress_excess_scan` is missed at every corner. Some devices of the switch drivers (seldrv) see more than VDD33 between two terminals for a moment at the gate edges, from stack nodes kicked past the rails. Three repairs are recorded in the switches note.
- `supply_order_channels` and `supply_order_current` have no figure at ss_cold and ff_cold, because the powerseq bench finds no operating point there. Both are met at the other three corners.
- `channel_switch_fast` is a stretch row and is missed at ss_cold only.
- `model_wakeup` has no figure, because the model of wake-up is not written yet.
- The sequencer has not been through the kit's OpenROAD flow, so the rows `flow_route`, `flow_slack_slow` and `flow_slack_fast` have no figure.
- Offset at ss_cold and ff_hot with 40 samples has not been recorded.
- The noise bench reached its operating point at ss_cold only through ngspice's transient fallback in the last whole run.
- The power-down bench runs the sequencer as RTL, so its VDDL current covers the kit buffers and the level-shifter inputs only.
- Device stress while VDD33 ramps from 0 V has been seen in one power-down run only (up to 7.65 V on two start-up devices of the bias during a 100 ns ramp), and slower ramps have not been simulated.

## Area

The drawn OTA core is measured on its GDS by signoff. The other blocks are not drawn, so their areas are estimates from `python3 -m foster_mux.area`. Each device of a block's netlist gets the bounding box of the kit's PCell at its size, and the sum is scaled by the ratio of the drawn core's area to the same sum over its own devices. The ratio stands for the guard rings, taps, wiring and spacing as the core draws them. The sequencer's figure is the cell area of its RTL mapped by Yosys onto sg13g2_stdcell at typical, plus its thirteen kit buffers. It is taken before placement, so the placed block will be larger by the flow's utilisation. Wiring between the blocks is not counted, and the 2 pF sampling capacitor belongs to the ADC.

<!-- BEGIN GENERATED area -->
Drawn core from `signoff run signoff/ota_core.toml --only lvs` (verdict PARTIAL), estimates from `python3 -m foster_mux.area`.

| Block | Copies | Area (um2) | Source |
|---|---|---|---|
| ota_core | 1 | 10271 | drawn, `ota_core.area_um2` |
| bias | 1 | 1544 | estimated, PCell footprints times 2.04 |
| mux4 | 1 | 528 | estimated, PCell footprints times 2.04 |
| seldrv | 1 | 1114 | estimated, PCell footprints times 2.04 |
| outsw | 1 | 235 | estimated, PCell footprints times 2.04 |
| lvlshift | 7 | 1775 | estimated, PCell footprints times 2.04 |
| vddl_det | 1 | 996 | estimated, PCell footprints times 2.04 |
| sequencer | 1 | 2491 | estimated, Yosys cell area on the typical library plus the kit buffers |
| all blocks | | 18954 | drawn core plus estimates, before top-level wiring |
<!-- END GENERATED area -->

## Plots

The plots are generated from the runs' waveforms by `python3 -m foster_mux.plots` (`make datasheet`), and each names its bench, corner and view in its title. The scan bench wakes the channel on the 1.0 V input, then switches 0 to 1, 1 to 2 (0.5 to 1.7 V), 2 to 1 (1.7 to 0.5 V) and 1 to 3.

![Wake-up](wakeup.png)

![Channel switch](channel_switch.png)

The switch plot times each step from the clock edge that registers the new code. The lower half shows OUT against its final value with the 1 mV band.

![Loop gain and phase](loop.png)

![Input-referred noise](noise.png)

The noise density includes the 10 kohm source, the rppd resistor and the transmission gate.

![Offset histogram](offset.png)

The settling of every ordered pair of four taps spread over the input range comes from the model (`make pairs`), with its parameters from the model bench's block simulations at each corner. The model reads 14 to 26% short of the transistors on the full-range step (see the model note), so these curves rank the pairs and are not a bound.

![Channel-switch pairs from the model](model_pairs.png)

The drawn OTA core, rendered from its GDS by `layout/render.py`:

![OTA core layout](ota_core_layout.png)
