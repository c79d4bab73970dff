* sylgap supply current

* supply ramp, load and mid-scale code
Vsupply supply 0 dc {vdd} pwl(0 0 10u {vdd})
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

* The npn array stops the power-up with a timestep too small at 2.3 V unless its junction
* charges get a tolerance of their own (doc/notes/startup_plateau.rst).
.option reltol=1e-4 method=gear chgtol=1e-16
.tran 0.1u 200u

.control
run
meas tran supply_avg avg i(vsupply) from=180u to=200u
meas tran vref_avg avg v(vref) from=180u to=200u
let ptat = v(xdut.nb) - v(xdut.xcore.ne2)
meas tran ptat_end find ptat at=200u
let running = (vref_avg gt 0.45) and (vref_avg lt 0.55) and (ptat_end gt 0.027)
if running
  let iq = (-supply_avg - vref_avg / 50e3) * 1e6
  echo "iq_ua = $&iq"
else
  echo "iq: core not running at the end of the power-up"
end
.endc
.end
