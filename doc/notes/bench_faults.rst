Faults of the first bench runs
==============================

The first whole sign-off runs met five faults in the benches, not in the circuit.

* The iq, restart and start-up decks measured the PTAT drop with
  ``meas tran ... find par('v(xdut.nb)-v(xdut.xcore.ne2)')``. In a control block
  ngspice reads that as a vector name, finds none and fails the measure, so the check that
  the core runs had no value. The drop is now a vector made with ``let`` and measured by
  name.
* The noise deck named Vsupply as the input source of ``noise``, but the source had no
  AC value, and ngspice aborts the analysis with "Noise input source has no AC value".
  Vsupply now has ``ac 1``, and the analysis is one point at 10 kHz.
* The start-up deck set its own ``.param tramp=10u`` beside the ramp value that sign-off
  writes for each case, and its time step did not follow the ramp. The deck now takes
  tramp only from sign-off, and the largest step is tramp/100.
* The psrr deck printed the gain from vdd to the VSG of the mirror references in dB, a
  negative number, while the rows pg1_rejection and pg2_rejection hold a rejection of at
  least 40 dB. It now prints the rejection, pg1_vsg_rejection_db and
  pg2_vsg_rejection_db.

The fifth was in the bench library: a DC sweep whose every point falls back to gmin
stepping, source stepping and a transient operating point can run for hours. The ngspice
runner now ends the session once true gmin stepping has started more than three times,
and the case fails with that reason.

A sixth was found in the start-up deck after the core was drawn. Its supply source had a
DC value of vdd and a ramp from 0 V, so the transient started from the operating point at
vdd, the running state, and the ramp only collapsed the supply under charged nets. The deck now sets the source's DC value
to 0 V after it has taken the running reference, so the ramp starts from the unpowered
state (every net at 0 V in the initial transient solution). Starting with uic instead
stopped at the first step in the npn array at the fast corner, −40 C. The errors stay as
small: 2.6e-6 % at typical and 8.4e-6 % at the fast corner, −40 C, for both ramps, which
end in the same settled state.

Four more were met with the model and the datasheet's curves:

* The model bench took the model's TC with Vref at 27 C as reference, read from its sweep
  in 5 C steps from −40 C, which holds no 27 C point, and the run failed. The model now
  reads 27 C as a point of its own.
* The trim sweep record looked up Vref at 27 C for the code table in the same grid and
  failed; its temperatures now include 27 C. Its first run also failed to start the
  model bench, because a Tcl pipe cannot be opened with its output redirected to a file;
  the script now reads each pipe and writes the log itself.
* The noise deck analyses 10 kHz alone, which gives no spectrum to draw. A second
  analysis from 10 Hz to 10 MHz now follows the figure. A one-point noise analysis makes
  no integrated-noise plot, so the sweep's spectrum is not the plot named noise3 but the
  one before the sweep's last; the deck selects it with ``setplot previous``.
* The model bench's settled power-up at the bench temperature ran 200 us at 20 ns steps
  and took 128 s; the quick power-up with an operating point from its nodeset gives the
  same DC value, and the bench now uses it.
