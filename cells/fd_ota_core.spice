.subckt fd_ota_core INP INN OUTP OUTN CMC VBP VCN VCP EN ENB VDD VSS

* TAIL
* M0 is 13 fingers of the bias unit device MP1 (4 uA each), as in ota_core.
XM0 t0 VBP VDD VDD sg13_hv_pmos w=67.34u l=1u ng=13 ; gm/ID 8 at L 1u: 0.772 uA/um, tt table
XMS0 tail ENB t0 VDD sg13_hv_pmos w=40u l=0.6u ng=4 ; enable switch, about 40 mV at tt

* INPUT QUAD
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
XM11 g3 VCN d3b VSS sg13_hv_nmos w=80u l=1.5u ng=8 ; density of M5 at its current
XM12 g4 VCN d4b VSS sg13_hv_nmos w=80u l=1.5u ng=8 ; density of M6 at its current

* NMOS CASCODES
* Each folding branch feeds its own output cascode and, through a replica cascode and the small
* control device, the PMOS source of the other output. The replica is 0.8 of the output cascode
* at the same density and the control device carries the other 0.2, so the sources follow the
* input, never the outputs.
XM5 OUTN VCN x3 VSS sg13_hv_nmos w=80u l=1.5u ng=8 ; gm/ID 17.9 at L 1.5u: 0.163 uA/um, tt table, 13 uA
XM6 OUTP VCN x4 VSS sg13_hv_nmos w=80u l=1.5u ng=8 ; gm/ID 17.9 at L 1.5u: 0.163 uA/um, tt table, 13 uA
XM5r y5 VCN x3 VSS sg13_hv_nmos w=64u l=1.5u ng=8 ; 0.8 of M5, 10.4 uA
XM6r y6 VCN x4 VSS sg13_hv_nmos w=64u l=1.5u ng=8 ; 0.8 of M6, 10.4 uA

* COMMON-MODE CONTROL
* A higher CMC raises the output common mode. Mc5 and Mc6 are short and small, so CMC carries
* little capacitance and its pole stays well above the common-mode crossover.
XMc5 y5 CMC x3 VSS sg13_hv_nmos w=5.6u l=0.6u ; gm/ID 19 at L 0.6u: 0.457 uA/um, tt table, 2.6 uA
XMc6 y6 CMC x4 VSS sg13_hv_nmos w=5.6u l=0.6u ; as Mc5

* REPLICA DRAIN CASCODES
* Mk5 and Mk6 hold the replica and control drains near the output common mode, about 1 V at
* tt. With the drains on n5 and n6, 1.3 V higher, the replicas carried 0.88 of M5 instead of 0.8
* at ff_hot, and the common mode sat 13 mV above VCM.
* While asleep VCP is at VDD, so they conduct and hold y5 and y6 with n5 and n6.
XMk5 n5 VCP y5 VSS sg13_hv_nmos w=80u l=1.5u ng=8 ; density of M5, 13 uA
XMk6 n6 VCP y6 VSS sg13_hv_nmos w=80u l=1.5u ng=8 ; density of M6, 13 uA

* PMOS CASCODE MIRRORS
* n5 carries the x3 replica to the source of OUTP, n6 the x4 replica to the source of OUTN.
XM7 n5 VCP s7 VDD sg13_hv_pmos w=8.7u l=1u ; gm/ID 6 at L 1u: 1.496 uA/um, tt table, 13 uA
XM9 s7 n5 VDD VDD sg13_hv_pmos w=8.7u l=1u ; gm/ID 6 at L 1u: 1.496 uA/um, tt table, 13 uA
XM8 OUTP VCP s8 VDD sg13_hv_pmos w=8.7u l=1u ; gm/ID 6 at L 1u: 1.496 uA/um, tt table, 13 uA
XM10 s8 n5 VDD VDD sg13_hv_pmos w=8.7u l=1u ; gm/ID 6 at L 1u: 1.496 uA/um, tt table, 13 uA
XM13 n6 VCP s13 VDD sg13_hv_pmos w=8.7u l=1u ; as M7
XM15 s13 n6 VDD VDD sg13_hv_pmos w=8.7u l=1u ; as M9
XM14 OUTN VCP s14 VDD sg13_hv_pmos w=8.7u l=1u ; as M8
XM16 s14 n6 VDD VDD sg13_hv_pmos w=8.7u l=1u ; as M10

* OUTPUT BLEED
* In track both inputs follow the outputs, and with both above about VDD - 1.2 V the quad, the
* folding branches and the output sources all carry nothing, so the outputs could rest there.
* A bleed of about 0.15 uA at tt pulls them back into range, and the CMFB takes it up as a
* small shift of the control share.
XMBp OUTP VCN VSS VSS sg13_hv_nmos w=0.3u l=10u
XMBn OUTN VCN VSS VSS sg13_hv_nmos w=0.3u l=10u

* COMPENSATION
XCcp OUTP VSS cap_cmim w=40.8u l=40.8u
XRzp OUTP czp VSS rppd w=1u l=7.69u b=0
XCzp czp VSS cap_cmim w=31.6u l=31.6u
XCcn OUTN VSS cap_cmim w=40.8u l=40.8u
XRzn OUTN czn VSS rppd w=1u l=7.69u b=0
XCzn czn VSS cap_cmim w=31.6u l=31.6u

* POWER-DOWN
XMSg3 g3 ENB VSS VSS sg13_hv_nmos w=0.5u l=0.6u
XMSg4 g4 ENB VSS VSS sg13_hv_nmos w=0.5u l=0.6u
XMSx3 x3 ENB VSS VSS sg13_hv_nmos w=0.5u l=0.6u
XMSx4 x4 ENB VSS VSS sg13_hv_nmos w=0.5u l=0.6u
XMSd3b d3b ENB VSS VSS sg13_hv_nmos w=0.5u l=0.6u
XMSd4b d4b ENB VSS VSS sg13_hv_nmos w=0.5u l=0.6u
XMSop OUTP ENB VSS VSS sg13_hv_nmos w=0.5u l=0.6u
XMSon OUTN ENB VSS VSS sg13_hv_nmos w=0.5u l=0.6u
* The quad's gates sit on the tied bottom plates, so tail goes to VSS: pulled to VDD it turned
* the quad on into the folding-node pulls and drew 270 uA at ff_hot.
XMStail tail ENB VSS VSS sg13_hv_nmos w=0.5u l=0.6u
XMSn5 n5 EN VDD VDD sg13_hv_pmos w=0.5u l=0.6u
XMSn6 n6 EN VDD VDD sg13_hv_pmos w=0.5u l=0.6u
XMSt0 t0 EN VDD VDD sg13_hv_pmos w=0.5u l=0.6u
XMSs7 s7 EN VDD VDD sg13_hv_pmos w=0.5u l=0.6u
XMSs8 s8 EN VDD VDD sg13_hv_pmos w=0.5u l=0.6u
XMSs13 s13 EN VDD VDD sg13_hv_pmos w=0.5u l=0.6u
XMSs14 s14 EN VDD VDD sg13_hv_pmos w=0.5u l=0.6u

.ends fd_ota_core
