* sylgap power cycle

* power-up, power-down, 100 us off, second power-up
Vsupply supply 0 dc {vdd} pwl(0 0 10u {vdd} 150u {vdd} 160u 0 260u 0 270u {vdd})
Rsupply supply vdd 10
Rload vref 0 50k
Cload vref 0 10p
Vtrim_low trim_low 0 0
Rtrim0 trim_low trim0 1k
Rtrim1 trim_low trim1 1k
Rtrim2 trim_low trim2 1k
Rtrim3 trim_low trim3 1k
Rtrim4 supply trim4 1k

.include cells/sylgap.spice
.include cells/sylgap_core.spice
.include cells/sylgap_ea.spice
.include cells/sylgap_ea_ctat.spice
Xdut vdd 0 trim0 trim1 trim2 trim3 trim4 vref sylgap

.option reltol=1e-4 method=gear
.tran 0.1u 380u

.control
op
let vref_dc = v(vref)
let running_dc = (v(vref) gt 0.45) and (v(vref) lt 0.55) and ((v(xdut.nb) - v(xdut.xcore.ne2)) gt 0.027)
run
meas tran vref_first find v(vref) at=110u
meas tran vref_off find v(vref) at=255u
meas tran vref_second find v(vref) at=370u
let ptat = v(xdut.nb) - v(xdut.xcore.ne2)
meas tran ptat_second find ptat at=370u
let first_ok = (vref_first gt 0.45) and (vref_first lt 0.55)
let second_ok = (vref_second gt 0.45) and (vref_second lt 0.55) and (ptat_second gt 0.027)
if op1.running_dc
  if first_ok
    let error = abs(vref_second - op1.vref_dc) / op1.vref_dc * 100
    let first_error = abs(vref_first - op1.vref_dc) / op1.vref_dc * 100
    echo "settle_err_pct = $&error"
    echo "first_err_pct = $&first_error"
    echo "vref_off_mv = $&vref_off"
  else
    echo "restart: core not running after the first power-up"
  end
else
  echo "restart: no running DC state to compare with"
end
.endc
.end
