* sylgap CTAT error amplifier stage
.subckt sylgap_ea_ctat_stage vdd vss d1 out ib tail

* Mirror the bias current into a PMOS reference
XMNI ib ib vss vss sg13_hv_nmos w=2u l=8u       ; receives 1 uA PTAT
XMNR pb ib vss vss sg13_hv_nmos w=2u l=8u       ; 1 uA reference branch
XMPR pb pb vdd vdd sg13_hv_pmos w=2u l=8u       ; PMOS bias diode
XMPT tail pb vdd vdd sg13_hv_pmos w=2u l=8u     ; tail 1 uA

* Common-source stage with source degeneration
* The loop gain outside this amplifier is about R2/R1 (21 dB) above the PTAT loop's.
* The 37 segments cut the stage's transconductance so that the crossover stays well below the pole at nc.
XMCS1 out d1 cs vss sg13_hv_nmos w=8u l=2u     ; 0.5 uA, wide to offset the 0.1 V drop in the segments
XMCS2 out d1 cs vss sg13_hv_nmos w=8u l=2u     ; 0.5 uA, wide to offset the 0.1 V drop in the segments
XMCS3 out d1 cs vss sg13_hv_nmos w=8u l=2u     ; 0.5 uA, wide to offset the 0.1 V drop in the segments
XMCS4 out d1 cs vss sg13_hv_nmos w=8u l=2u     ; 0.5 uA, wide to offset the 0.1 V drop in the segments
XRS_01 cs rs_1 vss rppd w=1u l=5u b=0
XRS_02 rs_1 rs_2 vss rppd w=1u l=5u b=0
XRS_03 rs_2 rs_3 vss rppd w=1u l=5u b=0
XRS_04 rs_3 rs_4 vss rppd w=1u l=5u b=0
XRS_05 rs_4 rs_5 vss rppd w=1u l=5u b=0
XRS_06 rs_5 rs_6 vss rppd w=1u l=5u b=0
XRS_07 rs_6 rs_7 vss rppd w=1u l=5u b=0
XRS_08 rs_7 rs_8 vss rppd w=1u l=5u b=0
XRS_09 rs_8 rs_9 vss rppd w=1u l=5u b=0
XRS_10 rs_9 rs_10 vss rppd w=1u l=5u b=0
XRS_11 rs_10 rs_11 vss rppd w=1u l=5u b=0
XRS_12 rs_11 rs_12 vss rppd w=1u l=5u b=0
XRS_13 rs_12 rs_13 vss rppd w=1u l=5u b=0
XRS_14 rs_13 rs_14 vss rppd w=1u l=5u b=0
XRS_15 rs_14 rs_15 vss rppd w=1u l=5u b=0
XRS_16 rs_15 rs_16 vss rppd w=1u l=5u b=0
XRS_17 rs_16 rs_17 vss rppd w=1u l=5u b=0
XRS_18 rs_17 rs_18 vss rppd w=1u l=5u b=0
XRS_19 rs_18 rs_19 vss rppd w=1u l=5u b=0
XRS_20 rs_19 rs_20 vss rppd w=1u l=5u b=0
XRS_21 rs_20 rs_21 vss rppd w=1u l=5u b=0
XRS_22 rs_21 rs_22 vss rppd w=1u l=5u b=0
XRS_23 rs_22 rs_23 vss rppd w=1u l=5u b=0
XRS_24 rs_23 rs_24 vss rppd w=1u l=5u b=0
XRS_25 rs_24 rs_25 vss rppd w=1u l=5u b=0
XRS_26 rs_25 rs_26 vss rppd w=1u l=5u b=0
XRS_27 rs_26 rs_27 vss rppd w=1u l=5u b=0
XRS_28 rs_27 rs_28 vss rppd w=1u l=5u b=0
XRS_29 rs_28 rs_29 vss rppd w=1u l=5u b=0
XRS_30 rs_29 rs_30 vss rppd w=1u l=5u b=0
XRS_31 rs_30 rs_31 vss rppd w=1u l=5u b=0
XRS_32 rs_31 rs_32 vss rppd w=1u l=5u b=0
XRS_33 rs_32 rs_33 vss rppd w=1u l=5u b=0
XRS_34 rs_33 rs_34 vss rppd w=1u l=5u b=0
XRS_35 rs_34 rs_35 vss rppd w=1u l=5u b=0
XRS_36 rs_35 rs_36 vss rppd w=1u l=5u b=0
XRS_37 rs_36 vss vss rppd w=1u l=5u b=0

