Crossing runs
=============

The three signed-off corners pair slow MOS with slow passives and a low supply, and fast
with fast. The specification's ranges also allow the crossings below. Each block's
shortest bench runs once at each of them, outside CI, with ``make crossings``
(crossings/run.tcl on crossings/sylgap.toml, which includes the project's configuration
and adds only the corners). Trim covers the core, the trim string and the V-curve cell;
stab the three amplifiers; startup the start-up cell (10 us ramp); psrr the gate lines
and the buffer. Where a bench has a temperature, it runs at −40 and at 125 C. Every
figure is from the drawn core's extraction, the rest of the circuit schematic.

.. list-table:: Crossing corners
   :header-rows: 1

   * - Name
     - MOS
     - Supply
     - Temperature
     - Resistors
     - Capacitors
     - npn13G2
   * - ss_m40C_2v3_typ
     - ss
     - 2.3 V
     - −40 C
     - typical
     - typical
     - typical
   * - ff_125C_2v3
     - ff
     - 2.3 V
     - 125 C
     - bcs
     - bcs
     - bcs
   * - tt_27C_3v3_hbt_wcs_res_bcs
     - tt
     - 3.3 V
     - 27 C
     - bcs
     - typical
     - wcs
   * - tt_27C_3v3_hbt_bcs_res_wcs
     - tt
     - 3.3 V
     - 27 C
     - wcs
     - typical
     - bcs
   * - ss_m40C_2v3_res_bcs_cap_bcs
     - ss
     - 2.3 V
     - −40 C
     - bcs
     - bcs
     - typical
   * - ff_125C_3v6_res_wcs_cap_wcs
     - ff
     - 3.6 V
     - 125 C
     - wcs
     - wcs
     - typical

Results
-------

The figures are from the third whole crossing run (``make crossings``, 2026-12-25
05:55 UTC, build/crossings/results.txt) on the design signed off then, except the two
crossings of npn against resistors. Their trim rows come from the trim bench on the
V-curve cell with the CTAT limit raised by a ninth (``signoff sim crossings/sylgap.toml
trim --corner ... --samples 0``, commit c26ff32, extracted core, with the options of
doc/notes/transient_options.rst), and the stab and psrr figures at npn wcs with resistors
bcs, 125 C, from the held operating point of doc/notes/operating_point.rst on the same
commit. The other rows were not run again on the V-curve change, the held operating
point or the new options. Vref is trimmed at 27 C, and TC is the box TC at the code that
trims each supply. Phase margins are core, CTAT and buffer. Start-up is the 10 us ramp.

.. list-table:: Trim
   :header-rows: 1

   * - Corner
     - Vref trimmed at 2.3 V
     - TC at 2.3, 3.3, 3.6 V
   * - ss_m40C_2v3_typ
     - 500.00 mV
     - 3.9, 3.9, 3.9 ppm/C
   * - ff_125C_2v3
     - 500.32 mV
     - 13.9, 13.8, 13.9 ppm/C
   * - tt_27C_3v3_hbt_wcs_res_bcs
     - 499.61 mV
     - 35.0, 35.8, 35.8 ppm/C (missed)
   * - tt_27C_3v3_hbt_bcs_res_wcs
     - 500.14 mV
     - 27.9, 27.3, 27.3 ppm/C
   * - ss_m40C_2v3_res_bcs_cap_bcs
     - 499.33 mV
     - 6.3, 6.4, 6.3 ppm/C
   * - ff_125C_3v6_res_wcs_cap_wcs
     - 500.81 mV
     - 10.9, 10.9, 11.0 ppm/C

