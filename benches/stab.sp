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

.include cells/sylgap.spice
.include cells/sylgap_core.spice
.include cells/sylgap_ea.spice
.include cells/sylgap_ea_ctat.spice
Xdut vdd 0 trim0 trim1 trim2 trim3 trim4 vref sylgap

* a probe in each loop of the top level
* Each probe is a 0 V source from the loop's input side to the driving output, with a
* current source into that side (benches/deck.tcl). Tian's two injections give the
* loop gain T.
.loop_break core xea 5
.loop_break ctat xea_ctat 5
.loop_break buf xbuf 5

.option reltol=1e-5 vntol=1e-9

.control
op
let running = (v(vref) gt 0.45) and (v(vref) lt 0.55) and ((v(xdut.nb) - v(xdut.xcore.ne2)) gt 0.027)
if running
  * break the core loop
  alter v.xdut.vprobe_core ac = 1
  ac dec 20 1 100meg
  let tv = -v(xdut.core_drive) / v(xdut.pg1)
  alter v.xdut.vprobe_core ac = 0
  alter i.xdut.iprobe_core ac = 1
  ac dec 20 1 100meg
  alter i.xdut.iprobe_core ac = 0
  let ip = i(v.xdut.vprobe_core)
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
  alter v.xdut.vprobe_ctat ac = 1
  ac dec 20 1 100meg
  let tv = -v(xdut.ctat_drive) / v(xdut.pg2)
  alter v.xdut.vprobe_ctat ac = 0
  alter i.xdut.iprobe_ctat ac = 1
  ac dec 20 1 100meg
  alter i.xdut.iprobe_ctat ac = 0
  let ip = i(v.xdut.vprobe_ctat)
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
  alter v.xdut.vprobe_buf ac = 1
  ac dec 20 1 100meg
  let tv = -v(xdut.buf_drive) / v(vref)
  alter v.xdut.vprobe_buf ac = 0
  alter i.xdut.iprobe_buf ac = 1
  ac dec 20 1 100meg
  alter i.xdut.iprobe_buf ac = 0
  let ip = i(v.xdut.vprobe_buf)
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
