* sylgap buffer load

* supply, load and mid-scale code
Vsupply supply 0 {vdd}
Rsupply supply vdd 10
Rload vref 0 50k
Cload vref 0 10p
Iload vref 0 dc 0
Vtrim_low trim_low 0 0
Rtrim0 trim_low trim0 1k
Rtrim1 trim_low trim1 1k
Rtrim2 trim_low trim2 1k
Rtrim3 trim_low trim3 1k
Rtrim4 supply trim4 1k

.include cells/sylgap_core.spice
.include cells/sylgap_ea.spice
.include cells/sylgap_ea_ctat.spice

* blocks wired as the top level, with a probe in the buffer's loop
Xcore vdd 0 pg1 pg2 na nb nc ref ivp ivc ib1 ib2 ib3 isu sylgap_core
Xea vdd 0 nb na pg1 ib1 sylgap_ea
Xea_ctat vdd 0 nc na pg2 ib2 sylgap_ea_ctat
Xstartup vdd 0 pg1 isu sylgap_startup
Xvcurve vdd 0 ivp ivc ref sylgap_vcurve
Xrtrim vdd 0 ref trim0 trim1 trim2 trim3 trim4 tap sylgap_rtrim
Xbuf vdd 0 tap buf_inn vref ib3 sylgap_buf
Vprobe_buf buf_inn vref dc 0 ac 0
Iprobe_buf 0 buf_inn dc 0 ac 0

* wire loads as in the top level, estimates
Cwire_pg1 pg1 0 20f
Cwire_pg2 pg2 0 20f
Cwire_na na 0 15f
Cwire_nb nb 0 15f
Cwire_nc nc 0 15f
Cwire_ref ref 0 30f
Cwire_tap tap 0 10f
Cwire_vref vref 0 30f

.option reltol=1e-5 vntol=1e-9

.control
op
let running = (v(vref) gt 0.45) and (v(vref) lt 0.55) and ((v(nb) - v(xcore.ne2)) gt 0.027)
if running
  * buffer loop with the load open, 10 pF and the largest stated capacitance
  alter rload = 1e12
  alter cload = 10p
  alter vprobe_buf ac = 1
  ac dec 20 1 100meg
  let tv = -v(vref) / v(buf_inn)
  set tvplot = $curplot
  alter vprobe_buf ac = 0
  alter iprobe_buf ac = 1
  ac dec 20 1 100meg
  alter iprobe_buf ac = 0
  let ip = i(vprobe_buf)
  let tvs = {$tvplot}.tv
  let t = (tvs * (ip / (1 - ip)) - 1) / (tvs + ip / (1 - ip) + 2)
  let tdb = db(t)
  let tph = cph(t) * 180 / pi
  meas ac buf_fc when tdb=0 fall=1
  meas ac buf_ph find tph at=buf_fc
  let pm = 180 + buf_ph
  echo "pm_open_10p_deg = $&pm"
  alter cload = 20p
  alter vprobe_buf ac = 1
  ac dec 20 1 100meg
  let tv = -v(vref) / v(buf_inn)
  set tvplot = $curplot
  alter vprobe_buf ac = 0
  alter iprobe_buf ac = 1
  ac dec 20 1 100meg
  alter iprobe_buf ac = 0
  let ip = i(vprobe_buf)
  let tvs = {$tvplot}.tv
  let t = (tvs * (ip / (1 - ip)) - 1) / (tvs + ip / (1 - ip) + 2)
  let tdb = db(t)
  let tph = cph(t) * 180 / pi
  meas ac buf_fc when tdb=0 fall=1
  meas ac buf_ph find tph at=buf_fc
  let pm = 180 + buf_ph
  echo "pm_open_20p_deg = $&pm"
  * load steps of 50 uA drawn and 20 uA pushed in, 10 pF beside 50 kOhm and alone
  *   A DC sweep or an operating point of the loaded circuit lost Newton at the slow
  *   corner, so the change of Vref is read at the end of each 40 us step.
  alter cload = 10p
  alter iload pwl = [ 0 0 10u 0 10.01u 50u 50u 50u 50.01u 0 90u 0 90.01u -20u 130u -20u 130.01u 0 ]
  foreach load 50k 1e12
    alter rload = $load
    tran 10n 170u 0 20n
    meas tran v_idle find v(vref) at=9.9u
    meas tran v_source find v(vref) at=49.9u
    meas tran v_back find v(vref) at=89.9u
    meas tran v_sink find v(vref) at=129.9u
    meas tran v_last find v(vref) at=169.9u
    let d = abs(v_source - v_idle) * 1e3
    set source_$load = "$&d"
    let d = abs(v_sink - v_back) * 1e3
    set sink_$load = "$&d"

    * peak deviation and the time into 0.5 mV of the value before the next step
    meas tran source_low min v(vref) from=10u to=50u
    meas tran sink_high max v(vref) from=90u to=130u
    let d = (v_idle - source_low) * 1e3
    set dip_$load = "$&d"
    let d = (sink_high - v_back) * 1e3
    set peak_$load = "$&d"
    let err = abs(v(vref) - v_source)
    meas tran t_in when err=0.5m cross=last from=10u to=49.9u
    let t_us = (t_in - 10u) * 1e6
    set settle_source_$load = "$&t_us"
    let err = abs(v(vref) - v_sink)
    meas tran t_in when err=0.5m cross=last from=90u to=129.9u
    let t_us = (t_in - 90u) * 1e6
    set settle_sink_$load = "$&t_us"
  end
  echo "source_50u_50k_mv = $source_50k"
  echo "sink_20u_50k_mv = $sink_50k"
  echo "source_50u_open_mv = $source_1e12"
  echo "sink_20u_open_mv = $sink_1e12"
  echo "step_source_dip_50k_mv = $dip_50k"
  echo "step_sink_peak_50k_mv = $peak_50k"
  echo "step_source_dip_open_mv = $dip_1e12"
  echo "step_sink_peak_open_mv = $peak_1e12"
  echo "settle_source_50k_us = $settle_source_50k"
  echo "settle_sink_50k_us = $settle_sink_50k"
  echo "settle_source_open_us = $settle_source_1e12"
  echo "settle_sink_open_us = $settle_sink_1e12"
else
  echo "load: core not running"
end
.endc
.end
