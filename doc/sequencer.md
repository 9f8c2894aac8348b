# Sequencer

The sequencer wakes the channel from EN, enables the OTA, connects the selected input and raises READY once the output has settled. It is plain synthesisable SystemVerilog (`rtl/sequencer.sv`, 28 flops, which Yosys recodes to 29) clocked at 20 MHz from VDDL. Every output is registered except READY, which is also gated by the raw CH input. In ngspice the same RTL runs through d_cosim under Icarus (`cells/sequencer.spice`), except in `pd`, which runs the synthesised netlist on the kit's standard-cell SPICE so that the sequencer draws its own supply current.

## Ports

| Port | Direction | Function |
|---|---|---|
| clk | input | 20 MHz clock |
| rst_n | input | asynchronous reset, active low |
| en | input | wake request, asynchronous, synchronised by two flops |
| ch[1:0] | input | channel code, synchronous to clk |
| ready | output | output settled on the registered channel |
| bias_en | output | releases the bias |
| ota_en | output | enables the OTA |
| sel[3:0] | output | one-hot mux select |
| out_en | output | closes the output switch |

## Sequence

Cycles are counted from the edge at which the sequencer first sees the synchronised en high (t_EN). The EN pin reaches that edge two to three cycles after it rises, 140 ns in the ngspice bench.

| Event | Cycle | Action |
|---|---|---|
| wake | 0 | bias_en high, settle counter loaded with 14 |
| OTA on | 6 | ota_en and sel[ch] high |
| connect | 8 | out_en high |
| ready | counter at zero | ready high, cycle 14 at the earliest |
| channel change | edge k that registers a new ch | sel moves from the old channel to the new one, ready low, counter reloaded with the larger of its remainder and 5 |
| sleep | s, en seen low | ready and out_en low |
| shut-down | s + 1 | sel, ota_en and bias_en low |
| next wake | s + 9 at the earliest | a wake request waits out the minimum sleep |

There is one settle counter, and ready is high only while awake, connected and with the counter at zero. After a channel change READY therefore rises at k + 5, 250 ns after the edge that registered the code.

### Settle counts

The two counts follow the slowest settling of the channel on transistors, with at least 25% margin, so that READY tracks the output rather than a fixed guess:

| Count | Cycles | Worst settling it covers | Time to READY | Margin |
|---|---|---|---|---|
| wake | 14 | 517 ns from cycle 0 to within 1 mV, 1.7 V tap with OUT from 0 V, ss_cold | 700 ns | 35% |
| switch | 5 | 163.5 ns, 0.5 to 1.7 V step, ss_cold (`scan`) | 250 ns | 53% |

The wake figure comes from a shortened copy of `scan` that wakes straight onto IN2 at 1.7 V, run once at ss_cold on the schematic with the extracted core (the 1.0 V wake of `scan` settles about 480 ns after cycle 0 there). Thirteen cycles would leave 26% on that case, and the wake from a sampling capacitor left high by the previous conversion was not simulated on transistors, so one more cycle is kept. Before this change the counts were 34 and 6, and READY came about 1.85 us after EN while OUT had settled in 0.6 us. The capacitors later added to the bias start-up chain (see the bias note) moved the long-sleep start-up at ss_cold from 200.7 to 212.6 ns; the 1.7 V wake case was then rerun with the model bench's wake deck (whole channel with the sequencer, OUT from 0 V, extracted core) set to a 1.7 V tap, in one scratch `signoff sim` at ss_cold: OUT came within 1 mV 640.6 ns after EN, which is 515.6 ns after cycle 0 (EN rises 25 ns after a clock edge there, and cycle 0 is 125 ns later), so fourteen cycles keep 36% margin. `scan` in the clean-clone CI run of commit 860adaf still read wakeup 0.6065 us at ss_cold and READY at 14 cycles at every corner, with ready_settled 0.022 mV.


The sequencer never leaves the buffer without an input. sel rises with ota_en, two cycles before the output switch closes, so the OTA settles on its input before it meets the sampling capacitor. On a channel change sel moves on one edge, and the break between the two channels is made inside the 3.3 V switch drivers, which close a channel's gates only once every other channel's gates are open. An earlier version spent a whole cycle with every sel low, and the charge of the opening gate pulled the floating mux_out down by up to 0.35 V (see the switches note).

Two details protect the ADC controller:

- READY is forced low combinationally while ch differs from the registered code. A controller that writes CH at one edge and samples READY at the next will always see it low.
- On sleep, out_en falls one cycle before the buffer and bias are switched off, so the output switch opens while the OTA still drives the sampling capacitor.

Reset clears every register and output. It is not counted as a sleep, so a wake can follow three edges after reset is released.

