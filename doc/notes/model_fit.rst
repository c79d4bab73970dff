Fit of the real-number model
============================

The first fits of the model to the typical corner's block runs (``signoff sim
signoff/sylgap.toml model --corner tt_27C_3v3``) met two faults of the model's form and
one of the planted fault.

Supply rejection
----------------

The circuit's supply gain rises at 20 dB a decade from about 250 Hz, peaks at 5.9e-2 near
1 MHz where the loops run out of gain, and falls again above. One pole and one zero
cannot follow the peak, and the first fit, over the whole range up to the peak, put the
pole at 16 MHz with Ahf at 0.87 and missed the peak by 3.8 dB, beyond the check's 3 dB.
Ahf is now the largest gain of the run, so that the model bounds the ripple above the
pole, and the pole is fitted up to that peak. The check holds the model to 3 dB over the
range where the gain stays below a tenth of its largest value, which contains the
specification's 10 kHz. The model then reads 65.3 dB of rejection at 10 kHz against the
circuit's 66.3 dB, and misses the peak by 4.9 dB.

Vertex of the V-curve
---------------------

A quartic in temperature cannot follow the vertex that the V-curve cell leaves near
27 C. Anchored at the trim scan's 27 C value, the quartic model was 144 uV above the
circuit at 125 C and 49 uV at −40 C. The model now has the cell's own term,
vcurve_per_c · (|T − Tv| − |T0 − Tv|), and the fit searches the vertex Tv in 0.5 C steps;
it keeps the vertex only where it cuts the squared error of the quartic to a quarter or
less. The same run then gives 28 C for the vertex and at most 30 uV between model and
circuit from −40 to 125 C.

Planted fault
-------------

The first candidate for the fault that must move a figure of the model put one of the two
PTAT units summed into ref on pg2. Vref then fell to 447 mV at 115 C, outside the window
in which the trim flow takes the core to be running, and the bench stopped without a
figure. The fault in use draws that unit at l=5u instead of 6u, a slip of one digit, which
raises the PTAT share by about a tenth. The model bench then prints a TC of 134 ppm/C,
which fails the row model_tc.
