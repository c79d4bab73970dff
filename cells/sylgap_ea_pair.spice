* sylgap error-amplifier input pair and load mirror
.subckt sylgap_ea_pair vss tail inp inn d1 d2

* Input pair, four 8u/8u units a side, bulk at the tail
XM1_1 d1 inp tail tail sg13_hv_pmos w=8u l=8u   ; weak inversion, large area for offset
XM1_2 d1 inp tail tail sg13_hv_pmos w=8u l=8u   ; weak inversion, large area for offset
XM1_3 d1 inp tail tail sg13_hv_pmos w=8u l=8u   ; weak inversion, large area for offset
XM1_4 d1 inp tail tail sg13_hv_pmos w=8u l=8u   ; weak inversion, large area for offset
XM2_1 d2 inn tail tail sg13_hv_pmos w=8u l=8u   ; weak inversion, large area for offset
XM2_2 d2 inn tail tail sg13_hv_pmos w=8u l=8u   ; weak inversion, large area for offset
XM2_3 d2 inn tail tail sg13_hv_pmos w=8u l=8u   ; weak inversion, large area for offset
XM2_4 d2 inn tail tail sg13_hv_pmos w=8u l=8u   ; weak inversion, large area for offset

* Load mirror, two 2u/16u units a side, diode on the inn side
XMN1_1 d1 d2 vss vss sg13_hv_nmos w=2u l=16u    ; L=16u for rds and matching
XMN1_2 d1 d2 vss vss sg13_hv_nmos w=2u l=16u    ; L=16u for rds and matching
XMN2_1 d2 d2 vss vss sg13_hv_nmos w=2u l=16u    ; L=16u for rds and matching
XMN2_2 d2 d2 vss vss sg13_hv_nmos w=2u l=16u    ; L=16u for rds and matching

* Row-end dummies, shorted to the row's source net
XDP_1 tail tail tail tail sg13_hv_pmos w=8u l=8u
XDP_2 tail tail tail tail sg13_hv_pmos w=8u l=8u
XDP_3 tail tail tail tail sg13_hv_pmos w=8u l=8u
XDP_4 tail tail tail tail sg13_hv_pmos w=8u l=8u
XDN_1 vss vss vss vss sg13_hv_nmos w=2u l=16u
XDN_2 vss vss vss vss sg13_hv_nmos w=2u l=16u
.ends sylgap_ea_pair
