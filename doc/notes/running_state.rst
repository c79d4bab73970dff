Running state of the benches
============================

Every DC, AC, noise and start-up bench now starts from the running state of its own
circuit, found by a power-up transient (benches/lib/run.tcl, power_up_state). The
reasons and the faults met on the way are kept here. doc/notes/operating_point.rst
holds the runs that settle whether a second DC state exists.

Power-up transient
------------------

The supply ramps from 0 V in 10 us and the circuit runs to 80 us. Every net of the last
point is written by ``wrnodev`` as ``.ic`` lines, which become a ``.nodeset`` in the
bench's own session. Newton converges from it with no gmin or source stepping at every
corner tried.

With reltol at 1e-4 and a largest step of 50 ns the ramp stopped with a timestep too
small in the first Q1 instance, at 3.1 us (about 0.7 V of supply) for slow MOS with
typical passives at −40 C and at 1.7 us for two mismatch samples at typical, 27 C. A
largest step of 20 or 10 ns ran the slow case but took 190 and 344 s on a loaded machine,
and maxord=2 did not help. At reltol 1e-3 with a largest step of 100 ns the same case ran
in 54 s and ended at the same Vref (502.048 mV). The nodeset only has to start Newton
near the running state, so the power-up runs at reltol 1e-3 first.

With the extracted core (its wiring capacitance in the netlist) the ramp at reltol 1e-3
and 100 ns stopped with a timestep too small in one Q1 unit, at 10.35 us (just after
the end of the ramp) at typical, 3.3 V, and at 1.6 us at 3.6 V; with the model's
self-heating off in every unit it stopped at the same point, and without method=gear
too. At reltol 1e-4 and 20 ns the same case ran and ended at the same state (Vref at
code 0 within 1 uV of the other runs). No one setting ran every case, so the runner
tries reltol 1e-3 at 100 ns, then 1e-4 at 20 ns, then 1e-4 at 5 ns, each only after
the one before stopped with a timestep too small; any other failure, or the last
setting's, fails the run. tests/trimflow.test holds both outcomes.

Transient fallback
------------------

An operating point that ngspice finds only by its transient fallback keeps whatever state
the fallback's 10 us leave. The bench runner now ends the session and fails the run when
the fallback starts, so no figure can come from such a point. Only the study bench
benches/opstate.tcl, which examines that point, allows it.

Trim scan and temperature sweeps
--------------------------------

* The code scan in steps of 0.1 lost the operating point on the edge from code 11 to 12
  at the slow corner, 2.3 V. Steps of 0.05 cross each bit edge in eight steps and hold.
* The scan's sum of steps passes 31 by a rounding error, so the last point fell short of
  code 31. The sweep now ends at 31.02, and only the integer codes are kept.
* Two mismatch samples lost the operating point at −40 C, the first point of a sweep
  from −40 to 125 C. The sweep now runs outward from 25 C in two halves (25 to 125 C and
  25 to −40 C), each starting next to the 27 C state, and the halves are joined in rising
  temperature.
* On the extracted core, in the 30-sample mismatch run at typical, the sweeps still lost
  the operating point: 14 samples on the step from 25 to 20 C of the cold half (steps
  of 1 C ran the same sample to −40 C), two at the first point of a half at the chosen
  code, which Newton reached from the power-up state at code 0, and four in the code
  scan at a bit edge. Now a session walks the code from 0 to the chosen one at 27 C and
  keeps that state as the sweeps' nodeset; each half starts at 27 C from it and runs in
  steps of 1 C, and only the points on the 5 C grid are kept, so the figures are those
  of the earlier grid. A scan, walk or half that still loses the operating point is run
  again at a finer step (0.01 code, 0.25 C).

Deck benches
------------

* On the final core the line regulation sweep (3.6 down to 2.3 V in 50 mV steps) lost
  the operating point on its second point at the slow corner, at both temperatures, from
  the quick and from the settled power-up alike; in 5 mV steps the same sweep ran. A deck
  whose DC sweep loses the operating point now runs again with every DC sweep in steps
  ten times finer (benches/deck.tcl), and a deck with no sweep again from the settled
  power-up.
* At the slow corner at 125 C (npn13G2 at hbt_wcs) the line regulation deck finds no
  DC operating point at its first point, 3.6 V. Newton fails from the quick power-up's
  state, from the settled one, in finer steps, and even from a state reached by a DC
  sweep of temperature from 27 C in 1 C steps, which itself converged at every point.
  With the npn13G2 corner set to hbt_typ in a copy of the same deck, Newton converges at
  once from the hbt_wcs nodeset. ``wrnodev`` writes the npn13G2 subcircuit's nodes but
  not the VBIC model's internal ones, so each new operating point starts them from the
  model's own junction guess, and near cutoff (Q2's VBE is about 0.4 V at 125 C, below
  the model's stated range) that start fails. The temperature sweeps of the trim bench
  reach 125 C by continuation and are not affected. The line regulation deck now measures
in one transient. The cause, a Newton failure of the npn13G2 model itself above about
105 C, and the held operating point of the single-point decks are in
doc/notes/operating_point.rst.
