.subckt bias EN ENB VBP VCN VCP VDD VSS

* BETA MULTIPLIER
* MP1 is the VBP unit device. The OTA tail M0 is 13 of these fingers, so keep both in step.
XMP1 VBP VBP VDD VDD sg13_hv_pmos w=5.18u l=1u ; gm/ID 8 at L 1u: 0.772 uA/um, tt table, 4 uA
XMP2 vgn VBP rs VDD sg13_hv_pmos w=20.72u l=1u ng=4 ; four units
XR1 VDD rs VSS rppd w=0.5u l=50.3u b=0 ; about 26 kohm, trimmed for 52 uA in M0 at tt
XMNA VBP vgn VSS VSS sg13_hv_nmos w=6u l=2u ; gm/ID 10 at L 2u: 0.664 uA/um, tt table
XMNB vgn vgn VSS VSS sg13_hv_nmos w=6u l=2u ; gm/ID 10 at L 2u: 0.664 uA/um, tt table

* START-UP
* While the reference is dead the chain pulls sk up and MST drags VBP towards vgn. MNS copies
* the reference and takes sk low once it runs, so no start-up current enters the running
* reference. MSD empties sk while asleep, so every wake re-arms the start-up, and MUS opens the
* chain so that it draws nothing then. The chain gates stay on VSS. On vgn they kicked the chain
* 0.6 V above VDD33 at each wake. Csu keeps the step at su10 small when MUS closes, because a fast
* step at one end of a 10 um channel drove the node at its other end past VDD33.
* A chain node has only the junctions of two narrow devices. When VDD33 ramps, or MUP lifts su10,
* the channels beside it fill and draw their charge from it, which pumped the chain to -5.4 V at
* ff_hot on a 100 ns supply ramp (ramp bench). Cs1 to Cs9 tie every chain node to VDD33, so each
* follows the supply. 37 fF each held the ramp to 18 mV but slowed the start-up after a long sleep
* from 201 to 286 ns at ss_cold, because the chain then carries their charge into sk.
* Their PLUS terminal is on VDD33. The other way round, the model's 55 mohm plate resistor hung
* a node off each chain node, and the operating points of gain, headroom and startup failed at
* ss_cold.
XMU0 su1 VSS VDD VDD sg13_hv_pmos w=0.3u l=10u
XMU1 su2 VSS su1 VDD sg13_hv_pmos w=0.3u l=10u
XMU2 su3 VSS su2 VDD sg13_hv_pmos w=0.3u l=10u
XMU3 su4 VSS su3 VDD sg13_hv_pmos w=0.3u l=10u
XMU4 su5 VSS su4 VDD sg13_hv_pmos w=0.3u l=10u
XMU5 su6 VSS su5 VDD sg13_hv_pmos w=0.3u l=10u
XMU6 su7 VSS su6 VDD sg13_hv_pmos w=0.3u l=10u
XMU7 su8 VSS su7 VDD sg13_hv_pmos w=0.3u l=10u
XMU8 su9 VSS su8 VDD sg13_hv_pmos w=0.3u l=10u
XMU9 su10 VSS su9 VDD sg13_hv_pmos w=0.3u l=10u
XMUS sk ENB su10 VDD sg13_hv_pmos w=0.3u l=0.6u ; opens the chain while asleep
XCsu su10 VSS cap_cmim w=10u l=10u ; arms sk by charge sharing at wake
XCs1 VDD su1 cap_cmim w=2u l=2u ; about 6 fF: ramp within 26 mV, start-up 213 ns at ss_cold
XCs2 VDD su2 cap_cmim w=2u l=2u
XCs3 VDD su3 cap_cmim w=2u l=2u
XCs4 VDD su4 cap_cmim w=2u l=2u
XCs5 VDD su5 cap_cmim w=2u l=2u
XCs6 VDD su6 cap_cmim w=2u l=2u
XCs7 VDD su7 cap_cmim w=2u l=2u
XCs8 VDD su8 cap_cmim w=2u l=2u
XCs9 VDD su9 cap_cmim w=2u l=2u
XMNS sk vgn VSS VSS sg13_hv_nmos w=3u l=2u ; half of MNB, trips near a quarter of the running current
XMST VBP sk vgn VSS sg13_hv_nmos w=0.3u l=1u
XMSD sk ENB VSS VSS sg13_hv_nmos w=0.3u l=0.6u
XCsk sk VSS cap_cmim w=4u l=4u ; keeps sk within 45 mV of VSS as ENB falls
XMUP su10 EN VDD VDD sg13_hv_pmos w=0.3u l=0.6u ; recharges Csu while asleep, so a short sleep or a power-up arms it too

* VCN
* VCN is the Vsg of a wide PMOS diode plus a drop on RN. At this density the Vsg tracks the Vgs
* of M6 over process and temperature, so the folding nodes sit at 0.20 to 0.26 V at every corner
* instead of following the overdrive. RN sets the level and was trimmed in the headroom bench.
XMPN VCN VBP VDD VDD sg13_hv_pmos w=5.18u l=1u ; one unit, 4 uA
XRN VCN vp VSS rppd w=0.5u l=111.5u b=0 ; about 58 kohm
XMPD vp VSS VSS vp sg13_hv_pmos w=30u l=1u ng=3 ; gm/ID 15 at L 1u: 0.136 uA/um, tt table, well on its source

* VCP REPLICA
* Mr9 in triode under the M7 copy leaves M9 about 0.1 V above its Vdsat at tt.
XMNC VCP vgn VSS VSS sg13_hv_nmos w=6u l=2u ; copy of MNA, 4 uA
XMr7 VCP VCP yr VDD sg13_hv_pmos w=2.68u l=1u ; gm/ID 6 at L 1u: 1.496 uA/um, tt table, M7 density
XMr9 yr VCP VDD VDD sg13_hv_pmos w=0.42u l=1u ; trimmed in the headroom bench

* POWER-DOWN
XMDp1 VBP EN VDD VDD sg13_hv_pmos w=0.5u l=0.6u
XMDp2 VCP EN VDD VDD sg13_hv_pmos w=0.5u l=0.6u
XMDn1 VCN ENB VSS VSS sg13_hv_nmos w=0.5u l=0.6u
XMDn2 vgn ENB VSS VSS sg13_hv_nmos w=0.5u l=0.6u

* WIRE LOADS
XCw1 VBP VSS cparasitic c=30f
XCw2 VCN VSS cparasitic c=30f
XCw3 VCP VSS cparasitic c=30f
XCw4 vgn VSS cparasitic c=10f

.ends bias
