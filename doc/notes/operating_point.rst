Operating point
===============

Every DC, AC, noise and start-up reference point of the benches comes from the running
state of the bench's own circuit at its corner, supply and temperature. The runner
(benches/lib/run.tcl) powers the circuit up by a 10 us supply ramp from 0 V and runs it
to 80 us, writes every net of the last point with ``wrnodev``, and includes those values
as a ``.nodeset`` in the bench's own ngspice session, where Newton starts from them. A
session in which ngspice starts its transient operating point is ended and fails, so no
figure comes from that fallback. Where Newton still fails, a DC sweep runs again in finer
steps and a single-point analysis again from a settled power-up (200 us at reltol 1e-5).
doc/notes/running_state.rst keeps the faults met on the way.

This way was taken over a continuation (a supply sweep from a supply where Newton
converges, then the full nodeset in a second session) because the sweep itself loses
the operating point: at the slow corner it falls back to the transient operating point
at about a third of its points and stops at 1.8 V (below). The power-up also follows
what the circuit does when its supply comes up.

Why Newton needs help
---------------------

At 2.3 V, from a nodeset on the gate lines alone, Newton, gmin stepping and source
stepping all fail, at typical and at the slow corner, and ngspice's transient fallback
ends after its default 10 us (``optran 1 1 1 100n 10u 0``) with the start-up still under
way. A review run of the first design at typical, 2.3 V, found the same: the fallback's
point had the core off (Iptat about 0.8 uA), while 300 us of fallback reached 501.92 mV.
Every npn13G2 in cutoff also fails Newton in ngspice, which is why the drawn array's
shorted dummies are left out of the simulated netlist (doc/notes/layout_checks.rst).

The slow corner
---------------

Whether a DC state with the core off exists at the slow corner (ss, 2.3 V, −40 C, slow
passives), and whether the start-up cell leaves it, was settled by the study bench
benches/opstate.tcl (``signoff sim crossings/sylgap.toml opstate --corner ss_m40C_2v3``,
on the extracted core with the final start-up cell, code 0). It runs three things:

.. list-table::
   :header-rows: 1

   * - Run
     - Result
   * - DC sweep of the supply from 0 V up in 20 mV steps, start-up cell in place
     - The core comes on at 1.06 V, drops out for one point at 1.10 V, and runs from
       then on (509.8 mV and a PTAT drop of 52.8 mV at the last point). ngspice fell back
       to its transient operating point at 35 points, and at 1.82 V that fallback failed
       too, so the sweep ends there.
   * - The operating point that the default transient fallback leaves at 2.3 V
     - Vref 36.8 mV and a PTAT drop of 6.6 mV: the core is still starting.
   * - A 300 us transient from that point, every net starting at its value
     - Vref 472.83 mV at 50 us and at 300 us, PTAT drop 42.3 mV: the running state at
       code 0 and −40 C.

The off point is therefore no DC state: the start-up cell leaves it within 50 us, and no
second state was found up to the point where the sweep stopped. The start-up bench of
the same corner with both ramps settles to the running value (doc/crossings.rst and the
whole sign-off run).

Newton above 105 C
------------------

At the slow corner, 125 C, 2.3 V (npn13G2 at hbt_wcs), the stability, supply-rejection and
noise decks found no DC operating point: Newton, gmin stepping and source stepping failed
even from the nodeset of a settled power-up (Vref 506.126 mV, PTAT drop 74.31 mV), and
ngspice's transient fallback, started from the failed iterate, left no running state.
The cause is the kit's npn13G2 model in ngspice, not the circuit. crossings/npn_newton.tcl
solves one diode-connected unit (nx=1, selft=0, substrate at 0 V) at 40 nA and 1 uA, with
a .nodeset at its own solution and Newton alone:

.. list-table::
   :header-rows: 1

   * - npn corner
     - 27 to 100 C
     - 105 C
     - 110 and 125 C
   * - hbt_typ
     - converges
     - converges
     - fails at both currents
   * - hbt_wcs
     - converges
     - converges
     - fails at both currents
   * - hbt_bcs
     - converges
     - fails at both currents
     - converges

Started from 0 V instead of the nodeset, the unit fails at 110 and 125 C at every npn
corner. A unit driven by a voltage source fails the same way at 125 C (hbt_wcs, at 0.40
and 0.65 V), so no node of the circuit is to blame. In a copy of the typical model card
with ibcip (the parasitic substrate transistor's ideal base-collector current, about 1e5
times larger at 125 C than at 27 C), the quasi-saturation resistance rci or vo set to
zero, Newton converges at 125 C; from 0 V only the first three help. Dynamic gmin
stepping rescues the single unit but not the whole circuit with its 144 units, which
converges at 125 C only where its nodes happen to start close enough, as at the fast
corner and at typical.

