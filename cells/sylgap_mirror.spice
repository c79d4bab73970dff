* sylgap mirror array
.subckt sylgap_mirror vdd vss pg1 pg2 na nb nc ref ivp ivc ib1 ib2 ib3 isu

* Generate the cascode gate lines
* Each line comes from a replica of its own units at their own current density, a string of
* unit devices gated by the line under a diode-connected copy of the cascode. The string runs
* in triode and holds the bottom devices at 1.6 to 1.8 times their VDSAT over corners. A longer
* PTAT string would starve the pg1 reference cascode at the fast corner.
* The copies into the replicas are left uncascoded, so each line can come up from a dead vcas.
XMBP nbias pg1 vdd vdd sg13_hv_pmos w=3u l=6u     ; PTAT unit copy
XMBN1 nbias nbias vss vss sg13_hv_nmos w=2u l=8u   ; bias diode
XMBN2 vcas1 nbias vss vss sg13_hv_nmos w=2u l=8u   ; 1:1 sink for the PTAT replica
XMRP1 rp1 vcas1 vdd vdd sg13_hv_pmos w=3u l=6u     ; triode stack, 4.5 units long
XMRP2 rp2 vcas1 rp1 vdd sg13_hv_pmos w=3u l=6u
XMRP3 rp3 vcas1 rp2 vdd sg13_hv_pmos w=3u l=6u
XMRP4 rp4 vcas1 rp3 vdd sg13_hv_pmos w=3u l=6u
XMRP5_1 rp5 vcas1 rp4 vdd sg13_hv_pmos w=3u l=6u   ; half a unit as two in parallel
XMRP5_2 rp5 vcas1 rp4 vdd sg13_hv_pmos w=3u l=6u
XMRPC vcas1 vcas1 rp5 vdd sg13_hv_pmos w=3u l=2u   ; cascode copy

XMBQ ncbias pg2 vdd vdd sg13_hv_pmos w=3u l=6u    ; CTAT unit copy
XMBN3 ncbias ncbias vss vss sg13_hv_nmos w=2u l=8u ; bias diode
XMBN4 vcas2 ncbias vss vss sg13_hv_nmos w=2u l=8u  ; 1:1 sink for the CTAT replica
XMRC1 rc1 vcas2 vdd vdd sg13_hv_pmos w=3u l=6u     ; triode stack, 5 units long
XMRC2 rc2 vcas2 rc1 vdd sg13_hv_pmos w=3u l=6u
XMRC3 rc3 vcas2 rc2 vdd sg13_hv_pmos w=3u l=6u
XMRC4 rc4 vcas2 rc3 vdd sg13_hv_pmos w=3u l=6u
XMRC5 rc5 vcas2 rc4 vdd sg13_hv_pmos w=3u l=6u
XMRCC vcas2 vcas2 rc5 vdd sg13_hv_pmos w=3u l=2u   ; cascode copy

* Reference diode on pg1, 2 units; ea sinks this current
XMPD1_1 spd1 pg1 vdd vdd sg13_hv_pmos w=3u l=6u
XMPD1_2 spd1 pg1 vdd vdd sg13_hv_pmos w=3u l=6u
XMPD1C_1 pg1 vcas1 spd1 vdd sg13_hv_pmos w=3u l=2u
XMPD1C_2 pg1 vcas1 spd1 vdd sg13_hv_pmos w=3u l=2u

* Reference diode on pg2, 2 units; ea_ctat sinks this current
XMPD2_1 spd2 pg2 vdd vdd sg13_hv_pmos w=3u l=6u
XMPD2_2 spd2 pg2 vdd vdd sg13_hv_pmos w=3u l=6u
XMPD2C_1 pg2 vcas2 spd2 vdd sg13_hv_pmos w=3u l=2u
XMPD2C_2 pg2 vcas2 spd2 vdd sg13_hv_pmos w=3u l=2u

* Feed Q1, 4 units of Iptat/4
XMP1_1 sp1 pg1 vdd vdd sg13_hv_pmos w=3u l=6u
XMP1_2 sp1 pg1 vdd vdd sg13_hv_pmos w=3u l=6u
XMP1_3 sp1 pg1 vdd vdd sg13_hv_pmos w=3u l=6u
XMP1_4 sp1 pg1 vdd vdd sg13_hv_pmos w=3u l=6u
XMP1C_1 na vcas1 sp1 vdd sg13_hv_pmos w=3u l=2u
XMP1C_2 na vcas1 sp1 vdd sg13_hv_pmos w=3u l=2u
XMP1C_3 na vcas1 sp1 vdd sg13_hv_pmos w=3u l=2u
XMP1C_4 na vcas1 sp1 vdd sg13_hv_pmos w=3u l=2u

