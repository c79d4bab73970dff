* sylgap CTAT error amplifier
.subckt sylgap_ea_ctat vdd vss inp inn out ib

* input pair and load mirror, drawn, the same cell as in sylgap_ea
Xpair vss tail inp inn d1 d2 sylgap_ea_pair

* bias, degenerated common-source stage and compensation
Xstage vdd vss d1 out ib tail sylgap_ea_ctat_stage
.ends sylgap_ea_ctat
