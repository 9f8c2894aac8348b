# Phase driver

`phdrv` turns the sequencer's TRACK and PH_EN into the 3.3 V gate lines of the sampling switches in `fd_sample`: the input switch SI, the autozero switch AZ, the flip-around switch FLIP and the input tie TIE. It is a static sg13_hv circuit on VDD33 with no bias and no static current. TRACK and PH_EN each reach it through their own `lvlshift` copy, which gives both polarities (TRACK and TRACKB, EN and ENB), so the driver needs no input inverters. With VDDL absent the detector clears both shifters, and the driver sees EN low.

## Design

Each switch X is a transmission gate driven by a pair, X on its NMOS gates and XB on its PMOS gates, with X high and XB low for a closed switch. XB is a NAND of the conditions for closing, and X is XB inverted, so X is always the last of the pair to turn off, and it is the gate that the next phase senses. The phases wait for each other through the gates themselves, as the switch interlock of `seldrv` does (see the switches note, section Break-before-make). Each phase's NMOS gate drives a release sense: an inverter with a 1/0.6 um NMOS and a weak 0.3/2 um PMOS, which trips once the gate is near the NMOS threshold and rises slowly, followed by two inverters. Their outputs are the phase's free line (high once the gate is off) and its complement, the busy line. The weak PMOS sets the gap between one phase and the next.

| Output | Closed when | Order it makes |
|---|---|---|
| AZ | EN and TRACK and FLIP free and TIE free | opens first at hold, closes after FLIP at track |
| SI | EN and FLIP free and (TRACK or AZ busy) | opens after AZ at hold, closes after FLIP at track |
| FLIP | EN and TRACKB and SI free and AZ free | closes last at hold, opens first at track |
| TIE | ENB and AZ free | closes after AZ at sleep |

The term "TRACK or AZ busy" is made by a small NAND of TRACKB and AZ free (si_keep). It keeps SI closed after TRACK falls until AZ is seen open, so the charge on the bottom plates is sampled first and the top plates follow. TIE is an NMOS-only gate line that ties the OTA inputs to VSS while the driver is disabled. It is interlocked with AZ both ways, because AZ and TIE closed together would short the OTA output to VSS, and at a sleep the output switches open while the OTA still drives. FLIP and SI have no such conflict with TIE.

With EN low every NAND output is high, so SI, AZ and FLIP are open, and TIE is high once AZ is seen off. Sleep, reset and an absent VDDL all reach the driver as EN low.

### Stack nodes

Every node inside a NAND stack has a 0.3/1 um NMOS keeper to VSS whose gate is the complement of the input of the device above the node (ENB under EN, TRACKB under TRACK, TRACK under TRACKB, a busy line under its free line). When that device is off the keeper ties the node to VSS, and when it is on the node is joined to the NAND output. No node is ever cut off from both rails, and since a keeper and the device above it overlap only for the skew between an input and its complement (one inverter, or Y to YB of the shifter), the keepers draw no static current. The bottom input of each stack needs no keeper. This avoids the always-on long keepers of `seldrv`, which carry current while a request waits.

## Ports

| Port | Direction | Function |
|---|---|---|
| TRACK, TRACKB | input | Y and YB of the level shifter fed by the sequencer's track |
| EN, ENB | input | Y and YB of the level shifter fed by ph_en |
| SI, SIB | output | input switch, closed in track |
| AZ, AZB | output | autozero switch, closed in track |
| FLIP, FLIPB | output | flip-around switch, closed in hold |
| TIE | output | ties the OTA inputs to VSS, high while disabled |
| VDD, VSS | supply | VDD33 and ground |

## Sizes

| Device | W / L (um) | Reason |
|---|---|---|
| sense NMOS | 1 / 0.6 | trips near the NMOS threshold of the sensed gate |
| sense PMOS | 0.3 / 2 | about 5 uA at ss_cold (17 uA/um at VSG 2.5 V, L 2u, ss_cold table), sets the gap |
| sense inverters | 0.5 / 0.6 and 1 / 0.5, then 1 / 0.6 and 2 / 0.5 | the free line drives up to three NAND inputs |
| four-input NAND | 4 / 0.6 NMOS in series, 3 / 0.5 PMOS | about 1 um of series width, under 1 ns into 55 fF (30 fF of gate line and the output inverter) |
| three-input NAND (SI) | 3 / 0.6 NMOS in series, 3 / 0.5 PMOS | the same strength as the four-input NANDs |
| si_keep and TIE NANDs | 1 / 0.6 NMOS, 1 / 0.5 PMOS | drive one or two small gates |
| output inverters | 2 / 0.6 NMOS, 4 / 0.5 PMOS | under 0.5 ns into 30 fF at ss_cold (220 uA/um NMOS at VGS 2.5 V, L 0.6u, ss_cold table) |
| TIE inverter | 1 / 0.6 NMOS, 2 / 0.5 PMOS | TIE drives NMOS gates alone |
| stack keepers | 0.3 / 1 | weak against the NAND pull-ups, so the skew overlap barely dips XB |

