Simulation options for transients
=================================

Every bench runs with the configuration's spice options (``[spice] options`` in
signoff/sylgap.toml), and so should every deck in which you simulate the whole reference:

.. code-block:: spice

   .option reltol=1e-5 rshunt=1e12 chgtol=1e-16 maxord=1

A deck may set its own reltol and method on top of these (the decks below use reltol
1e-4 and gear), but it must keep chgtol and maxord.

=========  =====================================================================
Option     Reason
=========  =====================================================================
rshunt     The rppd model's internal nodes leave the matrix singular in some
           operating points. 1 TOhm from every node draws under 4 pA a node.
chgtol     The npn13G2 array's junction charges at -40 C lie far below the
           default of 1e-14 C, so a power-up at the slow corner stopped with a
           timestep too small in the array about 3 us into a 10 us ramp, and a
           supply step from 2.3 to 3.6 V in 1 us stopped 44.7 us in at typical.
maxord     With gear above first order, a 10 ms supply ramp at the slow corner,
           -40 C, still stopped with a timestep too small in one Q2 unit at
           5.27 ms (vdd 1.21 V, the core just starting), where the step was cut
           to 1e-17 s and Newton still failed. First order (backward Euler under
           gear) runs it.
=========  =====================================================================

Fault
-----

The 10 ms ramp (slow corner, -40 C, 2.3 V, code 16, ``tran 1u 10.1m 0 10u``, reltol 1e-4
and gear, on top of reltol 1e-5 and rshunt 1e12) was run with one option changed at a
time:

.. list-table::
   :header-rows: 1

   * - Added options
     - Result
   * - none
     - stops at 5.294 ms
   * - chgtol=1e-16
     - stops at 5.271 ms (it runs without the largest step of 10 us)
   * - chgtol=1e-18
     - stops at 5.271 ms
   * - chgtol=1e-16 itl4=100
     - stops at 5.271 ms
   * - chgtol=1e-16 gmin=1e-11
     - stops at 5.271 ms
   * - chgtol=1e-16 trtol=1
     - stops at 5.275 ms
   * - chgtol=1e-16 maxord=1
     - runs, Vref 504.363 mV at the end, in 26 s

The step is cut to 1e-17 s before the run stops, which points at the model's charge
terms rather than at the accuracy settings, and only the integration order helps. The
runs without the largest step and with first order end at the same Vref.

Shown on
--------

crossings/transients.tcl writes six decks of the kind you write, with reltol 1e-4 and
gear of their own, at code 16 into 10 pF and 50 kOhm, and runs them on the
configuration's options (``signoff sim crossings/sylgap.toml transients --corner
CORNER``, outside CI). Each corner runs at its own supply and temperature:

.. list-table::
   :header-rows: 1

   * - Case
     - Analysis
     - ss_m40C_2v3
     - tt_27C_3v3
     - ff_125C_3v6
   * - Ramp from 0 V in 10 us
     - 200 us
     - runs, 106 s
     - runs, 83 s
     - runs, 52 s
   * - Ramp in 1 ms
     - 1.2 ms, largest step 1 us
     - runs, 52 s
     - runs, 46 s
     - runs, 17 s
   * - Ramp in 10 ms
     - 10.1 ms, largest step 10 us
     - runs, 24 s
     - runs, 28 s
     - runs, 12 s
   * - Step from 2.3 to 3.6 V in 1 us, 30 us after a 10 us ramp to 2.3 V
     - 100 us
     - runs, 114 s
     - runs, 86 s
     - runs, 42 s
   * - Dip to 1.5 V for 10 us, edges of 1 us
     - 150 us
     - runs, 110 s
     - runs, 88 s
     - runs, 57 s
   * - Load step of 20 uA out of vref for 30 us
     - 120 us
     - runs, 95 s
     - runs, 80 s
     - runs, 50 s

Every case ends at the corner's running Vref at code 16 (504.363, 502.493 and
500.519 mV at the slow, typical and fast corners), the supply step within 0.13 mV of it
at 3.6 V (``signoff sim`` on commit e985ed2, extracted core).

Cost
----

The 10 ms ramp ran in 26 s at first order against 67 s at second order without the
largest step, which was the only second-order run of it to finish.