.. list-table:: Loops, rejection and start-up at −40 C and 125 C
   :header-rows: 1

   * - Corner
     - Phase margins at −40 C
     - Phase margins at 125 C
     - psrr_10k at −40, 125 C
     - Start-up error at −40, 125 C
   * - ss_m40C_2v3_typ
     - 70.4, 62.3, 65.4 deg
     - 70.0, 65.0, 68.9 deg
     - 59.9, 58.4 dB
     - 1.4e-05, 9.1e-07 %
   * - ff_125C_2v3
     - 67.9, 57.5, 63.9 deg
     - 67.5, 60.2, 67.2 deg
     - 60.8, 59.1 dB
     - 1.1e-05, 1.2e-05 %
   * - tt_27C_3v3_hbt_wcs_res_bcs
     - 70.0, 61.1, 65.8 deg
     - 69.9, 95.0, 74.2 deg (held)
     - 61.2, 58.6 dB (held)
     - 1.0e-05, 6.0e-06 %
   * - tt_27C_3v3_hbt_bcs_res_wcs
     - 69.5, 61.1, 64.9 deg
     - 69.1, 64.1, 68.8 deg
     - 59.8, 57.9 dB
     - 1.2e-05, 2.3e-07 %
   * - ss_m40C_2v3_res_bcs_cap_bcs
     - 69.2, 59.6, 64.1 deg
     - 68.8, 62.4, 67.4 deg
     - 60.7, 59.2 dB
     - 1.0e-05, 8.9e-06 %
   * - ff_125C_3v6_res_wcs_cap_wcs
     - 70.3, 62.5, 66.3 deg
     - 69.9, 65.2, 70.0 deg
     - 58.7, 56.8 dB
     - 1.6e-05, 3.5e-06 %

Misses
------

* TC at the crossing of npn wcs against resistors bcs, 35.8 ppm/C against the limit of
  30. The opposite crossing (npn bcs, resistors wcs) now meets it at 27.9 ppm/C. Both
  moved with the V-curve cell's raised CTAT limit, from 32.2 and 31.0 ppm/C in the third
  run (38.5 and 24.6 ppm/C with the replica of doc/notes/vcurve_replica.rst before it). The design review
  (DR6 of doc/design_review.rst) estimated +33 and −27 ppm/C. Three attempts are recorded below, and the row
  stands in signoff/pending as crossing_tc_npn_resistors.
* At npn wcs with resistors bcs, 125 C, the stab and psrr benches found no DC operating
  point in the third run. The cause is the npn13G2 model, which fails Newton above about
  105 C even from its own solution (doc/notes/operating_point.rst). The benches now hold
  the running state by a transient where Newton fails, and that point gives phase margins
  of 69.9, 95.0 and 74.2 deg and 58.6 dB (``signoff sim crossings/sylgap.toml stab psrr
  --corner tt_27C_3v3_hbt_wcs_res_bcs --at temp=125``, commits bc9ee0b and eea35fe,
  extracted core).

Attempts at the TC of the npn-against-resistor crossings
--------------------------------------------------------

At both crossings Vref is almost a straight line over temperature after trim: +16.1 uV/C
at npn wcs with resistors bcs and about −15.5 uV/C at npn bcs with resistors wcs, where
30 ppm/C allows 15.2 uV/C. Both corners shift VBE at 27 C, the npn's through its
saturation current and the resistors' through the bias current (ΔVBE over R), and a shift
δ of VBE at T0 = 300 K changes its slope by δ/T0. In Vref that slope is scaled by
Vref/Vbg, about 0.42, while the trim removes only the shift of magnitude, because it
moves the magnitude and never the slope. The limit therefore holds only for |δ| under
about 11 mV, and the two crossings shift VBE by about 11.5 mV. Each attempt below ran the
trim bench at both crossings (``signoff sim crossings/sylgap.toml trim --corner ...``,
extracted core, 2026-12-25) on a copy of the project with one change, and at typical
where the change moves it.

