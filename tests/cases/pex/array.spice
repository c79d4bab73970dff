* small array, as the sign-off extraction writes it
.subckt cellx vss na ne2
X0 na na vss vss npn13g2 nx=1
X1 ne2 ne2 vss vss npn13g2 nx=1
X2 vss vss vss vss npn13g2 nx=1
X3 na ne2 vss rppd l=5u w=1u
X4 vss vss vss rppd
+ l=5u w=1u
X5 tail tail tail tail sg13_hv_pmos w=4u l=4u
Cw0 na vss 2.3e-14
Rfloat0 net_0_98 0 1e15
.ends cellx
