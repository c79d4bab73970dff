* sylgap V-curve cell
.subckt sylgap_vcurve vdd vss ivp ivc ref

* sense the CTAT copy
XMC1_1 ivc ivc vss vss sg13_hv_nmos w=2u l=8u     ; diode for b*Ictat, four units
XMC1_2 ivc ivc vss vss sg13_hv_nmos w=2u l=8u
XMC1_3 ivc ivc vss vss sg13_hv_nmos w=2u l=8u
XMC1_4 ivc ivc vss vss sg13_hv_nmos w=2u l=8u

* pass the smaller of the two copies
* The PTAT copy runs through the diode XMP1 into the sink XMC2, which can take no more than
* the CTAT copy. Whichever current is smaller flows, and the other side leaves saturation.
XMP1_1 ivp ivp mid vss sg13_hv_nmos w=2u l=8u     ; PTAT diode on top of the sink, four units
XMP1_2 ivp ivp mid vss sg13_hv_nmos w=2u l=8u
XMP1_3 ivp ivp mid vss sg13_hv_nmos w=2u l=8u
XMP1_4 ivp ivp mid vss sg13_hv_nmos w=2u l=8u
XMC2_1 mid ivc vss vss sg13_hv_nmos w=2u l=8u     ; 1:1 sink, the CTAT limit
XMC2_2 mid ivc vss vss sg13_hv_nmos w=2u l=8u
XMC2_3 mid ivc vss vss sg13_hv_nmos w=2u l=8u
XMC2_4 mid ivc vss vss sg13_hv_nmos w=2u l=8u

* sink c times the minimum from ref
* Each side of the replica is one string of 10 units in series against the four units in
* parallel of the stack, so c = 1/40 by construction, at every corner and temperature.
XRP_1 ref ivp rp1 vss sg13_hv_nmos w=2u l=8u     ; replica of XMP1
XRP_2 rp1 ivp rp2 vss sg13_hv_nmos w=2u l=8u
XRP_3 rp2 ivp rp3 vss sg13_hv_nmos w=2u l=8u
XRP_4 rp3 ivp rp4 vss sg13_hv_nmos w=2u l=8u
XRP_5 rp4 ivp rp5 vss sg13_hv_nmos w=2u l=8u
XRP_6 rp5 ivp rp6 vss sg13_hv_nmos w=2u l=8u
XRP_7 rp6 ivp rp7 vss sg13_hv_nmos w=2u l=8u
XRP_8 rp7 ivp rp8 vss sg13_hv_nmos w=2u l=8u
XRP_9 rp8 ivp rp9 vss sg13_hv_nmos w=2u l=8u
XRP_10 rp9 ivp rmid vss sg13_hv_nmos w=2u l=8u
XRC_1 rmid ivc rc1 vss sg13_hv_nmos w=2u l=8u   ; replica of XMC2
XRC_2 rc1 ivc rc2 vss sg13_hv_nmos w=2u l=8u
XRC_3 rc2 ivc rc3 vss sg13_hv_nmos w=2u l=8u
XRC_4 rc3 ivc rc4 vss sg13_hv_nmos w=2u l=8u
XRC_5 rc4 ivc rc5 vss sg13_hv_nmos w=2u l=8u
XRC_6 rc5 ivc rc6 vss sg13_hv_nmos w=2u l=8u
XRC_7 rc6 ivc rc7 vss sg13_hv_nmos w=2u l=8u
XRC_8 rc7 ivc rc8 vss sg13_hv_nmos w=2u l=8u
XRC_9 rc8 ivc rc9 vss sg13_hv_nmos w=2u l=8u
XRC_10 rc9 ivc vss vss sg13_hv_nmos w=2u l=8u
.ends sylgap_vcurve