Every device is at the rated lengths of the process specification (section HV-NMOS and HV-PMOS) or longer. The driver holds 72 devices.

## Testbench

`benches/fd_phases.sp` feeds track and ph_en from kit sg13g2_buf_1 buffers at VDDL through two `lvlshift` copies, cleared by a `vddl_det` as in the top level, into the driver. Each gate line carries the switches of an fd_sample instance, with their channels held at 1.1 V, and 10 to 15 fF of wire. The supplies ramp from 0 V (VDD33 by 20 ns, VDDL from 30 to 50 ns), and the record starts at 80 ns. The driver has its own ammeter.

The stimulus follows the sequencer: track and ph_en rise together at 100 ns, TRACK falls at 250, 550 and 1000 ns and rises at 400 and 1150 ns, ph_en falls in a hold at 700 ns, both rise again at 850 ns, and both fall in a track at 1300 ns.

A gate pair is off once the NMOS gate is below 0.5 V and the PMOS gate above 1.7 V, outside the 0.5 to 1.7 V signal range, as `break_ns` of the switches bench counts it. A closing pair starts once either gate enters the signal range. An opening pair starts once either gate has left its rail by 10% of VDD33.

| Figure | Definition |
|---|---|
| phase_gap_ns | least time, over the three holds and the two tracks, from one phase seen off to the next phase starting: AZ off to SI starting to open, SI off to FLIP starting to close, FLIP off to SI and to AZ starting to close |
| tie_gap_ns | least time from AZ off to TIE above 0.5 V at the sleep in track, and from TIE below 0.5 V to AZ starting to close at both wakes |
| hold_az_ns, hold_si_ns, hold_flip_ns | worst delay from TRACK falling through VDDL/2 at the shifter input to the NMOS gate of each phase crossing VDD33/2 |
| track_flip_ns, track_si_ns, track_az_ns | the same for TRACK rising |
| sleep_flip_ns, sleep_tie_ns | from ph_en falling in the hold to FLIP falling and TIE rising through VDD33/2 |
| asleep_error_mv | worst distance of a gate line from its open-switch rail in the last 100 ns, asleep |
| driver_hold_na, driver_asleep_na | the driver's VDD33 current, averaged from 650 to 700 ns (hold) and from 1400 to 1450 ns (asleep) |

The deck exits with an error when any of its events is missing. `foster_mux.stress` runs after it and prints the device stress figures of the switches note over the whole record.

## Results

Schematic figures of `signoff sim signoff/foster_mux_fd.toml fd_phases --corner CORNER`, one corner at a time, on the working tree of commit 9001d07, with `cells/phdrv.spice` and `benches/fd_phases.sp` as the next commit records them. The excess and rail figures of ss_cold, ff_cold and ff_hot come from second runs of the same deck with `--out` in a scratch folder, and those of tt from `foster_mux.stress` on the record of the first tt run, whose static figure is the same.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| phase_gap_ns (row phase_gap, at least 0.5) | 1.24 | 1.18 | 2.01 | 0.842 | 1.45 |
| tie_gap_ns | 1.21 | 1.16 | 1.97 | 0.818 | 1.41 |
| hold_az_ns | 1.46 | 1.77 | 2.32 | 0.992 | 1.41 |
| hold_si_ns | 3.25 | 3.56 | 5.21 | 2.19 | 3.39 |
| hold_flip_ns | 4.79 | 5.08 | 7.73 | 3.22 | 5.12 |
| track_flip_ns | 3.48 | 3.26 | 5.73 | 2.43 | 4.42 |
| track_si_ns | 5.11 | 4.87 | 8.38 | 3.52 | 6.23 |
| track_az_ns | 5.13 | 4.89 | 8.42 | 3.53 | 6.26 |
| sleep_flip_ns | 1.47 | 1.77 | 2.33 | 1.00 | 1.42 |
| sleep_tie_ns | 1.57 | 1.87 | 2.47 | 1.08 | 1.54 |
| asleep_error_mv | 9e-7 | 3e-9 | 1e-4 | 5e-6 | 5e-4 |
| driver_hold_na | 1.91 | 1.55 | 3.18 | 1.47 | 6.08 |
| driver_asleep_na | 0.005 | 0.0001 | 0.41 | 0.038 | 3.0 |
| overstress_static_mv (row phdrv_stress_static, at most 50) | 0.0117 | 0.0100 | 0.0222 | 0.0067 | 0.0154 |
| overstress_excess_mv | 280.6 | 265.6 | 250.9 | 308.9 | 264.0 |
| node_beyond_rail_mv | 279.8 | 273.0 | 257.8 | 297.6 | 278.1 |

