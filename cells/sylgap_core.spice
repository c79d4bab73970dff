* sylgap core
.subckt sylgap_core vdd vss pg1 pg2 na nb nc ref ivp ivc ib1 ib2 ib3 isu

* npn array with R1 and R2, drawn
Xqr vss na nb nc ne2 sylgap_qr

* cascoded PMOS mirror array
Xmirror vdd vss pg1 pg2 na nb nc ref ivp ivc ib1 ib2 ib3 isu sylgap_mirror
.ends sylgap_core
