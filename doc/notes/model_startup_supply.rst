Start-up and supply path of the real-number model
==================================================

The model bench fits the model's start-up and supply path to block runs of the whole
circuit at 27 C and then checks the fitted model against every block in Icarus. Three
faults of the model's earlier form showed up in these runs. Unless
named otherwise, the figures below come from the run ``signoff sim signoff/sylgap.toml
model --corner tt_27C_3v3 --at temp=27 --samples 0 --out build/model_tt``, transistors
with the extracted core against the model in Icarus.

Start-up
--------

The earlier model started at one supply threshold and flagged settled one delay later,
both fitted on the 10 us and 1 ms ramps. The circuit does not settle in step with the
ramp time, so that model's settled rose early on the ramps between. With its defaults
(1.58 V, 29 us) it would flag settled 5.9, 10.0, 16.3 and 23.8 us before the circuit on
the 30, 50, 100 and 300 us ramps.

.. list-table:: Circuit on supply ramps from 0 V to 3.3 V, typical, 27 C
   :header-rows: 1

   * - Ramp
     - Vref within 0.1 % of its final value
     - Supply at that time
   * - 10 us
     - 36.0 us
     - 3.3 V
   * - 30 us
     - 49.4 us
     - 3.3 V
   * - 50 us
     - 62.9 us
     - 3.3 V
   * - 100 us
     - 93.2 us
     - 3.08 V
   * - 300 us
     - 196.4 us
     - 2.16 V
   * - 1 ms
     - 483.5 us
     - 1.60 V

The model now flags settled at the later of two events: a delay after the supply passes
vdd_on_v, and the supply passing vdd_settle_v. The fit searches both supplies in 10 mV
steps from vdd_min_v up and takes the least delay that keeps settled 5 % plus 2 us behind
the circuit on the 10, 30, 300 and 1000 us ramps, choosing the pair with the least summed
lateness. It gives vdd_on_v = 1.89 V, a delay of 36.6 us and vdd_settle_v = 1.50 V. The
50 and 100 us ramps, which the fit does not use, give settled_early_us = -2.35 (the 50 us
ramp), and the row model_settled_early holds it to at most 0.

Settled also waits while the supply's fast path moves Vref by more than a quarter of the
0.1 % band, as it does during a fast ramp, which keeps Vref within 0.1 % of its final value
whenever settled is high. The circuit's own supply gain moves Vref by the same amount, so
it cannot be in the band either while the fast path exceeds the band. On the 100 and
300 us ramps this rule holds settled to the end of the ramp, 7 and 104 us after the
circuit.

Supply path
-----------

The earlier model had one line gain and one supply-rejection curve for every supply and
temperature. The circuit's line gain at 27 C is 160 uV/V at 2.3 V, dips to 93 uV/V at
3.3 V and rises to 146 uV/V at 3.6 V, and its largest supply gain at 125 C is half as high
again as at 27 C. The model now holds the line gain, the largest supply gain and the pole
on a grid of 2.3, 3.3 and 3.6 V by -40, 27 and 125 C, each fitted from an AC run of the
circuit from its running state, and interpolates linearly between the points. Its DC line
term is the integral of the interpolated line gain from the nominal supply.

A first grid of 2.3 and 3.6 V alone missed the dip. In the same bench's run of 11:19 UTC,
on the start-up cell of that time, the model was then 3.95 dB above the circuit at 3.3 V,
27 C, and the slope of its supply steps missed the circuit's by 47 uV/V, beyond the
28 uV/V allowed.
With 3.3 V in the grid, every point lies within 0.40 dB from 100 Hz to 100 kHz, and the
four points at the ends of supply and temperature within 0.26 dB (supply_err_db, row
model_supply).

Fit checked on the model
------------------------

The fit check evaluated its own Tcl formula, never the model. The model took its fast
path from the low-pass of the step before, which put its ripple about 0.25 dB above that
formula. The model now takes the mean of the low-pass before and after each step, which
keeps it within 0.05 dB of the continuous form up to 1 MHz, and every group of the check
runs the model in Icarus. The supply gain is the discrete Fourier transform of the model's
response to a 0.1 mV supply step, taken against a twin copy without the step. The model is
linear in so small a step, so this is its gain to supply ripple at every frequency, as
Icarus samples it.
