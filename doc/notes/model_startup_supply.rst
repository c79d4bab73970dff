Start-up and supply path of the real-number model
==================================================

The model bench (``signoff sim signoff/sylgap.toml model --corner tt_27C_3v3 --at temp=27
--samples 0``) fits the model's start-up and supply path to block runs of the whole
circuit at 27 C and checks the fitted model against every block in Icarus. Three faults
of the model's earlier form showed up on the circuit with the start-up that holds its
pull-down until the PTAT loop carries about three quarters of its running current. The
figures below are from the model bench at typical on the schematic with the extracted
core, run ``build/data_27`` unless named otherwise.

Start-up
--------

The earlier model started at one supply threshold and flagged settled after one delay,
both fitted on the 10 us and 1 ms ramps. The circuit does not settle in step with the
ramp time, as the table shows, so that model's settled rose early on ramps between those
two.

.. list-table::
   :header-rows: 1

   * - Ramp from 0 V to 3.3 V
     - Circuit within 0.1 % of its final value
     - Supply at that time
   * - 10 us
     - 49.2 us
     - 3.3 V
   * - 30 us
     - 42.0 us
     - 3.3 V
   * - 50 us
     - 50.1 us
     - 3.3 V
   * - 100 us
     - 51.8 us
     - 1.70 V
   * - 300 us
     - 229.9 us
     - 2.53 V
   * - 1 ms
     - 757.9 us
     - 2.50 V

On the 300 us and 1 ms ramps the start-up and the core keep each other in a cycle of
about 7 us, with Vref between 0.16 and 0.23 V, from 1.3 V until the supply passes 2.5 V.
The 100 us ramp comes up at once.

The model now flags settled at the later of two events: a delay after the supply passes
vdd_on_v, and the supply passing vdd_settle_v. The fit searches both supplies in 10 mV
steps from vdd_min_v up and takes the least delay that keeps settled 5 % plus 2 us behind
the circuit on the 10, 30, 300 and 1000 us ramps, choosing the pair with the least summed
lateness. Settled also waits while the supply's fast path moves Vref by more than a
quarter of the 0.1 % band, as it does during a fast ramp, so Vref is within 0.1 % of its
final value whenever settled is high.

No delay after a supply threshold can settle sooner on the 30 us ramp than on the 10 us
one, so the model is late on one of them. The fit gives vdd_on_v = 1.5 V, a delay of
49.1 us and vdd_settle_v = 2.68 V, and settled rises 20.8 us after the circuit on the
30 us ramp. The held-out 50 and 100 us ramps give settled_early_us = -21.8, and the row
model_settled_early holds that figure to at most 0.

Note that below vdd_settle_v the model never flags settled, because the circuit's slow
ramps do not settle below 2.5 V at typical.

Supply path
-----------

The earlier model had one line gain and one supply-rejection curve for every supply and
temperature. The circuit's line gain at 27 C is 168 uV/V at 2.3 V, dips to 99 uV/V at
3.3 V and rises to 153 uV/V at 3.6 V, and its rejection peak at 125 C is twice that at
27 C. The model now holds the line gain, the largest supply gain and the pole on a grid of
2.3, 3.3 and 3.6 V by -40, 27 and 125 C, fitted from AC runs of the circuit from its
running state at each point, and interpolates linearly between them. Its DC line term is
the integral of the interpolated line gain from the nominal supply.

A first grid of 2.3 and 3.6 V only missed the dip. The model was then 3.95 dB above the
circuit at 3.3 V, 27 C, and the slope of the supply steps missed by 47 uV/V against the
28 uV/V allowed. With 3.3 V in the grid, every point lies within 0.5 dB from 100 Hz to
100 kHz.

Fit checked on the model
------------------------

The fit check evaluated its own Tcl formula, never the model. The model took its fast
path from the low-pass of the step before, which put its ripple about 0.25 dB above that
formula. The model now takes the mean of the low-pass before and after each step, which
keeps it within 0.05 dB of the continuous form up to 1 MHz (tests/simulate.test), and
every group of the check runs the model in Icarus. The supply gain is the discrete
Fourier transform of the model's response to a 0.1 mV supply step, taken against a twin
copy without the step. The model is linear in so small a step, so this is its ripple
gain at every frequency as Icarus samples it.
