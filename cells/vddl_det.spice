.subckt vddl_det VDDL HOLD VDD VSS

* SENSE
* D is pulled up by 24 PMOS of 0.3/10 um in series with their gates on VDDL, about 50 nA at
* ff_hot with VDDL up, and down by a stacked NMOS pair on VDDL. With VDDL absent nothing
* pulls D down, so the stack draws no current once D is high. XPF closes the loop, so D
* goes to the rail instead of crawling up the first inverter's crowbar region, and VDDL must
* reach about 0.9 to 1.0 V to pull it down again.
XPS1 s1 VDDL VDD VDD sg13_hv_pmos w=0.3u l=10u ng=1
XPS2 s2 VDDL s1 VDD sg13_hv_pmos w=0.3u l=10u ng=1
XPS3 s3 VDDL s2 VDD sg13_hv_pmos w=0.3u l=10u ng=1
XPS4 s4 VDDL s3 VDD sg13_hv_pmos w=0.3u l=10u ng=1
XPS5 s5 VDDL s4 VDD sg13_hv_pmos w=0.3u l=10u ng=1
XPS6 s6 VDDL s5 VDD sg13_hv_pmos w=0.3u l=10u ng=1
XPS7 s7 VDDL s6 VDD sg13_hv_pmos w=0.3u l=10u ng=1
XPS8 s8 VDDL s7 VDD sg13_hv_pmos w=0.3u l=10u ng=1
XPS9 s9 VDDL s8 VDD sg13_hv_pmos w=0.3u l=10u ng=1
XPS10 s10 VDDL s9 VDD sg13_hv_pmos w=0.3u l=10u ng=1
XPS11 s11 VDDL s10 VDD sg13_hv_pmos w=0.3u l=10u ng=1
XPS12 s12 VDDL s11 VDD sg13_hv_pmos w=0.3u l=10u ng=1
XPS13 s13 VDDL s12 VDD sg13_hv_pmos w=0.3u l=10u ng=1
XPS14 s14 VDDL s13 VDD sg13_hv_pmos w=0.3u l=10u ng=1
XPS15 s15 VDDL s14 VDD sg13_hv_pmos w=0.3u l=10u ng=1
XPS16 s16 VDDL s15 VDD sg13_hv_pmos w=0.3u l=10u ng=1
XPS17 s17 VDDL s16 VDD sg13_hv_pmos w=0.3u l=10u ng=1
XPS18 s18 VDDL s17 VDD sg13_hv_pmos w=0.3u l=10u ng=1
XPS19 s19 VDDL s18 VDD sg13_hv_pmos w=0.3u l=10u ng=1
XPS20 s20 VDDL s19 VDD sg13_hv_pmos w=0.3u l=10u ng=1
XPS21 s21 VDDL s20 VDD sg13_hv_pmos w=0.3u l=10u ng=1
XPS22 s22 VDDL s21 VDD sg13_hv_pmos w=0.3u l=10u ng=1
XPS23 s23 VDDL s22 VDD sg13_hv_pmos w=0.3u l=10u ng=1
XPS24 D VDDL s23 VDD sg13_hv_pmos w=0.3u l=10u ng=1
XN1 D VDDL n1 VSS sg13_hv_nmos w=1u l=1u ng=1
XN2 n1 VDDL VSS VSS sg13_hv_nmos w=1u l=1u ng=1
XPF D DB VDD VDD sg13_hv_pmos w=0.3u l=10u ng=1

* OUTPUT
XNA DB D VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
XPA DB D VDD VDD sg13_hv_pmos w=0.5u l=0.6u ng=1
XNB HOLD DB VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1  ; seven lvlshift clear gates and the wire
XPB HOLD DB VDD VDD sg13_hv_pmos w=2u l=0.6u ng=1

.ends
