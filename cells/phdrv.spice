.subckt phdrv TRACK TRACKB EN ENB SI SIB AZ AZB FLIP FLIPB TIE VDD VSS

* RELEASE SENSE
* Each free line is high once its phase's NMOS gate, the last of its pair to turn off, has
* fallen below the NMOS threshold. A weak pull-up gated by that gate alone sets the gap to the
* next phase, and two inverters give the free line a sharp edge. busy is its complement.
XNSaz az_slow AZ VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1      ; trips near the NMOS threshold
XPSaz az_slow AZ VDD VDD sg13_hv_pmos w=0.3u l=2u ng=1      ; sets the gap, about 5 uA at ss_cold
XNBaz az_busy az_slow VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
XPBaz az_busy az_slow VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XNFaz az_free az_busy VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 ; drives three gates
XPFaz az_free az_busy VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1

XNSsi si_slow SI VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
XPSsi si_slow SI VDD VDD sg13_hv_pmos w=0.3u l=2u ng=1
XNBsi si_busy si_slow VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
XPBsi si_busy si_slow VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XNFsi si_free si_busy VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
XPFsi si_free si_busy VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1

XNSfl flip_slow FLIP VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
XPSfl flip_slow FLIP VDD VDD sg13_hv_pmos w=0.3u l=2u ng=1
XNBfl flip_busy flip_slow VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
XPBfl flip_busy flip_slow VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XNFfl flip_free flip_busy VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
XPFfl flip_free flip_busy VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1

XNSti tie_slow TIE VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
XPSti tie_slow TIE VDD VDD sg13_hv_pmos w=0.3u l=2u ng=1
XNBti tie_busy tie_slow VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
XPBti tie_busy tie_slow VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XNFti tie_free tie_busy VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
XPFti tie_free tie_busy VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1

* STACK KEEPERS
* Each node of a NAND stack has an NMOS to VSS gated by the complement of the input above it,
* so the node is tied to VSS whenever that input is off and is never cut off from both rails.
* A keeper and the device above it are on together only for the skew between an input and its
* complement (one inverter, or Y to YB of a level shifter), so the keepers draw no static current.

* AUTOZERO
* AZ closes in track once FLIP and TIE are seen open, and opens first when TRACK falls.
XNAa AZB EN az_a VSS sg13_hv_nmos w=4u l=0.6u ng=1          ; four in series, about 1 um, under 1 ns into 55 fF
XNAb az_a TRACK az_b VSS sg13_hv_nmos w=4u l=0.6u ng=1
XNAc az_b flip_free az_c VSS sg13_hv_nmos w=4u l=0.6u ng=1
XNAd az_c tie_free VSS VSS sg13_hv_nmos w=4u l=0.6u ng=1
XKAa az_a ENB VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1         ; keeper, weak against the NAND pull-up
XKAb az_b TRACKB VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1
XKAc az_c flip_busy VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1
XPAa AZB EN VDD VDD sg13_hv_pmos w=3u l=0.5u ng=1           ; opens AZ in about 0.5 ns
XPAb AZB TRACK VDD VDD sg13_hv_pmos w=3u l=0.5u ng=1
XPAc AZB flip_free VDD VDD sg13_hv_pmos w=3u l=0.5u ng=1
XPAd AZB tie_free VDD VDD sg13_hv_pmos w=3u l=0.5u ng=1
XNOaz AZ AZB VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1          ; 220 uA/um at VGS 2.5 V, L 0.6u, ss_cold table
XPOaz AZ AZB VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1          ; under 0.5 ns into 30 fF and the sense at ss_cold

* INPUT SWITCH
* After TRACK falls, si_keep holds SI closed until AZ is seen open, so the bottom plate is
* sampled first. SI closes in track once FLIP is seen open.
XNKa si_keep TRACKB keep_a VSS sg13_hv_nmos w=1u l=0.6u ng=1
XNKb keep_a az_free VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
XKK keep_a TRACK VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1
XPKa si_keep TRACKB VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XPKb si_keep az_free VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XNIa SIB EN si_a VSS sg13_hv_nmos w=3u l=0.6u ng=1          ; three in series, about 1 um
XNIb si_a flip_free si_b VSS sg13_hv_nmos w=3u l=0.6u ng=1
XNIc si_b si_keep VSS VSS sg13_hv_nmos w=3u l=0.6u ng=1
XKIa si_a ENB VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1
XKIb si_b flip_busy VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1
XPIa SIB EN VDD VDD sg13_hv_pmos w=3u l=0.5u ng=1
XPIb SIB flip_free VDD VDD sg13_hv_pmos w=3u l=0.5u ng=1
XPIc SIB si_keep VDD VDD sg13_hv_pmos w=3u l=0.5u ng=1
XNOsi SI SIB VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1
XPOsi SI SIB VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1

* FLIP-AROUND SWITCH
* FLIP closes in hold once SI and AZ are seen open, and opens first when TRACK rises.
XNFa FLIPB EN fl_a VSS sg13_hv_nmos w=4u l=0.6u ng=1
XNFb fl_a TRACKB fl_b VSS sg13_hv_nmos w=4u l=0.6u ng=1
XNFc fl_b si_free fl_c VSS sg13_hv_nmos w=4u l=0.6u ng=1
XNFd fl_c az_free VSS VSS sg13_hv_nmos w=4u l=0.6u ng=1
XKFa fl_a ENB VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1
XKFb fl_b TRACK VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1
XKFc fl_c si_busy VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1
XPFa FLIPB EN VDD VDD sg13_hv_pmos w=3u l=0.5u ng=1
XPFb FLIPB TRACKB VDD VDD sg13_hv_pmos w=3u l=0.5u ng=1
XPFc FLIPB si_free VDD VDD sg13_hv_pmos w=3u l=0.5u ng=1
XPFd FLIPB az_free VDD VDD sg13_hv_pmos w=3u l=0.5u ng=1
XNOfl FLIP FLIPB VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1
XPOfl FLIP FLIPB VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1

* INPUT TIE
* TIE closes only once AZ is seen open, because the two together would short the OTA
* output to VSS while OUTSW opens at a sleep. AZ waits for tie_free in turn.
XNTa tie_b ENB tie_a VSS sg13_hv_nmos w=1u l=0.6u ng=1
XNTb tie_a az_free VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
XKT tie_a EN VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1
XPTa tie_b ENB VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XPTb tie_b az_free VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XNOti TIE tie_b VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1       ; TIE drives NMOS gates alone
XPOti TIE tie_b VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1

.ends
