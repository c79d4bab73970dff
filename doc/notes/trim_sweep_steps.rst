Temperature sweeps of the trim bench in 5 C steps
=================================================

The box TC reads only the points on the 5 C grid from −40 to 125 C, but each half of a
trim sweep ran in 1 C steps from 27 C, so four of every five points were thrown away.
The halves now run in 5 C steps from 25 C, which Newton reaches from the 27 C state, and
the 27 C point that the scan check needs is a DC point of its own ahead of the hot half.
Both halves hold 25 C, so the cold half gives the points below 27 C and the hot half
those above. A half that loses the operating point runs again alone in 1 C steps from
27 C, then in 0.25 C steps. The bench prints the step that each half ran at and the
fallbacks to gmin or source stepping that its session needed.

The table compares the two flows on the same cells (trim bench, extracted core, one run
at a time, one ngspice thread each). The earlier flow ran from commit 85f23b9.

.. list-table:: Box TC and wall time of one trim bench run
   :header-rows: 1

   * - Case
     - TC, 1 C steps
     - TC, 5 C steps
     - Time, 1 C steps
     - Time, 5 C steps
   * - tt_27C_3v3, 3.3 V, codes 0 and 31 too
     - 3.917, 3.984, 3.870 ppm/C
     - 3.917, 3.984, 3.870 ppm/C
     - 159 s
     - 106 s
   * - ss_m40C_2v3, 2.3 V
     - 15.671 ppm/C
     - 15.671 ppm/C
     - 71 s
     - 53 s
   * - ff_125C_3v6, 2.3 V
     - 13.893 ppm/C
     - 13.893 ppm/C
     - 70 s
     - 52 s

Every half of these runs ran in 5 C steps with no fallback. With the least-size trim
switches, the trim bench at 3.6 V, fast corner, lost the operating point in the hot half
in 5 C steps and ran it again in 1 C steps (13.917 ppm/C against 13.919 ppm/C before),
and in a mismatch run at typical (two samples, 3.3 V) sample 2 needed four fallbacks
in its cold half at 5 C and gave 50.014 ppm/C against 50.011 ppm/C before; sample 1 gave
39.554 against 39.557 ppm/C.