.. list-table::
   :header-rows: 1

   * - Attempt
     - npn wcs, resistors bcs
     - npn bcs, resistors wcs
     - Typical
   * - None, the design as signed off
     - 32.25 ppm/C
     - 31.01 ppm/C
     - 3.9 ppm/C
   * - 1. V-curve weight c halved (replica at 1/64 of the stack)
     - 34.71 ppm/C
     - 28.97 ppm/C
     - 4.0 ppm/C
   * - 2. V-curve weight c doubled, tripled and four times (1/16, 3/32, 1/8)
     - 31.85, 37.55, 47.39 ppm/C
     - 30.37, 31.30, 41.26 ppm/C
     - 10.5 ppm/C at 1/16
   * - 3. PTAT share lowered by 0.053 % (MPA at 2.9984 um), which centres the two slopes
     - 31.51 ppm/C
     - 31.78 ppm/C
     - 4.5 ppm/C

The V-curve weight trades one crossing against the other, and at 1/16 it lifts the
typical TC past the 10 ppm/C of tc_tt. Centring the slopes leaves both crossings at 31.5
to 31.8 ppm/C, as the analysis above predicts. A trim that moves the PTAT share instead
of the magnitude would remove the shift (trimming the sum to its zero-slope value trims
Vref too, because the string and R2 are ratios of one rppd segment), but that is a change
to the trim of the architecture, which moves the magnitude only. The row stays in
signoff/pending with its best figure, 31.78 ppm/C at the worse crossing (attempt 3), and
the design keeps c at 1/32 and the PTAT share as it was, because neither change meets the
limit and both move typical.

Attempts at the operating point at npn wcs, 125 C
-------------------------------------------------

The stab and psrr benches need a DC operating point for their AC analysis, and at npn wcs
with resistors bcs, 125 C, ngspice finds none. The line regulation deck at the slow
corner, 125 C, failed the same way, and its attempts are in
doc/notes/line_reg_slow_hot.rst; it now measures in one transient, which AC cannot do.
The attempts at this crossing:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Run
     - Result
   * - 1. Newton from the power-up's state (80 us at reltol 1e-3)
     - every crossing run
     - no convergence; gmin and source stepping fail
   * - 2. Newton from a settled power-up (200 us at reltol 1e-5, 20 ns steps)
     - every crossing run, by the benches' own retry
     - no convergence; stab ends after gmin stepping fails four times (545 s), psrr in
       ngspice's transient fallback
   * - 3. ngspice's transient operating point, run for 300 us (``optran 1 1 1 100n 300u 0``)
       on the psrr deck of the second run
     - a copy of that deck, outside the benches
     - the transient stops with a timestep too small at vdd, and no operating point is
       written

The same deck converges with the npn13G2 at hbt_typ. A fourth look found the cause in the
model itself: one diode-connected npn13G2 fails Newton above about 105 C, even from a
.nodeset at its own solution (crossings/npn_newton.tcl, doc/notes/operating_point.rst).
The benches now hold the running state by a transient from the power-up's nodeset, and
the point has its figures (above).

Faults found and mended
-----------------------

The first whole crossing run (2026-12-25 03:05 UTC, the first drawn pair) found two
more, both since mended:

* At fast MOS, 3.6 V, −40 C with slow passives, psrr_10k read 20.3 dB (pg1 rejection
  21.5 dB), stab printed no crossover, and TC at 3.6 V was 57.3 ppm/C against 9.4 at
  2.3 V. The start-up pull-down was half on: its release copy of isu (one device) only
  just outweighed the pull-up at that corner, and kick sat at 0.65 V. Two release
  devices pull kick to ground; the same case then gave 60.2 dB, phase margins of 77.4,
  61.0 and 66.3 deg, and 9.4 ppm/C.
* At npn wcs with resistors bcs, 125 C, stab and psrr lost the operating point from the
  quick power-up (80 us at reltol 1e-3). From a settled power-up (200 us at reltol 1e-5)
  Newton converged with the first pair, so the benches now power up settled where
  Newton fails from the quick state. With the redrawn pair that is no longer enough, as
  above.
