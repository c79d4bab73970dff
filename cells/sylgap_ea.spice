* sylgap PTAT error amplifier
.subckt sylgap_ea vdd vss inp inn out ib

* input pair and load mirror, drawn
Xpair vss tail inp inn d1 d2 sylgap_ea_pair

* bias, common-source stage and compensation
Xstage vdd vss d1 out ib tail sylgap_ea_stage
.ends sylgap_ea
