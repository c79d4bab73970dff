* sylgap line regulation

* supply, load and mid-scale code
Vsupply supply 0 {vdd}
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

.option reltol=1e-5 vntol=1e-9

.control
dc Vsupply 3.6 2.3 -0.05
let ptat = v(xdut.nb) - v(xdut.xcore.ne2)
let running = (vecmin(v(vref)) gt 0.45) and (vecmax(v(vref)) lt 0.55) and (vecmin(ptat) gt 0.027)
if running
  let line_reg = (vecmax(v(vref)) - vecmin(v(vref))) / 1.3 * 1000
  let vref_mv = mean(v(vref)) * 1000
  echo "line_reg_mv_per_v = $&line_reg"
  echo "vref_mean_mv = $&vref_mv"
else
  echo "linereg: core not running over the sweep"
end
.endc
.end
