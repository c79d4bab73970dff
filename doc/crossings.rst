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

The figures are from the second whole crossing run (``make crossings``, 2026-12-25
03:50 UTC, build/crossings/results.txt), with the redrawn input pair, the doubled CTAT
compensation and the two-copy start-up release. It ran before the PTAT amplifier's
common-source stage was given the load's channel length, which moved TC at typical from
4.2 to 3.9 ppm/C in the whole sign-off; the crossings have not been run again since. Vref is trimmed at 27 C and 2.3 V, and
TC is the box TC at 2.3, 3.3 and 3.6 V. Phase margins are core, CTAT and buffer.

.. list-table:: Trim
   :header-rows: 1

   * - Corner
     - Vref trimmed
     - TC at 2.3, 3.3, 3.6 V
   * - ss_m40C_2v3_typ
     - 499.97 mV
     - 4.2, 4.1, 4.2 ppm/C
   * - ff_125C_2v3
     - 500.29 mV
     - 14.3, 14.2, 14.3 ppm/C
   * - tt_27C_3v3_hbt_wcs_res_bcs
     - 499.21 mV
     - 31.9, 31.9, 31.9 ppm/C (missed)
   * - tt_27C_3v3_hbt_bcs_res_wcs
     - 499.75 mV
     - 31.3, 31.2, 31.3 ppm/C (missed)
   * - ss_m40C_2v3_res_bcs_cap_bcs
     - 499.31 mV
     - 5.9, 6.0, 5.9 ppm/C
   * - ff_125C_3v6_res_wcs_cap_wcs
     - 500.79 mV
     - 11.2, 11.2, 11.3 ppm/C

.. list-table:: Loops, rejection and start-up at −40 C and 125 C
   :header-rows: 1

   * - Corner
     - Phase margins at −40 C
     - Phase margins at 125 C
     - psrr_10k at −40, 125 C
     - Start-up error at −40, 125 C
   * - ss_m40C_2v3_typ
     - 67.5, 62.3, 65.4 deg
     - 67.1, 65.0, 68.9 deg
     - 60.2, 58.7 dB
     - 9.8e-6, 2.1e-6 %
   * - ff_125C_2v3
     - 63.9, 57.6, 63.9 deg
     - 63.5, 60.2, 67.2 deg
     - 61.2, 59.5 dB
     - 4.2e-6, 6.8e-6 %
   * - tt_27C_3v3_hbt_wcs_res_bcs
     - 66.8, 61.1, 65.8 deg
     - no operating point
     - 61.7 dB, no operating point
     - 6.9e-8 %, no operating point
   * - tt_27C_3v3_hbt_bcs_res_wcs
     - 66.4, 61.1, 64.9 deg
     - 66.0, 64.1, 68.8 deg
     - 60.3, 58.4 dB
     - 6.2e-6, 4.9e-6 %
   * - ss_m40C_2v3_res_bcs_cap_bcs
     - 65.6, 59.7, 64.1 deg
     - 65.3, 62.4, 67.4 deg
     - 61.2, 59.6 dB
     - 4.4e-7, 9.9e-6 %
   * - ff_125C_3v6_res_wcs_cap_wcs
     - 67.4, 62.5, 66.3 deg
     - 67.1, 65.2, 70.0 deg
     - 59.2, 57.2 dB
     - 1.2e-5, 4.1e-6 %

Misses
------

* TC at the two crossings of npn against resistors, 31.9 ppm/C (npn wcs, resistors bcs)
  and 31.3 ppm/C (npn bcs, resistors wcs), against the limit of 30. The single trim
  scales the PTAT and CTAT shares together, and the npn's corner moves VBE and so the
  CTAT share's slope, which a trim at one temperature cannot restore. The plan's review
  (DR6) estimated +33 and −27 ppm/C. The rows stand in signoff/pending as
  crossing_tc_npn_resistors.
* At npn wcs with resistors bcs, 125 C, the stab, psrr and start-up benches find no DC
  operating point: Newton fails from the power-up's state and from the settled
  power-up's (200 us at reltol 1e-5), and the run ends where ngspice falls back to its
  transient operating point. The start-up transient itself is not reached, because the
  bench's DC reference comes first. This stands in signoff/pending as
  crossing_op_npn_wcs_125.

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
