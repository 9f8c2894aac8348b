# Sequencer

The sequencer wakes the channel from EN, enables the OTA, connects the selected input and raises READY once the output has settled. It is plain synthesisable SystemVerilog clocked at 20 MHz from VDDL. `rtl/sequencer.sv` holds the core `sequencer_core`, which the differential variant shares through its DIFFERENTIAL parameter (see Differential mode), and the single-ended top `sequencer`. That top ties SAMPLE low and leaves TRACK and PH_EN open, so synthesis keeps the single-ended logic alone (28 flops, which Yosys recodes to 29). Every output is registered except READY, which is also gated by the raw CH input. In ngspice the same RTL runs through d_cosim under Icarus (`cells/sequencer.spice`), except in `pd`, which runs the synthesised netlist on the kit's standard-cell SPICE so that the sequencer draws its own supply current.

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

Reset clears every register and output and counts as a sleep: it loads the minimum-sleep counter, so bias_en stays low for at least 8 cycles from the reset, as it does after EN falls. Before this, a reset during wake-up let bias_en rise again four edges after the reset, so the bias start-up was not re-armed for its full sleep (the one-cycle-sleep case of the bias note).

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

The differential mode adds sample_q (1 bit, the registered SAMPLE), span (7 bits, track or hold cycles still to run), track and ph_en.

## Testbench

`rtl/seq_bench.sv` is self-checking. `python3 -m foster_mux.logic bench` compiles it with the RTL into `build/rtl/`, runs it with `vvp` and prints `failures` and `checks`. It then does the same with the gate-level netlist (`build/gate_level/sequencer.v`) and the kit's Verilog cell models in place of the RTL, and prints `failures_gl` and `checks_gl`. `python3 -m foster_mux.logic reset` runs the reset cases alone on both and prints `unknown_outputs` and `unknown_outputs_gl`. Either command exits non-zero when compiling or running fails, when the netlist is missing, or when a figure is not printed.

The stimulus writes inputs 2 ns after a clock edge, as a controller flop would, and the outputs are read 5 ns after each edge. Every case is compared cycle by cycle against outputs computed from the stimulus alone. The cases are:

- a wake followed by a ch change at each cycle from 3 before to 40 after wake, one run per cycle
- sleep after READY with a new wake request during the minimum sleep
- en low for exactly one cycle
- sleep before the OTA is on, at the connect edge, and in the cycle after a channel change
- en high for exactly one cycle, which wakes for two cycles and then sleeps
- a reset at every cycle of the wake, from cycle 0 to two cycles after READY, with en held high, followed by the wake that the reset must delay by the minimum sleep
- en rising at eight phases of the clock period, each checked cycle by cycle from the write to READY
- reset with unknown inputs, and an asynchronous reset while READY is high

A monitor runs beside every case and checks these properties:

- READY never rises before the settle counter allows, never within 5 cycles of the edge where sel left a channel, never while sel differs from the code on ch, and never while bias_en, ota_en or out_en is low
- READY is low at the first edge after a ch write
- at most one sel is high, and sel always matches the registered code
- ota_en and sel are never high before cycle 6, out_en never before cycle 8, and ota_en is high exactly while one sel is high
- on sleep out_en falls with READY, and sel, ota_en and bias_en fall exactly one cycle later
- bias_en stays low for at least 8 cycles after any sleep, a reset included
- no output is ever unknown after reset is first asserted

Ten slips were planted in copies of the first RTL, which still had a dead cycle on each channel change (early READY, short reload, ungated READY, no break-before-make, short minimum sleep, early connect, early OTA, an unreset register, everything falling with out_en, a frozen counter). Each gave failures above zero, and the unreset register also gave unknown outputs. Four of them are kept as tests in `tests/test_logic.py`, with two slips of the present sequence: sel taken from the registered code (one cycle late on a change) and sel raised at connect instead of with ota_en.

The planted logic fault of the sign-off configuration, `tests/faults/reload_when_idle.patch`, reloads the settle counter on a channel change only when it has already run out. A change late in wake-up then keeps the short remainder of the wake count, READY rises early, and `seq_bench` reported 30 failures on it. The patch was carried over to the shared core unchanged in effect: `seq_bench` still reports 30 failures on it, and `fd_seq_bench` 80.

## Gate-level netlist

`python3 -m foster_mux.gate_level build` (`make gate_level`, part of `make all`) synthesises `rtl/sequencer.sv` with Yosys (read_slang) to the kit's sg13g2_stdcell cells at typ_1p20V_25C. It writes the Verilog netlist `build/gate_level/sequencer.v`, its JSON form, and `build/gate_level/sequencer_gl.spice`, which holds the subcircuit `sequencer_gl` with the pins of `sequencer`. The script types the subcircuit out from the JSON netlist and the pin order of each cell in the kit's standard-cell SPICE. Nothing of it is committed, so it follows the RTL.

