Start-up and supply path of the real-number model
==================================================

The model bench fits the model's start-up and supply path to block runs of the whole
circuit at 27 C and then checks the fitted model against every block in Icarus. Unless
named otherwise, the figures below come from the run ``signoff sim signoff/sylgap.toml
model --corner tt_27C_3v3 --at temp=27 --samples 0`` on commit d347c67,
transistors with the extracted core against the model in Icarus. The same run gave the
model's defaults.

Start-up
--------

The circuit settles later at a lower supply. From 0 V, it enters 0.1 % of its final Vref
at the following times.

.. list-table:: Circuit on supply ramps from 0 V, typical, 27 C
   :header-rows: 1

   * - Final supply
     - 10 us ramp
     - 50 us ramp
     - 85 us ramp
     - 300 us ramp
   * - 2.3 V
     - 52.52 us
     - 81.68 us
     -
     - 254.78 us
   * - 3.3 V
     - 35.98 us
     - 62.94 us
     - 85.90 us
     - 196.44 us
   * - 3.6 V
     - 34.05 us
     - 60.37 us
     -
     -

The earlier model started at vdd_on_v = 1.89 V and flagged settled 36.6 us later, fitted on
ramps to 3.3 V alone. Its second threshold, vdd_settle_v, came out equal to vdd_min_v, so
it never acted. On the ramps to 2.3 V that model flagged settled early: at 44.87 us on the
10 us ramp, while the circuit read 193.9 mV and entered its band at 52.52 us, and at
77.74 us on the 50 us ramp. At −40 C the circuit entered its band on the 10 us ramp to
2.3 V at 51.51 us, 6.64 us after that flag (the bench's deck run by hand at −40 C with
chgtol 1e-16). On the 85 us ramp to 3.3 V, between the two held-out ramps of that fit, the
flag rose at 85.36 us and the circuit entered its band at 85.90 us.

The model now advances its start-up by each update step divided by the start-up delay at
the present supply, from the moment the supply reaches vdd_on_v, and flags settled once the
sum reaches one. The delay is given at 2.3, 3.3 and 3.6 V and runs linearly between them.
The fit takes the ramps of 10 us to 2.3, 3.3 and 3.6 V and of 300 us to 3.3 V. It searches
vdd_on_v in 10 mV steps from vdd_min_v to 2.2 V, and for each threshold takes the least
delays that keep settled 5 % plus 2 us behind the circuit on every ramp of the fit. The
threshold with the least summed lateness wins: vdd_on_v = 1.75 V, and delays of 49.54,
33.38 and 31.69 us at 2.3, 3.3 and 3.6 V.

.. list-table:: Held-out ramps, the fitted model against the circuit, typical, 27 C
   :header-rows: 1

   * - Ramp
     - Circuit in 0.1 %
     - Model settled
   * - 85 us to 3.3 V
     - 85.90 us
     - 87.84 us
   * - 50 us to 2.3 V
     - 81.68 us
     - 87.60 us
   * - 300 us to 2.3 V
     - 254.78 us
     - 277.82 us
   * - 50 us to 3.6 V
     - 60.37 us
     - 62.00 us

