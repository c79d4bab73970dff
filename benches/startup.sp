* sylgap start-up after a supply ramp

* supply ramp, load and mid-scale code
.csparam tramp={tramp}
Vsupply supply 0 dc {vdd} pwl(0 0 {tramp} {vdd})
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

* At -40 C the npn array stops the ramp with a timestep too small when the largest step
* is tramp/100, and where the start-up fires on a slow ramp unless the junction charges,
* far below the default chgtol there, get a tolerance of their own (doc/notes/startup_plateau.rst).
.option reltol=1e-4 method=gear chgtol=1e-16
.tran 0.1u {tramp+110u} 0 {tramp/1000}

.control
op
let vref_dc = v(vref)
let running_dc = (v(vref) gt 0.45) and (v(vref) lt 0.55) and ((v(xdut.nb) - v(xdut.xcore.ne2)) gt 0.027)
* Start the ramp from the unpowered state. With the supply's DC value at vdd the
* transient would start from the running state and the ramp only collapse the supply
* under charged nets; with every net at 0 V (uic) the npn array stops at the first step.
alter vsupply dc = 0
run
wrdata startup_wave.dat v(vdd) v(vref)
let tcheck = tramp + 100e-6
set tcheck = "$&tcheck"
meas tran vref_end find v(vref) at=$tcheck
let ptat = v(xdut.nb) - v(xdut.xcore.ne2)
meas tran ptat_end find ptat at=$tcheck
let running = (vref_end gt 0.45) and (vref_end lt 0.55) and (ptat_end gt 0.027)
if op1.running_dc
  let error = abs(vref_end - op1.vref_dc) / op1.vref_dc * 100
  echo "settle_err_pct = $&error"

  * settling into 0.1 % against the later of vdd at 2.0 V and the ramp's end, plus 20 us
  * The last point outside the band is the settling time; the run ends 110 us after the
  * ramp, past every deadline.
  let outside = abs(v(vref) - op1.vref_dc) gt (1e-3 * op1.vref_dc)
  let settle = vecmax(time * outside)
  meas tran supply_2v when v(vdd)=2.0 rise=1
  let deadline = supply_2v + (tramp - supply_2v) * (tramp gt supply_2v) + 20e-6
  let settle_us = settle * 1e6
  let deadline_us = deadline * 1e6
  let margin_us = (deadline - settle) * 1e6
  echo "settle_time_us = $&settle_us"
  echo "settle_deadline_us = $&deadline_us"
  echo "settle_margin_us = $&margin_us"

  * supply from which Vref stays within 1 % of its running value
  let outside_1pct = abs(v(vref) - op1.vref_dc) gt (1e-2 * op1.vref_dc)
  let on_time = vecmax(time * outside_1pct)
  set on_time = "$&on_time"
  meas tran supply_on_v find v(vdd) at=$on_time
  echo "vref_on_supply_v = $&supply_on_v"

  * overshoot above the running value on the way up
  let overshoot = (vecmax(v(vref)) - op1.vref_dc) / op1.vref_dc * 100
  echo "overshoot_pct = $&overshoot"
  if running
    echo "startup: core runs after the ramp"
  else
    echo "startup: core not running after the ramp"
  end
else
  echo "startup: no running DC state to compare with"
end
.endc
.end
