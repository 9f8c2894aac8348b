.subckt fd_cmfb OUTP OUTN VCM CMC VBP VCN VCP EN ENB VDD VSS

* BIAS GATES
* The gates of the unit sources and of the tail are switched, not their drains, so no switch
* drop enters the mirrors.
XMSb vbl ENB VBP VDD sg13_hv_pmos w=1u l=0.6u
XMDb vbl EN VDD VDD sg13_hv_pmos w=0.5u l=0.6u
XMSn vnl EN VCN VSS sg13_hv_nmos w=1u l=0.6u
XMDn vnl ENB VSS VSS sg13_hv_nmos w=0.5u l=0.6u

* LEVEL-SHIFTING FOLLOWERS
* The followers keep the outputs free of resistors and stay linear over VCM +/- 0.6 V, where a
* plain differential pair of the sense would have steered all of its tail.
XMBP fp vbl VDD VDD sg13_hv_pmos w=5.18u l=1u ; one MP1 unit, 4 uA
XMBN fn vbl VDD VDD sg13_hv_pmos w=5.18u l=1u ; one MP1 unit, 4 uA
XMBR fr vbl VDD VDD sg13_hv_pmos w=5.18u l=1u ; one MP1 unit, 4 uA
XMFP VSS OUTP fp fp sg13_hv_pmos w=23.6u l=1u ng=2 ; gm/ID 14 at L 1u: 0.170 uA/um, tt table, 4 uA
XMFN VSS OUTN fn fn sg13_hv_pmos w=23.6u l=1u ng=2 ; gm/ID 14 at L 1u: 0.170 uA/um, tt table, 4 uA
XMFR VSS VCM fr fr sg13_hv_pmos w=23.6u l=1u ng=2 ; copy of MFP for the reference

* AVERAGE
* A 1.2 V output difference moves 0.5 uA through the pair of resistors, an eighth of the
* follower current, so the followers' unequal Vsg adds about 1 mV to the sensed common mode. The
* capacitors carry the average past the pole of the resistors.
XRAP fp avg VSS rhigh w=0.5u l=200u b=0 ; about 600 kohm
XRAN fn avg VSS rhigh w=0.5u l=200u b=0 ; about 600 kohm
XCAP fp avg cap_cmim w=8u l=8u
XCAN fn avg cap_cmim w=8u l=8u

* ERROR PAIR
* The tail copies the VCN branch of the bias, M6r over RN1 and RN2, so it carries one unit.
XMEA ka avg cs VSS sg13_hv_nmos w=11.2u l=1u ng=2 ; gm/ID 20 at L 1u: 0.178 uA/um, tt table, 2 uA
XMEB kb fr cs VSS sg13_hv_nmos w=11.2u l=1u ng=2 ; gm/ID 20 at L 1u: 0.178 uA/um, tt table, 2 uA

XMET cs vnl rt VSS sg13_hv_nmos w=24.6u l=1.5u ng=3 ; copy of M6r, 4 uA
XRT1 rt rtm VSS rhigh w=1u l=20.8u b=0 ; copy of RN1
XRT2 rtm VSS VSS rppd w=0.5u l=50.3u b=0 ; copy of RN2

* PAIR CASCODES
* fr rises by about 1.9 V at wake, and through the gate-drain overlap of MEB it pushed pb, then
* held at VDD by MSpb with MLB off, 160 mV over VDD33 for more than 10 ns at ff_cold. The cascodes
* keep that edge off pb, and MKA gives MEA the same drain voltage as MEB. Their gates are on VDD,
* because VBP left MEB 39 mV of headroom at ss_cold and VCM 1.12 V.
XMKA VDD VDD ka VSS sg13_hv_nmos w=11.2u l=1u ng=2 ; as MEA, source about 1 V below VDD
XMKB pb VDD kb VSS sg13_hv_nmos w=11.2u l=1u ng=2 ; as MEB

* CONTROL OUTPUT
* MD copies Mc5 in the core, and its source sits on the bias drop at half the current, which is
* where the folding nodes sit. CMC then puts Mc5 and Mc6 at their share when the output common
* mode is at VCM, and it falls as the common mode rises. The resistors set the DC gain of the
* loop and, with the gates on CMC, its second pole, so they are kept at twice RN1 and RN2. MD is
* narrower than the density copy, because the drains of Mc5 and MD sit at different levels, and
* 2.8 um centres the common-mode error between ss_cold and ff_hot.
XMLB pb pb VDD VDD sg13_hv_pmos w=4.5u l=1u ; gm/ID 10 at L 1u: 0.442 uA/um, tt table, 2 uA
XMLC CMC pb VDD VDD sg13_hv_pmos w=4.5u l=1u ; copy of MLB, 2 uA
XMD CMC CMC rd VSS sg13_hv_nmos w=4u l=0.6u ; 2 uA, density copy would be 4.3 um
XRD1 rd rdm VSS rhigh w=1u l=41.6u b=0 ; twice RN1
XRD2 rdm VSS VSS rppd w=0.5u l=100.6u b=0 ; twice RN2

* POWER-DOWN
XMSfp fp ENB VSS VSS sg13_hv_nmos w=0.5u l=0.6u
XMSfn fn ENB VSS VSS sg13_hv_nmos w=0.5u l=0.6u
XMSfr fr ENB VSS VSS sg13_hv_nmos w=0.5u l=0.6u
XMScs cs ENB VSS VSS sg13_hv_nmos w=0.5u l=0.6u
XMScmc CMC ENB VSS VSS sg13_hv_nmos w=0.5u l=0.6u
* MSpb's channel charge at the wake edge lifted pb 80 mV over VDD33, where it stayed for 20 ns
* with MLB off until the error pair started. The switch is the least device and pb carries 40 fF
* to VDD, which costs about 3 degrees of common-mode margin.
XMSpb pb EN VDD VDD sg13_hv_pmos w=0.3u l=0.4u
XCpb pb VDD cap_cmim w=5.2u l=5.2u

.ends fd_cmfb
