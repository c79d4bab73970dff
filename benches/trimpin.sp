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
  let supply_v = v(vdd)
  dc vpin0 0 $&supply_v 0.01
  let high_out = 0.9 * supply_v
  let low_out = 0.1 * supply_v
  meas dc vil find v(trim0) when v(xdut.xrtrim.trim0b)=high_out fall=1
  meas dc vih find v(trim0) when v(xdut.xrtrim.trim0b)=low_out fall=1
  meas dc pin_high_a find i(vpin0) at=$&supply_v
  let pin_high_ua = -pin_high_a * 1e6
  echo "vil_v = $&vil"
  echo "vih_v = $&vih"
  echo "pin_high_ua = $&pin_high_ua"

  * code changes: 15 to 16 at 10 us, 16 to 0 at 60 us, 0 to 31 at 110 us
  let s = supply_v
  alter vpin0 pwl = [ 0 $&s 10u $&s 10.01u 0 110u 0 110.01u $&s ]
  alter vpin1 pwl = [ 0 $&s 10u $&s 10.01u 0 110u 0 110.01u $&s ]
  alter vpin2 pwl = [ 0 $&s 10u $&s 10.01u 0 110u 0 110.01u $&s ]
  alter vpin3 pwl = [ 0 $&s 10u $&s 10.01u 0 110u 0 110.01u $&s ]
  alter vpin4 pwl = [ 0 0 10u 0 10.01u $&s 60u $&s 60.01u 0 110u 0 110.01u $&s ]
  tran 10n 160u 0 20n
  meas tran v16 find v(vref) at=59u
  meas tran v0 find v(vref) at=109u
  meas tran v31 find v(vref) at=159u
  meas tran v15 find v(vref) at=9u
  let half_lsb = abs(v16 - v15) / 2
  let err16 = abs(v(vref) - v16)
  let err31 = abs(v(vref) - v31)
  meas tran t16 when err16=half_lsb cross=last from=10u to=59u
  meas tran t31 when err31=half_lsb cross=last from=110u to=159u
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
