.subckt vddl_det_link8 A B VDD VSS

* LINKS
* Every node of the pull-up chain has 6 fF to VDD, so it follows the supply. Without them a
* 100 ns VDD33 ramp pumped the inner nodes 6.5 V past the rails at ff_cold.
XP1 l1 VSS A VDD sg13_hv_pmos w=0.3u l=10u ng=1
XP2 l2 VSS l1 VDD sg13_hv_pmos w=0.3u l=10u ng=1
XP3 l3 VSS l2 VDD sg13_hv_pmos w=0.3u l=10u ng=1
XP4 l4 VSS l3 VDD sg13_hv_pmos w=0.3u l=10u ng=1
XP5 l5 VSS l4 VDD sg13_hv_pmos w=0.3u l=10u ng=1
XP6 l6 VSS l5 VDD sg13_hv_pmos w=0.3u l=10u ng=1
XP7 l7 VSS l6 VDD sg13_hv_pmos w=0.3u l=10u ng=1
XP8 B VSS l7 VDD sg13_hv_pmos w=0.3u l=10u ng=1
XC1 VDD l1 cap_cmim w=2u l=2u
XC2 VDD l2 cap_cmim w=2u l=2u
XC3 VDD l3 cap_cmim w=2u l=2u
XC4 VDD l4 cap_cmim w=2u l=2u
XC5 VDD l5 cap_cmim w=2u l=2u
XC6 VDD l6 cap_cmim w=2u l=2u
XC7 VDD l7 cap_cmim w=2u l=2u
XC8 VDD B cap_cmim w=2u l=2u

.ends vddl_det_link8

.subckt vddl_det VDDL HOLD VDD VSS

* SENSE
* D is pulled up by 48 PMOS of 0.3/10 um in series, about 62 nA at ff_hot, and down by one
* long NMOS on VDDL. The chain gates sit on VSS. On VDDL, a VDDL ramp coupled through the 24
* long gates of the earlier chain lifted its nodes 0.64 V over VDD33 until the wells clamped them.
* With VDDL absent nothing pulls D down, so the chain draws no current once D is high. XPF
* closes the loop, so D goes to the rail instead of crawling up the first inverter's crowbar
* region, and VDDL must reach about 0.9 V to pull it down again.
Xchain1 VDD s8 VDD VSS vddl_det_link8
Xchain2 s8 s16 VDD VSS vddl_det_link8
Xchain3 s16 s24 VDD VSS vddl_det_link8
Xchain4 s24 s32 VDD VSS vddl_det_link8
Xchain5 s32 s40 VDD VSS vddl_det_link8
Xchain6 s40 D VDD VSS vddl_det_link8
XN D VDDL VSS VSS sg13_hv_nmos w=1u l=2u ng=1  ; one device, so no stack node floats with VDDL absent
XPF D DB VDD VDD sg13_hv_pmos w=0.3u l=10u ng=1

* OUTPUT
XNA DB D VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
XPA DB D VDD VDD sg13_hv_pmos w=0.5u l=0.6u ng=1
XNB HOLD DB VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1  ; seven lvlshift clear gates and the wire
XPB HOLD DB VDD VDD sg13_hv_pmos w=2u l=0.6u ng=1

.ends vddl_det