## Registers

| Register | Bits | Function |
|---|---|---|
| en_meta, en_sync | 2 | en synchroniser |
| state | 2 | asleep, awake, stopping |
| phase | 4 | cycles since wake, held at 8 |
| settle | 6 | settle counter behind ready |
| rest | 4 | minimum sleep still to run |
| channel | 2 | registered channel code |
| ready_q, bias_en, ota_en, sel, out_en | 8 | registered outputs |

## Testbench

`rtl/seq_bench.sv` is self-checking. `python3 -m foster_mux.logic bench` compiles it with the RTL into `build/rtl/`, runs it with `vvp` and prints `failures` and `checks`. It then does the same with the gate-level netlist (`build/gate_level/sequencer.v`) and the kit's Verilog cell models in place of the RTL, and prints `failures_gl` and `checks_gl`. `python3 -m foster_mux.logic reset` runs the reset cases alone on both and prints `unknown_outputs` and `unknown_outputs_gl`. Either command exits non-zero when compiling or running fails, when the netlist is missing, or when a figure is not printed.

The stimulus writes inputs 2 ns after a clock edge, as a controller flop would, and the outputs are read 5 ns after each edge. Every case is compared cycle by cycle against outputs computed from the stimulus alone. The cases are:

- a wake followed by a ch change at each cycle from 3 before to 40 after wake, one run per cycle
- sleep after READY with a new wake request during the minimum sleep
- en low for exactly one cycle
- sleep before the OTA is on, at the connect edge, and in the cycle after a channel change
- reset with unknown inputs, and an asynchronous reset while READY is high

A monitor runs beside every case and checks these properties:

- READY never rises before the settle counter allows, never within 5 cycles of the edge where sel left a channel, never while sel differs from the code on ch, and never while bias_en, ota_en or out_en is low
- READY is low at the first edge after a ch write
- at most one sel is high, and sel always matches the registered code
- ota_en and sel are never high before cycle 6, out_en never before cycle 8, and ota_en is high exactly while one sel is high
- on sleep out_en falls with READY, and sel, ota_en and bias_en fall exactly one cycle later
- bias_en stays low for at least 8 cycles after any sleep
- no output is ever unknown after reset is first asserted

Ten slips were planted in copies of the first RTL, which still had a dead cycle on each channel change (early READY, short reload, ungated READY, no break-before-make, short minimum sleep, early connect, early OTA, an unreset register, everything falling with out_en, a frozen counter). Each gave failures above zero, and the unreset register also gave unknown outputs. Four of them are kept as tests in `tests/test_logic.py`, with two slips of the present sequence: sel taken from the registered code (one cycle late on a change) and sel raised at connect instead of with ota_en.

The planted logic fault of the sign-off configuration, `tests/faults/reload_when_idle.patch`, reloads the settle counter on a channel change only when it has already run out. A change late in wake-up then keeps the short remainder of the wake count, READY rises early, and `seq_bench` reported 30 failures on it.

## Gate-level netlist

`python3 -m foster_mux.gate_level build` (`make gate_level`, part of `make all`) synthesises `rtl/sequencer.sv` with Yosys (read_slang) to the kit's sg13g2_stdcell cells at typ_1p20V_25C. It writes the Verilog netlist `build/gate_level/sequencer.v`, its JSON form, and `build/gate_level/sequencer_gl.spice`, which holds the subcircuit `sequencer_gl` with the pins of `sequencer`. The script types the subcircuit out from the JSON netlist and the pin order of each cell in the kit's standard-cell SPICE. Nothing of it is committed, so it follows the RTL.

The netlist is synthesised, not placed and routed. To come near the flow's netlist the script adds what the flow would:

- an sg13g2_buf_1 on every port
- a clock tree of sg13g2_buf_4, one root and a leaf for every four flops (the flow's tree for the same RTL has one root and eight leaves)
- 3 fF of cparasitic on every net and 5 fF on each output, against a mean of 2.8 fF of wire a net in the routed block

The flow's hold buffers and resized cells are not in it.

Yosys maps the RTL to 137 cells, 29 of them sg13g2_dfrbpq_1, and the script adds 22 buffers. Both Icarus benches pass on it: `seq_bench` gives failures_gl = 0 over 24737 checks and `seq_reset` gives unknown_outputs_gl = 0 (`signoff sim signoff/foster_mux.toml seq_bench` and `seq_reset` on commit 67f4c9f).

`pd` runs `sequencer_gl` in place of the d_cosim wrapper. The clock runs until 2 us and then stops low, so the logic supply is measured both ways, from 1.5 to 2 us with the clock running and from 2.5 to 3 us with it stopped. `iddl_na` and `iddl_stopped_na` are the whole of VDDL, with the level-shifter inputs and vddl_det. `seq_na` and `seq_stopped_na` are the sequencer alone, on an ammeter of its own. `python3 -m foster_mux.gate_level leakage` sums the Liberty cell leakage (cell_leakage_power, the average over states) of every cell of `sequencer_gl` and divides it by the library's voltage.

Results of `signoff sim signoff/foster_mux.toml pd` at tt and at ff_hot on commit 82ffc43, schematic with the synthesised sequencer:

| Figure | tt | ff_hot |
|---|---|---|
| seq_na (sequencer, clock running) | 18692 nA | 26490 nA |
| seq_stopped_na (sequencer, clock stopped) | 26.2 nA | 4562 nA |
| iddl_na (all of VDDL, clock running) | 18646 nA | 26677 nA |
| iddl_stopped_na (all of VDDL, clock stopped) | 6.3 nA | 4769 nA |
| idd33_na (row powerdown_current, at most 200 nA) | 46.5 nA | 67.5 nA |
| overstress_excess_mv (row stress_excess_pd, at most 50 mV) | 0.0072 mV | 0.0067 mV |

The Liberty leakage sum of the 159 cells of `sequencer_gl` is 131.9 nA at slow_1p08V_125C (142.4 nW), 26.2 nA at typ_1p20V_25C and 51.8 nA at fast_1p32V_m40C, from `python3 -m foster_mux.gate_level leakage` on the netlist of commit 67f4c9f.

With the clock running the current is the switching of the clock tree and the flops' clock pins, about 0.78 pF at 20 MHz and 1.2 V. The whole of VDDL reads below the sequencer alone at tt with the clock stopped, because vddl_det still returns displacement current to VDDL (see Failures met). `pd` took 9 to 14 minutes a corner with the gate-level sequencer.

The sequencer's stopped figure at tt agrees with the typical Liberty sum within 1%. At ff_hot it is far above the slow Liberty sum, because the slow library is the ss process at 1.08 V and ff_hot is the ff process at 1.32 V. The logic supply is reported and not bounded.

## OpenROAD flow

`flow/run.sh` is the `seq_flow` bench (`make flow` runs it too). It runs the stock OpenROAD-flow-scripts at `$FLOW_HOME` on `flow/config.mk` for the platform ihp-sg13g2, in `build/seq_flow`, and reads its figures from the run:

- `route_violations` is the detailed router's DRC count plus the nets with antenna violations, from its metrics
- `slack_slow_ns` and `slack_fast_ns` are the worse of setup and hold slack (recovery and removal included) at slow_1p08V_125C and fast_1p32V_m40C, each timed by `flow/slack.tcl` in its own OpenROAD session on the routed database with the extracted SPEF and `flow/sequencer.sdc`

The script exits non-zero when a step of the flow fails or a figure cannot be read. It sets no time-out of its own, and the bench's `minutes` bounds it.

The constraints in `flow/sequencer.sdc` are the following:

| Item | Value |
|---|---|
| clock | clk, 50 ns (20 MHz), uncertainty 0.2 ns setup and 0.05 ns hold |
| derate | 0.95 early and 1.05 late on cells and nets |
| inputs | driven by sg13g2_buf_4, delay 0.5 ns min and 10 ns max |
| outputs | 10 fF load, delay 0 ns min and 10 ns max |

The port delays are those of a controller on the same clock whose registers see our mean clock arrival. They are referenced to it through signoff's `at_mean_arrival`, which gives `-clock clk` until the tree is built and a reference pin after it. CTS therefore skips its own timing repair, and `flow/post_cts.tcl` reads the SDC again on the built tree before it repairs timing and legalises.

The flow settings that differ from the platform's are these:

| Setting | Value | Reason |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | SystemVerilog |
| CORNERS | slow fast | the stock flow repairs one corner otherwise |
| CORE_UTILIZATION, PLACE_DENSITY | 30%, 0.6 | |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | the Liberty fanout limit of 8 binds the tree |
| HOLD_SLACK_MARGIN | 0.1 ns | |
| MAKE_TRACKS | 0.48 um in x and 0.42 um in y on Metal1 to Metal5 | the platform's tracks miss the cell grid |
| FASTROUTE_TCL | layer adjustment 0.3 | |
| FILL_CELLS | sg13g2_fill_1 and sg13g2_fill_2 | no decap cells |

Results of `signoff sim signoff/foster_mux.toml seq_flow` on commit 67f4c9f, routed layout with the flow's extraction:

| Figure | Value | Row |
|---|---|---|
| route_violations | 0 (DRC 0, antenna nets 0) | flow_route, at most 0 |
| slack_slow_ns | 0.340 (setup 28.871, hold 0.340) | flow_slack_slow, at least 0 |
| slack_fast_ns | 0.113 (setup 29.418, hold 0.113) | flow_slack_fast, at least 0 |

The block has 171 cells (29 flops and 9 clock buffers), a core area of 7804 um2 and a die of 125.3 by 125.3 um. The flow took about a minute on one core. Hold binds at both corners, on the output paths, and sets both figures. The flow's GDS is not checked by DRC or LVS, and the flow's `make lvs` fails as installed.

## ngspice wrapper

`cells/sequencer.spice` holds the subcircuit

    sequencer CLK RST_N EN CH0 CH1 READY BIAS_EN OTA_EN SEL0 SEL1 SEL2 SEL3 OUT_EN VDDL VSS

Each input pin drives a kit sg13g2_buf_1, whose output an adc_bridge reads at VDDL/2. The d_cosim instance runs `build/rtl/sequencer.vvp` in Icarus. A dac_bridge drives levels of 0 and VDDL into one sg13g2_buf_1 per output, and each output pin carries a 5 fF wire load. An unknown output is bridged as low, so the analog blocks stay off until reset has acted.

Notes for decks that use it:

- `python3 -m foster_mux.logic build` (or `make rtl`) must have run first.
- The `.model` line names the image through `$ROOT`. signoff replaces `$ROOT` in the deck and in every file that the deck includes, but not in a cell listed in the configuration, so the sequencer is reached by `.include` and must not be added to the configuration's cells.
- Icarus maps a vector port most significant bit first, so ch and sel are wired from the top bit down.
- Place one sequencer in a deck. Two instances in one ngspice process have not been tried.

## ngspice bench

`benches/sequence.sp` drives CLK, RST_N, EN and CH through kit buffers with 1 ns source edges, and loads every output with a kit inverter and 20 fF. It runs a wake on channel 1, a change to channel 2 after READY, a sleep with a wake request during the minimum sleep, and a one-cycle sleep. Cycle figures are taken between the VDDL/2 crossings of the outputs. If any event is missing, the deck prints an error and exits with code 1.

Results of `signoff sim signoff/foster_mux.toml sequence` at the five corners with the counts 14 and 5, schematic:

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| wake_sync_ns (EN pin to bias_en) | 139.97 | 140.12 | 140.11 | 139.87 | 139.88 |
| wake_ota_cycles | 6 | 6 | 6 | 6 | 6 |
| wake_sel_cycles | 6 | 6 | 6 | 6 | 6 |
| wake_out_cycles | 8 | 8 | 8 | 8 | 8 |
| wake_ready_cycles | 14 | 14 | 14 | 14 | 14 |
| wake_wrong_sel (other sel during wake, sum over VDDL) | 2e-7 | 1e-8 | 2e-6 | 2e-7 | 4e-5 |
| switch_ready_off_ns (CH pin to READY low) | 0.44 | 0.58 | 0.58 | 0.35 | 0.36 |
| switch_break_cycles | 0.009 | 0.012 | 0.012 | 0.007 | 0.007 |
| switch_make_cycles | 0.009 | 0.012 | 0.012 | 0.007 | 0.008 |
| switch_ready_cycles | 5.009 | 5.012 | 5.012 | 5.007 | 5.008 |
| sel_overlap (largest sum of sel over VDDL) | 1.015 | 1.016 | 1.012 | 1.008 | 1.006 |
| sleep_ready_cycles | 0 | 0 | 0 | 0 | 0 |
| sleep_sel_cycles, sleep_ota_cycles, sleep_bias_cycles | 1 | 1 | 1 | 1 | 1 |
| rest_bias_low_cycles | 8.000 | 8.000 | 8.000 | 8.000 | 8.000 |

The switch figures are counted from the clock edge that registered the new code.

## Failures met

- **Time reversal in the Icarus shim.** With a d_cosim output delay of 10 ps, every output change printed "Error: time reversal" from the Icarus shim, because Icarus had run a few picoseconds past the time at which ngspice then placed its step. With 100 ps and with 1 ns the run was clean. The delay is set to 100 ps.

- **VDDL below the sequencer's own leakage.** In `pd` at tt the whole of VDDL read 6.3 nA with the clock stopped, where the sequencer alone had drawn 26 nA in a scratch deck. The 24 PMOS gates of vddl_det's sense stack on VDDL were still settling and returned displacement current to VDDL (vddl_det alone at tt, scratch deck: 22.7 nA from 2.5 to 3 us, 6.4 nA from 3.5 to 4.5 us). `pd` now measures the sequencer on an ammeter of its own, and the VDDL figures are stated with that caveat.
