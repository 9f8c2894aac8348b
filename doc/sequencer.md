# Sequencer

The sequencer wakes the channel from EN, enables the OTA, connects the selected input and raises READY once the output has settled. It is plain synthesisable SystemVerilog (`rtl/sequencer.sv`, 28 flops, which Yosys recodes to 29) clocked at 20 MHz from VDDL. Every output is registered except READY, which is also gated by the raw CH input. In ngspice the same RTL runs through d_cosim under Icarus (`cells/sequencer.spice`).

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

The wake figure comes from a shortened copy of `scan` that wakes straight onto IN2 at 1.7 V, run once at ss_cold on the schematic with the extracted core (the 1.0 V wake of `scan` settles about 480 ns after cycle 0 there). Thirteen cycles would leave 26% on that case, and the wake from a sampling capacitor left high by the previous conversion was not simulated on transistors, so one more cycle is kept. Before this change the counts were 34 and 6, and READY came about 1.85 us after EN while OUT had settled in 0.6 us.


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

`rtl/seq_bench.sv` is self-checking. `python3 -m foster_mux.logic bench` compiles it with the RTL into `build/rtl/`, runs it with `vvp` and prints `failures` and `checks`. `python3 -m foster_mux.logic reset` runs the reset cases alone and prints `unknown_outputs`. Either command exits non-zero when compiling or running fails, or when no figure is printed.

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
