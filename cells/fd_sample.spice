.subckt fd_sample INP INN XP XN OUTP OUTN SI SIB AZ AZB FLIP FLIPB EQ EQB TIE VDD VSS

* SAMPLING CAPACITORS
XCsp top_p XP cap_cmim w=18.25u l=18.25u ; 0.5 pF
XCsn top_n XN cap_cmim w=18.25u l=18.25u ; 0.5 pF

* INPUT SWITCHES
* The pair is the mux channel's, about 820 ohm at ss_cold over 0.5 to 1.7 V, so SI adds less
* than 1 ns to the 8 ns track constant.
XNSIp INP SI top_p VSS sg13_hv_nmos w=5.6u l=0.45u ng=2
XPSIp INP SIB top_p VDD sg13_hv_pmos w=4.2u l=0.4u ng=2
XNSIn INN SI top_n VSS sg13_hv_nmos w=5.6u l=0.45u ng=2
XPSIn INN SIB top_n VDD sg13_hv_pmos w=4.2u l=0.4u ng=2

* AUTOZERO SWITCHES
* AZ opens first, and its charge is common to both sides. Its resistance and the 0.7 pF on XP
* make a pole in the track loop, so it is not made smaller than this.
XNAZp XP AZ OUTP VSS sg13_hv_nmos w=2u l=0.45u
XPAZp XP AZB OUTP VDD sg13_hv_pmos w=2u l=0.4u
XNAZn XN AZ OUTN VSS sg13_hv_nmos w=2u l=0.45u
XPAZn XN AZB OUTN VDD sg13_hv_pmos w=2u l=0.4u

* FLIP SWITCHES
XNFLp top_p FLIP OUTP VSS sg13_hv_nmos w=5.6u l=0.45u ng=2 ; as SI, output range 0.5 to 1.72 V
XPFLp top_p FLIPB OUTP VDD sg13_hv_pmos w=4.2u l=0.4u ng=2
XNFLn top_n FLIP OUTN VSS sg13_hv_nmos w=5.6u l=0.45u ng=2
XPFLn top_n FLIPB OUTN VDD sg13_hv_pmos w=4.2u l=0.4u ng=2

* EQUALISER
* Closed for the first cycle of each track, so the outputs and the ADC capacitors meet at VCM in a
* few ns instead of slewing back from the last hold while Cs follows its input. Its charge at
* turn-off splits evenly between the two outputs.
XNEQ OUTP EQ OUTN VSS sg13_hv_nmos w=5.6u l=0.45u ng=2 ; as SI, about 820 ohm at ss_cold, 2.5 ns on 6 pF a side
XPEQ OUTP EQB OUTN VDD sg13_hv_pmos w=4.2u l=0.4u ng=2

* ASLEEP TIES
* The OTA's tail falls to VSS a cycle after TIE rises, and through the quad's gates it kicks the
* bottom plates about 0.4 V under VSS. Equal 0.5 um ties on both plates left them 0.2 V under
* for tens of ns at ss_hot, so the bottom ties are wide and the top plates reach VSS through a
* short across Cs, which also discharges Cs without pushing either plate under VSS. The shorts
* see a negative gate-source voltage while awake, and fd_droop reads under 3 uV of droop.
XNSp top_p TIE XP VSS sg13_hv_nmos w=1u l=0.6u
XNSn top_n TIE XN VSS sg13_hv_nmos w=1u l=0.6u
XNTp XP TIE VSS VSS sg13_hv_nmos w=2u l=0.6u
XNTn XN TIE VSS VSS sg13_hv_nmos w=2u l=0.6u

.ends fd_sample
