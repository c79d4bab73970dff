* sylgap PTAT error amplifier stage
.subckt sylgap_ea_stage vdd vss d1 out ib tail

* Mirror the bias current into a PMOS reference
XMNI ib ib vss vss sg13_hv_nmos w=2u l=8u       ; receives ib, one PTAT mirror unit
XMNR pb ib vss vss sg13_hv_nmos w=2u l=8u       ; reference branch, equal to ib
XMPR pb pb vdd vdd sg13_hv_pmos w=2u l=8u       ; PMOS bias diode
* The second tail unit lowers the pair's noise. A third left the pair 0.21 V across source
* and drain at ff 125 C, where the PTAT loop's gain fell to 27 dB, and a fourth let the
* power-up there settle at twice the PTAT current with the loop open.
XMPT1 tail pb vdd vdd sg13_hv_pmos w=2u l=8u    ; tail twice ib
XMPT2 tail pb vdd vdd sg13_hv_pmos w=2u l=8u

* Common-source stage, four load units at the load's current density
* The pg1 diode's two mirror units share these four, as the tail shares the four load units.
XMCS1 out d1 vss vss sg13_hv_nmos w=2u l=16u
XMCS2 out d1 vss vss sg13_hv_nmos w=2u l=16u
XMCS3 out d1 vss vss sg13_hv_nmos w=2u l=16u
XMCS4 out d1 vss vss sg13_hv_nmos w=2u l=16u

* Compensate
XCD d1 vss cap_cmim w=56u l=56u                 ; dominant pole, area grown with the tail's gm
.ends sylgap_ea_stage
