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

.option reltol=1e-5 vntol=1e-9 method=gear

.control
* Power up and step the supply down in 0.1 V steps, reading Vref at the end of each
* 20 us hold. A DC sweep needs a Newton solution of the running state, which ngspice
* cannot find with the npn13G2 at hbt_wcs at 125 C; this transient needs none.
alter vsupply pwl = [ 0 0 10u 3.6 200u 3.6 201u 3.5 221u 3.5 222u 3.4 242u 3.4 243u 3.3 263u 3.3 264u 3.2 284u 3.2 285u 3.1 305u 3.1 306u 3.0 326u 3.0 327u 2.9 347u 2.9 348u 2.8 368u 2.8 369u 2.7 389u 2.7 390u 2.6 410u 2.6 411u 2.5 431u 2.5 432u 2.4 452u 2.4 453u 2.3 ]
tran 10n 473u 0 200n
let ptat = v(xdut.nb) - v(xdut.xcore.ne2)

* read each settled step
let vref_high = 0
let vref_low = 1
let running = 1
let step = 0
while step < 14
  let at = 199.5e-6 + 21e-6 * step
  set at = "$&at"
  meas tran vref_step find v(vref) at=$at
  meas tran ptat_step find ptat at=$at
  if (vref_step lt 0.45) or (vref_step gt 0.55) or (ptat_step lt 0.027)
    let running = 0
  end
  if vref_step gt vref_high
    let vref_high = vref_step
  end
  if vref_step lt vref_low
    let vref_low = vref_step
  end
  let step = step + 1
end

if running
  let line_reg = (vref_high - vref_low) / 1.3 * 1000
  let vref_mv = (vref_high + vref_low) / 2 * 1000
  echo "line_reg_mv_per_v = $&line_reg"
  echo "vref_mean_mv = $&vref_mv"
else
  echo "linereg: core not running over the steps"
end
.endc
.end
