Start-up plateau and overshoot
==============================

The first start-up cell released its pull-down on pg1 as soon as a small isu flowed (about
0.1 uA against 0.5 uA running at 3.3 V, and less on a lower supply). On ramps of 30 to
300 us it let go near 1.1 V, with both amplifiers' tails at a few percent of their running
current, and each first-stage output then had to climb about 0.7 V on that starved tail.
On a 100 us ramp at typical, 27 C (``signoff sim signoff/sylgap.toml startup --corner
tt_27C_3v3 --at temp=27 --at tramp=1e-4``), Vref sat between 33 and 78 mV from 1.15 V to
2.6 V, with the CTAT branch off (nc at 0 V), and came up only at 2.85 V, 88 us into the
ramp.

Attempts
--------

A new start-up cell judged the core by the PTAT drop. A PMOS pair on na and nb, three units
against two and biased from isu, balanced at na - nb = n VT ln 1.5, so kick stayed high
until the core carried about three quarters of its running current. While kick was high it
pushed a fraction of a uA into both first-stage outputs, so that each amplifier came up on
the side it regulates from, and a long NMOS pulled pg1 for the first current. The runs
below are study copies of the startup deck at the corner named.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Change
     - Result
   * - Comparator on the PTAT drop, pull-down on pg1 only
     - The cell and the core kept each other in a relaxation from 0.8 to 2.8 V (typical, 100 us).
   * - Push into both first-stage outputs
     - Settled at 2.1 V, but the CTAT loop slewed up and overshot, Vref 2.8 % high (typical, 100 us).
   * - Twice the CTAT compensation cap
     - No overshoot, but 10.7 us late on the 10 us ramp (slow corner, -40 C).
   * - 40 rppd segments in series with the CTAT cap, a zero near 300 kHz
     - Settled in time, overshoot 0.8 % at most (fast corner, 10 us), and pm_ctat rose to 78 to 90 deg.
   * - A clamp on each pushed output, a diode of its common-source device, opened when kick falls
     - Without it Vref overshot by 15 % (fast, -40 C, 100 us) and 57 % (typical, -40 C, 1 ms), where the supply was too low for the pairs' tails.
   * - A larger kick cap with a stronger release device, a fourth na unit switched in once kick falls, and kick squared up for the clamps
     - Without them the cell and the core cycled every 10 us at typical, 125 C. A fixed hold current in place of the fourth unit held a false release at -40 C.
   * - The PTAT clamp between one and two units
     - With two the core waited at 290 mV until a 1 ms ramp ended (typical, 125 C), with one Vref overshot by 1.2 % (slow, -40 C, 100 us).

Every ramp of the typical corner and of both ends of the slow and fast corners but one then
met the new rows. At the slow corner, 125 C, the startup bench's operating point from the
running state failed, and Newton with gmin stepping found a second DC state of the whole
circuit: kick at 1.23 V, the clamps closed, the start-up regulating the core at its
release level, and Vref at 280 mV. The same state held Vref at 290 mV on the 1 ms ramp at
typical, 125 C, until the ramp ended. Making the push and the pull-down follow the squared
kick removed that balance but lost the start-up at -40 C. A reference with a second DC
state does not meet the specification's start-up row, so the released start-up cell is
kept, and the plateau stays open in signoff/pending with these figures. The zero in the
CTAT loop's compensation stays, because it raised pm_ctat from 60 to 64 deg to 77 to
90 deg. A start-up that brings each loop up without a DC state of its own, for example one
that releases on the PTAT drop but has no analog hold of the amplifiers, is the next step.

The startup bench prints settle_time_us against settle_deadline_us (20 us after the later
of vdd at 2.0 V and the end of the ramp) and overshoot_pct, and the rows startup_settle and
startup_overshoot of the project's configuration hold them on ramps of 10 us, 100 us and
1 ms at every corner and both temperature ends.

Timestep too small in the npn array
-----------------------------------

The ramps at -40 C stopped with "Timestep too small" in q.xdut.xcore.xqr.x142, one of the
128 Q2 units of the extracted array. The units are identical and in parallel, so the unit
named is only the first that ngspice checks. It happens where the start-up fires on a slow
ramp and the array's current rises by decades within a microsecond at VT of 20 mV, while
each unit's junction charge is still far below the default charge tolerance (chgtol,
1e-14 C) that the truncation-error control adds to its relative tolerance. At reltol 1e-4
the typical corner's 1 ms ramp at -40 C stopped there and ran at 1e-5 in 52 s. The slow
corner's 1 ms ramp at -40 C then stopped at reltol 1e-5 too. On that deck a largest step of
tramp/3000, reltol 1e-6 and chgtol 1e-16 each ran to the end with the same figures (margin
210 to 213 us, overshoot 0.006 %), the trapezoidal method did not, and chgtol 1e-16 was the
quickest (74 s). The start-up deck ran at reltol 1e-5 with chgtol 1e-16 until the
configuration took first-order integration for every bench (transient_options.rst). Under
it the 10 us ramp at the slow corner, −40 C took 309 s at reltol 1e-5 and 165 s at 1e-4,
with the same settling (63.02 us after the start of the ramp) and overshoot, so the deck
now runs at reltol 1e-4 and once more at 1e-5 where a run stops (``signoff sim ... startup
--corner ss_m40C_2v3 --at temp=-40 --at tramp=1e-5``, extracted core).
