.subckt ota_core INP INN OUT VBP VCN VCP EN ENB VDD VSS

* TAIL
* M0 is 13 fingers of the bias unit device MP1 (4 uA each), so change both together.
XM0 t0 VBP VDD VDD sg13_hv_pmos w=67.34u l=1u ng=13 ; gm/ID 8 at L 1u: 0.772 uA/um, tt table
XMS0 tail ENB t0 VDD sg13_hv_pmos w=40u l=0.6u ng=4 ; enable switch, about 40 mV at tt

* INPUT QUAD
* Wells are tied to the tail, which keeps Vsg free of body effect at 1.7 V input.
XM1a x3 INP tail tail sg13_hv_pmos w=44.8u l=0.6u ng=8 ; gm/ID 14 at L 0.6u: 0.290 uA/um, tt table, 13 uA
XM1b g4 INP tail tail sg13_hv_pmos w=44.8u l=0.6u ng=8 ; gm/ID 14 at L 0.6u: 0.290 uA/um, tt table, 13 uA
XM2a x4 INN tail tail sg13_hv_pmos w=44.8u l=0.6u ng=8 ; gm/ID 14 at L 0.6u: 0.290 uA/um, tt table, 13 uA
XM2b g3 INN tail tail sg13_hv_pmos w=44.8u l=0.6u ng=8 ; gm/ID 14 at L 0.6u: 0.290 uA/um, tt table, 13 uA

* CROSS-COUPLED 3:1 MIRRORS
XM3b d3b g3 VSS VSS sg13_hv_nmos w=37.6u l=1u ng=4 ; gm/ID 16.7 at L 1u: 0.346 uA/um, tt table, 13 uA
XM3a x3 g3 VSS VSS sg13_hv_nmos w=112.8u l=1u ng=12 ; same density as M3b, 39 uA
XM4b d4b g4 VSS VSS sg13_hv_nmos w=37.6u l=1u ng=4 ; gm/ID 16.7 at L 1u: 0.346 uA/um, tt table, 13 uA
XM4a x4 g4 VSS VSS sg13_hv_nmos w=112.8u l=1u ng=12 ; same density as M4b, 39 uA

* DRAIN-MATCHING CASCODES
XM11 g3 VCN d3b VSS sg13_hv_nmos w=80u l=1.5u ng=8 ; density of M5 at half its current
XM12 g4 VCN d4b VSS sg13_hv_nmos w=80u l=1.5u ng=8 ; density of M6 at half its current

* NMOS CASCODES
* L is 1.5u for gain at 0.5 V output, where M6 sits about 70 mV from triode at 125 C.
XM5 n5 VCN x3 VSS sg13_hv_nmos w=160u l=1.5u ng=16 ; gm/ID 17.9 at L 1.5u: 0.163 uA/um, tt table, 26 uA
XM6 OUT VCN x4 VSS sg13_hv_nmos w=160u l=1.5u ng=16 ; gm/ID 17.9 at L 1.5u: 0.163 uA/um, tt table, 26 uA

* PMOS CASCODE MIRROR
XM7 n5 VCP s7 VDD sg13_hv_pmos w=17.4u l=1u ng=2 ; gm/ID 6 at L 1u: 1.496 uA/um, tt table, 26 uA
XM8 OUT VCP s8 VDD sg13_hv_pmos w=17.4u l=1u ng=2 ; gm/ID 6 at L 1u: 1.496 uA/um, tt table, 26 uA
XM9 s7 n5 VDD VDD sg13_hv_pmos w=17.4u l=1u ng=2 ; gm/ID 6 at L 1u: 1.496 uA/um, tt table, 26 uA
XM10 s8 n5 VDD VDD sg13_hv_pmos w=17.4u l=1u ng=2 ; gm/ID 6 at L 1u: 1.496 uA/um, tt table, 26 uA

* COMPENSATION
* Cc is 2.5 pF on OUT with 1.5 pF behind 2 kohm of rppd. The + input hangs on the mux
* resistance, so the signal coupled through the quad costs about 7 degrees at f_u, and the wide
* mirrors and cascodes that 0.5 V output needs at 125 C add their own poles. The zero near 50 MHz
* makes up for both. Keep most of the capacitance on OUT itself, because the output switch's
* charge splits by the impedance on each side and a resistor in front of all of Cc moved the held
* sample by 4.7 mV at ss_cold.
XCc OUT VSS cap_cmim w=40.8u l=40.8u
XRz OUT cz VSS rppd w=1u l=7.69u b=0
XCz cz VSS cap_cmim w=31.6u l=31.6u

* POWER-DOWN
* Every node that the switches would leave floating is held at a rail while asleep. Left to
* leakage, s8 sat near 0 V, and the fall of n5 at wake coupled it to -0.63 V through M10, and
* the fall of VCN at sleep coupled x3 below ground through M5.
XMSg3 g3 ENB VSS VSS sg13_hv_nmos w=0.5u l=0.6u
XMSg4 g4 ENB VSS VSS sg13_hv_nmos w=0.5u l=0.6u
XMSx3 x3 ENB VSS VSS sg13_hv_nmos w=0.5u l=0.6u
XMSx4 x4 ENB VSS VSS sg13_hv_nmos w=0.5u l=0.6u
* d3b and d4b sit between a mirror and its cascode, both off while asleep, and the sleep edges
* pumped them 0.28 to 0.38 V below VSS in the ramp bench.
XMSd3b d3b ENB VSS VSS sg13_hv_nmos w=0.5u l=0.6u
XMSd4b d4b ENB VSS VSS sg13_hv_nmos w=0.5u l=0.6u
XMSn5 n5 EN VDD VDD sg13_hv_pmos w=0.5u l=0.6u
XMSt0 t0 EN VDD VDD sg13_hv_pmos w=0.5u l=0.6u
XMSs7 s7 EN VDD VDD sg13_hv_pmos w=0.5u l=0.6u
XMSs8 s8 EN VDD VDD sg13_hv_pmos w=0.5u l=0.6u

.ends ota_core
