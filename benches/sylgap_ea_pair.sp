* sylgap_ea_pair first-stage gain

* supply and tail current
Vsupply vdd 0 dc {vdd}
Itail vdd tail dc 1u
Rtail vdd tail 10G                        ; output resistance of the tail source

* inputs at one VBE through 10 kOhm
Vinp inp_source 0 dc 0.7
Rinp inp_source inp 10k
Vinn inn_source 0 dc 0.7
Rinn inn_source inn 10k

Xdut 0 tail inp inn d1 d2 sylgap_ea_pair

* common-source gates of the amplifier on d1
XMCS1 out d1 0 0 sg13_hv_nmos w=2u l=8u
XMCS2 out d1 0 0 sg13_hv_nmos w=2u l=8u
XMCS3 out d1 0 0 sg13_hv_nmos w=2u l=8u
XMCS4 out d1 0 0 sg13_hv_nmos w=2u l=8u
Rload vdd out 200k

.dc Vinn 0.697 0.703 10u

.control
run
let gain = deriv(v(d1))
meas dc inn_balance when v(d1)=v(d2)
meas dc gain_balance find gain at=$&inn_balance
meas dc d1_balance find v(d1) at=$&inn_balance
echo "gain_inn_d1 = $&gain_balance"
.endc
.end
