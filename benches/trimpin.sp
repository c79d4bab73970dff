* sylgap trim pins

* supply, rated load and code 15, every pin from its own source through 1 kOhm
Vsupply supply 0 {vdd}
Rsupply supply vdd 10
Rload vref 0 50k
Cload vref 0 10p
Vpin0 pin0 0 {vdd}
Vpin1 pin1 0 {vdd}
Vpin2 pin2 0 {vdd}
Vpin3 pin3 0 {vdd}
Vpin4 pin4 0 0
Rtrim0 pin0 trim0 1k
Rtrim1 pin1 trim1 1k
Rtrim2 pin2 trim2 1k
Rtrim3 pin3 trim3 1k
Rtrim4 pin4 trim4 1k

.include cells/sylgap.spice
.include cells/sylgap_core.spice
.include cells/sylgap_ea.spice
.include cells/sylgap_ea_ctat.spice
Xdut vdd 0 trim0 trim1 trim2 trim3 trim4 vref sylgap

.option reltol=1e-5 vntol=1e-9 method=gear

.control
op
let running = (v(vref) gt 0.45) and (v(vref) lt 0.55) and ((v(xdut.nb) - v(xdut.xcore.ne2)) gt 0.027)
if running
  * input levels of trim0, the others at code 14
  *   trim0 falls from vdd to 0 V in 100 us, slowly against the reference's settling.
  *   VIH is the pin voltage at which the bit's inverter output rises through 10 % of vdd
  *   and VIL the one at which it rises through 90 %. Operating points near the threshold
  *   lost Newton at the slow corner, so the levels come from this ramp.
  let supply_v = v(vdd)
  set supply = "$&supply_v"
  let out_low = 0.1 * supply_v
  let out_high = 0.9 * supply_v
  set low_level = "$&out_low"
  set high_level = "$&out_high"
  alter vpin0 pwl = [ 0 $supply 5u $supply 105u 0 110u 0 ]
  tran 10n 110u 0 100n
  meas tran vih find v(trim0) when v(xdut.xrtrim.trim0b)=$low_level rise=1
  meas tran vil find v(trim0) when v(xdut.xrtrim.trim0b)=$high_level rise=1
  meas tran pin_high_a find i(vpin0) at=4u
  let pin_high_ua = -pin_high_a * 1e6
  echo "vil_v = $&vil"
  echo "vih_v = $&vih"
  echo "pin_high_ua = $&pin_high_ua"

  * code changes: 15 to 16 at 10 us, 16 to 0 at 60 us, 0 to 31 at 110 us
  alter vpin0 pwl = [ 0 $supply 10u $supply 10.01u 0 110u 0 110.01u $supply ]
  alter vpin1 pwl = [ 0 $supply 10u $supply 10.01u 0 110u 0 110.01u $supply ]
  alter vpin2 pwl = [ 0 $supply 10u $supply 10.01u 0 110u 0 110.01u $supply ]
  alter vpin3 pwl = [ 0 $supply 10u $supply 10.01u 0 110u 0 110.01u $supply ]
  alter vpin4 pwl = [ 0 0 10u 0 10.01u $supply 60u $supply 60.01u 0 110u 0 110.01u $supply ]
  tran 10n 160u 0 20n
  meas tran v16 find v(vref) at=59u
  meas tran v0 find v(vref) at=109u
  meas tran v31 find v(vref) at=159u
  meas tran v15 find v(vref) at=9u
  let half_lsb = abs(v16 - v15) / 2
  set half = "$&half_lsb"
  let err16 = abs(v(vref) - v16)
  let err31 = abs(v(vref) - v31)
  meas tran t16 when err16=$half cross=last from=10u to=59u
  meas tran t31 when err31=$half cross=last from=110u to=159u
  let settle_15_16_us = (t16 - 10u) * 1e6
  let settle_0_31_us = (t31 - 110u) * 1e6
  let lsb_mv = abs(v16 - v15) * 1e3
  echo "lsb_15_16_mv = $&lsb_mv"
  echo "settle_15_16_us = $&settle_15_16_us"
  echo "settle_0_31_us = $&settle_0_31_us"
else
  echo "trimpin: core not running"
end
.endc
.end
