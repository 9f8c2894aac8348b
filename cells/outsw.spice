.subckt outsw A B EN ENB VDD VSS

* SWITCH
XN A EN B VSS sg13_hv_nmos w=32.4u l=0.45u ng=4 ; VTH 0.72 V at L 0.45u, ss_cold table, widened for 300 ohm at ss_hot
XP A ENB B VDD sg13_hv_pmos w=21.6u l=0.4u ng=3 ; VTH 0.73 V at L 0.4u, ss_cold table, carries the top of the range

* CHARGE CANCELLATION
* The dummies sit on the sampled side only and take up the channel charge that the main
* pair leaves on B at turn-off. They cancel only if ENB rises no earlier than EN falls, and
* the NMOS dummy moves the held sample by about 2.7 mV per um, so keep its width as tuned.
XND B ENB B VSS sg13_hv_nmos w=15.1u l=0.45u ng=2  ; about half of XN, trimmed in transient
XPD B EN B VDD sg13_hv_pmos w=12.3u l=0.4u ng=2    ; about 0.6 of XP, trimmed in transient

.ends
