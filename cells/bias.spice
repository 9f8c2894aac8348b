.subckt bias EN ENB VBP VCN VCP VDD VSS

* BETA MULTIPLIER
* MP1 is the unit of every PMOS current source on VBP. M0 in ota_core is 13 units, so the two
* change together.
XMP1 VBP VBP VDD VDD sg13_hv_pmos w=5.18u l=1u ; gm/ID 8 at L 1u: 0.772 uA/um, tt table, 4 uA
XMP2 vgn VBP rs VDD sg13_hv_pmos w=20.72u l=1u ng=4 ; four units
XR1 VDD rs VSS rppd w=0.5u l=50.3u b=0 ; about 26 kohm, 52 uA in M0 at tt
XMNA VBP vgn VSS VSS sg13_hv_nmos w=6.4u l=2u ng=2 ; gm/ID 10.2 at L 2u: 0.625 uA/um, tt table
XMNB vgn vgn VSS VSS sg13_hv_nmos w=6.4u l=2u ng=2 ; same as MNA

* START-UP
* While the reference is dead the chain pulls sk up and MST drags VBP towards vgn. MNS copies
* the reference and takes sk low once it runs, so no start-up current enters the running
* reference. While asleep MSD empties sk and MUS opens the chain, so the chain draws nothing and
* every wake re-arms the start-up. The chain gates sit on VSS, because a gate on a moving node
* kicks the whole chain past the rails through its 10 um channels.
* A chain node has only the junctions of two narrow devices, so a supply ramp or the MUP edge
* would pump it below VSS as the channels beside it fill. Cs1 to Cs9 tie every chain node to
* VDD33. Their PLUS terminal sits on VDD33 to keep the kit's plate resistor off the chain nodes,
* where it adds a high-impedance node that stalls the operating point at ss_cold.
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
XCs1 VDD su1 cap_cmim w=2u l=2u ; about 6 fF, small against Csu so arming stays fast
XCs2 VDD su2 cap_cmim w=2u l=2u
XCs3 VDD su3 cap_cmim w=2u l=2u
XCs4 VDD su4 cap_cmim w=2u l=2u
XCs5 VDD su5 cap_cmim w=2u l=2u
XCs6 VDD su6 cap_cmim w=2u l=2u
XCs7 VDD su7 cap_cmim w=2u l=2u
XCs8 VDD su8 cap_cmim w=2u l=2u
XCs9 VDD su9 cap_cmim w=2u l=2u
XMNS sk vgn VSS VSS sg13_hv_nmos w=3.2u l=2u ; half of MNB, trips near a quarter of the running current
XMST VBP sk vgn VSS sg13_hv_nmos w=0.3u l=1u
XMSD sk ENB VSS VSS sg13_hv_nmos w=0.3u l=0.6u
XCsk sk VSS cap_cmim w=4u l=4u ; keeps sk within 45 mV of VSS as ENB falls
XMUP su10 EN VDD VDD sg13_hv_pmos w=0.3u l=0.6u ; recharges Csu while asleep, so a short sleep or a power-up arms it too

* VCN
* M6r is M6 at its current density with its source at the same level, so VCN - Vgs6 puts the
* folding nodes at the drop on RN1 and RN2, 0.20 to 0.26 V at every corner. The rhigh section's
* negative TC cancels the rise of the constant-gm current with temperature, and the rppd section,
* a copy of R1, evens out process skew and the resistor corners.
XMPN VCN VBP VDD VDD sg13_hv_pmos w=5.18u l=1u ; one unit, 4 uA
XM6r VCN VCN x4r VSS sg13_hv_nmos w=24.6u l=1.5u ng=3 ; gm/ID 17.9 at L 1.5u: 0.163 uA/um, M6 density, 4 uA
XRN1 x4r rn VSS rhigh w=1u l=20.8u b=0 ; about 31 kohm at tt
XRN2 rn VSS VSS rppd w=0.5u l=50.3u b=0 ; copy of R1

* VCP REPLICA
* Mr9 in triode under the M7 copy leaves M9 about 0.1 V above its Vdsat at tt.
XMNC VCP vgn VSS VSS sg13_hv_nmos w=6.4u l=2u ng=2 ; copy of MNA, 4 uA
XMr7 VCP VCP yr VDD sg13_hv_pmos w=2.68u l=1u ng=2 ; gm/ID 6 at L 1u: 1.496 uA/um, tt table, M7 density
XMr9 yr VCP VDD VDD sg13_hv_pmos w=0.42u l=1u

* POWER-DOWN
XMDp1 VBP EN VDD VDD sg13_hv_pmos w=0.5u l=0.6u
XMDp2 VCP EN VDD VDD sg13_hv_pmos w=0.5u l=0.6u
XMDp3 yr EN VDD VDD sg13_hv_pmos w=0.5u l=0.6u ; yr sits between two off devices while asleep
XMDn1 VCN ENB VSS VSS sg13_hv_nmos w=0.5u l=0.6u
XMDn2 vgn ENB VSS VSS sg13_hv_nmos w=0.5u l=0.6u

.ends bias
