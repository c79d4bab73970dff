Cascode bias of the mirror
==========================

The cascodes of the mirror array take their gates from two lines, vcas1 for the units on
pg1 (PTAT) and vcas2 for the units on pg2 (CTAT). Each line is set by a replica of its own
units at their own current density. A unit copy of the gate line (XMBP or XMBQ) feeds an
NMOS mirror that sinks the same current from the line through a diode-connected copy of
the cascode (XMRPC or XMRCC). Below that copy sits a string of unit devices gated by the
line itself. The string works in triode and sets the drop across the bottom devices to a
fixed multiple of their VDSAT, so the margin follows the current density over process and
temperature. The PTAT string is 4.5 units long (the last segment is two units in parallel)
and the CTAT string is 5 units long.

The margins are measured by the satmargin bench (``signoff sim signoff/sylgap.toml
satmargin --corner CORNER``, schematic of the mirror, extracted ea pair). It powers the
circuit up at the mid-scale code, solves the operating point from that state, and prints
the least VDS - VDSAT over every MOS of the mirror, both amplifiers and the buffer
(sat_margin_min_v), and over the bottom devices of the mirror alone
(sat_margin_bottom_min_v). The devices are found from the netlist. Shorted dummies, the
lower devices of series stacks (the start-up sense pair and the replica strings) and the
two copies that feed the V-curve cell are left out, because they are in triode by design.
The V-curve cell passes the smaller of its two inputs, so the copy of the larger one
always leaves saturation.

Fault
-----

The first cut took one vcas line from a weak diode (1u/12u) at a PTAT current. The line
did not follow the CTAT units, and at the fast corner the diode's drop grew faster than
the units' VSG, so the bottom devices took too much of it. The satmargin bench at
ff_125C_3v6, run on the first cut, showed the cascode of the pg2 reference diode in
triode (VDS 0.117 V against a VDSAT of 0.239 V) and 28 mV of margin on the pg1 reference
cascode. At ss_m40C_2v3 the CTAT bottom devices kept only
0.104 V.

Fix
---

The weak diode was replaced by the two replicas above. The lengths of the strings were
chosen with scripts/cascode_study.tcl, which builds one unit, its cascode and a replica
at one corner's process, temperature and unit current (for example ``tclsh
scripts/cascode_study.tcl ss -40 0.8u 2.3``), then checked in the whole circuit:

.. list-table::
   :header-rows: 1

   * - Cascode bias
     - ss_m40C_2v3
     - tt_27C_3v3
     - ff_125C_3v6
   * - Weak diode at a PTAT current (first cut)
     - 0.104 V (XMPD2)
     - 0.240 V
     - −0.122 V (XMPD2C)
   * - Strings of 4 units (cascode_study.tcl, PTAT current)
     - 0.113 V
     - 0.143 V
     - 0.191 V (cascode)
   * - Strings of 5 units (cascode_study.tcl, PTAT current)
     - 0.163 V
     - 0.206 V
     - 0.103 V (cascode)
   * - Strings of 5 units, cascodes 6u/2u (cascode_study.tcl, PTAT current)
     - 0.196 V
     - 0.247 V
     - 0.090 V (cascode)
   * - Replicas, strings of 4.5 and 5 units (satmargin bench)
     - 0.129 V (XMP1)
     - 0.179 V
     - 0.129 V (XMPD1C)

The study runs use unit currents of 0.8 uA (slow corner, −40 C), 1 uA (typical) and
1.35 uA (fast corner, 125 C). The figures are the least margin over the mirror. With a proportional bias the PTAT
units are the limit at both ends: at the slow corner their VDSAT is 0.205 V, and at the
fast corner it is 0.373 V, where the pg1 reference cascode has only VSG - VDS of its
bottom device left. A longer PTAT string raises the first margin and lowers the second
by about the same amount, so 4.5 units balance them at 0.129 V. The CTAT bottom devices
keep 0.195 V or more at every corner.
