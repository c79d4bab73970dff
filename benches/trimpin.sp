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
  *   Each level is found by bisection over operating points solved from the running
  *   state, VIL where the bit's inverter output falls to 90 % of vdd and VIH where it
  *   falls to 10 %.
  let supply_v = v(vdd)
  set supply = "$&supply_v"
  foreach level 90 10
    let out_level = $level / 100 * $supply
    set threshold = "$&out_level"
    set low = 0
    set high = $supply
    repeat 12
      let middle = ($low + $high) / 2
      set try = "$&middle"
      alter vpin0 dc = $try
      op
      if v(xdut.xrtrim.trim0b) gt $threshold
        set low = $try
      else
        set high = $try
      end
    end
    let edge = ($low + $high) / 2
    set edge_$level = "$&edge"
  end
  echo "vil_v = $edge_90"
  echo "vih_v = $edge_10"

  * current into a driven pin
  alter vpin0 dc = $supply
  op
  let pin_high_ua = -i(vpin0) * 1e6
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
