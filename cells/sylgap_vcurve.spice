* sylgap V-curve cell
.subckt sylgap_vcurve vdd vss ivp ivc ref

* sense the CTAT copy
XMC1_1 ivc ivc vss vss sg13_hv_nmos w=2u l=8u     ; diode for b*Ictat, twenty units
XMC1_2 ivc ivc vss vss sg13_hv_nmos w=2u l=8u
XMC1_3 ivc ivc vss vss sg13_hv_nmos w=2u l=8u
XMC1_4 ivc ivc vss vss sg13_hv_nmos w=2u l=8u
XMC1_5 ivc ivc vss vss sg13_hv_nmos w=2u l=8u
XMC1_6 ivc ivc vss vss sg13_hv_nmos w=2u l=8u
XMC1_7 ivc ivc vss vss sg13_hv_nmos w=2u l=8u
XMC1_8 ivc ivc vss vss sg13_hv_nmos w=2u l=8u
XMC1_9 ivc ivc vss vss sg13_hv_nmos w=2u l=8u
XMC1_10 ivc ivc vss vss sg13_hv_nmos w=2u l=8u
XMC1_11 ivc ivc vss vss sg13_hv_nmos w=2u l=8u
XMC1_12 ivc ivc vss vss sg13_hv_nmos w=2u l=8u
XMC1_13 ivc ivc vss vss sg13_hv_nmos w=2u l=8u
XMC1_14 ivc ivc vss vss sg13_hv_nmos w=2u l=8u
XMC1_15 ivc ivc vss vss sg13_hv_nmos w=2u l=8u
XMC1_16 ivc ivc vss vss sg13_hv_nmos w=2u l=8u
XMC1_17 ivc ivc vss vss sg13_hv_nmos w=2u l=8u
XMC1_18 ivc ivc vss vss sg13_hv_nmos w=2u l=8u
XMC1_19 ivc ivc vss vss sg13_hv_nmos w=2u l=8u
XMC1_20 ivc ivc vss vss sg13_hv_nmos w=2u l=8u

* pass the smaller of the two copies
* The PTAT copy runs through the diode XMP1 into the sink XMC2, which can take no more than
* the CTAT copy. Whichever current is smaller flows, and the other side leaves saturation.
XMP1_1 ivp ivp mid vss sg13_hv_nmos w=2u l=8u     ; PTAT diode on top of the sink, twenty units
XMP1_2 ivp ivp mid vss sg13_hv_nmos w=2u l=8u
XMP1_3 ivp ivp mid vss sg13_hv_nmos w=2u l=8u
XMP1_4 ivp ivp mid vss sg13_hv_nmos w=2u l=8u
XMP1_5 ivp ivp mid vss sg13_hv_nmos w=2u l=8u
XMP1_6 ivp ivp mid vss sg13_hv_nmos w=2u l=8u
XMP1_7 ivp ivp mid vss sg13_hv_nmos w=2u l=8u
XMP1_8 ivp ivp mid vss sg13_hv_nmos w=2u l=8u
XMP1_9 ivp ivp mid vss sg13_hv_nmos w=2u l=8u
XMP1_10 ivp ivp mid vss sg13_hv_nmos w=2u l=8u
XMP1_11 ivp ivp mid vss sg13_hv_nmos w=2u l=8u
XMP1_12 ivp ivp mid vss sg13_hv_nmos w=2u l=8u
XMP1_13 ivp ivp mid vss sg13_hv_nmos w=2u l=8u
XMP1_14 ivp ivp mid vss sg13_hv_nmos w=2u l=8u
XMP1_15 ivp ivp mid vss sg13_hv_nmos w=2u l=8u
XMP1_16 ivp ivp mid vss sg13_hv_nmos w=2u l=8u
XMP1_17 ivp ivp mid vss sg13_hv_nmos w=2u l=8u
XMP1_18 ivp ivp mid vss sg13_hv_nmos w=2u l=8u
XMP1_19 ivp ivp mid vss sg13_hv_nmos w=2u l=8u
XMP1_20 ivp ivp mid vss sg13_hv_nmos w=2u l=8u
XMC2_1 mid ivc vss vss sg13_hv_nmos w=2u l=8u     ; 1:1 sink, the CTAT limit
XMC2_2 mid ivc vss vss sg13_hv_nmos w=2u l=8u
XMC2_3 mid ivc vss vss sg13_hv_nmos w=2u l=8u
XMC2_4 mid ivc vss vss sg13_hv_nmos w=2u l=8u
XMC2_5 mid ivc vss vss sg13_hv_nmos w=2u l=8u
XMC2_6 mid ivc vss vss sg13_hv_nmos w=2u l=8u
XMC2_7 mid ivc vss vss sg13_hv_nmos w=2u l=8u
XMC2_8 mid ivc vss vss sg13_hv_nmos w=2u l=8u
XMC2_9 mid ivc vss vss sg13_hv_nmos w=2u l=8u
XMC2_10 mid ivc vss vss sg13_hv_nmos w=2u l=8u
XMC2_11 mid ivc vss vss sg13_hv_nmos w=2u l=8u
XMC2_12 mid ivc vss vss sg13_hv_nmos w=2u l=8u
XMC2_13 mid ivc vss vss sg13_hv_nmos w=2u l=8u
XMC2_14 mid ivc vss vss sg13_hv_nmos w=2u l=8u
XMC2_15 mid ivc vss vss sg13_hv_nmos w=2u l=8u
XMC2_16 mid ivc vss vss sg13_hv_nmos w=2u l=8u
XMC2_17 mid ivc vss vss sg13_hv_nmos w=2u l=8u
XMC2_18 mid ivc vss vss sg13_hv_nmos w=2u l=8u
XMC2_19 mid ivc vss vss sg13_hv_nmos w=2u l=8u
XMC2_20 mid ivc vss vss sg13_hv_nmos w=2u l=8u

* sink c times the minimum from ref
* Each side of the replica is one string of two units in series against the twenty units in
* parallel of the stack, so c = 1/40 by construction, at every corner and temperature.
* Keep the strings short. When the PTAT copy is the larger, ivp follows vdd, and the gate
* area of XRP couples its ripple into ref.
XRP_1 ref ivp rp1 vss sg13_hv_nmos w=2u l=8u     ; replica of XMP1
XRP_2 rp1 ivp rmid vss sg13_hv_nmos w=2u l=8u
XRC_1 rmid ivc rc1 vss sg13_hv_nmos w=2u l=8u   ; replica of XMC2
XRC_2 rc1 ivc vss vss sg13_hv_nmos w=2u l=8u
.ends sylgap_vcurve
