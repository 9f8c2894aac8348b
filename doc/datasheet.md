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
Generated by `python3 -m foster_mux.datasheet` (`make datasheet`) from these runs, made on clean-clone bash .ci/run of commit 0ce93a0.

| Run | Command | Folder |
|---|---|---|
| R1 | `signoff run signoff/foster_mux.toml` | `build/signoff/foster_mux` |

**Rows of the specification**

| Parameter | Row | Limit | Min | Typ | Max | Unit | Corners | View | Run | Status |
|---|---|---|---|---|---|---|---|---|---|---|
| Wake-up time, EN to OUT within 1 mV | `wakeup` | at most 2 | 0.5724 | 0.581 | 0.6065 | us | all five | extracted core | R1 | met on the schematic |
| Channel switch settling, 0.5 to 1.7 V step to 1 mV | `channel_switch` | at most 300 | 90.79 | 119.5 | 163.5 | ns | all five | extracted core | R1 | met on the schematic |
| OTA open-loop DC gain at 1.0 V output | `dc_gain` | at least 66 | 79.98 | 81.54 | 82.17 | dB | all five | extracted core | R1 | met on the schematic |
| Unity-gain phase margin, output switch and 2 pF | `phase_margin` | at least 60 | 64.5 | 69.27 | 72.66 | deg | all five | extracted core | R1 | met on the schematic |
| Channel offset, sigma over fixed-seed mismatch | `offset_sigma` | at most 2.5 | 1.914 | 1.914 | 1.914 | mV, sigma | tt, sigma of 40 samples | extracted core | R1 | met on the schematic |
| VDD33 current asleep | `powerdown_current` | at most 200 | 67.55 |  | 67.55 | nA | ff_hot | extracted core | R1 | met on the schematic |
| VDD33 current awake | `active_current` | at most 160 | 119.1 | 119.1 | 119.1 | uA | tt | extracted core | R1 | met on the schematic |
| Channel error at READY, typical | `function_typical` | at most 5 | 0.1659 | 0.1659 | 0.1659 | mV | tt | extracted core | R1 | met on the schematic |
| Channel error at READY | `function` | at most 5 | 0.1365 | 0.1659 | 0.2722 | mV | all five | extracted core | R1 | met on the schematic |
| OUT against its final value at READY | `ready_settled` | at most 1 | 0.007219 | 0.01161 | 0.02175 | mV | all five | extracted core | R1 | met on the schematic |
| Bias start-up to 1% of final current | `bias_startup` | at most 1000 | 121.8 | 148.9 | 212.6 | ns | all five | extracted core | R1 | met on the schematic |
| Model wake-up against transistors | `model_wakeup` | at most 15 | 0.8842 | 0.8842 | 3.975 | % | all five | model | R1 | met on the schematic |
| Channel switch settling (stretch) | `channel_switch_fast` | at most 150 | 90.79 | 119.5 | 163.5 | ns | all five | extracted core | R1 | missed on the schematic (stretch); on the pending list |
| Input-referred noise at 100 kHz (stretch) | `input_noise` | at most 40 | 22.39 | 26.97 | 33.12 | nV/rtHz | all five | extracted core | R1 | met on the schematic (stretch) |

**Rows of the project**