* Compensate
* Grounded at the first-stage output: a Miller cap from inp to d2 closes an inner loop through pg2
* that crosses near 7 MHz, far beyond the pole of pg2, and does not converge without this cap.
* The load mirror's pole fell with its fourfold area, so the cap has twice the first cut's area.
* The 40 segments in series with the cap put a zero near 300 kHz, which raises the phase
* margin from about 62 to about 80 deg and keeps the loop from overshooting when it slews up.
XCD zc vss cap_cmim w=84u l=84u                 ; dominant pole
XRZ_01 d1 rz_1 vss rppd w=1u l=5u b=0
XRZ_02 rz_1 rz_2 vss rppd w=1u l=5u b=0
XRZ_03 rz_2 rz_3 vss rppd w=1u l=5u b=0
XRZ_04 rz_3 rz_4 vss rppd w=1u l=5u b=0
XRZ_05 rz_4 rz_5 vss rppd w=1u l=5u b=0
XRZ_06 rz_5 rz_6 vss rppd w=1u l=5u b=0
XRZ_07 rz_6 rz_7 vss rppd w=1u l=5u b=0
XRZ_08 rz_7 rz_8 vss rppd w=1u l=5u b=0
XRZ_09 rz_8 rz_9 vss rppd w=1u l=5u b=0
XRZ_10 rz_9 rz_10 vss rppd w=1u l=5u b=0
XRZ_11 rz_10 rz_11 vss rppd w=1u l=5u b=0
XRZ_12 rz_11 rz_12 vss rppd w=1u l=5u b=0
XRZ_13 rz_12 rz_13 vss rppd w=1u l=5u b=0
XRZ_14 rz_13 rz_14 vss rppd w=1u l=5u b=0
XRZ_15 rz_14 rz_15 vss rppd w=1u l=5u b=0
XRZ_16 rz_15 rz_16 vss rppd w=1u l=5u b=0
XRZ_17 rz_16 rz_17 vss rppd w=1u l=5u b=0
XRZ_18 rz_17 rz_18 vss rppd w=1u l=5u b=0
XRZ_19 rz_18 rz_19 vss rppd w=1u l=5u b=0
XRZ_20 rz_19 rz_20 vss rppd w=1u l=5u b=0
XRZ_21 rz_20 rz_21 vss rppd w=1u l=5u b=0
XRZ_22 rz_21 rz_22 vss rppd w=1u l=5u b=0
XRZ_23 rz_22 rz_23 vss rppd w=1u l=5u b=0
XRZ_24 rz_23 rz_24 vss rppd w=1u l=5u b=0
XRZ_25 rz_24 rz_25 vss rppd w=1u l=5u b=0
XRZ_26 rz_25 rz_26 vss rppd w=1u l=5u b=0
XRZ_27 rz_26 rz_27 vss rppd w=1u l=5u b=0
XRZ_28 rz_27 rz_28 vss rppd w=1u l=5u b=0
XRZ_29 rz_28 rz_29 vss rppd w=1u l=5u b=0
XRZ_30 rz_29 rz_30 vss rppd w=1u l=5u b=0
XRZ_31 rz_30 rz_31 vss rppd w=1u l=5u b=0
XRZ_32 rz_31 rz_32 vss rppd w=1u l=5u b=0
XRZ_33 rz_32 rz_33 vss rppd w=1u l=5u b=0
XRZ_34 rz_33 rz_34 vss rppd w=1u l=5u b=0
XRZ_35 rz_34 rz_35 vss rppd w=1u l=5u b=0
XRZ_36 rz_35 rz_36 vss rppd w=1u l=5u b=0
XRZ_37 rz_36 rz_37 vss rppd w=1u l=5u b=0
XRZ_38 rz_37 rz_38 vss rppd w=1u l=5u b=0
XRZ_39 rz_38 rz_39 vss rppd w=1u l=5u b=0
XRZ_40 rz_39 zc vss rppd w=1u l=5u b=0
.ends sylgap_ea_ctat_stage