The netlist is synthesised, not placed and routed. To come near the flow's netlist the script adds what the flow would:

- an sg13g2_buf_1 on every port
- a clock tree of sg13g2_buf_4, one root and a leaf for every four flops (the flow's tree for the same RTL has one root and eight leaves)
- 3 fF of cparasitic on every net and 5 fF on each output, against a mean of 2.8 fF of wire a net in the routed block

The flow's hold buffers and resized cells are not in it.

Yosys maps the RTL to 137 cells, 29 of them sg13g2_dfrbpq_1, and the script adds 22 buffers. Both Icarus benches pass on it: `seq_bench` gives failures_gl = 0 over 24737 checks and `seq_reset` gives unknown_outputs_gl = 0 (`signoff sim signoff/foster_mux.toml seq_bench` and `seq_reset` on commit 67f4c9f).

`pd` runs `sequencer_gl` in place of the d_cosim wrapper. The clock runs for 15 cycles, until 0.75 us, and then stops low, so the logic supply is measured both ways, from 0.5 to 0.75 us with the clock running and from 1.5 to 2 us with it stopped. `iddl_na` and `iddl_stopped_na` are the whole of VDDL, with the level-shifter inputs and vddl_det. `seq_na` and `seq_stopped_na` are the sequencer alone, on an ammeter of its own. `python3 -m foster_mux.gate_level leakage` sums the Liberty cell leakage (cell_leakage_power, the average over states) of every cell of `sequencer_gl` and divides it by the library's voltage.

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

## Differential mode

`fd_sequencer` (`rtl/fd_sequencer.sv`) is the sequencer of foster-mux-fd, the flip-around track-and-hold. It instantiates the same core with DIFFERENTIAL set, so the synchroniser, the settle counter, the minimum sleep and the channel logic are those of the single-ended macro. The mode adds a track and hold: TRACK drives the phase driver `phdrv` (see the phdrv note), which closes the input and autozero switches in track and the flip-around switch in hold, and PH_EN enables it.

### Ports

| Port | Direction | Function |
|---|---|---|
| clk | input | 20 MHz clock |
| rst_n | input | asynchronous reset, active low |
| en | input | wake request, asynchronous, synchronised by two flops |
| ch[1:0] | input | channel code, synchronous to clk |
| sample | input | a registered rising edge starts a new track and hold, synchronous to clk |
| ready | output | held difference settled on the registered channel, in hold only |
| bias_en | output | releases the bias |
| ota_en | output | enables the OTA |
| sel[3:0] | output | one-hot mux select, both mux4 copies |
| out_en | output | closes both output switches |
| track | output | high in track, low in hold |
| equalise | output | high in the first cycle of every track, shorts OTP to OTN |
| ph_en | output | enables phdrv, low opens every sampling switch and ties the OTA inputs |

SAMPLE is registered like CH, with no synchroniser. A registering edge is an edge at which the code on ch differs from the registered one, or at which sample is high and was low at the edge before.

### Sequence

Cycles are counted from the wake (t_EN) as in the single-ended mode.

| Event | Cycle | Action |
|---|---|---|
| wake | 0 | bias_en high, settle counter loaded with 22 |
| OTA on, first track | 6 | ota_en, sel[ch], out_en, ph_en, track and equalise high |
| first hold | 16 | track low |
| ready | counter at zero, in hold | ready high, cycle 22 at the earliest |
| new track | registering edge k | track and equalise high, track for k and k + 1 (longer if the first track still runs), sel moves on a new code, ready low, counter reloaded with the larger of its remainder and 6 |
| equalised | k + 1 | equalise low |
| hold | k + 2 | track low |
| ready again | k + 6 | ready high |
| hold limit | h + 80, the hold having started at h | track high again, ready low, counter reloaded as for a new track |
| sleep | s, en seen low | ready, out_en, ph_en and track low |
| shut-down | s + 1 | sel, ota_en and bias_en low |
| next wake | s + 9 at the earliest | a wake request waits out the minimum sleep |

| Count | Cycles | Time at 20 MHz |
|---|---|---|
| TRACK_WAKE | 10 | 500 ns of first track, in which the OTA starts and brings both ADC capacitors to VCM |
| SETTLE_WAKE | 22 | READY 1.1 us after the wake, 300 ns into the first hold |
| TRACK_CYCLES | 2 | 100 ns of track |
| SETTLE_SWITCH | 6 | READY 300 ns after the registering edge, the single-ended count and one more cycle, because the -1.2 to +1.2 V step settled 256.6 ns after its registering edge at ss_cold |
| HOLD_CYCLES | 80 | 4 us, the longest hold, which bounds the droop on the sampling capacitors |

READY is high only in hold, with the OTA on, the switches enabled and the counter at zero. A registering edge that falls in a track makes the track last at least two cycles from that edge, and never cuts the first track short. A registering edge before the OTA cycle only reloads the counter, because the first track starts at cycle 6 in any case. READY is gated combinationally by the raw inputs (a new code on ch, or sample high while the registered sample is low), so a controller that writes CH or raises SAMPLE at one edge and samples READY at the next sees it low.

The first track was two cycles at first, like every other. In the first `fd_scan` at tt (a scratch `signoff sim` on the working tree of 9a264e7) the OTA outputs were still at 0.07 to 0.2 V when it ended, because the OTA had just started and the ADC capacitors were far below VCM. The bottom plates were sampled there, the hold drove them to -0.34 V, and the held difference was still 0.7 V short of +1.0 V when READY rose at cycle 14. With a six-cycle first track (the same, on the working tree of 8d666ba) the outputs reached VCM only at its end, overshooting by 140 mV, and the common mode settled slowly in the hold, so the first track is ten cycles and READY comes six cycles into the hold.

Every track starts with one cycle of equalise, which closes a transmission gate between the two OTA outputs. Without it, at ss_cold the outputs slewed back to VCM through most of the two-cycle track, and the bottom plates, which follow them through AZ, dragged the top plates behind their inputs. Channel 3 was then held 75 mV wrong and the full-range steps 16 to 26 mV wrong (scratch `signoff sim` of `fd_scan` on the working tree of 5a5b8be). With the equaliser the outputs meet at VCM within a few ns and the worst error at READY fell to 1.1 mV (the same run on commit 827443f). The -1.2 to +1.2 V steps then settled within 1 mV 256.6 ns after their registering edge at ss_cold (the same run on the working tree of 349caf4 with the 600 kohm averaging of the CMFB), after READY at five cycles, so the differential switch count is six.

On sleep, out_en and ph_en fall together, one cycle before the OTA and the bias. phdrv then opens the sampling switches and the output switches open while the OTA still drives both sides. Reset counts as a sleep, as in the single-ended mode.

### Testbench

`rtl/fd_seq_bench.sv` is self-checking. `python3 -m foster_mux.logic bench --mode differential` compiles it with the core and the differential top, runs it, and then runs it again on the gate-level netlist `build/gate_level/fd_sequencer.v` with the kit's cell models. It prints `failures`, `checks`, `failures_gl` and `checks_gl`. `python3 -m foster_mux.logic reset --mode differential` runs the reset cases alone and prints `unknown_outputs` and `unknown_outputs_gl`. Both exit non-zero as the single-ended commands do.

A reference model inside the testbench predicts every output after every edge from the inputs alone, in terms of events (the wake edge, the last registering edge, the last start of a track and the edge at which en was seen low), and the outputs are compared with it at every edge of every case. A property monitor beside it judges the outputs by themselves:

- READY never before the wake count, never within 5 cycles of a registering edge or of a track start, never in track, never while not fully awake, and low at the first edge after a CH write or a SAMPLE rise
- at most one sel high, sel on the registered code, ota_en high exactly while one sel is high
- ota_en, sel, out_en, ph_en and track rise together at cycle 6, and ph_en equals out_en
- track rises only at the OTA cycle, at a registering edge or after a hold of exactly 80 cycles, and falls exactly 10 cycles after the OTA cycle or 2 cycles after the last registering edge, whichever is later
- no hold longer than 80 cycles
- on sleep ph_en and out_en fall with READY and track low, and sel, ota_en and bias_en fall exactly one cycle later
- bias_en low for at least 8 cycles after any sleep, a reset included
- no unknown output after reset

The cases are a CH write and, separately, a SAMPLE rise registered at every cycle from 3 before the wake to 96 after it (through the first hold and its limit), a CH write and a SAMPLE on one edge, each in the track of the other, SAMPLE held high through a wake, SAMPLE toggling every cycle, sleeps in hold, before and at the OTA cycle, in a track and at the hold limit, a one-cycle sleep and a one-cycle EN, three hold limits in a row with their edges checked explicitly, a reset at every cycle of the wake and in the hold, EN at eight phases of the clock, and resets with unknown inputs, while ready and while tracking.

Eleven slips planted in copies of the core are kept as tests in `tests/test_logic.py`: a 3-cycle track, an 81-cycle hold, READY not gated by the raw SAMPLE, ph_en left high for the cycle after out_en, no reload at the hold limit, no new track on a SAMPLE edge, a 21-cycle wake count, a 9-cycle first track, a CH write that cuts the first track short, a 5-cycle switch count and no equalise on a new track. Each gives failures, and an unreset track register gives unknown outputs. Removing the track term from READY changes nothing, because the switch count outlasts the track.

Results, on the working tree of commit 9001d07 (`signoff sim signoff/foster_mux_fd.toml fd_seq_bench`, then `fd_seq_reset`): failures = 0 and failures_gl = 0 over 222434 checks each, unknown_outputs = 0 and unknown_outputs_gl = 0. `seq_bench` and `seq_reset` of the single-ended configuration pass on the shared core (failures 0 over 36192 checks, no unknown output).

### Gate level and flow

`python3 -m foster_mux.gate_level build --mode differential` (part of `make gate_level`) writes `build/gate_level/fd_sequencer.v` and `build/gate_level/fd_sequencer_gl.spice` with the subcircuit `fd_sequencer_gl`, whose pins are those of `fd_sequencer`, in the same way as the single-ended netlist. Yosys maps the differential top to 189 cells, 39 of them flops.

`flow/run.sh fd_sequencer` (`make fd_flow`) is the `fd_seq_flow` bench. It runs the same flow settings and constraints on the differential top in `build/fd_seq_flow`, beside the single-ended run in `build/seq_flow`. `flow/config.mk` takes the top from FLOW_DESIGN, which `run.sh` sets.

| Figure | Value | Row |
|---|---|---|
| route_violations | 0 (DRC 0, antenna nets 0) | flow_route, at most 0 |
| slack_slow_ns | 0.319 (setup 28.559, hold 0.319) | flow_slack_slow, at least 0 |
| slack_fast_ns | 0.103 (setup 29.293, hold 0.103) | flow_slack_fast, at least 0 |

These come from `signoff sim signoff/foster_mux_fd.toml fd_seq_flow` on the working tree of commit 9001d07, routed layout with the flow's extraction. The block has 235 cells (39 flops and 9 clock buffers), a core area of 11380 um2 and a die of 142.9 by 142.9 um. Hold binds at both corners, as in the single-ended block.

With the shared core the single-ended top maps to 141 cells and 29 flops, as at commit 038e4a5, but ABC arranges its gates a little differently (2426 um2 of cells against 2418 um2). A bounded equivalence check in Yosys (a miter of the previous and the present `sequencer`, 70 cycles from reset) found no difference at the outputs. The single-ended flow then read route_violations 0, slack_slow_ns 0.345 and slack_fast_ns 0.115 (`signoff sim signoff/foster_mux.toml seq_flow` on the working tree of commit 9001d07), against 0.340 and 0.113 before.

### ngspice wrapper

`cells/fd_sequencer.spice` holds the subcircuit

    fd_sequencer CLK RST_N EN CH0 CH1 SAMPLE READY BIAS_EN OTA_EN SEL0 SEL1 SEL2 SEL3 OUT_EN TRACK PH_EN VDDL VSS

It is built like the single-ended wrapper and runs `build/rtl/fd_sequencer.vvp` (`make rtl`). Its notes hold for it too, and a deck places either wrapper, never both.

A scratch deck at tt (working tree of commit 84b9af0, not a sign-off bench) ran the wrapper and then `fd_sequencer_gl` through a wake on channel 1, a SAMPLE and a CH write to channel 0, with the clock edges at 25 ns past each 50 ns. Both gave the same edges within 0.3 ns, listed here for the wrapper:

| Event | Time (ns) | Cycles |
|---|---|---|
| bias_en rises | 575.5 | wake |
| ota_en, sel1, out_en, ph_en and track rise | 875.6 | 6 |
| track falls | 975.6 | 8 |
| READY rises | 1275.6 | 14 |
| SAMPLE written, READY falls | 1836.0 | |
| track rises on the registering edge | 1875.5 | |
| READY rises again | 2125.5 | 5 after that edge |
| sel0 and track rise on the edge that registers code 0 | 2475.5 | |

The gate-level run took 12 minutes for 3.2 us with a 0.2 ns step.

## Failures met

- **Time reversal in the Icarus shim.** With a d_cosim output delay of 10 ps, every output change printed "Error: time reversal" from the Icarus shim, because Icarus had run a few picoseconds past the time at which ngspice then placed its step. With 100 ps and with 1 ns the run was clean. The delay is set to 100 ps.

- **VDDL below the sequencer's own leakage.** In `pd` at tt the whole of VDDL read 6.3 nA with the clock stopped, where the sequencer alone had drawn 26 nA in a scratch deck. The 24 PMOS gates of vddl_det's sense stack on VDDL were still settling and returned displacement current to VDDL (vddl_det alone at tt, scratch deck: 22.7 nA from 2.5 to 3 us, 6.4 nA from 3.5 to 4.5 us). `pd` now measures the sequencer on an ammeter of its own, and the VDDL figures are stated with that caveat.
