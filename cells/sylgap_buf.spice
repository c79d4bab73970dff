* sylgap output buffer
.subckt sylgap_buf vdd vss inp inn out ib

* Every bias current below is a multiple of the unit Iu = ib/2, which is PTAT from the core's
* mirror: about 1.0 uA at typical, 0.71 uA at ss -40 C and 1.5 uA at ff 125 C.

* NMOS bias from ib
XMNB1 ib ib vss vss sg13_hv_nmos w=4u l=16u ; ib diode, Iu each
XMNB2 ib ib vss vss sg13_hv_nmos w=4u l=16u
XMNM pb ib vss vss sg13_hv_nmos w=4u l=16u  ; Iu into the PMOS bias diode
XMPB pb pb vdd vdd sg13_hv_pmos w=4u l=4u   ; PMOS bias diode, Iu

* cascode gate line
XMPK ncas pb vdd vdd sg13_hv_pmos w=4u l=4u ; Iu
XMNK ncas ncas vss vss sg13_hv_nmos w=1u l=24u ; weak diode, fold sinks' drains at 0.4 to 0.7 V

* input pair, 4 Iu tail
XMPT1 tail pb vdd vdd sg13_hv_pmos w=4u l=4u
XMPT2 tail pb vdd vdd sg13_hv_pmos w=4u l=4u
XMPT3 tail pb vdd vdd sg13_hv_pmos w=4u l=4u
XMPT4 tail pb vdd vdd sg13_hv_pmos w=4u l=4u
XM1 f1 inp tail tail sg13_hv_pmos w=20u l=4u ; body on source for headroom at 2.3 V
XM2 f2 inn tail tail sg13_hv_pmos w=20u l=4u ; wide for gm against noise

* fold sinks, 3 Iu a side, so Iu is left in each cascode
* Long channels keep the sinks' flicker noise low, which the input sees at full weight.
XMS1A f1 ib vss vss sg13_hv_nmos w=4u l=16u
XMS1B f1 ib vss vss sg13_hv_nmos w=4u l=16u
XMS1C f1 ib vss vss sg13_hv_nmos w=4u l=16u
XMS2A f2 ib vss vss sg13_hv_nmos w=4u l=16u
XMS2B f2 ib vss vss sg13_hv_nmos w=4u l=16u
XMS2C f2 ib vss vss sg13_hv_nmos w=4u l=16u
XMC1 d1 ncas f1 vss sg13_hv_nmos w=4u l=2u
XMC2 n1 ncas f2 vss sg13_hv_nmos w=4u l=2u

* PMOS load mirror, diode on the inp side
XML1 d1 d1 vdd vdd sg13_hv_pmos w=6u l=6u
XML2 n1 d1 vdd vdd sg13_hv_pmos w=6u l=6u

* output stage, NMOS follower and class-AB pull-down
* The follower's drain on vdd keeps supply ripple off vref.
XMD1 vdd n1 out vss sg13_hv_nmos w=20u l=1u
XMD2 vdd n1 out vss sg13_hv_nmos w=20u l=1u
XMD3 vdd n1 out vss sg13_hv_nmos w=20u l=1u
XMD4 vdd n1 out vss sg13_hv_nmos w=20u l=1u

* follower replica, Iu/4 at the follower's density for 2 uA, so nref sits where n1 idles
XMPR nref pb vdd vdd sg13_hv_pmos w=1u l=4u
XMR nref nref out vss sg13_hv_nmos w=10u l=1u

* pull-down control pair, 2 Iu tail, 1:16
* Equal gates give the replica side a seventeenth of the tail. As n1 falls below nref the
* pair steers the tail into the pull-down's mirror, and as n1 rises with a sourced load it
* cuts it.
XMT1 tail2 ib vss vss sg13_hv_nmos w=4u l=16u
XMT2 tail2 ib vss vss sg13_hv_nmos w=4u l=16u
XMA pa nref tail2 vss sg13_hv_nmos w=1u l=2u
XMB1 vdd n1 tail2 vss sg13_hv_nmos w=4u l=2u
XMB2 vdd n1 tail2 vss sg13_hv_nmos w=4u l=2u
XMB3 vdd n1 tail2 vss sg13_hv_nmos w=4u l=2u
XMB4 vdd n1 tail2 vss sg13_hv_nmos w=4u l=2u

* pull-down mirror, 1:1 then 1:18
* The NMOS diode is 4 um wide, because a 1 um diode ran at a lower VGS than the wide
* pull-down and gave it 12 uA instead of 25.6 uA at the slow corner.
XMPA pa pa vdd vdd sg13_hv_pmos w=1u l=2u
XMPM g pa vdd vdd sg13_hv_pmos w=1u l=2u
XMNG g g vss vss sg13_hv_nmos w=4u l=1u
XMNP1 out g vss vss sg13_hv_nmos w=12u l=1u
XMNP2 out g vss vss sg13_hv_nmos w=12u l=1u
XMNP3 out g vss vss sg13_hv_nmos w=12u l=1u
XMNP4 out g vss vss sg13_hv_nmos w=12u l=1u
XMNP5 out g vss vss sg13_hv_nmos w=12u l=1u
XMNP6 out g vss vss sg13_hv_nmos w=12u l=1u

* compensate
XCD n1 vss cap_cmim w=50u l=50u ; dominant pole
.ends sylgap_buf
