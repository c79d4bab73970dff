* sylgap start-up cell
.subckt sylgap_startup vdd vss pg1 isu

* Release happens when the isu copy in XREL1..2 outweighs the weak pull-up XUP1..4, a level
* test (about 0.1 uA of isu at 3.3 V), not a timed one. The kick forces isu above running at once,
* so the first release is fast, and if the core then dies isu stops, kick rises and pg1 is
* pulled again. Nothing latches, so a slow ramp that releases too early retries by itself.
* The loop kick-pg1-isu is single pole (CKICK at kick), so it settles and does not ring.

* sense isu
XSU isu isu vss vss sg13_hv_nmos w=1u l=4u      ; VGS about 0.8 V at 0.5 uA
XREL1 kick isu vss vss sg13_hv_nmos w=1u l=4u   ; 2:1 copy of XSU, compared with the pull-up;
XREL2 kick isu vss vss sg13_hv_nmos w=1u l=4u   ; 1:1 left kick at 0.65 V at ff, 3.6 V, -40 C

* weak pull-up of kick
XUP1 up1 vss vdd vdd sg13_hv_pmos w=0.5u l=50u  ; four in series, about 0.23 uA at 3.3 V
XUP2 up2 vss up1 vdd sg13_hv_pmos w=0.5u l=50u  ; series stack instead of one 200 um device
XUP3 up3 vss up2 vdd sg13_hv_pmos w=0.5u l=50u
XUP4 kick vss up3 vdd sg13_hv_pmos w=0.5u l=50u

* arm kick at power-up
* Kick follows vdd through CKICK while the cap is uncharged. When vdd falls, the drain
* junction of XREL clamps kick near -0.6 V and discharges CKICK into the supply.
XCKICK vdd kick cap_cmim w=20u l=20u            ; 0.6 pF, arms kick and sets the loop pole

* pull-down of pg1
XPD pg1 kick vss vss sg13_hv_nmos w=4u l=1u     ; sinks tens of uA with kick at vdd

.ends sylgap_startup