The running state itself is sound: a transient from the nodeset at the full supply,
with Newton, gmin and source stepping skipped (``optran 0 0 0 100n 50u 0``), holds Vref
at 506.1262 mV over 50 us, the settled power-up's value to 0.1 uV. The benches therefore
hold the running state where Newton fails (benches/lib/run.tcl, held_control). A
single-point deck (stab, psrr, noise, satmargin) first tries Newton alone from the
nodeset and ends the session once gmin stepping starts, then runs again with every
operating point found by that held transient. A deck cannot hold at once wherever the
temperature is high: at the fast corner, 125 C, the held transient itself stops with a
timestep too small in a Q2 unit, while Newton converges there. The
run fails unless the held state lies within 0.5 mV of the power-up's Vref and 1 % of its
PTAT drop, so no figure comes from a state that left the running one. A deck that runs a
transient after its op (start-up, restart) holds only its first op.

Figures at both temperature ends
--------------------------------

Phase margins (core, CTAT, buffer) from ``signoff sim signoff/sylgap.toml stab`` on commit
eea35fe, supply rejection at 10 kHz from the psrr bench (three codes at 27 C, code 31 at
the ends) on commit e985ed2, and at the fast corner, 125 C, on commit eea35fe. All are
from the extracted core. Held marks a point whose operating point was held.

.. list-table::
   :header-rows: 1

   * - Corner
     - −40 C
     - 27 C
     - 125 C
   * - typical, phase margins
     - 69.7, 74.9, 75.7 deg
     - 69.3, 79.3, 75.1 deg
     - 69.3, 93.6, 74.6 deg
   * - slow, phase margins
     - 71.5, 77.5, 77.3 deg
     - 71.2, 82.0, 76.7 deg
     - 72.4, 97.0, 76.1 deg (held)
   * - fast, phase margins
     - 67.8, 72.8, 73.4 deg
     - 67.3, 77.1, 72.8 deg
     - 67.3, 90.1, 72.2 deg
   * - typical, psrr_10k
     - 62.0 dB
     - 62.0 dB
     - 57.5 dB (held)
   * - slow, psrr_10k
     - 60.2 dB
     - 60.3 dB
     - 56.8 dB (held)
   * - fast, psrr_10k
     - 62.0 dB
     - 62.1 dB
     - 58.1 dB

The held points at 125 C read 0.2 dB apart between a hold at first order with chgtol
1e-16 (56.80 dB, slow corner) and one at ngspice's own settings (56.63 dB), both from a
state within 0.1 uV of the power-up's Vref, so a held figure is good to about 0.2 dB.

A held state under a ramped supply
----------------------------------

In the CI run of commit beba7ca the start-up bench failed at the slow corner, 125 C, on all
three ramps: Newton from the power-up's state ended once gmin stepping began, and the held
state read 0 V, not the 505.9 mV of the power-up. The start-up deck's supply carries its
ramp as a PWL, and the transient operating point takes every source at its time-zero
value, which is 0 V there. A deck that runs a transient now keeps the settled power-up as
its fallback, with gmin stepping allowed, as before the held state was added. With it the
same case converges from the quick power-up's state and gives 1.9e-6 % on the 10 us ramp
(``signoff sim ... startup --corner ss_m40C_2v3 --at temp=125 --at tramp=1e-5``, commit
5ab1533).

The code scan at the fast corner, 3.6 V
---------------------------------------

In the same run the trim bench failed at the fast corner, 3.6 V: the code scan's sweep in
steps of 0.05 lost the operating point, and every code solved on its own from the power-up's
state failed Newton too, from the quick and from the settled power-up. The scan had
dropped the second sweep in steps of 0.01, which the earlier flow ran. It sweeps in steps
of 0.05, then 0.01, and solves each code on its own only after both; the case then picks
code 16 and gives 500.82 mV and 10.65 ppm/C (``signoff sim ... trim --corner ff_125C_3v6
--samples 0 --at vdd=3.6``, commit 5ab1533). The state at the chosen code is found by
walking the code up from 0 in the same steps, because a single operating point at code 13
failed Newton at the slow corner, 2.3 V.
