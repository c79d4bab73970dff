TC over mismatch
================

The row tc_mc holds the worst box TC of the 30-sample mismatch run at typical to 70
ppm/C. The design's budget for its spread was 24 ppm/C sigma, 20 of it from the npn pair,
with the error amplifier's offset at a sigma of 0.5 mV.

Run 1: the first drawn pair
--------------------------

Mismatch run of the trim bench at typical, 3.3 V, 30 samples, on the extracted core
(``signoff sim signoff/sylgap.toml trim --corner tt_27C_3v3``, the run that the whole
sign-off repeats). Every sample trims within 499.04 to 500.91 mV, and the sigma of ΔVBE
is 0.86 mV (row dvbe_sigma, at most 1 mV). The TC ranges from 1.9 to 81.0 ppm/C with a
sigma of 20.3 ppm/C, and two samples pass 70: 81.0 (sample 10) and 73.0 (sample 1).

Each sample's PTAT current is (ΔVBE + Vos) / R1, where Vos is the PTAT amplifier's input
offset. ΔVBE (VBE of Q1 less that of Q2) and the PTAT current are both printed, so Vos
follows from each sample. In the six worst samples (42 to 81 ppm/C) the ΔVBE error is
0.7 to 1.7 mV and the derived Vos is 1.8 to 2.9 mV, in the same direction where both are
large; its sigma over the 30 samples is about 1.3 mV, not the 0.5 mV of the budget. An
error e in the PTAT share tilts Vref by about 1170·e ppm/C, so 1.3 mV of 54.7 mV gives
about 28 ppm/C of sigma, more than the npn pair's 20. The offset comes from the input
pair (four 4 um by 4 um PMOS a side) and from the load mirror (two 1 um by 8 um NMOS a
side), whose mismatch reaches the input through gm of the load over gm of the pair.

The specification names a chopped error amplifier as later work for this spread.

Run 2: a larger pair and load, schematic study
----------------------------------------------

The same run on the schematic, in a copy of the project whose pair devices were 8 um by
8 um and whose load devices were 2 um by 16 um, four times the area at the same W/L, so
that the operating point stays (``signoff sim signoff/sylgap.toml trim --corner
tt_27C_3v3 --schematic``): the worst TC fell to 59.1 ppm/C and its sigma to 16.6 ppm/C,
every sample trimmed within 499.02 to 500.96 mV, and the sigma of the untrimmed Vref fell
from 8.8 to 4.5 mV. The drawn pair was then redrawn at these sizes.

Run 3: the redrawn pair, extracted
----------------------------------

The pair and load were redrawn at 8 um by 8 um and 2 um by 16 um (sylgap_ea_pair, 58.0
um by 41.5 um), and the same mismatch run on the extracted core gave a worst TC of
59.0 ppm/C (sample 13) with a sigma of 16.8 ppm/C, so tc_mc is met. Every sample trims
within 499.03 to 500.76 mV, the untrimmed Vref spans 486.1 to 510.9 mV, and the sigma of
ΔVBE is 0.86 mV. The nominal TC at typical moved from 2.6 to 4.2 ppm/C.

The larger load mirror lowered the pole at the diode side of the CTAT amplifier, whose
crossover is the highest of the three loops, and its phase margin fell to 35.6 to 42.9
degrees over the three corners (stab bench, extracted). Its compensation capacitor was
doubled in area (84 um by 84 um), which brought the crossover from about 700 to 370 kHz
and the margin back to 60.0 to 64.5 degrees.

The redrawn pair also moved the nominal slope. With the V-curve cell, Vref at typical
fell by about 2 uV/C from −40 to 125 C, its TC rose from 2.6 to 4.2 ppm/C, and the own
row vcurve_gain (TC without the cell less TC with it) fell from 5.2 to 3.73 ppm/C
against its floor of 4 (single vcurve run at typical, extracted core). The load mirror
now has 16 um channels while the PTAT amplifier's common-source stage kept 8 um ones, so
the two drains no longer sat at the same voltage. The stage's four devices were given
the load's channel length at the same current density (4 um by 16 um), and the same run
then gave 3.9 ppm/C with the cell, 8.0 without, a gain of 4.08 ppm/C, as in the whole
sign-off in CI. The margin over the floor is small; most of the remaining slope is not
from this offset, and moving it further needs a change of R1 or R2 in the drawn array.
