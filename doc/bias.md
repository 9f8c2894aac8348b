# bias

The reference is a self-biased beta multiplier on the PMOS side. MP2 is four units wide and has the rppd resistor R1 in its source, MP1 is one unit and diode-connected, and the NMOS mirror MNA MNB forces equal currents in both branches. The PMOS transconductance is then set by R1, so the gm of the input quad tracks it and f_u moves less over the corners than the branch currents do. VBP is the gate of MP1, and every PMOS current source biased from VBP is a whole number of MP1 units (M0 in the OTA is 13).

VCN comes from an NMOS replica. MPN, one MP1 unit, feeds M6r, a diode-connected copy of M6 at M6's current density, whose source sits on a resistor drop of RN1 (rhigh) and RN2 (rppd, a copy of R1). The gate-source voltage of M6r is that of M6, body effect included, because both sources sit at the same level, so the OTA's folding nodes x3 and x4 settle where x4r is, at the resistor drop. VCP comes from a copy of M7 (Mr7) over a PMOS in triode (Mr9), which leaves M9 and M10 about 0.1 V above their vdsat at tt.

The bias draws 16.0 uA from VDD33 at tt against its 20 uA budget: four branches of one unit each (MP1, MP2, MPN and MNC with Mr7) and 0.30 uA of start-up chain (`hd_idd`, a scratch copy of `headroom` with the bias on its own supply, schematic, commit d895489; 11.3 uA at ss_cold, 23.7 uA at ff_hot).

## Ports

| Port | Function |
|---|---|
| EN, ENB | BIAS_EN at 3.3 V and its complement |
| VBP | gate of the PMOS current sources |
| VCN | NMOS cascode gate |
| VCP | PMOS cascode gate |
| VDD, VSS | VDD33 and ground |

## Sizes

| Device | Size (um) | Why |
|---|---|---|
| MP1, MPN | 5.18/1 | unit, gm/ID 8 at 4 uA (tt table); M0 is 13 units |
| MP2 | 20.72/1, four fingers | four units, K = 4 |
| R1 | rppd 0.5/50.3 (about 26 kohm) | 52 uA in M0 at tt |
| MNA, MNB, MNC | 6.4/2, two fingers | gm/ID 10.2 at 4 uA (tt table), long for matching |
| MNS | 3.2/2 | half of MNB, trips near a quarter of the running current |
| M6r | 24.6/1.5, three fingers | 0.163 uA/um, the density of M6 (160/1.5 at 26 uA), gm/ID 17.9 |
| RN1 | rhigh 1/20.8 (about 31 kohm at 27 C) | negative TC, holds the drop flat over temperature |
| RN2 | rppd 0.5/50.3 | copy of R1, evens out process and the resistor corners |
| Mr7 | 2.68/1, two fingers | M7's density at 4 uA |
| Mr9 | 0.42/1 | sets the drains of M9 and M10 |
| chain MU0 to MU9 | 0.3/10 each | at most 0.50 uA of start-up current (ff_cold) |
| switches | 0.5/0.6 or 0.3/0.6 | off on VDD33 with L of at least 0.6 um |

## VCN

The folding node x4 has to leave 50 mV on both devices of the M4a M6 stack at 0.5 V output: x4 - vdsat4a and 0.5 V - x4 - vdsat6 each at least 50 mV. With the constant-gm current, vdsat4a and vdsat6 at 125 C come to 0.165 to 0.172 V and 0.159 to 0.165 V at every process corner, so the window for x4 is 0.22 to 0.29 V there, and it widens towards the cold corners. Its centre sits near 0.25 V at every corner. So x4 wants a fixed placement, not one that scales with overdrive.

