Fit of the real-number model
============================

This note keeps the faults of the model's first form. Its start-up and supply path were
later refitted, with every check run in Icarus (doc/notes/model_startup_supply.rst), so the
supply-path and start-up figures below describe that first form.

The first fits of the model to the typical corner's block runs (``signoff sim
signoff/sylgap.toml model --corner tt_27C_3v3``) met three faults of the model's form and
one of the planted fault.

Supply rejection
----------------

The circuit's supply gain rises at 20 dB a decade from about 250 Hz, peaks at 5.9e-2 near
1 MHz where the loops run out of gain, and falls again above. One pole and one zero
cannot follow the peak, and the first fit, over the whole range up to the peak, put the
pole at 16 MHz with Ahf at 0.87 and missed the peak by 3.8 dB, beyond the check's 3 dB.
Ahf is now the largest gain of the run, so that the model bounds the ripple above the
pole, and the pole is fitted up to that peak. The model then read 65.3 dB of rejection at
10 kHz against the circuit's 66.3 dB, and missed the peak by 4.9 dB.

At the fast corner the first trim sweep then failed the check by 7.9 dB at the lowest
frequencies. There the circuit's small-signal gain at 3.6 V is 27 uV/V, while the supply
steps from 2.3 to 3.6 V give a mean slope of 11 uV/V, because Vref bends up towards 3.6 V.
The model's DC line sensitivity is that mean slope, and above the zero its gain is
Ahf f / fp whatever A0. The pole is therefore fitted, and the check holds the model to
3 dB, over the range from three times the lowest-frequency gain up to a tenth of the
largest gain, which contains the specification's 10 kHz. The three corners then passed
with 1.1, 0.6 and 0.6 dB (typical, slow, fast).

The trim pins of the model bench were driven from the bench's constant supply value, so
they stayed at 3.3 V while the supply ramped, stepped and carried ripple. They now follow
the supply, as CMOS levels of vdd do. The ripple on the pins raises the largest supply
gain at typical from 0.059 to 0.092. In the trim sweep run of 2026-12-25 07:28 UTC
(doc/trim_sweep.md, extracted core) the three corners pass the check with 0.61, 0.52 and
0.61 dB, and the model misses the peak by up to 3.5 dB.

Vertex of the V-curve
---------------------

A quartic in temperature cannot follow the vertex that the V-curve cell leaves near
27 C. Anchored at the trim scan's 27 C value, the quartic model was 144 uV above the
circuit at 125 C and 49 uV at −40 C. The model now has the cell's own term,
vcurve_per_c · (|T − Tv| − |T0 − Tv|), and the fit searches the vertex Tv in 0.5 C steps;
it keeps the vertex only where it cuts the squared error of the quartic to a quarter or
less. The same run then gives 28 C for the vertex and at most 30 uV between model and
circuit from −40 to 125 C.

Start-up threshold
------------------

The first model started its core at vdd_min_v, the lowest supply at which a running
circuit holds Vref, which the supply steps downward give (1.3 V at typical). On a rising
supply the circuit starts later: on the 1 ms ramp of the datasheet's start-up curve at
27 C, Vref comes up at about 1.55 V, so the model's settled flag rose about 60 us before
the circuit's Vref had settled. The model bench now runs a 1 ms ramp from the unpowered
circuit, and the model starts at vdd_on_v, the supply from which that ramp holds Vref
within 1 % of its final value. The running core stops below vdd_min_v, and the start-up
delay is timed from the crossing of vdd_on_v on the 10 us ramp.

Two first tries of that ramp gave 1.3 V. The ramp ran after the supply steps, with the
supply off for 100 us between, and from that warm state the core starts sooner. And on
its way up Vref passes through the 1 % band at 1.21 V before it overshoots to 617 mV, so
the fit now takes the supply from which Vref stays in the band. From the unpowered state
the typical corner starts at 1.58 V.

Planted fault
-------------

The first candidate for the fault that must move a figure of the model put one of the two
PTAT units summed into ref on pg2. Vref then fell to 447 mV at 115 C, outside the window
in which the trim flow takes the core to be running, and the bench stopped without a
figure. The fault in use draws that unit at l=5u instead of 6u, a slip of one digit, which
raises the PTAT share by about a tenth. The model bench then prints a TC of 134 ppm/C,
which fails the row model_tc.
