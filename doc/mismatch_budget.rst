TC spread by device group
=========================

In the 30-sample mismatch run at typical, 12 samples exceed 30 ppm/C after trim and the
worst reaches 55.0 ppm/C (sample 10, row tc_mc, limit 70). A part taken at random
therefore misses 30 ppm/C with a chance near 40 %. This note splits that spread by
device group, so that the chopped mode and any later repair can be aimed at the groups
that set it.

Method
------

``make mismatch-budget`` (scripts/mismatch_budget.tcl) runs the trim bench at typical,
3.3 V on the whole circuit with the extracted core, once for each group and seed. The
kit's mismatch stays on the devices of one group, and every other MOS, rppd and npn13G2
instance gets mm_ok=0, which sets its mismatch to zero. The CTAT amplifier's pair is
renamed to a copy of its own, so that the two amplifiers' pairs can be told apart. Each
run trims at 27 C and sweeps −40 to 125 C, and the script takes the least-squares slope of
Vref over that sweep. A mismatch error tilts Vref, so the sigma of that slope is what
each group adds to the spread. The group's draws are independent of the other groups',
so their variances add.

The run below was made on commit 4c6eb26 (the design before the class-AB buffer and the
V-curve weight of this release) with 16 seeds for the large groups and 8 for the small
ones. The group with every device's mismatch uses the seeds of the sign-off's mismatch
run, and its sample 10 gives 55.03 ppm/C, as sample 10 of the CI run did.

.. list-table:: Slope sigma by group, typical, 3.3 V, extracted core
   :header-rows: 1

   * - Group
     - Devices
     - Seeds
     - Sigma of slope (ppm/C)
     - Share of variance
     - Worst box TC (ppm/C)
   * - npn array
     - Q1 (16) and Q2 (128) in sylgap_qr
     - 16
     - 20.1
     - 83 %
     - 39.4
   * - Mirror outputs
     - every MOS of sylgap_mirror
     - 16
     - 7.4
     - 11 %
     - 17.8
   * - PTAT amplifier
     - pair, load and stage of sylgap_ea
     - 16
     - 3.9
     - 3 %
     - 11.2
   * - R1 and R2
     - rppd of sylgap_qr
     - 16
     - 3.7
     - 3 %
     - 10.9
   * - V-curve cell
     - every MOS of sylgap_vcurve
     - 8
     - 0.8
     - under 1 %
     - 4.3
   * - Buffer and start-up
     - every MOS of sylgap_buf and sylgap_startup
     - 8
     - 0.7
     - under 1 %
     - 4.2
   * - CTAT amplifier
     - pair, load and stage of sylgap_ea_ctat
     - 8
     - 0.6
     - under 1 %
     - 4.2
   * - R_ref and the trim switches
     - rppd and MOS of sylgap_rtrim
     - 8
     - 0.06
     - under 1 %
     - 3.5
   * - Every device
     - the sign-off's mismatch run
     - 16
     - 28.6
     -
     - 55.0

The groups add up to 22.1 ppm/C, against 28.6 ppm/C with every device's mismatch. With
16 samples a sigma is known to about ±25 %, so the two agree within the run's resolution,
and the shares above carry the same uncertainty. The nominal slope is +2.6 ppm/C.

The npn array's share agrees with the kit's model. Every npn13G2 instance draws a 10 %
sigma on its area, so Q1's 16 instances and Q2's 128 give a 2.65 % sigma of the ratio of
their saturation currents, 0.68 mV of ΔVBE at 27 C. That is a 1.3 % error of the PTAT
share and tilts Vref by about 15 ppm/C, and Q1's own error moves VBE1, which adds a few
ppm/C through the CTAT share. The CI run's dvbe_sigma of 0.844 mV also holds the mirror's
error in the ratio of the two branch currents.

The mirror's share comes from the copies of Iptat and Ictat into na, nb, nc and ref, whose
ratio errors change the PTAT and CTAT shares of Vref in the same way. The amplifiers'
offsets matter less than planned, because the drawn pair's devices are 8 um by 8 um and
its load's 2 um by 16 um. An offset of the PTAT amplifier adds to ΔVBE, while the CTAT
amplifier's offset adds to VBE1, which is 12 times larger, so its share is small.

What the repairs can remove
---------------------------

.. list-table:: Slope sigma left, from the table above
   :header-rows: 1

   * - Configuration
     - Sigma of slope (ppm/C)
     - Expected worst of 30 (ppm/C)
   * - As built
     - 22.1
     - about 53
   * - Both amplifiers chopped (pair, drains and load)
     - 21.8
     - about 53
   * - Chopped, and the mirror's outputs rotated (dynamic element matching)
     - 20.5
     - about 50
   * - Chopped, rotated, and 25 npn13G2 a site
     - 16.5
     - about 41

The expected worst of 30 is 2.3 sigma of the slope (the mean largest magnitude of 30
normal draws) plus the nominal slope. Chopping removes
the pair's and the load's offsets of both amplifiers, but they set only 3 % of the
variance, so the spread hardly narrows. A rotation of the mirror's outputs averages their
ratio errors and takes out another 11 %. The npn array sets the rest. Its share falls with
the square root of the instance count, so 25 instances a site (Q1 25, Q2 200) lower it
from 20.1 to 16.1 ppm/C, and only with that does the worst sample of 30 come near the 45
ppm/C that the chopped mode aims at. A 2.65 % ratio error cannot be removed by chopping,
because the ratio of two saturation currents is not an offset that a switch can modulate.
A rotation of Q1's role over the nine array positions would average it, at the cost of a
switch in series with each emitter.

The table is a budget from runs with one group at a time. The chopped mode's own figures
come from its bench.