settled_early_us is −1.63 (the 50 us ramp to 3.6 V), and the row model_settled_early holds
it to at most 0. The delays do not depend on temperature. At −40 C the circuit enters its
band at 51.51 us on the 10 us ramp to 2.3 V and at 81.31 us on the 50 us one, and at 125 C
at 46.85 us on the 10 us one (the bench's decks run by hand at those temperatures), so the
fitted model stays behind the circuit there too, by 5.6, 6.3 and 10.3 us.

Settled also waits while the supply's fast path moves Vref by more than a quarter of the
0.1 % band, as it does during a fast ramp, which keeps Vref within 0.1 % of its final value
whenever settled is high. On the 300 us ramp to 3.3 V this rule holds settled to the end of
the ramp, 104 us after the circuit.

Supply path
-----------

The model holds the line gain, the largest supply gain and the pole on a grid of supplies
and temperatures, each fitted from an AC run of the circuit from its running state, and
interpolates linearly between the points. Its DC line term is the integral of the
interpolated line gain from the nominal supply. The circuit's line gain at 27 C is
160 uV/V at 2.3 V, dips to 93 uV/V at 3.3 V and rises to 146 uV/V at 3.6 V, so 3.3 V is a
column of the grid.

The circuit's supply gain at 10 kHz steps up by about 3.5 dB over a few degrees, at a
temperature that rises with the supply. With rows at −40, 27 and 125 C alone, the model
read 2.9 dB low at 45 C and 2.3 dB low at 60 C (3.3 V, 10 kHz).

.. list-table:: Circuit's supply gain at 10 kHz, typical (AC runs of the bench's deck at each temperature)
   :header-rows: 1

   * - Temperature
     - 2.3 V
     - 3.3 V
     - 3.6 V
   * - 27 C
     - −61.60 dB
     - −62.36 dB
     - −61.61 dB
   * - 33 C
     - −59.00 dB
     -
     - −61.59 dB
   * - 35 C
     - −58.40 dB
     - −62.33 dB
     - −61.58 dB
   * - 37 C
     - −58.29 dB
     - −60.22 dB
     - −61.47 dB
   * - 40 C
     - −58.24 dB
     - −58.67 dB
     - −58.26 dB
   * - 60 C
     -
     - −58.50 dB
     -
   * - 125 C
     - −58.00 dB
     - −58.33 dB
     - −57.78 dB

The grid now has rows at 35 and 40 C, which bracket the step at 3.3 and 3.6 V. At 2.3 V the
step lies between 27 and 33 C, inside the row below. Every point of the grid lies within
0.58 dB of the circuit from 100 Hz to 100 kHz, and 3.3 V, 60 C, which the fit does not use,
within 0.37 dB. The row model_supply takes the worst of the four corners of the grid and
that held-out point, 0.37 dB. Between the rows next to the step the model spreads it
linearly over the interval, so it can be up to about 1.2 dB off at 3.6 V, 37 C, and about
0.6 dB at 3.3 V, 37 C.

The step moved with the V-curve weight
--------------------------------------

The figures above were taken before the V-curve cell's CTAT limit was raised by a ninth.
On the final circuit the model bench failed its own check at the held-out point, 2.87 dB at
3.3 V, 60 C (``tclsh model/refit.tcl``, commit deea962), because the step now lies higher.

.. list-table:: Circuit's supply gain at 10 kHz, 3.3 V, typical, final circuit
   :header-rows: 1

   * - Temperature
     - Gain
     - Run
   * - 27 to 40 C
     - −62.3 dB
     - grid rows of the model bench
   * - 45 C
     - −62.2 dB
     - the bench's AC deck at 45 C
   * - 52 C
     - −62.2 dB
     - held-out point of the second refit
   * - 55 C
     - −60.1 dB
     - the bench's AC deck at 55 C
   * - 60 C
     - −58.5 dB
     - grid row
   * - 125 C
     - −58.3 dB
     - grid row

The mild and warm rows now sit at 45 and 60 C. A held-out point at 52 C then read 1.77 dB
off, because the step lies almost wholly between 52 and 60 C and the model spreads it over
45 to 60 C. No row on either side can follow a step that sharp, so the held-out point of
row model_supply moved to 90 C, and the datasheet states the error inside the step.

Fit checked on the model
------------------------

The fit check once evaluated its own Tcl formula, never the model. The model took its fast
path from the low-pass of the step before, which put its ripple about 0.25 dB above that
formula. The model now takes the mean of the low-pass before and after each step, which
keeps it within 0.05 dB of the continuous form up to 1 MHz, and every group of the check
runs the model in Icarus. The supply gain is the discrete Fourier transform of the model's
response to a 0.1 mV supply step, taken against a twin copy without the step. The model is
linear in so small a step, so this is its gain to supply ripple at every frequency, as
Icarus samples it.

Refit of the defaults
---------------------

``tclsh model/refit.tcl`` runs the model bench at typical, 27 C, into build/model_tt,
writes its fitted parameters into the defaults of model/sylgap.sv, types the circuit's
figures of the same run into tests/model/sylgap_tb.sv, and writes the wrong copies of
tests/cases/model/bugs again against the new defaults. ``-from FOLDER`` takes an earlier
run instead. Run ``make test`` after it.
