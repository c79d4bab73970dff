* sylgap loop stability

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

.include cells/sylgap_core.spice
.include cells/sylgap_ea.spice
.include cells/sylgap_ea_ctat.spice

* blocks wired as the top level, with a probe in each loop
* Each probe is a 0 V source from the driving output to the loop's input side, with a
* current source into that side. Tian's two injections give the loop gain T.
Xcore vdd 0 pg1 pg2 na nb nc ref ivp ivc ib1 ib2 ib3 isu sylgap_core
Xea vdd 0 nb na ea_out ib1 sylgap_ea
Xea_ctat vdd 0 nc na ctat_out ib2 sylgap_ea_ctat
Xstartup vdd 0 pg1 isu sylgap_startup
Xvcurve vdd 0 ivp ivc ref sylgap_vcurve
Xrtrim vdd 0 ref trim0 trim1 trim2 trim3 trim4 tap sylgap_rtrim
Xbuf vdd 0 tap buf_inn vref ib3 sylgap_buf
Vprobe_core pg1 ea_out dc 0 ac 0
Iprobe_core 0 pg1 dc 0 ac 0
Vprobe_ctat pg2 ctat_out dc 0 ac 0
Iprobe_ctat 0 pg2 dc 0 ac 0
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
  * break the core loop
  alter vprobe_core ac = 1
  ac dec 20 1 100meg
  let tv = -v(ea_out) / v(pg1)
  alter vprobe_core ac = 0
  alter iprobe_core ac = 1
  ac dec 20 1 100meg
  alter iprobe_core ac = 0
  let ip = i(vprobe_core)
  let t = (ac1.tv * (ip / (1 - ip)) - 1) / (ac1.tv + ip / (1 - ip) + 2)
  let tdb = db(t)
  let tph = cph(t) * 180 / pi
  meas ac core_fc when tdb=0 fall=1
  meas ac core_ph find tph at=core_fc
  let pm = 180 + core_ph
  let gain_db = tdb[0]
  let fc_khz = core_fc / 1e3
  echo "pm_core_deg = $&pm"
  echo "fc_core_khz = $&fc_khz"
  echo "dc_gain_core_db = $&gain_db"

  * break the ctat loop
  alter vprobe_ctat ac = 1
  ac dec 20 1 100meg
  let tv = -v(ctat_out) / v(pg2)
  alter vprobe_ctat ac = 0
  alter iprobe_ctat ac = 1
  ac dec 20 1 100meg
  alter iprobe_ctat ac = 0
  let ip = i(vprobe_ctat)
  let t = (ac3.tv * (ip / (1 - ip)) - 1) / (ac3.tv + ip / (1 - ip) + 2)
  let tdb = db(t)
  let tph = cph(t) * 180 / pi
  meas ac ctat_fc when tdb=0 fall=1
  meas ac ctat_ph find tph at=ctat_fc
  let pm = 180 + ctat_ph
  let gain_db = tdb[0]
  let fc_khz = ctat_fc / 1e3
  echo "pm_ctat_deg = $&pm"
  echo "fc_ctat_khz = $&fc_khz"
  echo "dc_gain_ctat_db = $&gain_db"

  * break the buf loop
  alter vprobe_buf ac = 1
  ac dec 20 1 100meg
  let tv = -v(vref) / v(buf_inn)
  alter vprobe_buf ac = 0
  alter iprobe_buf ac = 1
  ac dec 20 1 100meg
  alter iprobe_buf ac = 0
  let ip = i(vprobe_buf)
  let t = (ac5.tv * (ip / (1 - ip)) - 1) / (ac5.tv + ip / (1 - ip) + 2)
  let tdb = db(t)
  let tph = cph(t) * 180 / pi
  meas ac buf_fc when tdb=0 fall=1
  meas ac buf_ph find tph at=buf_fc
  let pm = 180 + buf_ph
  let gain_db = tdb[0]
  let fc_khz = buf_fc / 1e3
  echo "pm_buf_deg = $&pm"
  echo "fc_buf_khz = $&fc_khz"
  echo "dc_gain_buf_db = $&gain_db"
else
  echo "stab: core not running"
end
.endc
.end