* Feed R1 and Q2, 4 units of Iptat/4
XMP2_1 sp2 pg1 vdd vdd sg13_hv_pmos w=3u l=6u
XMP2_2 sp2 pg1 vdd vdd sg13_hv_pmos w=3u l=6u
XMP2_3 sp2 pg1 vdd vdd sg13_hv_pmos w=3u l=6u
XMP2_4 sp2 pg1 vdd vdd sg13_hv_pmos w=3u l=6u
XMP2C_1 nb vcas1 sp2 vdd sg13_hv_pmos w=3u l=2u
XMP2C_2 nb vcas1 sp2 vdd sg13_hv_pmos w=3u l=2u
XMP2C_3 nb vcas1 sp2 vdd sg13_hv_pmos w=3u l=2u
XMP2C_4 nb vcas1 sp2 vdd sg13_hv_pmos w=3u l=2u

* Feed R2, 4 units of Ictat/4
XMPC_1 spc pg2 vdd vdd sg13_hv_pmos w=3u l=6u
XMPC_2 spc pg2 vdd vdd sg13_hv_pmos w=3u l=6u
XMPC_3 spc pg2 vdd vdd sg13_hv_pmos w=3u l=6u
XMPC_4 spc pg2 vdd vdd sg13_hv_pmos w=3u l=6u
XMPCC_1 nc vcas2 spc vdd sg13_hv_pmos w=3u l=2u
XMPCC_2 nc vcas2 spc vdd sg13_hv_pmos w=3u l=2u
XMPCC_3 nc vcas2 spc vdd sg13_hv_pmos w=3u l=2u
XMPCC_4 nc vcas2 spc vdd sg13_hv_pmos w=3u l=2u

* Sum PTAT into ref, A = 2 units of Iptat/4 (about 1 uA each)
XMPA_1 spa pg1 vdd vdd sg13_hv_pmos w=3u l=6u
XMPA_2 spa pg1 vdd vdd sg13_hv_pmos w=3u l=6u
XMPAC_1 ref vcas1 spa vdd sg13_hv_pmos w=3u l=2u
XMPAC_2 ref vcas1 spa vdd sg13_hv_pmos w=3u l=2u

* Sum CTAT into ref, B = 3 units of Ictat/4 (about 1 uA each)
XMPB_1 spb pg2 vdd vdd sg13_hv_pmos w=3u l=6u
XMPB_2 spb pg2 vdd vdd sg13_hv_pmos w=3u l=6u
XMPB_3 spb pg2 vdd vdd sg13_hv_pmos w=3u l=6u
XMPBC_1 ref vcas2 spb vdd sg13_hv_pmos w=3u l=2u
XMPBC_2 ref vcas2 spb vdd sg13_hv_pmos w=3u l=2u
XMPBC_3 ref vcas2 spb vdd sg13_hv_pmos w=3u l=2u

* Copy a*Iptat to ivp, 1 unit
XMPV_1 spv pg1 vdd vdd sg13_hv_pmos w=3u l=6u
XMPVC_1 ivp vcas1 spv vdd sg13_hv_pmos w=3u l=2u

* Copy b*Ictat to ivc, 1 unit
XMCV_1 scv pg2 vdd vdd sg13_hv_pmos w=3u l=6u
XMCVC_1 ivc vcas2 scv vdd sg13_hv_pmos w=3u l=2u

* Bias ea, 1 unit PTAT
XMB1_1 sb1 pg1 vdd vdd sg13_hv_pmos w=3u l=6u
XMB1C_1 ib1 vcas1 sb1 vdd sg13_hv_pmos w=3u l=2u

* Bias ea_ctat, 1 unit PTAT
XMB2_1 sb2 pg1 vdd vdd sg13_hv_pmos w=3u l=6u
XMB2C_1 ib2 vcas1 sb2 vdd sg13_hv_pmos w=3u l=2u

* Bias the buffer, 2 units PTAT
XMB3_1 sb3 pg1 vdd vdd sg13_hv_pmos w=3u l=6u
XMB3_2 sb3 pg1 vdd vdd sg13_hv_pmos w=3u l=6u
XMB3C_1 ib3 vcas1 sb3 vdd sg13_hv_pmos w=3u l=2u
XMB3C_2 ib3 vcas1 sb3 vdd sg13_hv_pmos w=3u l=2u

* Sense current for start-up, two units in series give about 0.5 uA
* Left uncascoded so it flows as soon as pg1 is pulled low.
XMSU1 ssu pg1 vdd vdd sg13_hv_pmos w=3u l=6u
XMSU2 isu pg1 ssu vdd sg13_hv_pmos w=3u l=6u

.ends sylgap_mirror
