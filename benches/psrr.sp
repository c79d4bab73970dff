* sylgap supply rejection

* one copy at each end temperature, three at 27 C
*   At 27 C three copies of the reference, at codes 0, 15 and 31, share one ideal ripple
*   source, each through its own 10 Ohm, so one power-up brings all three codes up and
*   none loads another. At -40 and 125 C code 31 alone runs, the lowest of the three at
*   every corner (doc/notes/trim_gate_ripple.rst). vcopies tells the control block which.
Vsupply supply 0 dc {vdd} ac 1
Rsupply supply vdd 10
Rload vref 0 50k
Cload vref 0 10p

.include cells/sylgap.spice
.include cells/sylgap_core.spice
.include cells/sylgap_ea.spice
.include cells/sylgap_ea_ctat.spice
Xdut vdd 0 trim0 trim1 trim2 trim3 trim4 vref sylgap

.if (abs(temp_c - 27) < 1)
Vcopies copies 0 3
Rsupply0 supply vdd0 10
Rsupply31 supply vdd31 10
Rload0 vref0 0 50k
Cload0 vref0 0 10p
Rload31 vref31 0 50k
Cload31 vref31 0 10p

* pins as a user ties them, through 1 kOhm to the rippled supply or to ground
*   Code 15 on xdut, code 0 on xdut0, code 31 on xdut31.
Rtrim0 supply trim0 1k
Rtrim1 supply trim1 1k
Rtrim2 supply trim2 1k
Rtrim3 supply trim3 1k
Rtrim4 0 trim4 1k
Rtrim0_0 0 trim0_0 1k
Rtrim1_0 0 trim1_0 1k
Rtrim2_0 0 trim2_0 1k
Rtrim3_0 0 trim3_0 1k
Rtrim4_0 0 trim4_0 1k
Rtrim0_31 supply trim0_31 1k
Rtrim1_31 supply trim1_31 1k
Rtrim2_31 supply trim2_31 1k
Rtrim3_31 supply trim3_31 1k
Rtrim4_31 supply trim4_31 1k
Xdut0 vdd0 0 trim0_0 trim1_0 trim2_0 trim3_0 trim4_0 vref0 sylgap
Xdut31 vdd31 0 trim0_31 trim1_31 trim2_31 trim3_31 trim4_31 vref31 sylgap
.else
Vcopies copies 0 1

* pins of code 31 through 1 kOhm to the rippled supply
Rtrim0 supply trim0 1k
Rtrim1 supply trim1 1k
Rtrim2 supply trim2 1k
Rtrim3 supply trim3 1k
Rtrim4 supply trim4 1k
.endif

.option reltol=1e-5 vntol=1e-9

.control
op
let running = (v(vref) gt 0.45) and (v(vref) lt 0.55) and ((v(xdut.nb) - v(xdut.xcore.ne2)) gt 0.027)
if v(copies) lt 2
  * code 31 alone at 10 kHz
  if running
    ac lin 1 10k 10k
    let psrr31 = -db(mag(v(vref)) / mag(v(supply)))
    let vsg1_db = -db(mag(v(vdd) - v(xdut.pg1)) / mag(v(supply)))
    let vsg2_db = -db(mag(v(vdd) - v(xdut.pg2)) / mag(v(supply)))
    echo "psrr_10k_code31_db = $&psrr31"
    echo "psrr_10k_db = $&psrr31"
    echo "pg1_vsg_rejection_db = $&vsg1_db"
    echo "pg2_vsg_rejection_db = $&vsg2_db"
  else
    echo "psrr: core not running at code 31"
  end
  quit 0
end
let running15 = running
let running0 = (v(vref0) gt 0.45) and (v(vref0) lt 0.55) and ((v(xdut0.nb) - v(xdut0.xcore.ne2)) gt 0.027)
let running31 = (v(vref31) gt 0.45) and (v(vref31) lt 0.55) and ((v(xdut31.nb) - v(xdut31.xcore.ne2)) gt 0.027)
let running = running15 and running0 and running31
if running
  ac dec 20 100 1meg
  wrdata psrr_ac.dat vm(vref) vm(vdd)
  meas ac supply_ac find vm(supply) at=10k

  * rejection of each code
  meas ac vref15_ac find vm(vref) at=10k
  meas ac vref0_ac find vm(vref0) at=10k
  meas ac vref31_ac find vm(vref31) at=10k
  let psrr15 = -db(vref15_ac / supply_ac)
  let psrr0 = -db(vref0_ac / supply_ac)
  let psrr31 = -db(vref31_ac / supply_ac)
  let psrr = psrr15
  if psrr0 lt psrr
    let psrr = psrr0
  end
  if psrr31 lt psrr
    let psrr = psrr31
  end

  * VSG of both mirrors against the ripple, worst code
  let vsg1_15 = mag(v(vdd) - v(xdut.pg1))
  let vsg2_15 = mag(v(vdd) - v(xdut.pg2))
  let vsg1_0 = mag(v(vdd0) - v(xdut0.pg1))
  let vsg2_0 = mag(v(vdd0) - v(xdut0.pg2))
  let vsg1_31 = mag(v(vdd31) - v(xdut31.pg1))
  let vsg2_31 = mag(v(vdd31) - v(xdut31.pg2))
  meas ac vsg1_15_ac find vsg1_15 at=10k
  meas ac vsg2_15_ac find vsg2_15 at=10k
  meas ac vsg1_0_ac find vsg1_0 at=10k
  meas ac vsg2_0_ac find vsg2_0 at=10k
  meas ac vsg1_31_ac find vsg1_31 at=10k
  meas ac vsg2_31_ac find vsg2_31 at=10k
  let vsg1_ac = vsg1_15_ac
  if vsg1_0_ac gt vsg1_ac
    let vsg1_ac = vsg1_0_ac
  end
  if vsg1_31_ac gt vsg1_ac
    let vsg1_ac = vsg1_31_ac
  end
  let vsg2_ac = vsg2_15_ac
  if vsg2_0_ac gt vsg2_ac
    let vsg2_ac = vsg2_0_ac
  end
  if vsg2_31_ac gt vsg2_ac
    let vsg2_ac = vsg2_31_ac
  end
  let vsg1_db = -db(vsg1_ac / supply_ac)
  let vsg2_db = -db(vsg2_ac / supply_ac)

  echo "psrr_10k_code0_db = $&psrr0"
  echo "psrr_10k_code15_db = $&psrr15"
  echo "psrr_10k_code31_db = $&psrr31"
  echo "psrr_10k_db = $&psrr"
  echo "pg1_vsg_rejection_db = $&vsg1_db"
  echo "pg2_vsg_rejection_db = $&vsg2_db"
else
  echo "psrr: core not running at every code (code 0, 15, 31: $&running0 $&running15 $&running31)"
end
.endc
.end
