# bias

The reference is a self-biased beta multiplier on the PMOS side. MP2 is four units wide and has the rppd resistor R1 in its source, MP1 is one unit and diode-connected, and the NMOS mirror MNA MNB forces equal currents in both branches. The PMOS transconductance is then set by R1, so the gm of the input quad tracks it and f_u moves less over the corners than the branch currents do. VBP is the gate of MP1, and every PMOS current source biased from VBP is a whole number of MP1 units (M0 in the OTA is 13).

VCN is the source-gate voltage of a wide PMOS diode (MPD, 30/1 um, well on its source) plus the drop of one MP1 unit's current on the rppd resistor RN. At this density the Vsg of MPD moves with process and temperature as the Vgs of M6 does, so the folding nodes x3 and x4 sit at 0.20 to 0.26 V at every corner instead of following the overdrive. RN sets the level. VCP comes from a copy of M7 (Mr7) over a PMOS in triode (Mr9), which leaves M9 and M10 about 0.1 V above their vdsat at tt.

## Ports

| Port | Function |
|---|---|
| EN, ENB | BIAS_EN at 3.3 V and its complement |
| VBP | gate of the PMOS current sources |
| VCN | NMOS cascode gate |
| VCP | PMOS cascode gate |
| VDD, VSS | VDD33 and ground |

## Ratios shared with ota_core

| Bias device | Size (um) | OTA device it sets |
|---|---|---|
| MP1, MPN (unit) | 5.18/1 | M0 = 13 units, 67.34/1 |
| MPD, RN | 30/1, rppd 0.5/111.5 (58 kohm) | x3 and x4 through M5 M6 (160/1.5) |
| Mr7 | 2.68/1 at 4 uA | M7 M8, 17.4/1 at 26 uA |
| Mr9 | 0.42/1 | sets the drains of M9 and M10 |

R1 is rppd, 0.5 um by 50.3 um (about 26 kohm), trimmed so that M0 carries 52 uA at tt. No start-up current enters the reference any more, so R1 is shorter than the 58 um it needed with the old leak.

## Start-up

The start-up senses the reference and acts only while it is dead. A chain of ten long PMOS devices (0.3/10 um, gates on VSS) pulls the node sk towards VDD33 with at most 0.50 uA (ff_cold). MNS, half of MNB, sinks half the reference current from sk. While the reference is dead MNS is off, sk rises and MST (0.3/1 um) pulls VBP towards vgn, which starts both branches. Once half the reference current exceeds the chain's current, near a quarter of the running current, MNS takes sk to VSS and MST is off. In the dead state the start-up pulls 50 uA (ss_hot) to 141 uA (ff_cold) at DC, against 0.42 to 1.22 uA for the old permanent leak (scratch operating points of the start-up devices with VBP at VDD33 and vgn at VSS), so it also acts at DC (R6).

MSD empties sk while BIAS_EN is low and MUS opens the chain, so the start-up draws nothing asleep and every wake re-arms it from sk at VSS. The chain node su10 sits at VDD33 while asleep, and its 150 fF cap_cmim (Csu) lifts sk by charge sharing as soon as MUS closes at wake, so after a long sleep MST acts at once. MUP, a short PMOS on EN, recharges Csu from VDD33 while asleep, so a one-cycle sleep and the first wake after power-up arm the start-up in the same way. A 24 fF cap_cmim on sk (Csk) keeps sk within 42 mV of VSS when ENB falls.

| Corner | iref_ua | long sleep (ns) | one-cycle sleep (ns) | settle_ns | startup_peak_ua | startup_idle_ua | startup_share_pct |
|---|---|---|---|---|---|---|---|
| tt | 3.97 | 151.7 | 154.4 | 154.4 | 33.5 | 0.30 | 2e-20 |
| ss_cold | 2.78 | 165.5 | 153.0 | 165.5 | 28.6 | 0.28 | 4e-29 |
| ss_hot | 4.21 | 185.5 | 185.8 | 185.8 | 17.6 | 0.17 | 1e-14 |
| ff_cold | 4.02 | 136.3 | 138.5 | 138.5 | 59.2 | 0.50 | 4e-26 |
| ff_hot | 5.91 | 159.5 | 158.8 | 159.5 | 36.8 | 0.30 | 4e-13 |

Schematic figures from `signoff sim signoff/foster_mux.toml startup --corner CORNER`, with the bias loaded by ota_core and EN driven by two HV inverters on VDD33 from a 1 ns edge. settle_ns is the worse of the two cases, the time from EN to the last exit of the MP1 current from a 1% band. startup_peak_ua is the largest current of MST after the long sleep, startup_share_pct is its current over the running reference current, and startup_idle_ua is the chain current while running, which flows from VDD33 into MNS without entering the reference. The ss_cold figure is 165.5 ns against 588 ns with the old leak.

The bench starts from the awake operating point and sleeps from 0.2 to 2.2 us (the long sleep) and for one 50 ns cycle at 4.2 us. The old bench solved its sleeping operating point only through ngspice's transient fallback (L6). With the new start-up the sleeping point solved directly only with more iterations (itl1 1000), and then not at ff_cold even through the fallback, while the awake point solves directly at every corner with no fallback note. Every bias node is driven to a rail within a few ns of BIAS_EN falling, so 2 us of sleep leaves the bias in its power-down state. The bench charges a reference that never restarts with the whole window (about 1950 ns).

## Power-down

With EN low, MDp1 and MDp2 pull VBP and VCP to VDD, MDn1 and MDn2 pull VCN and vgn to VSS, MSD pulls sk to VSS, so MST is off, and MUS opens the chain. Every branch, R1 and RN included, is then off. `pd` at ff_hot (schematic) reads 1.50 nA for the bias and 11.16 nA for the macro. All of these devices are on VDD33 with L of at least 0.6 um.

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

## Open items

- The constant-gm reference still lets the branch currents rise from 2.78 uA (ss_cold) to 5.91 uA (ff_hot), so the OTA and bias draw 178 uA at ff_hot. A flatter current was tried with rsil in R1 (see the ota_core note) and did not pay for its area.
