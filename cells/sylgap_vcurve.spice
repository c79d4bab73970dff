* sylgap V-curve cell
.subckt sylgap_vcurve vdd vss ivp ivc ref

* sense the CTAT copy
* Nine units against the sink's ten raise the CTAT limit by a ninth, which moves the
* crossing of the two copies and takes the slow corner's TC from 21.2 to 18.5 ppm/C.
XMC1_1 ivc ivc vss vss sg13_hv_nmos w=1u l=4u     ; diode for b*Ictat, 9 units
XMC1_2 ivc ivc vss vss sg13_hv_nmos w=1u l=4u
XMC1_3 ivc ivc vss vss sg13_hv_nmos w=1u l=4u
XMC1_4 ivc ivc vss vss sg13_hv_nmos w=1u l=4u
XMC1_5 ivc ivc vss vss sg13_hv_nmos w=1u l=4u
XMC1_6 ivc ivc vss vss sg13_hv_nmos w=1u l=4u
XMC1_7 ivc ivc vss vss sg13_hv_nmos w=1u l=4u
XMC1_8 ivc ivc vss vss sg13_hv_nmos w=1u l=4u
XMC1_9 ivc ivc vss vss sg13_hv_nmos w=1u l=4u

* pass the smaller of the two copies
* The PTAT copy runs through the diode XMP1 into the sink XMC2, which can take no more than
* the CTAT copy. Whichever current is smaller flows, and the other side leaves saturation.
XMP1_1 ivp ivp mid vss sg13_hv_nmos w=1u l=4u     ; PTAT diode on top of the sink, 10 units
XMP1_2 ivp ivp mid vss sg13_hv_nmos w=1u l=4u
XMP1_3 ivp ivp mid vss sg13_hv_nmos w=1u l=4u
XMP1_4 ivp ivp mid vss sg13_hv_nmos w=1u l=4u
XMP1_5 ivp ivp mid vss sg13_hv_nmos w=1u l=4u
XMP1_6 ivp ivp mid vss sg13_hv_nmos w=1u l=4u
XMP1_7 ivp ivp mid vss sg13_hv_nmos w=1u l=4u
XMP1_8 ivp ivp mid vss sg13_hv_nmos w=1u l=4u
XMP1_9 ivp ivp mid vss sg13_hv_nmos w=1u l=4u
XMP1_10 ivp ivp mid vss sg13_hv_nmos w=1u l=4u
XMC2_1 mid ivc vss vss sg13_hv_nmos w=1u l=4u     ; 1:1 sink, the CTAT limit
XMC2_2 mid ivc vss vss sg13_hv_nmos w=1u l=4u
XMC2_3 mid ivc vss vss sg13_hv_nmos w=1u l=4u
XMC2_4 mid ivc vss vss sg13_hv_nmos w=1u l=4u
XMC2_5 mid ivc vss vss sg13_hv_nmos w=1u l=4u
XMC2_6 mid ivc vss vss sg13_hv_nmos w=1u l=4u
XMC2_7 mid ivc vss vss sg13_hv_nmos w=1u l=4u
XMC2_8 mid ivc vss vss sg13_hv_nmos w=1u l=4u
XMC2_9 mid ivc vss vss sg13_hv_nmos w=1u l=4u
XMC2_10 mid ivc vss vss sg13_hv_nmos w=1u l=4u

* sink c times the minimum from ref
* Each side of the replica is one string of 4 units in series against the 10 units in
* parallel of the stack, so c = 1/40 by construction, at every corner and temperature.
* Keep the strings short. When the PTAT copy is the larger, ivp follows vdd, and the gate
* area of XRP couples its ripple into ref.
XRP_1 ref ivp rp1 vss sg13_hv_nmos w=1u l=4u     ; replica of XMP1
XRP_2 rp1 ivp rp2 vss sg13_hv_nmos w=1u l=4u
XRP_3 rp2 ivp rp3 vss sg13_hv_nmos w=1u l=4u
XRP_4 rp3 ivp rmid vss sg13_hv_nmos w=1u l=4u
XRC_1 rmid ivc rc1 vss sg13_hv_nmos w=1u l=4u   ; replica of XMC2
XRC_2 rc1 ivc rc2 vss sg13_hv_nmos w=1u l=4u
XRC_3 rc2 ivc rc3 vss sg13_hv_nmos w=1u l=4u
XRC_4 rc3 ivc vss vss sg13_hv_nmos w=1u l=4u
.ends sylgap_vcurve
