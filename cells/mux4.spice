.subckt mux4 IN0 IN1 IN2 IN3 SEL0 SEL0B SEL1 SEL1B SEL2 SEL2B SEL3 SEL3B OUT VDD VSS

* CHANNEL 0
* The gates keep minimum L. An off channel has its gates driven past the 0.5 to 1.7 V signal
* range, so three off channels leak below 0.4 nA into OUT at ff_hot, about 5 uV on 12 kohm.
* The pair is sized at the top of the range at ss_cold, where body effect leaves both devices
* near cut-off. Body effect lifts the tables' VTH (0.72 and 0.71 V) by 0.29 V (NMOS, source at
* 1.7 V) and 0.47 V (PMOS, 1.3 V below its well), which leaves 0.29 and 0.52 V of overdrive. The
* table's saturated gm is no guide to a switch in triode, so R times W comes from a DC sweep at
* that point: 7.3 kohm um (NMOS) and 16.8 kohm um (PMOS) for 4 um fingers, less for narrower
* ones. 5.6 and 4.2 um in two fingers give 820 ohm, 18% inside the 1 kohm budget, and 1.44 kohm
* at ss_hot, where no row binds it.
* The dummies on OUT are half the switch and are on while the channel is off. The NMOS dummy
* is driven from SELn through a local inverter, so each dummy turns on just after its switch
* turns off and takes up the charge that the switch leaves on OUT during the break.
XR0 IN0 tap0 VSS rppd w=1u l=7.6u b=0                 ; 2.0 kohm at res_typ
XN0 tap0 SEL0 OUT VSS sg13_hv_nmos w=5.6u l=0.45u ng=2  ; VTH 0.72 V at L 0.45u, ss_cold table, carries the range up to 1.6 V
XP0 tap0 SEL0B OUT VDD sg13_hv_pmos w=4.2u l=0.4u ng=2  ; VTH 0.71 V at L 0.4u, ss_cold table, a quarter of the conductance at 1.7 V
XNI0 gd0 SEL0 VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
XPI0 gd0 SEL0 VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XDN0 OUT gd0 OUT VSS sg13_hv_nmos w=2.8u l=0.45u ng=1   ; half of XN0
XDP0 OUT SEL0 OUT VDD sg13_hv_pmos w=2.1u l=0.4u ng=1   ; half of XP0

* CHANNEL 1
XR1 IN1 tap1 VSS rppd w=1u l=7.6u b=0
XN1 tap1 SEL1 OUT VSS sg13_hv_nmos w=5.6u l=0.45u ng=2
XP1 tap1 SEL1B OUT VDD sg13_hv_pmos w=4.2u l=0.4u ng=2
XNI1 gd1 SEL1 VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
XPI1 gd1 SEL1 VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XDN1 OUT gd1 OUT VSS sg13_hv_nmos w=2.8u l=0.45u ng=1
XDP1 OUT SEL1 OUT VDD sg13_hv_pmos w=2.1u l=0.4u ng=1

* CHANNEL 2
XR2 IN2 tap2 VSS rppd w=1u l=7.6u b=0
XN2 tap2 SEL2 OUT VSS sg13_hv_nmos w=5.6u l=0.45u ng=2
XP2 tap2 SEL2B OUT VDD sg13_hv_pmos w=4.2u l=0.4u ng=2
XNI2 gd2 SEL2 VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
XPI2 gd2 SEL2 VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XDN2 OUT gd2 OUT VSS sg13_hv_nmos w=2.8u l=0.45u ng=1
XDP2 OUT SEL2 OUT VDD sg13_hv_pmos w=2.1u l=0.4u ng=1

* CHANNEL 3
XR3 IN3 tap3 VSS rppd w=1u l=7.6u b=0
XN3 tap3 SEL3 OUT VSS sg13_hv_nmos w=5.6u l=0.45u ng=2
XP3 tap3 SEL3B OUT VDD sg13_hv_pmos w=4.2u l=0.4u ng=2
XNI3 gd3 SEL3 VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
XPI3 gd3 SEL3 VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XDN3 OUT gd3 OUT VSS sg13_hv_nmos w=2.8u l=0.45u ng=1
XDP3 OUT SEL3 OUT VDD sg13_hv_pmos w=2.1u l=0.4u ng=1

.ends