The row `phase_gap` (at least 0.5 ns) holds at every corner, with the least gap at ff_cold, the fastest corner. `signoff run signoff/foster_mux_fd.toml --only spec` on commit 84b9af0 gave the same figures for `phase_gap` and `phdrv_stress_static`, both met on the schematic, beside the sequencer's seven rows, all met. The driver's current is the settling of its own nodes after the last edge, since every state is static. The asleep figure at ff_hot is small against the variant's 200 nA power-down budget, and the power-down bench of the whole variant will count it with the shifters.

The driver takes time from both phases of a channel switch. At ss_hot, the slowest corner here, SI and AZ close about 8.4 ns into the 100 ns track, and FLIP closes 7.7 ns after the edge that ends it, which leaves about 142 ns of hold settling before READY (150 ns after that edge). At ss_cold the figures are 4.9 and 5.1 ns, leaving about 145 ns against the 135 ns budgeted for hold settling at ss_cold. The sequencer's clock-to-output and the fd_sample gate loads will add to these delays.

## Failures met

No design failure was met. The first run at tt gave the figures that stand, and no size was changed after it.

## Open items

- The bench now loads the gate lines with fd_sample, with its channels at a fixed 1.1 V, and steps at 0.1 ns at most. Its least gap was 0.832 ns at ff_cold, as with the 30 fF of the first bench (`signoff sim` of `fd_phases` on the working tree of 349caf4, and with 0.1 ns steps on commit 22e78f9). The signal swings of the whole variant couple into the gate lines in `fd_scan`, whose device stress is on the pending list.
- At every edge some nodes go beyond the rails for a fraction of a nanosecond: the stack nodes when a gate above them falls fast, and each sense node as its gate moves against the weak PMOS. overstress_excess_mv reads 250 to 310 mV over the corners, worst at ff_cold on XNKa of si_keep, and node_beyond_rail_mv up to 298 mV (the stack nodes fl_b and keep_a, and flip_free, whose large fan-out is kicked by the NAND outputs it drives). None of this is held, so the static figure stays far below 50 mV. A scratch ngspice run of the ff_cold deck of `fd_phases` (commit 84b9af0) that kept its record shows where the stack kicks come from. A complement always trails its input (YB trails Y in the shifter, free trails busy in the sense), so in one direction of each edge the device above a node turns off before its keeper turns on, and for those 0.2 to 0.3 ns the node floats while the falling gate pulls it below VSS. One scratch attempt on the same deck did not help: with 10 fF of cap_cmim on each stack node, the sense NMOS halved to 0.5 um and the free-line inverters doubled, the worst node went from 298 to 334 mV. fl_b went further below VSS, the sense nodes did not move, and only flip_free fell, from 298 to 152 mV. The sense nodes are kicked through the weak PMOS, whose channel charge leaves on its drain as its gate moves, so a smaller gap setter would be the next thing to try. The sizes were not changed. The single-ended macro carries the same kind of excursion in its own level shifters and switch drivers, and it is left here for the same reason.
- An absent VDDL reaches the driver as EN low through the shifters' HOLD, the same state as a sleep. `fd_phases` does not collapse VDDL, because the level shifters' latch node X1 is then held below VSS (row stress_static_powerseq of the single-ended macro, pending), which would mask the driver's own static figure. It is left to a power sequencing bench of the whole variant.
