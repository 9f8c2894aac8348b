.subckt seldrv S0 S1 S2 S3 G0 GB0 G1 GB1 G2 GB2 G3 GB3 VDD VSS

* RELEASE SENSE
* freeN is high once channel N is neither requested nor conducting. The NOR input on GN
* trips near the NMOS threshold, where that gate has stopped conducting for a 0.5 V tap.
* Its weak pull-up (0.3/4 um), gated by GN alone, sets the break, and the two inverters
* behind it give freeN a sharp edge, since a slow GBN edge would let the mux4 dummies
* release their charge before the main gate turns on.
XNR0a slow0 S0 VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
XNR0b slow0 G0 VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
XPR0 slow0 G0 VDD VDD sg13_hv_pmos w=0.3u l=4u ng=1   ; sets the break; SN overrides it only during a grant
XNB0a busy0 slow0 VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
XPB0a busy0 slow0 VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XNB0b free0 busy0 VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
XPB0b free0 busy0 VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1

XNR1a slow1 S1 VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
XNR1b slow1 G1 VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
XPR1 slow1 G1 VDD VDD sg13_hv_pmos w=0.3u l=4u ng=1
XNB1a busy1 slow1 VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
XPB1a busy1 slow1 VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XNB1b free1 busy1 VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
XPB1b free1 busy1 VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1

XNR2a slow2 S2 VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
XNR2b slow2 G2 VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
XPR2 slow2 G2 VDD VDD sg13_hv_pmos w=0.3u l=4u ng=1
XNB2a busy2 slow2 VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
XPB2a busy2 slow2 VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XNB2b free2 busy2 VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
XPB2b free2 busy2 VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1

XNR3a slow3 S3 VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
XNR3b slow3 G3 VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
XPR3 slow3 G3 VDD VDD sg13_hv_pmos w=0.3u l=4u ng=1
XNB3a busy3 slow3 VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
XPB3a busy3 slow3 VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XNB3b free3 busy3 VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
XPB3b free3 busy3 VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1

* CHANNEL 0
* GBN falls only while SN is high and every other channel is free, so no two channels are
* granted at once and a second request drops the first. GN follows one inverter later,
* which makes the NMOS gate the last to turn off and the one the others sense.
XNG0a GB0 S0 n0a VSS sg13_hv_nmos w=2u l=0.6u ng=1   ; four in series, about 0.5 um, for a few 100 ps into 35 fF
XNG0b n0a free1 n0b VSS sg13_hv_nmos w=2u l=0.6u ng=1
XNG0c n0b free2 n0c VSS sg13_hv_nmos w=2u l=0.6u ng=1
XNG0d n0c free3 VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1
* A stack node is cut off from both rails while its channel is not requested and another
* channel is busy, and it then sat 0.3 V below VSS for as long as the state lasted. The long
* pull-downs give each one a DC path to VSS in every state. They carry current only while a
* request waits for the old channel to free itself, a few ns, and about 1 uA then. A falling
* sense input couples each node below VSS through the gate above it, 0.56 V at tt with the
* node's junctions alone, so each node also carries 20 fF to VSS.
XKG0a n0a VDD VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1
XCK0a VSS n0a cap_cmim w=3.6u l=3.6u
XKG0b n0b VDD VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1
XCK0b VSS n0b cap_cmim w=3.6u l=3.6u
XKG0c n0c VDD VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1
XCK0c VSS n0c cap_cmim w=3.6u l=3.6u
XPG0a GB0 S0 VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
XPG0b GB0 free1 VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XPG0c GB0 free2 VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XPG0d GB0 free3 VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XNO0 G0 GB0 VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1   ; holds the off gate within 60 mV of VSS as mux_out steps
XPO0 G0 GB0 VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1
* The MOS capacitors, about 30 fF on Gn and 45 fF on GBn, hold each gate within 50 mV of its rail while a
* sense input or mux_out steps, because the driver that holds it is the one turning off.
* They sit in accumulation on the side where a kick would overstress the driver.
XCg0 VSS G0 VSS VSS sg13_hv_nmos w=4u l=1.6u ng=1
XCgb0 VDD GB0 VDD VDD sg13_hv_pmos w=6u l=1.6u ng=1

* CHANNEL 1
XNG1a GB1 S1 n1a VSS sg13_hv_nmos w=2u l=0.6u ng=1
XNG1b n1a free0 n1b VSS sg13_hv_nmos w=2u l=0.6u ng=1
XNG1c n1b free2 n1c VSS sg13_hv_nmos w=2u l=0.6u ng=1
XNG1d n1c free3 VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1
XKG1a n1a VDD VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1
XCK1a VSS n1a cap_cmim w=3.6u l=3.6u
XKG1b n1b VDD VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1
XCK1b VSS n1b cap_cmim w=3.6u l=3.6u
XKG1c n1c VDD VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1
XCK1c VSS n1c cap_cmim w=3.6u l=3.6u
XPG1a GB1 S1 VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
XPG1b GB1 free0 VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XPG1c GB1 free2 VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XPG1d GB1 free3 VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XNO1 G1 GB1 VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1
XPO1 G1 GB1 VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1
XCg1 VSS G1 VSS VSS sg13_hv_nmos w=4u l=1.6u ng=1
XCgb1 VDD GB1 VDD VDD sg13_hv_pmos w=6u l=1.6u ng=1

* CHANNEL 2
XNG2a GB2 S2 n2a VSS sg13_hv_nmos w=2u l=0.6u ng=1
XNG2b n2a free0 n2b VSS sg13_hv_nmos w=2u l=0.6u ng=1
XNG2c n2b free1 n2c VSS sg13_hv_nmos w=2u l=0.6u ng=1
XNG2d n2c free3 VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1
XKG2a n2a VDD VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1
XCK2a VSS n2a cap_cmim w=3.6u l=3.6u
XKG2b n2b VDD VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1
XCK2b VSS n2b cap_cmim w=3.6u l=3.6u
XKG2c n2c VDD VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1
XCK2c VSS n2c cap_cmim w=3.6u l=3.6u
XPG2a GB2 S2 VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
XPG2b GB2 free0 VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XPG2c GB2 free1 VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XPG2d GB2 free3 VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XNO2 G2 GB2 VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1
XPO2 G2 GB2 VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1
XCg2 VSS G2 VSS VSS sg13_hv_nmos w=4u l=1.6u ng=1
XCgb2 VDD GB2 VDD VDD sg13_hv_pmos w=6u l=1.6u ng=1

* CHANNEL 3
XNG3a GB3 S3 n3a VSS sg13_hv_nmos w=2u l=0.6u ng=1
XNG3b n3a free0 n3b VSS sg13_hv_nmos w=2u l=0.6u ng=1
XNG3c n3b free1 n3c VSS sg13_hv_nmos w=2u l=0.6u ng=1
XNG3d n3c free2 VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1
XKG3a n3a VDD VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1
XCK3a VSS n3a cap_cmim w=3.6u l=3.6u
XKG3b n3b VDD VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1
XCK3b VSS n3b cap_cmim w=3.6u l=3.6u
XKG3c n3c VDD VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1
XCK3c VSS n3c cap_cmim w=3.6u l=3.6u
XPG3a GB3 S3 VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
XPG3b GB3 free0 VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XPG3c GB3 free1 VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XPG3d GB3 free2 VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XNO3 G3 GB3 VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1
XPO3 G3 GB3 VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1
XCg3 VSS G3 VSS VSS sg13_hv_nmos w=4u l=1.6u ng=1
XCgb3 VDD GB3 VDD VDD sg13_hv_pmos w=6u l=1.6u ng=1

.ends
