* sylgap top level
.subckt sylgap vdd vss trim0 trim1 trim2 trim3 trim4 vref

* core and its loops
Xcore vdd vss pg1 pg2 na nb nc ref ivp ivc ib1 ib2 ib3 isu sylgap_core
Xea vdd vss nb na pg1 ib1 sylgap_ea
Xea_ctat vdd vss nc na pg2 ib2 sylgap_ea_ctat
Xstartup vdd vss pg1 isu sylgap_startup

* curvature correction
Xvcurve vdd vss ivp ivc ref sylgap_vcurve

* trim and output
Xrtrim vdd vss ref trim0 trim1 trim2 trim3 trim4 tap sylgap_rtrim
Xbuf vdd vss tap vref vref ib3 sylgap_buf

* wire loads
Cwire_pg1 pg1 vss 20f ; estimate
Cwire_pg2 pg2 vss 20f ; estimate
Cwire_na na vss 15f ; estimate
Cwire_nb nb vss 15f ; estimate
Cwire_nc nc vss 15f ; estimate
Cwire_ref ref vss 30f ; estimate
Cwire_tap tap vss 10f ; estimate
Cwire_vref vref vss 30f ; estimate
.ends sylgap
