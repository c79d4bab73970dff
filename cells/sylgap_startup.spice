* sylgap start-up cell
.subckt sylgap_startup vdd vss pg1 isu na nb d1 d1c

* The cell holds kick high until the PTAT loop is near its running current, judged by the
* PTAT drop itself and not by the level of isu. A start-up that let go at a small isu
* left both amplifiers slewing on a starved tail, so Vref sat at 25 to 75 mV for tens of us.
* While kick is high it pushes current into both first-stage outputs, so each amplifier
* comes up on the side it will regulate from, and a weak pull-down on pg1 gives the first
* current from the unpowered state. A core that stops lets kick rise again, so a slow ramp
* retries by itself.

* compare the PTAT drop, tail from isu
* The na side is 3 units against 2, so the pair balances at na - nb = n VT ln 1.5, about
* 14 mV at 27 C, and kick falls once the core carries about three quarters of its current.
XCA_1 run na isu isu sg13_hv_pmos w=4u l=4u     ; na side, weak inversion
XCA_2 run na isu isu sg13_hv_pmos w=4u l=4u
XCA_3 run na isu isu sg13_hv_pmos w=4u l=4u
XCB_1 sense nb isu isu sg13_hv_pmos w=4u l=4u   ; nb side, 2 units
XCB_2 sense nb isu isu sg13_hv_pmos w=4u l=4u
XSU sense sense vss vss sg13_hv_nmos w=1u l=4u  ; mirror diode of the nb side
XMR run sense vss vss sg13_hv_nmos w=1u l=4u    ; run rises when the na side wins

* add a fourth na unit once kick falls
* The pair then balances at n VT ln 2, so a core that dips just after the release must fall
* to about 60 % before the cell fires again. Without this the cell and the core kept each
* other in a 10 us cycle at typical, 125 C. The added unit scales with isu, because a fixed
* current held a false release at -40 C while isu was still a few nA.
XHYS hy kick isu isu sg13_hv_pmos w=4u l=1u     ; switch, on only while kick is low
XHY run na hy isu sg13_hv_pmos w=4u l=4u        ; na side, fourth unit

* release kick once the core runs
XREL kick run vss vss sg13_hv_nmos w=4u l=2u    ; fast release; its drain junction discharges CKICK at power-down

* weak pull-up of kick
XUP1 up1 vss vdd vdd sg13_hv_pmos w=0.5u l=50u  ; four in series, about 0.23 uA at 3.3 V
XUP2 up2 vss up1 vdd sg13_hv_pmos w=0.5u l=50u
XUP3 up3 vss up2 vdd sg13_hv_pmos w=0.5u l=50u
XUP4 kick vss up3 vdd sg13_hv_pmos w=0.5u l=50u

* arm kick at power-up
* A larger cap re-arms kick slowly through the pull-up, so a core that dips just after the
* release has time to recover before the push returns.
XCKICK vdd kick cap_cmim w=30u l=30u            ; 1.35 pF, follows vdd while uncharged

* square kick up for the clamps
* The clamps must be either on or off. Gated by kick itself, they held both outputs low at a
* kick of 1.2 V, where the cell and the core found a common state with Vref at 294 mV
* (typical, 125 C, 1 ms ramp).
XKP1 kickb kick vdd vdd sg13_hv_pmos w=1u l=2u
XKN1 kickb kick vss vss sg13_hv_nmos w=1u l=2u
XKP2 en kickb vdd vdd sg13_hv_pmos w=1u l=2u
XKN2 en kickb vss vss sg13_hv_nmos w=1u l=2u

* push both first-stage outputs up while kick is high
* Each push is well below the amplifier's tail current, so a running amplifier overrides it.
XBN bg kick vss vss sg13_hv_nmos w=0.5u l=25u   ; a fraction of a uA, small gate so kick follows vdd
XBD bg bg vdd vdd sg13_hv_pmos w=1u l=4u        ; push diode
XBO d1 bg vdd vdd sg13_hv_pmos w=1u l=4u        ; into the PTAT amplifier, 1:1
XBO2 d1c bg vdd vdd sg13_hv_pmos w=1u l=4u      ; into the CTAT amplifier, 1:1

* clamp both pushes while kick is high
* A diode of the common-source device's kind on each gate bounds the stage's current to a
* multiple of the push and the pair current. Unclamped, d1 ran to 0.85 V at the fast corner,
* -40 C, and d1c to the supply at typical, -40 C, while the supply was too low for the pairs'
* tails, and Vref overshot by 15 and 57 %. The PTAT clamp is one and a half units: with two,
* the bound lay below the release level at typical, 125 C, and the core waited at 290 mV
* until a 1 ms ramp ended; with one, Vref overshot by 1.2 % at the slow corner, -40 C.
XCL_1 d1 d1 xs vss sg13_hv_nmos w=4u l=16u      ; unit of the PTAT common-source stage
XCL_2 d1 d1 xs vss sg13_hv_nmos w=2u l=16u      ; half unit
XCC_1 d1c d1c xs vss sg13_hv_nmos w=8u l=2u     ; unit of the CTAT common-source stage
XCC_2 d1c d1c xs vss sg13_hv_nmos w=8u l=2u
XSW xs en vss vss sg13_hv_nmos w=2u l=1u        ; opens both clamps once kick falls

* weak pull-down of pg1 for the first current
XPD pg1 kick vss vss sg13_hv_nmos w=0.5u l=25u   ; long, so the PTAT current stays near the release level

.ends sylgap_startup
