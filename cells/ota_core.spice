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
XM3b d3b g3 VSS VSS sg13_hv_nmos w=14u l=1u ng=2 ; gm/ID 12 at L 1u: 0.934 uA/um, tt table, 13 uA
XM3a x3 g3 VSS VSS sg13_hv_nmos w=42u l=1u ng=6 ; same density as M3b, 39 uA
XM4b d4b g4 VSS VSS sg13_hv_nmos w=14u l=1u ng=2 ; gm/ID 12 at L 1u: 0.934 uA/um, tt table, 13 uA
XM4a x4 g4 VSS VSS sg13_hv_nmos w=42u l=1u ng=6 ; same density as M4b, 39 uA

* DRAIN-MATCHING CASCODES
XM11 g3 VCN d3b VSS sg13_hv_nmos w=26.7u l=1u ng=3 ; density of M5 at half its current
XM12 g4 VCN d4b VSS sg13_hv_nmos w=26.7u l=1u ng=3 ; density of M6 at half its current

* NMOS CASCODES
XM5 n5 VCN x3 VSS sg13_hv_nmos w=53.4u l=1u ng=6 ; gm/ID 15 at L 1u: 0.486 uA/um, tt table, 26 uA
XM6 OUT VCN x4 VSS sg13_hv_nmos w=53.4u l=1u ng=6 ; gm/ID 15 at L 1u: 0.486 uA/um, tt table, 26 uA

* PMOS CASCODE MIRROR
XM7 n5 VCP s7 VDD sg13_hv_pmos w=17.4u l=1u ng=2 ; gm/ID 6 at L 1u: 1.496 uA/um, tt table, 26 uA
XM8 OUT VCP s8 VDD sg13_hv_pmos w=17.4u l=1u ng=2 ; gm/ID 6 at L 1u: 1.496 uA/um, tt table, 26 uA
XM9 s7 n5 VDD VDD sg13_hv_pmos w=17.4u l=1u ng=2 ; gm/ID 6 at L 1u: 1.496 uA/um, tt table, 26 uA
XM10 s8 n5 VDD VDD sg13_hv_pmos w=17.4u l=1u ng=2 ; gm/ID 6 at L 1u: 1.496 uA/um, tt table, 26 uA

* COMPENSATION
* Cc is 2.5 pF rather than 1.5 pF because the + input hangs on the mux resistance, and the signal
* coupled through the quad costs about 7 degrees at f_u. The larger load keeps ff_cold above 60 degrees.
XCc OUT VSS cap_cmim w=40.8u l=40.8u

* POWER-DOWN
* With EN low the tail switch opens first, so these pulls never carry a bias current.
XMSg3 g3 ENB VSS VSS sg13_hv_nmos w=0.5u l=0.6u
XMSg4 g4 ENB VSS VSS sg13_hv_nmos w=0.5u l=0.6u
XMSn5 n5 EN VDD VDD sg13_hv_pmos w=0.5u l=0.6u

.ends ota_core
