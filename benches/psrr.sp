* sylgap supply rejection

* supply with ripple, load and mid-scale code
Vsupply supply 0 dc {vdd} ac 1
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
op
let running = (v(vref) gt 0.45) and (v(vref) lt 0.55) and ((v(xdut.nb) - v(xdut.xcore.ne2)) gt 0.027)
if running
  ac dec 20 100 1meg
  wrdata psrr_ac.dat vm(vref) vm(vdd)
  let vsg1 = v(vdd) - v(xdut.pg1)
  let vsg2 = v(vdd) - v(xdut.pg2)
  meas ac vref_ac find vm(vref) at=10k
  meas ac supply_ac find vm(vdd) at=10k
  meas ac pg1_ac find vm(xdut.pg1) at=10k
  meas ac pg2_ac find vm(xdut.pg2) at=10k
  let vsg1m = mag(vsg1)
  let vsg2m = mag(vsg2)
  meas ac vsg1_ac find vsg1m at=10k
  meas ac vsg2_ac find vsg2m at=10k
  let psrr = -db(vref_ac / supply_ac)
  let pg1_follow = pg1_ac / supply_ac
  let pg2_follow = pg2_ac / supply_ac
  let vsg1_db = -db(vsg1_ac / supply_ac)
  let vsg2_db = -db(vsg2_ac / supply_ac)
  echo "psrr_10k_db = $&psrr"
  echo "pg1_follow = $&pg1_follow"
  echo "pg2_follow = $&pg2_follow"
  echo "pg1_vsg_rejection_db = $&vsg1_db"
  echo "pg2_vsg_rejection_db = $&vsg2_db"
else
  echo "psrr: core not running"
end
.endc
.end
