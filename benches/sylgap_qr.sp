* sylgap_qr delta VBE and resistor ratio

* supply and three 4 uA branch currents
Vsupply vdd 0 dc {vdd}
Ina vdd na dc 4u
Rna vdd na 10G                            ; output resistance of each source
Inb vdd nb dc 4u
Rnb vdd nb 10G
Inc vdd nc dc 4u
Rnc vdd nc 10G

Xdut 0 na nb nc ne2 sylgap_qr

* One unit of Q1 and one of Q2 alone, each at its share of 4 uA (1/16 and 1/128), give
* the delta VBE that the array must match at this corner's models and temperature
Iref1 0 nr1 dc 250n
XQref1 nr1 nr1 0 0 npn13G2 Nx=1 selft=0
Iref2 0 nr2 dc 31.25n
XQref2 nr2 nr2 0 0 npn13G2 Nx=1 selft=0

.control
op
let dvbe_ratio = (v(na) - v(ne2)) / (v(nr1) - v(nr2))
let r2_over_r1 = v(nc) / (v(nb) - v(ne2))
let vbe1 = v(na)
let vr1 = v(nb) - v(ne2)
echo "vbe1 = $&vbe1"
echo "vr1 = $&vr1"
echo "dvbe_ratio = $&dvbe_ratio"
echo "r2_over_r1 = $&r2_over_r1"
.endc
.end
