* sylgap PTAT error amplifier stage
.subckt sylgap_ea_stage vdd vss d1 out ib tail

* Mirror the bias current into a PMOS reference
XMNI ib ib vss vss sg13_hv_nmos w=2u l=8u       ; receives 1 uA PTAT
XMNR pb ib vss vss sg13_hv_nmos w=2u l=8u       ; 1 uA reference branch
XMPR pb pb vdd vdd sg13_hv_pmos w=2u l=8u       ; PMOS bias diode
* One tail unit keeps the pair 0.1 V above VDSAT at ff 125 C. Two units cut the output noise
* at 10 kHz from 318 to 301 nV/rtHz at typical, but left the pair 0.07 V above VDSAT there.
XMPT tail pb vdd vdd sg13_hv_pmos w=2u l=8u     ; tail 1 uA

* Common-source stage, four load units at the load's current density
XMCS1 out d1 vss vss sg13_hv_nmos w=4u l=16u    ; 0.5 uA
XMCS2 out d1 vss vss sg13_hv_nmos w=4u l=16u    ; 0.5 uA
XMCS3 out d1 vss vss sg13_hv_nmos w=4u l=16u    ; 0.5 uA
XMCS4 out d1 vss vss sg13_hv_nmos w=4u l=16u    ; 0.5 uA

* Compensate
XCD d1 vss cap_cmim w=40u l=40u                 ; dominant pole
.ends sylgap_ea_stage
