Start-up at 27 C
================

The startup bench runs at −40 and 125 C, the two temperature ends that the specification
names. A run of the datasheet's start-up plot at typical, 27 C, with the 1 ms ramp
stopped with a timestep too small in one Q2 unit of the npn array at 475 us, where the
core fires (``signoff sim signoff/sylgap.toml startup --corner tt_27C_3v3 --at temp=27
--at tramp=1e-3``). The 10 us ramp ran.

Three copies of the failing deck were run. A largest step three times smaller
(tramp/3000) and the trapezoidal method both stopped at the same point. At reltol 1e-5
instead of 1e-4 the run ended and printed a settling error of 1.4e-6 %, in 28 s.

Fix
---

benches/deck.tcl runs a deck once more at reltol 1e-5 when ngspice stops it with a
timestep too small at reltol 1e-4, and says so in the run's log. The other start-up runs
keep reltol 1e-4, at which each of them has run to its end. The row startup_27c of the
project's configuration now holds both ramps at typical, 27 C, to the limit of the
specification's start-up row.
