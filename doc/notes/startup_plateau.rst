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

Fix
---

The cell now judges the core by the PTAT drop. A PMOS pair on na and nb, three units
against two and biased from isu, balances at na - nb = n VT ln 1.5, so kick stays high
until the core carries about three quarters of its running current. While kick is high, it
pushes a fraction of a uA into both first-stage outputs (d1 of each amplifier), so that
each amplifier comes up on the side it regulates from, and a long NMOS pulls pg1 for the
first current from the unpowered state. The sizes came from these runs, all on study
copies of the startup deck at the corner named.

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
     - Settles in time, overshoot 0.8 % at most (fast corner, 10 us), and pm_ctat rose to 78 to 90 deg.
   * - A clamp on each pushed output, two units of its common-source device as a diode, opened when kick falls
     - Without it Vref overshot by 15 % (fast, -40 C, 100 us) and 57 % (typical, -40 C, 1 ms), where the supply was too low for the pairs' tails.
   * - A larger kick cap (1.35 pF) with a stronger release device, and a fourth na unit switched in once kick falls
     - Without them the cell and the core cycled every 10 us at typical, 125 C. A fixed hold current in place of the fourth unit held a false release at -40 C.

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
quickest (74 s). The start-up deck now runs at reltol 1e-5 with chgtol 1e-16.
