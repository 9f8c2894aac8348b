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

The wake count covers the slowest wake found on transistors, 515.6 ns from cycle 0 onto a 1.7 V tap at ss_cold, with 36% margin (the model bench's wake deck set to that tap, one `signoff sim` on commit 3f359bf with the extracted core and schematic blocks; not rerun with the other blocks extracted). The switch count covers the slowest switch, 163.5 ns at ss_cold in the run that the README names, with 53% margin (see the sequencer note). The break between two channels is made by an interlock in the 3.3 V switch drivers, so no clock cycle is spent with every channel open. When EN falls the output switch opens one cycle before the buffer is shut down, so the ADC's capacitor holds the last settled value within 1 mV at a 1.3 V input. At a 0.5 V input the held sample moves by more than 1 mV at ff_cold and ff_hot, which fails the row `sample_hold`. A new wake request waits until the bias has been off for eight cycles. With VDDL absent the VDDL detector holds every level shifter low, so no channel or bias is enabled from VDD33 alone.

## Electrical characteristics

Typ is the figure at tt, and Min and Max are taken over the corners listed for the row. A row that the specification sets at one corner is simulated there only. The view is read from the run: the blocks that its bench simulated from their extracted layout (Magic, capacitance only) and those simulated as schematics with estimated wire loads, as each run's cell netlist names them. "Model against transistors" marks the model's own comparisons with the transistor wake-up. signoff's own status reads "met on the schematic" for a row whose bench holds any SPICE netlist, also where every analog block ran extracted: the whole-channel benches hold the kit's standard cells of the sequencer's input buffers, and `pd` the sequencer's gate-level netlist.

The sequencer runs as RTL in ngspice through d_cosim behind the kit's sg13g2_buf_1 cells in the benches of the whole channel (scan, sequence), and as its synthesised gate-level netlist on the kit's standard-cell SPICE in the power-down bench, so that its own leakage is counted. Offset is the sigma of fixed-seed mismatch samples at 27 C. Noise is a .noise estimate, because ngspice has no periodic noise analysis and its devices are silent in transient.

The tables are generated by `make datasheet` from the runs that they name, and the status of each row is copied from that run's own table. A `signoff sim` run reports "met on the schematic" because some of its blocks are schematics, and only a whole `signoff run` signs a row off. A row marked "not in these runs" was not simulated for this version of the table. A whole `signoff run signoff/foster_mux.toml` fills every row, and `make datasheet` with no arguments reads it.

<!-- BEGIN GENERATED characteristics -->
Generated by `python3 -m foster_mux.datasheet` (`make datasheet`) from these runs, made on commit 6aed81a, in the clean-clone CI run.

| Run | Command | Folder |
|---|---|---|
| R1 | `signoff run signoff/foster_mux.toml` | `build/signoff/foster_mux` |

**Rows of the specification**

| Parameter | Row | Limit | Min | Typ | Max | Unit | Corners | View | Run | Status |
|---|---|---|---|---|---|---|---|---|---|---|
| Wake-up time, EN to OUT within 1 mV | `wakeup` | at most 2 | 0.572 | 0.5787 | 0.5958 | us | all five | extracted bias, lvlshift, mux4, ota_core, outsw, seldrv, vddl_det | R1 | met on the schematic |
| Channel switch settling, 0.5 to 1.7 V step to 1 mV | `channel_switch` | at most 300 | 96.17 | 123.4 | 168.8 | ns | all five | extracted bias, lvlshift, mux4, ota_core, outsw, seldrv, vddl_det | R1 | met on the schematic |
| OTA open-loop DC gain at 1.0 V output | `dc_gain` | at least 66 | 79.44 | 81.66 | 82.3 | dB | all five | extracted bias, ota_core, outsw | R1 | met |
| Unity-gain phase margin, output switch and 2 pF | `phase_margin` | at least 60 | 63.92 | 68.97 | 72.52 | deg | all five | extracted bias, mux4, ota_core, outsw | R1 | met |
| Channel offset, sigma over fixed-seed mismatch | `offset_sigma` | at most 2.5 | 1.581 | 1.581 | 1.581 | mV, sigma | tt, sigma of 40 samples | extracted bias, mux4, ota_core, outsw | R1 | met |
| VDD33 current asleep | `powerdown_current` | at most 200 | 119.4 |  | 119.4 | nA | ff_hot | extracted bias, lvlshift, mux4, ota_core, outsw, seldrv, vddl_det | R1 | met on the schematic |
| VDD33 current awake | `active_current` | at most 160 | 120.4 | 120.4 | 120.4 | uA | tt | extracted bias, lvlshift, mux4, ota_core, outsw, seldrv, vddl_det | R1 | met on the schematic |
| Channel error at READY, typical | `function_typical` | at most 5 | 0.1656 | 0.1656 | 0.1656 | mV | tt | extracted bias, lvlshift, mux4, ota_core, outsw, seldrv, vddl_det | R1 | met on the schematic |
| Channel error at READY | `function` | at most 5 | 0.1351 | 0.1656 | 0.2838 | mV | all five | extracted bias, lvlshift, mux4, ota_core, outsw, seldrv, vddl_det | R1 | met on the schematic |
| OUT against its final value at READY | `ready_settled` | at most 1 | 0.008077 | 0.01349 | 0.0221 | mV | all five | extracted bias, lvlshift, mux4, ota_core, outsw, seldrv, vddl_det | R1 | met on the schematic |
| Bias start-up to 1% of final current | `bias_startup` | at most 1000 | 124.8 | 249.8 | 392.9 | ns | all five | extracted bias, ota_core | R1 | met |
| Model wake-up against transistors | `model_wakeup` | at most 15 | 0.1689 | 0.1689 | 1.13 | % | all five | model against transistors (extracted bias, lvlshift, mux4, ota_core, outsw, seldrv, vddl_det) | R1 | met |
| Channel switch settling (stretch) | `channel_switch_fast` | at most 150 | 96.17 | 123.4 | 168.8 | ns | all five | extracted bias, lvlshift, mux4, ota_core, outsw, seldrv, vddl_det | R1 | missed on the schematic (stretch); on the pending list |
| Input-referred noise at 100 kHz (stretch) | `input_noise` | at most 40 | 22.37 | 26.98 | 33.2 | nV/rtHz | all five | extracted bias, mux4, ota_core, outsw | R1 | met (stretch) |

**Rows of the project**

| Parameter | Row | Limit | Min | Typ | Max | Unit | Corners | View | Run | Status |
|---|---|---|---|---|---|---|---|---|---|---|
| Held sample 0.5 us after EN falls, 1.3 V input | `sample_hold` | at most 1 | 0.02562 | 0.2215 | 0.3118 | mV | all five | extracted bias, lvlshift, mux4, ota_core, outsw, seldrv, vddl_det | R1 | met on the schematic |
| READY after wake-up, in clock cycles | `sequence_ready` | at least 14 | 14 | 14 | 14 |  | all five | schematic | R1 | met on the schematic |
| Least OTA vds - vdsat | `headroom_margin` | at least 50 | 67.42 | 98.71 | 98.71 | mV | all five | extracted bias, ota_core, outsw | R1 | met |
| OTA DC gain at 0.5 and 1.7 V output | `dc_gain_swing` | at least 66 | 70.6 | 76.46 | 78.09 | dB | all five | extracted bias, ota_core, outsw | R1 | met |
| Mux on-resistance | `mux_on_resistance` | at most 1000 | 820 |  | 820 | ohm | ss_cold | extracted lvlshift, mux4, outsw, seldrv, vddl_det | R1 | met on the schematic |
| Output switch on-resistance | `outsw_on_resistance` | at most 300 | 55.76 | 109.5 | 282.1 | ohm | all five | extracted lvlshift, mux4, outsw, seldrv, vddl_det | R1 | met on the schematic |
| Level shifter delay | `level_shift_delay` | at most 10 | 2 | 2.81 | 4.577 | ns | all five | extracted lvlshift, mux4, outsw, seldrv, vddl_det | R1 | met on the schematic |
| Level shifter leakage | `level_shift_leakage` | at most 14 | 1.456 |  | 1.456 | nA | ff_hot | extracted lvlshift, mux4, outsw, seldrv, vddl_det | R1 | met on the schematic |
| Leakage into mux_out, off channels and dummies | `mux_off_leakage` | at most 8000 | 0.02143 | 0.2403 | 293.6 | pA | all five | extracted lvlshift, mux4, seldrv, vddl_det | R1 | met on the schematic |
| Break before make between channels | `break_before_make` | at least 0.5 | 4.936 | 7.486 | 12.39 | ns | all five | extracted lvlshift, mux4, outsw, seldrv, vddl_det | R1 | met on the schematic |
| Device voltage above VDD33, awake | `stress_excess_scan` | at most 50 | 253.4 | 263.3 | 266.1 | mV | all five | extracted bias, lvlshift, mux4, ota_core, outsw, seldrv, vddl_det | R1 | missed on the schematic; on the pending list |
| Device voltage above VDD33, asleep | `stress_excess_pd` | at most 50 | 0.003607 | 0.007255 | 0.01326 | mV | all five | extracted bias, lvlshift, mux4, ota_core, outsw, seldrv, vddl_det | R1 | met on the schematic |
| Device voltage above VDD33 held 10 ns, awake | `stress_static_scan` | at most 50 | 4.281 | 13.99 | 37.01 | mV | all five | extracted bias, lvlshift, mux4, ota_core, outsw, seldrv, vddl_det | R1 | met on the schematic |
| Device voltage above VDD33 held 10 ns, asleep | `stress_static_pd` | at most 50 | 0.00352 | 0.00708 | 0.01288 | mV | all five | extracted bias, lvlshift, mux4, ota_core, outsw, seldrv, vddl_det | R1 | met on the schematic |
| Device voltage above VDD33 held 10 ns, supplies in either order | `stress_static_powerseq` | at most 50 | 71.22 | 122.9 | 136.1 | mV | all five | extracted bias, lvlshift, mux4, ota_core, outsw, seldrv, vddl_det | R1 | missed on the schematic; on the pending list |
| Device voltage above VDD33, supplies in either order | `stress_excess_powerseq` | at most 50 | 254.3 | 264.2 | 299.7 | mV | all five | extracted bias, lvlshift, mux4, ota_core, outsw, seldrv, vddl_det | R1 | missed on the schematic; on the pending list |
| Device voltage above VDD33, 100 ns supply ramp | `stress_excess_ramp` | at most 50 | 41.51 | 55.5 | 77.39 | mV | all five | extracted bias, ota_core | R1 | missed; on the pending list |
| Node outside the rails, supplies in either order | `node_beyond_rail_powerseq` | at most 50 | 243.5 | 256.7 | 309 | mV | all five | extracted bias, lvlshift, mux4, ota_core, outsw, seldrv, vddl_det | R1 | missed on the schematic; on the pending list |
| Node outside the rails, 100 ns supply ramp | `node_beyond_rail_ramp` | at most 50 | 64.52 | 75.5 | 143.1 | mV | all five | extracted bias, ota_core | R1 | missed; on the pending list |
| OUT against IN0 while the active current is taken | `active_function` | at most 1 | 0.067 | 0.1 | 0.2 | mV | all five | extracted bias, lvlshift, mux4, ota_core, outsw, seldrv, vddl_det | R1 | met on the schematic |
| Start-up chain outside the rails, 100 ns supply ramp | `supply_ramp_chain` | at most 50 | 16.79 | 17.98 | 21.01 | mV | all five | extracted bias, ota_core | R1 | met |
| Channels on with VDDL absent | `supply_order_channels` | at most 1 | 1 | 1 | 1 |  | all five | extracted bias, lvlshift, mux4, ota_core, outsw, seldrv, vddl_det | R1 | met on the schematic |
| VDD33 current with VDDL absent | `supply_order_current` | at most 200 | 61.57 | 81.92 | 121.8 | nA | all five | extracted bias, lvlshift, mux4, ota_core, outsw, seldrv, vddl_det | R1 | met on the schematic |
| OUT overshoot at wake-up | `wake_overshoot` | at most 120 | 24.7 | 27.56 | 48.9 | mV | all five | extracted bias, lvlshift, mux4, ota_core, outsw, seldrv, vddl_det | R1 | met on the schematic |
| OUT outside the tap interval at a switch | `switch_dip` | at most 120 | 41.85 | 60.25 | 87.01 | mV | all five | extracted bias, lvlshift, mux4, ota_core, outsw, seldrv, vddl_det | R1 | met on the schematic |
| Noise bench operating point by transient fallback | `noise_operating_point` | at most 0 | 0 | 0 | 0 |  | all five | extracted bias, mux4, ota_core, outsw | R1 | met |
| Model settling after connect against transistors | `model_settle_error` | at most 15 | 0.8569 | 0.8569 | 10.71 | % | all five | model against transistors (extracted bias, lvlshift, mux4, ota_core, outsw, seldrv, vddl_det) | R1 | met |
| Buffer slew rate, rising, from the model's block decks | `model_slew_up` | at least 8.5 | 10.74 | 16.68 | 26.53 | V/us | all five | extracted bias, lvlshift, mux4, ota_core, outsw, seldrv, vddl_det | R1 | met |
<!-- END GENERATED characteristics -->

### Unmet and pending

The pending list `signoff/pending` is the record. At this writing it holds these rows of the project's own:

- `stress_excess_scan`: some devices of the switch drivers (seldrv) see more than VDD33 between two terminals for a moment at the gate edges, from stack nodes and NOR outputs kicked past the rails, and a scan that kept every node found more than forty other nodes beyond 50 mV of a rail at the logic edges. Three recorded attempts make it out of reach without reworking every 3.3 V edge, and it is printed unmet.
- `stress_excess_powerseq` and `node_beyond_rail_powerseq`: the same kicks, as the forced start of the power-sequence bench releases the enables.
- `stress_static_powerseq`: when VDDL collapses, each level shifter's latch node X1 sits about 0.14 V below VSS until the VDDL detector raises HOLD, 50 to 300 ns later.
- `stress_excess_ramp` and `node_beyond_rail_ramp`: the OTA's folding nodes and two bias nodes are kicked 40 to 145 mV past the rails at the enable edges of the ramp bench.
- `channel_switch_fast` is a stretch row and is missed at ss_cold only.

One case fails a row that the run meets, because `scan` judges that row at one input level only:

- `sample_hold` at a 0.5 V input fails at ff_cold and ff_hot. The held sample moves by more than 1 mV there, because the output switch's turn-off charge is not cancelled at the bottom of the range.

No node of a stack is left without a DC path to a rail in any state, and the excess held for 10 ns or more is within 50 mV awake and asleep (rows stress_static_scan and stress_static_pd).

## Multiplexer

Figures of the drawn mux4, extracted, with the rest of the channel as schematics, from the `mux_char` bench (10 kohm sources, 100 fF on OUT; see the mux4 note for the conditions of each figure). The run is the one the characteristics name.

| Corner | R_on, IN to OUT (ohm) | its flatness, 0.5 to 1.7 V (ohm) | R_on of the gate (ohm) | charge injection (pC) | off-isolation, 1 MHz (dB) | crosstalk, 1 MHz (dB) | off leakage, source / drain (pA) | break (ns) |
|---|---|---|---|---|---|---|---|---|
| tt | 2591 | 276 | 568 | 0.0107 | -36.8 | -73.0 | 0.06 / 0.24 | 2.30 |
| ss_cold | 3030 | 572 | 828 | 0.0086 | -37.3 | -72.9 | 0.005 / 0.021 | 2.18 |
| ss_hot | 3718 | 975 | 1463 | 0.0081 | -37.3 | -72.7 | 20.9 / 182.8 | 3.65 |
| ff_cold | 2107 | 94 | 293 | 0.0138 | -36.3 | -73.3 | 0.79 / 3.15 | 1.55 |
| ff_hot | 2418 | 209 | 561 | 0.0131 | -36.3 | -73.1 | 40.5 / 293.6 | 2.54 |

R_on from IN to OUT includes the 2 kohm rppd. Charge injection is the larger of a channel turning on and off onto 100 fF. Off-isolation is taken with every channel open, where OUT floats on its 100 fF, and crosstalk with one channel on. The off leakage at 125 C sets the datasheet figure: 40.5 pA from each input and 294 pA into OUT at ff_hot, which the 12 kohm of source and rppd turn into 3.5 uV. `mux_char` in the clean-clone CI run of commit b95dea4; the row mux_off_leakage holds the drain figure at 8 nA.

The kick-back of one full-range channel switch or one wake into a tap is about 0.3 pC (`switches`, `kickback_fc`). A divider tap with a filter capacitor of up to 5.9 pF, or of more than 278 pF, still meets READY's 1 mV with the fixed counts; between those the kicked charge is not returned through the 10 kohm source by the time READY rises (mux4 note).

## Area

The drawn blocks are measured on their GDS by their own sign-off runs, and the level shifter counts seven times. The sequencer is not placed in the macro yet, so its area is an estimate from `python3 -m foster_mux.area`: the cell area of its RTL mapped by Yosys onto sg13g2_stdcell at typical, plus its thirteen kit buffers. It is taken before placement, so the placed block will be larger by the flow's utilisation. Wiring between the blocks is not counted, and the 2 pF sampling capacitor belongs to the ADC.

<!-- BEGIN GENERATED area -->
Drawn blocks from their own sign-off runs, estimates from `python3 -m foster_mux.area`.

| Block | Copies | Area (um2) | Source |
|---|---|---|---|
| ota_core | 1 | 8288 | drawn, `ota_core.area_um2` of `signoff run signoff/ota_core.toml` (verdict PASS) |
| mux4 | 1 | 1495 | drawn, `mux4.area_um2` of `signoff run signoff/mux4.toml` (verdict PASS) |
| outsw | 1 | 168 | drawn, `outsw.area_um2` of `signoff run signoff/outsw.toml` (verdict PASS) |
| bias | 1 | 3284 | drawn, `bias.area_um2` of `signoff run signoff/bias.toml` (verdict PASS) |
| lvlshift | 7 | 1728 | drawn, 7 times `lvlshift.area_um2` of `signoff run signoff/lvlshift.toml` (verdict PASS) |
| seldrv | 1 | 2254 | drawn, `seldrv.area_um2` of `signoff run signoff/seldrv.toml` (verdict PASS) |
| vddl_det | 1 | 1153 | drawn, `vddl_det.area_um2` of `signoff run signoff/vddl_det.toml` (verdict PASS) |
| sequencer | 1 | 2518 | estimated, Yosys cell area on the typical library plus the kit buffers |
| all blocks | | 20888 | drawn blocks plus estimates, before top-level wiring |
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

The drawn blocks, each rendered from its GDS by `layout/render.py`:

![OTA core layout](ota_core_layout.png)

![mux4 layout](mux4_layout.png)

![outsw layout](outsw_layout.png)

![bias layout](bias_layout.png)
