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
  * load regulation beside 50 kOhm, then with the load open
  *   Each load is an operating point solved from the running state, because a DC sweep
  *   of the load current lost Newton at its first point at the slow corner.
  foreach load 50k 1e12
    alter rload = $load
    alter iload dc = 0
    op
    let v_idle = v(vref)
    set idle = "$&v_idle"
    alter iload dc = 50u
    op
    let d = (v(vref) - $idle) * 1e3
    set source_$load = "$&d"
    alter iload dc = -20u
    op
    let d = (v(vref) - $idle) * 1e3
    set sink_$load = "$&d"
  end
  alter iload dc = 0
  echo "source_50u_50k_mv = $source_50k"
  echo "sink_20u_50k_mv = $sink_50k"
  echo "source_50u_open_mv = $source_1e12"
  echo "sink_20u_open_mv = $sink_1e12"

  * buffer loop with the load open, 10 pF and the largest stated capacitance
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
  echo "pm_open_10p = $&pm"
  alter cload = 22p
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
  echo "pm_open_22p = $&pm"
  alter cload = 47p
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
  echo "pm_open_47p = $&pm"
  alter cload = 100p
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
  echo "pm_open_100p = $&pm"

  * load steps beside 50 kOhm and 10 pF: 50 uA drawn, then 20 uA pushed in
  alter rload = 50k
  alter cload = 10p
  alter iload pwl = [ 0 0 10u 0 10.01u 50u 40u 50u 40.01u 0 70u 0 70.01u -20u 100u -20u 100.01u 0 ]
  tran 10n 130u 0 20n
  meas tran vbase find v(vref) at=9u
  meas tran src_low min v(vref) from=10u to=40u
  meas tran src_high max v(vref) from=40u to=70u
  meas tran snk_high max v(vref) from=70u to=100u
  meas tran snk_low min v(vref) from=100u to=130u
  let d = (vbase - src_low) * 1e3
  echo "step_source_dip_mv = $&d"
  let d = (src_high - vbase) * 1e3
  echo "step_source_release_mv = $&d"
  let d = (snk_high - vbase) * 1e3
  echo "step_sink_peak_mv = $&d"
  let d = (vbase - snk_low) * 1e3
  echo "step_sink_release_mv = $&d"

  * time from each step into 0.5 mV of the value before the next
  foreach edge 10u 40u 70u 100u
    let start = $edge
    let stop = start + 29.9u
    meas tran v_end find v(vref) at=$&stop
    let err = abs(v(vref) - v_end)
    meas tran t_in when err=0.5m cross=last from=$&start to=$&stop
    let t_us = (t_in - start) * 1e6
    set settle_$edge = "$&t_us"
  end
  echo "settle_source_us = $settle_10u"
  echo "settle_source_release_us = $settle_40u"
  echo "settle_sink_us = $settle_70u"
  echo "settle_sink_release_us = $settle_100u"
  wrdata load_step.dat v(vref)
else
  echo "load: core not running"
end
.endc
.end