M6r cancels Vgs6 from VCN, so x4 follows the drop I x (RN1 + RN2). The constant-gm current rises with temperature by about 1.5 times from -40 C to 125 C. An rppd drop alone rises with it (the old VCN's RN), while rhigh falls by about 0.68 times over the same range (-2300 ppm/K), so the rhigh section holds the drop flat. Across process the two sections pull the other way: the current is higher at ff, where the bcs corner lowers rhigh by 25% and rppd by 10%. RN1 and RN2 were sized together in the headroom bench to centre x4 at 125 C.

| Corner | x4 at 0.5 V (mV) | x4 - vdsat4a (mV) | 0.5 V - x4 - vdsat6 (mV) | headroom_margin (mV), worst device |
|---|---|---|---|---|
| tt | 228.7 | 98.7 | 147.1 | 98.7, M4a |
| ss_cold | 206.3 | 103.3 | 195.7 | 67.4, M9 |
| ss_hot | 253.4 | 88.4 | 87.8 | 87.8, M6 |
| ff_cold | 206.3 | 97.2 | 190.6 | 76.4, M9 |
| ff_hot | 253.5 | 81.3 | 81.6 | 79.7, M7 |
| sf_hot (sf, 3.0 V, 125 C) | 246.1 | 78.3 | 92.7 | 78.3, M4a |
| fs_hot (fs, 3.6 V, 125 C) | 264.5 | 95.9 | 73.5 | 73.5, M6 |
| sf_hot with wcs passives | 250.5 | 86.2 | 91.3 | 86.2, M4a |
| fs_hot with bcs passives | 256.5 | 83.3 | 77.9 | 77.9, M6 |

The last column is `signoff sim signoff/foster_mux.toml headroom --corner C` (and `crossings/foster_mux_crossings.toml` for sf_hot and fs_hot), the device margins and x4 come from a scratch copy of the same bench that prints every device, both at commit d895489. The bias is its schematic there and the OTA core its extracted layout. With the bias extracted (a scratch copy of `signoff/foster_mux.toml` with the bias's layout key set) headroom_margin reads the same to 0.01 mV. The two wcs and bcs rows are scratch corners, not in the crossings file. The old VCN read 33.6 mV (M4a, x4 at 201.6 mV) at sf_hot and 44.7 mV (M6, x4 at 293.3 mV) at fs_hot, and 26.1 mV and 26.3 mV with those passives (same benches, commit 01dd928).

The worst device at ss_cold and ff_cold is M9 on the VCP side, which this change leaves alone.

## Start-up

The start-up senses the reference and acts only while it is dead. A chain of ten long PMOS devices (0.3/10 um, gates on VSS) pulls the node sk towards VDD33 with at most 0.50 uA (ff_cold). MNS, half of MNB, sinks half the reference current from sk. While the reference is dead MNS is off, sk rises and MST (0.3/1 um) pulls VBP towards vgn, which starts both branches. Once half the reference current exceeds the chain's current, near a quarter of the running current, MNS takes sk to VSS and MST is off. In the dead state the start-up pulls 50 uA (ss_hot) to 141 uA (ff_cold) at DC, against 0.42 to 1.22 uA for the old permanent leak (scratch operating points of the start-up devices with VBP at VDD33 and vgn at VSS), so it also acts at DC (R6).

MSD empties sk while BIAS_EN is low and MUS opens the chain, so the start-up draws nothing asleep and every wake re-arms it from sk at VSS. The chain node su10 sits at VDD33 while asleep, and its 150 fF cap_cmim (Csu) lifts sk by charge sharing as soon as MUS closes at wake, so after a long sleep MST acts at once. MUP, a short PMOS on EN, recharges Csu from VDD33 while asleep, so a one-cycle sleep and the first wake after power-up arm the start-up in the same way. A 24 fF cap_cmim on sk (Csk) keeps sk within 42 mV of VSS when ENB falls.

| Corner | iref_ua | long sleep (ns) | one-cycle sleep (ns) | settle_ns, schematic | settle_ns, extracted | startup_peak_ua | startup_idle_ua |
|---|---|---|---|---|---|---|---|
| tt | 4.01 | 126.9 | 131.8 | 131.8 | 227.7 | 31.7 | 0.30 |
| ss_cold | 2.82 | 226.2 | 203.4 | 226.2 | 353.8 | 26.8 | 0.28 |
| ss_hot | 4.24 | 158.7 | 158.0 | 158.7 | 259.3 | 16.7 | 0.17 |
| ff_cold | 4.09 | 106.8 | 106.6 | 106.8 | 201.8 | 57.0 | 0.50 |
| ff_hot | 5.97 | 136.7 | 135.7 | 136.7 | 132.9 | 35.9 | 0.30 |

The schematic figures are `signoff sim signoff/foster_mux.toml startup --corner C` on commit d895489, with the OTA core extracted. The extracted column is `signoff run signoff/bias.toml` on the same commit, where the bias is its extracted layout and the OTA core its schematic (the row bias_startup, at most 1000 ns). settle_ns is the worse of the two cases, the time from EN to the last exit of the reference current from a 1% band. With both blocks extracted (scratch copy of `signoff/foster_mux.toml` with the bias's layout key) settle_ns reads 246.6, 388.4, 286.8, 210.1 and 123.8 ns at the five corners in the same order.

The bench reads every current from outside the block, because an extracted bias numbers its devices afresh. Bench copies of MP1, MST and MU9 sit on copies of their own terminal voltages (ideal sources that follow VBP, vgn, sk, su9, su10 and VDD33, which extraction keeps by name), and each copy's current is read through a 0 V source. A copy draws nothing from the bias and carries exactly its device's current, so iref_ua is MP1's current (4.01044 uA against 4.01044 uA from the device itself at tt, schematic), startup_peak_ua is MST's largest current after the long sleep, startup_share_pct its current over the reference current once running (below 1e-6 %), and startup_idle_ua the chain current while running, which flows from VDD33 into MNS without entering the reference. The headroom, gain and ramp benches read iref_ua from the same MP1 copy.

The bench starts from the awake operating point, sleeps from 0.2 to 2.2 us (the long sleep) and for one 50 ns cycle at 4.2 us, and charges a reference that never restarts with the whole window (about 1950 ns). Every bias node is driven to a rail within a few ns of BIAS_EN falling, so 2 us of sleep leaves the bias in its power-down state.

The extracted start-up is slower, 353.8 ns against 226.2 ns at ss_cold. Csu arms sk by charge sharing, and the drawn sk carries 32 fF of wiring (its trunk and the tracks to MNS, MSD, MST, MUS and Csk), so the charge that Csu shares at wake lifts sk less far. Scratch copies of `startup` at tt (schematic, commit b42efea) with 32 fF added on sk alone moved the long-sleep figure from 126.9 to 176.9 ns, more than 51 fF on VBP (150.4 ns) or 39 fF on vgn (137.7 ns) did.

## Power-down

With EN low, MDp1 and MDp2 pull VBP and VCP to VDD, MDn1 and MDn2 pull VCN and vgn to VSS, MSD pulls sk to VSS, so MST is off, and MUS opens the chain. Every branch, R1, RN1 and RN2 included, is then off. `pd` at ff_hot (schematic, commit d895489) reads 1.53 nA for the bias and 67.5 nA for the macro. All of these devices are on VDD33 with L of at least 0.6 um.

## Layout

`layout/bias.py` draws the block with the primitives of `layout/draw.py`, reading every size from `cells/bias.spice`. `make layout` writes `build/gds/bias.gds`.

![bias layout](bias_layout.png)

The block is 53.4 um by 60.2 um (`bias.area_um2` = 3215.5 um2). From west to east it holds the start-up chain, the resistors, the channel of Metal3 trunks, and the NMOS region (bottom) with the PMOS region (top) above it, as in the OTA core.

| Place | Contents |
|---|---|
| west | the start-up chain, two rows of five 0.3/10 um devices drawn as one column with its own NWell and ntap ring on VDD; the rows share one poly bar on VSS between them, and Cs1 to Cs9 sit over the rows, each bottom plate reached by a via stack beside its node |
| resistors | dummy, R1, RN2, dummy (rppd 0.5/50.3 um each, straight), then RN1 (rhigh 1/20.8 um); each a step of 0.8 um lower than the last, so no two end wires cross the channel at one height |
| channel | 13 trunks, the seven ports first |
| east, bottom | ptap ring on VSS: MNA MNB with dummies; MNC, MNS and M6r; the power-down pulls MSD, MDn1, MDn2; MST. Csu and Csk over the first two bands, bottom plates on the ring |
| east, top | NWell and ntap ring on VDD: MP2, MP1, MP2, MPN; Mr9 and Mr7; MDp1, MDp2 and MUP; MUS |

Port pins (pin and text on Metal3) sit at the top of their trunks. The capacitors keep to Metal5 and TopMetal1, and every wire under them to Metal1 to Metal4.

### Matching

| Group | Pattern | Dummies |
|---|---|---|
| 1:4 PMOS pair | MP2 (2 fingers), MP1, MP2 (2 fingers) in one row, MP1 in the middle, so both share one centroid | one finger at each end of each MP2 half, on rs |
| NMOS mirror | MNA MNB MNB MNA, one finger each | one finger at each end, on VBP |
| R1 and RN2 | each one straight piece, side by side | an rppd of R1's size on each side, both ends on VSS |

The start-up (chain, MUS, MUP, MSD, MST, MNS) and the power-down switches (MDp1, MDp2, MDn1, MDn2) sit in their own bands or units, outside the matched groups. Units with dummies are strapped below, because their dummies tie their gates above, and a strap across a dummy tie shorts the two nets.

### Sign-off

`signoff run signoff/bias.toml` (commit d895489) ends `SIGNOFF PASS bias`: no DRC error in KLayout's deck, LVS matches, bias_startup is met on the extracted bias at all five corners (353.8 ns worst, ss_cold), and `bias.area_um2` = 3215.5 um2 with 253.8 fF of wiring (`bias.wiring_fF`). The area is 29% over the 2500 um2 aim. The chain's 100 um of 0.3 um-wide gate sets the block's height (58.5 um with its ring) and the two 50 um rppd resistors the next column, while the eight device bands of the east, one for each strapped gate net, leave room beside the narrow switch bands. Magic extracts each rppd body as a floating net of about 6.7 fF, so R1's and RN2's own capacitance to the substrate does not load rs or rn in the extracted netlist.

`python3 layout/ota_core.py` still writes a GDS of the same geometry as before the additions to `layout/draw.py` (compared polygon by polygon).

## Results

All runs on commit d895489, five locked corners. Schematic: `signoff sim signoff/foster_mux.toml BENCH --corner C` with the bias as its schematic and the OTA core extracted. Extracted: the same benches in a scratch copy of `signoff/foster_mux.toml` with the bias's layout key set, so both blocks are extracted.

| Bench, figure | Limit | View | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| headroom, headroom_mv | at least 50 mV | schematic | 98.7 | 67.4 | 87.8 | 76.4 | 79.7 |
| headroom, headroom_mv | | extracted | 98.7 | 67.4 | 87.8 | 76.4 | 79.7 |
| gain, dc_gain_db | at least 66 dB | schematic | 81.66 | 82.30 | 80.95 | 80.94 | 79.42 |
| gain, dc_gain_swing_db | at least 66 dB | schematic | 76.46 | 78.09 | 73.00 | 75.90 | 70.59 |
| gain, dc_gain_swing_db | | extracted | 76.46 | 78.09 | 73.00 | 75.90 | 70.59 |
| loop, phase_margin_deg | at least 60 deg | schematic | 69.24 | 71.57 | 72.70 | 64.38 | 65.72 |
| loop, phase_margin_deg | | extracted | 69.26 | 71.58 | 72.71 | 64.40 | 65.75 |
| loop, unity_mhz | | extracted | 17.88 | 14.75 | 13.64 | 23.38 | 21.30 |
| startup, settle_ns | at most 1000 ns | schematic | 131.8 | 226.2 | 158.7 | 106.8 | 136.7 |
| startup, settle_ns | | extracted | 246.6 | 388.4 | 286.8 | 210.1 | 123.8 |
| ramp, chain_outside_mv | at most 50 mV | schematic | 18.7 | 14.8 | 14.3 | 24.4 | 26.3 |
| ramp, chain_outside_mv | | extracted | 17.6 | 18.3 | 19.5 | 17.0 | 21.2 |
| active, idd33_ua | at most 160 uA at tt | schematic | 120.4 | 84.1 | 127.1 | 123.1 | 180.3 |
| active, idd33_ua | | extracted | 120.4 | 84.1 | 127.1 | 123.1 | 180.3 |
| noise, input_nv (stretch) | at most 40 nV/rtHz | schematic | 26.95 | 24.20 | 33.13 | 22.35 | 30.63 |
| noise, op_fallback | at most 0 | schematic | 0 | 1 | 0 | 0 | 0 |
| noise, op_fallback | | extracted | 0 | 1 | 0 | 0 | 0 |

The gain at 1.0 V output is the same extracted (81.66 dB at tt, 79.42 dB at ff_hot). active_current is held at tt only. In the same tree `scan` at ss_cold read wakeup_us 0.606, settle_ns 161.3 and error_mv 0.138, `model` at ss_cold slew_up_vus 10.77 and error_pct 3.59, `pd` at ff_hot 67.5 nA, and `offset` at tt a sigma of 1.776 mV over 40 samples (all schematic bias, commit d895489).

noise_operating_point is missed at ss_cold: the noise bench's DC solution there comes only from ngspice's transient fallback, with the bias schematic or extracted (see below).

## Planted faults

| Patch | Slip | Run, in a copy of the worktree with the patch applied | Clean | Faulted |
|---|---|---|---|---|
| `tests/faults/startup_threshold_gate.patch` | MNS's gate on VBP instead of vgn | `signoff sim signoff/foster_mux.toml startup --corner tt` | 131.8 ns | 1948.9 ns, bias_startup missed |
| `tests/faults/reference_resistor_length.patch` | R1 twice as long (100.6 um) | `signoff sim signoff/foster_mux.toml model --corner ss_cold` | 10.77 V/us | 4.11 V/us, model_slew_up missed (model_wakeup 63.4% too) |

Both patches were made against commit d895489 and run on the schematic bias. The start-up patch also moves MNS into a band of its own in `layout/bias.py`, strapped to its gate net, so the drawn block makes the same slip. In copies where `make layout` was run after the patch, both faults were caught on the extracted bias as well: bias_startup 1948.9 ns at tt (`signoff sim signoff/bias.toml startup --corner tt`) and model_slew_up 4.11 V/us at ss_cold (`model` in a scratch copy of `signoff/foster_mux.toml` with the bias's layout key set). The resistor patch used to give R1 the length of the old VCN resistor RN (111.5 um). The VCN drop now ends in a copy of R1 itself, so that slip would change nothing, and the patch doubles R1 instead, which is the same kind of slip.

## Design failures

- **Start-up took 1350 ns at tt and never finished at ss_cold.** The first start-up was a leak from VDD into vgn through two long diodes. It carried only 0.08 uA at tt, and vgn took about 1 us to reach the NMOS threshold. The leak was moved to run from VBP to vgn.
- **Two-diode start-up stalled at ss_cold.** With two diodes between VBP and vgn, the chain stopped conducting once VBP - vgn fell to about two PMOS thresholds, about 2 V at -40 C. The chain got one diode and four long limiters.
- **The operating point failed at ss_cold in the start-up bench.** The sg13g2_buf_1 in front of the level shifter gave NaN node voltages at -40 C during the DC solution. The bench drives EN through two HV inverters on VDD33, which is the output stage of the level shifter.
- **Start-up stack kicked to -10 V at each wake.** Long limiters with their gates on ENB floated in power-down and coupled their channel charge into the stack when ENB fell. The gates went to VSS and a short switch on ENB took their place.
- **The permanent leak set 18% of the reference current (L5).** It ran for good (0.043 to 0.35 uA) and its spread entered every branch. It was replaced by the switched start-up above.
- **Chain gates on vgn kicked the chain above VDD33.** The first switched start-up had the chain gates on vgn, to cut the chain current while running. The 10 um gates coupled each vgn step into the chain, which reached 4.24 V at ff_cold (VDD33 3.6 V), and a strong arming switch that lifted sk to VDD33 in 1 ns drove su6 to -3.4 V at ss_cold (`scan` printed overstress_v 5.26 V on MU6). The gates went back to VSS with ten devices in place of seven to keep the chain under 0.5 uA, and sk is now emptied while asleep and lifted by the chain alone.
- **The chain drew 0.3 uA asleep.** With sk held at VSS by MSD and the chain gates on VSS, the chain conducted in power-down, and `pd` at ff_hot read 297.7 nA for the bias and 307.3 nA in all (limit 200 nA). MUS now opens the chain while asleep, and the bias reads 1.50 nA.
- **Closing the chain switch kicked the chain past VDD33.** With MUS alone, su10 fell from VDD33 into sk in about a nanosecond at wake, and su9, at the other end of the 10 um channel of MU9, rose to 3.76 V at ff_hot (VDD33 3.6 V, scratch transient of the startup bench). A longer MUS (0.3/2 and 0.3/4 um) still left 3.69 V. Csu limits the step, and the chain now stays within VDD33 at every corner (96 fF still left 3.63 V at ff_cold).
- **A series switch left a floating node.** A switch on EN in series with MST kept the armed start-up out of power-down, but the node between the two floated and was kicked 0.17 V below VSS at each sleep. Arming from sk at VSS removed the switch.
- **Slow arming after a short sleep or a power-up.** Csu was first recharged only through the 10 um chain. After a one-cycle sleep the chain had to lift sk by itself (619.9 ns at ss_cold), and a wake 0.8 us after the supply ramp left the reference dead for about 350 ns and VCN below 0.6 V for 1 us at ss_cold (scratch transient of the channel). MUP now recharges Csu while asleep. The one-cycle figure at ss_cold fell to 153 ns, and after the same ramp VBP came within 0.1 V of its final value in 50 ns.
- **The VCN replica scaled with the overdrive (L1).** The old replica, a copy of M6 over a triode device (Mr4) with its gate on VCN, put x4 55 mV above vdsat4a at ss_cold and 170 mV above it at ff_hot, which left M6 in triode at 0.5 V output at 125 C. A plain PMOS diode of 10/1 um held x4 within 4 mV over the five corners but at only 0.11 V. Raising the level by density spread it again (29 mV for 5/1 um), so the level comes from RN and the density from the 30/1 um that keeps the spread to 64 mV (0.200 to 0.264 V).
- **Channel charge pumped the chain below VSS.** A chain node has only the junctions of two 0.3 um wide devices. When VDD33 ramps, or MUP lifts su10 from near VSS at a sleep edge (after power-up or a short wake), the 0.3/10 um channels beside a node fill and the quasi-static model draws their charge from it at once. Scratch runs of `pd` recorded from t = 0 at tt (schematic, 100 ns ramp of both supplies) read -2.3 to -5.9 V on the chain (maximum step 1 ns and 0.1 ns alike), and with a 1 us ramp su9 still read -5.2 V when MUP switched on. MUP at 0.3/4 um left -3.5 V. The `ramp` bench now holds the case: the bias with the OTA as its load, VDD33 ramped from 0 V in 100 ns, one copy asleep through the ramp and then woken for 300 ns and for 2 us, the other awake through the ramp and put to sleep at 0.5 us, printing the worst excursion of any chain node or sk outside VSS and VDD33. Without a fix it read 4698 mV at tt and 3885 to 5424 mV over the five corners (`signoff sim signoff/foster_mux.toml ramp` with the earlier bias netlist, schematic). Three changes were tried, each in that bench or a scratch copy of its asleep half: the kit's non-quasi-static model for the chain devices (rfmode=1) left -0.26 V on su9 at ff_hot with the asleep ramp, but the startup bench then found no operating point at ss_cold, and a model switch is no circuit fix; 37 fF (5/5 um cap_cmim) from every chain node to VDD33 held the ramp to 18.4 mV but slowed the start-up after a long sleep from 200.7 to 285.5 ns at ss_cold, because the chain carries their charge into sk at wake; 6 fF (2/2 um) holds it to 26.1 mV at ff_hot (13.0 to 26.1 mV over the five corners) with the start-up at 212.6 ns at ss_cold (`signoff sim signoff/foster_mux.toml ramp` and `startup`, schematic). Cs1 to Cs9 are the 2/2 um capacitors, and the project row supply_ramp_chain holds the figure at 50 mV at every corner. Drawn first with their PLUS terminal on the chain node, they broke the operating points of gain and headroom at ss_cold and sent loop, startup and the model's decks to ngspice's transient fallback (clean-clone CI run of commit fbc863a): the kit's cap_cmim puts a 55 mohm plate resistor in series with PLUS, which hung an extra node off each high-impedance chain node. The same deck converged at once with ideal 6 fF capacitors or with the terminals swapped, so PLUS now sits on VDD33, and none of those benches falls back at any corner (`signoff sim` of gain, headroom, loop and startup, schematic with the extracted core). pd and scan still judge stress from the asleep state on, so the 100 ns ramp of the whole circuit is judged only for the chain.

- **VCN lost its margin at the skewed hot corners (V9).** The PMOS diode's Vsg plus an rppd drop tracked M6 over temperature but not over process skew: at sf, 125 C, 3.0 V x4 fell to 201.6 mV and M4a kept 33.6 mV, and at fs, 125 C, 3.6 V x4 rose to 293.3 mV and M6 kept 44.7 mV (`headroom`, schematic, commit 01dd928). The NMOS replica M6r over RN1 and RN2 replaced it. A first cut with a single rhigh of 0.5/22.2 um put x4 at 0.26 to 0.30 V, which left M6 38.6 mV at ss_hot; rhigh alone of the right value spread x4 by 45 mV between ss_hot and ff_hot (wcs against bcs), and with a copy of R1 in series the spread at 125 C fell to 18 mV (246 to 265 mV over the four hot corners).
- **Shorts between VBP, vgn and rs in the first layout.** The MP2 halves and the NMOS mirror carry dummies whose gates are tied to their outer net above the row, and the band strap (VBP, vgn) ran above the same row across those ties. Bands with dummies are strapped below now.
- **Metal2 to Metal4 under their minimum area at the via stacks.** Each landing between two vias was 0.3 um square (0.09 um2 against 0.144 um2). The stacks lengthen their inner landings to 0.5 um.
- **The noise bench's DC solution at ss_cold falls back to a transient.** With the new VCN the whole channel's operating point in `noise` at ss_cold comes from ngspice's transient fallback (op_fallback = 1), with the bias schematic or extracted; the bias with the OTA alone, under the same options (noopiter, rshunt 1e11), converges by gmin stepping. The transient solution is the awake state (VCN 0.980 V, x4 0.209 V, sk 14 mV at 1.0 V input). Tried in scratch copies of the bench, each at ss_cold: nodesets for x4r and rn, and for VCN at 0.95 V; nodesets for every switch-driver node; rshunt at 1e10 and 1e9 ohm; gminsteps 100; itl1 1000; gmin 1e-11; no noopiter; no rshunt. Tried in the bias: RN1 as rppd, ideal resistors, one resistor, the resistors swapped, the branch at twice the current, M6r at six fingers, the resistor above an NMOS diode to VSS, and the mirror at its old sizes. None converged by DC, while the old VCN (a PMOS diode) did. Nodesets on all 228 nodes of the channel, taken from the transient solution, did converge by gmin stepping. The noise bench now holds the signal path alone (channel note), which converges by DC at every corner with this bias.

## Later changes

Two changes followed the figures above, both from the stress benches of the whole channel. MDp3 (0.5/0.6 um, gate on EN) holds yr at VDD33 while asleep: with MDp1 pulling VCP to VDD33, Mr7 and Mr9 were both off and yr floated 0.19 to 0.31 V above VDD33 (`pd` and `ramp`). It sits in the band of MDp1, MDp2 and MUP. The Metal3 channel now has VSS between the enables and the internal trunks: ENB ran beside rn, coupled 2.6 fF into that 50 kohm node (extracted netlist) and kicked it 0.21 V below VSS at every wake, and with VSS between them it moves 0.08 V (scratch `ramp` at tt). The block is now 54.0 by 60.8 um, `bias.area_um2` = 3284 um2, and `signoff run signoff/bias.toml` ends SIGNOFF PASS.

## Open items

- The area is 3284 um2 against the 2500 um2 aim.
- The constant-gm reference still lets the branch currents rise from 2.82 uA (ss_cold) to 5.97 uA (ff_hot), so the macro draws 180.3 uA awake at ff_hot. A flatter current was tried with rsil in R1 (see the ota_core note) and did not pay for its area.
