.subckt lvlshift A Y YB HOLD VDDL VDD VSS

* INPUT GATES
* Each pull-down gate rises fast and falls slowly (0.15/2 um NMOS), so the new pull-down is
* on before the old one lets go. The released node is then pulled up while its pull-down
* turns off, and its channel charge drains to VSS instead of kicking the node below ground.
XNI AB A VSS VSS sg13_lv_nmos w=0.15u l=2u
XPI AB A VDDL VDDL sg13_lv_pmos w=1u l=0.13u
XNN AN A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPN AN A VDDL VDDL sg13_lv_pmos w=0.5u l=0.13u
XNA AA AN VSS VSS sg13_lv_nmos w=0.15u l=2u
XPA AA AN VDDL VDDL sg13_lv_pmos w=1u l=0.13u

* LATCH
XN1 C1 AA VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1  ; 14.9 uA/um at VGS 1.08 V, L 0.6u, ss_cold table, flips at VDDL 0.95 V
XN2 C2 AB VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1
XC1 X1 VDD C1 VSS sg13_hv_nmos w=0.3u l=0.6u ng=1 ; cascode, keeps the pull-down's gate edge off the high node
XC2 X2 VDD C2 VSS sg13_hv_nmos w=0.3u l=0.6u ng=1
XP1 X1 X2 VDD VDD sg13_hv_pmos w=0.3u l=0.6u ng=1 ; least gate area, so X1 falling couples little into X2
XP2 X2 X1 VDD VDD sg13_hv_pmos w=0.3u l=0.6u ng=1
XH X2 HOLD VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1  ; clears the latch while VDDL is absent
* With VDDL absent the input gates have no driver, and the latch edge that HOLD forces coupled
* AB 0.28 V below VSS through XN2. HOLD ties the three input nodes to VSS then.
XHN AN HOLD VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
XHA AA HOLD VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
XHB AB HOLD VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1

* OUTPUT CHAIN
* Both outputs come from X2 and YB trails Y by one small inverter. When A falls, Y drops
* first and YB follows 0.15 to 0.3 ns later, the order in which the outsw dummies cancel.
XNF F X2 VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1    ; 220 uA/um at VGS 2.5 V, L 0.6u, ss_cold table
XPF F X2 VDD VDD sg13_hv_pmos w=2u l=0.6u ng=1    ; 53 uA/um at VSG 2.5 V, L 0.6u, ss_cold table
XNH H F VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
XPH H F VDD VDD sg13_hv_pmos w=1u l=0.6u ng=1
XNY Y F VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1
XPY Y F VDD VDD sg13_hv_pmos w=4u l=0.6u ng=1
XNYB YB H VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1
XPYB YB H VDD VDD sg13_hv_pmos w=4u l=0.6u ng=1

.ends
