Line regulation at the slow corner, 125 C
=========================================

The line regulation deck used to sweep the supply from 3.6 to 2.3 V in a DC sweep that
started from the running state. At the slow corner (ss, slow passives, npn13G2 at
hbt_wcs) at 125 C, ngspice found no DC operating point at its first point, so line_reg
had no figure there. The attempts to reach the point, each recorded with its run:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Run
     - Result
   * - 1. Sweep in steps ten times finer (5 mV)
     - ``signoff sim signoff/sylgap.toml linereg --corner ss_m40C_2v3 --at temp=125``
     - Newton fails at the first point, before any step
   * - 2. Start from a settled power-up, 200 us at reltol 1e-5 and 20 ns steps
     - the same run
     - Newton fails from it too
   * - 3. Start from a state reached by a DC sweep of temperature from 27 C in 1 C steps,
       which converged at every point
     - the same run with a temperature walk added to benches/deck.tcl, which was taken
       out again because it did not help
     - Newton fails from that state as well
   * - 4. ngspice options on the same deck: gminsteps=200, srcsteps=200, itl1=2000,
       noopiter, looser tolerances (reltol 1e-3, vntol 1e-6, abstol 1e-9), pivrel=1e-2
     - copies of the failing run's deck
     - each ends in the transient fallback or hangs on Newton

The same deck converges at once with the npn13G2 models at hbt_typ instead of hbt_wcs,
from the hbt_wcs nodeset. A lone diode-connected npn13G2 at 31 nA (one unit of Q2) at
125 C needs gmin stepping at both corners and settles at 0.41 V, below the model's
stated VBE range of 0.65 to 0.96 V. ``wrnodev`` writes the nodes of the npn13G2
subcircuit but not the VBIC model's internal ones, so each new operating point starts
those from the model's junction guess. The trim bench's temperature sweeps reach 125 C
by continuation and are not affected. The crossing with npn wcs and resistors bcs at
125 C (doc/crossings.rst) loses its operating point in the same way.

Fix
---

The deck now measures the line regulation in one transient. It ramps the supply from 0 V
to 3.6 V, holds it for 190 us, and steps it down to 2.3 V in 0.1 V steps with 20 us
holds. Vref is read at the end of each hold, and line_reg is the spread of the 14 settled
values over 1.3 V. No Newton solution of the running state is needed, because the
transient starts from the unpowered circuit, whose operating point converges at every
corner. A slow supply ramp was tried first and rejected. Vref follows a 1.3 V/ms ramp
with an offset of about 27 uV that vanishes when the ramp stops, which is larger than the
DC figure itself.

At the slow corner at 125 C the deck prints 0.0133 mV/V
(``signoff sim signoff/sylgap.toml linereg --corner ss_m40C_2v3 --at temp=125``, extracted
core). The DC sweep gave 0.0140 to 0.0187 mV/V at the five points where it converged.