| Parameter | Row | Limit | Min | Typ | Max | Unit | Corners | View | Run | Status |
|---|---|---|---|---|---|---|---|---|---|---|
| Held sample 0.5 us after EN falls | `sample_hold` | at most 1 | 0.1843 | 0.1843 | 0.4532 | mV | all five | extracted core | R1 | met on the schematic |
| READY after wake-up, in clock cycles | `sequence_ready` | at least 14 | 14 | 14 | 14 |  | all five | schematic | R1 | met on the schematic |
| Least OTA vds - vdsat | `headroom_margin` | at least 50 | 68.2 | 94.42 | 94.42 | mV | all five | extracted core | R1 | met on the schematic |
| OTA DC gain at 0.5 and 1.7 V output | `dc_gain_swing` | at least 66 | 70.53 | 76.45 | 78.04 | dB | all five | extracted core | R1 | met on the schematic |
| Mux on-resistance | `mux_on_resistance` | at most 1000 | 681.8 |  | 681.8 | ohm | ss_cold | schematic | R1 | met on the schematic |
| Output switch on-resistance | `outsw_on_resistance` | at most 300 | 55.76 | 109.5 | 282.1 | ohm | all five | schematic | R1 | met on the schematic |
| Level shifter delay | `level_shift_delay` | at most 10 | 2.152 | 3.051 | 5.003 | ns | all five | schematic | R1 | met on the schematic |
| Level shifter leakage | `level_shift_leakage` | at most 14 | 1.904 |  | 1.904 | nA | ff_hot | schematic | R1 | met on the schematic |
| Break before make between channels | `break_before_make` | at least 0.5 | 1.537 | 2.246 | 3.626 | ns | all five | schematic | R1 | met on the schematic |
| Device voltage above VDD33, awake | `stress_excess_scan` | at most 50 | 300.7 | 348.1 | 365.8 | mV | all five | extracted core | R1 | missed on the schematic; on the pending list |
| Device voltage above VDD33, asleep | `stress_excess_pd` | at most 50 | 0.00465 | 0.007159 | 0.01315 | mV | all five | extracted core | R1 | met on the schematic |
| Start-up chain outside the rails, 100 ns supply ramp | `supply_ramp_chain` | at most 50 | 13.02 | 18.54 | 26.14 | mV | all five | extracted core | R1 | met on the schematic |
| Channels on with VDDL absent | `supply_order_channels` | at most 1 | 1 | 1 | 1 |  | all five | extracted core | R1 | met on the schematic |
| VDD33 current with VDDL absent | `supply_order_current` | at most 200 | 10.86 | 24.25 | 61.52 | nA | all five | extracted core | R1 | met on the schematic |
| OUT overshoot at wake-up | `wake_overshoot` | at most 120 | 20.49 | 29.11 | 35.61 | mV | all five | extracted core | R1 | met on the schematic |
| OUT outside the tap interval at a switch | `switch_dip` | at most 120 | 42.18 | 61.49 | 92.9 | mV | all five | extracted core | R1 | met on the schematic |
| Noise bench operating point by transient fallback | `noise_operating_point` | at most 0 | 0 | 0 | 0 |  | all five | extracted core | R1 | met on the schematic |
| Buffer slew rate, rising, from the model bench | `model_slew_up` | at least 8.5 | 10.69 | 16.65 | 26.62 | V/us | all five | model | R1 | met on the schematic |
<!-- END GENERATED characteristics -->

### Unmet and pending

The pending list `signoff/pending` is the record. At this writing it holds these items:

- `stress_excess_scan` is missed at every corner. Some devices of the switch drivers (seldrv) see more than VDD33 between two terminals for a moment at the gate edges, from stack nodes kicked past the rails, and a scan that kept every node found more than forty other nodes beyond 50 mV of a rail at the logic edges. Three repairs are recorded in the switches note.
- `channel_switch_fast` is a stretch row and is missed at ss_cold only.

The start-up chain of the bias is held within 50 mV of the rails through a 100 ns supply ramp (row supply_ramp_chain); the rest of the circuit is judged for device stress from the asleep state on, not during the ramp.

## Area

The drawn OTA core is measured on its GDS by signoff. The other blocks are not drawn, so their areas are estimates from `python3 -m foster_mux.area`. Each device of a block's netlist gets the bounding box of the kit's PCell at its size, and the sum is scaled by the ratio of the drawn core's area to the same sum over its own devices. The ratio stands for the guard rings, taps, wiring and spacing as the core draws them. The sequencer's figure is the cell area of its RTL mapped by Yosys onto sg13g2_stdcell at typical, plus its thirteen kit buffers. It is taken before placement, so the placed block will be larger by the flow's utilisation. Wiring between the blocks is not counted, and the 2 pF sampling capacitor belongs to the ADC.

<!-- BEGIN GENERATED area -->
Drawn core from `signoff run signoff/ota_core.toml` (verdict PASS), estimates from `python3 -m foster_mux.area`.

| Block | Copies | Area (um2) | Source |
|---|---|---|---|
| ota_core | 1 | 10271 | drawn, `ota_core.area_um2` |
| bias | 1 | 1732 | estimated, PCell footprints times 2.04 |
| mux4 | 1 | 528 | estimated, PCell footprints times 2.04 |
| seldrv | 1 | 1114 | estimated, PCell footprints times 2.04 |
| outsw | 1 | 235 | estimated, PCell footprints times 2.04 |
| lvlshift | 7 | 1775 | estimated, PCell footprints times 2.04 |
| vddl_det | 1 | 996 | estimated, PCell footprints times 2.04 |
| sequencer | 1 | 2506 | estimated, Yosys cell area on the typical library plus the kit buffers |
| all blocks | | 19157 | drawn core plus estimates, before top-level wiring |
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
