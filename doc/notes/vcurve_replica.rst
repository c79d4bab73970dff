V-curve replica ratio
=====================

The V-curve cell sinks c times the smaller of its two input copies from ref. The stack
that selects the smaller copy was first made of 2u/8u units (now 1u/4u, below), ten in parallel for the PTAT diode
(XMP1), ten for the CTAT sink (XMC2) and ten for the CTAT diode (XMC1). Its replica
repeats both levels, each as one string of four of the same units in series, so c = 1/40
follows from the unit count alone and holds at every corner and temperature.

Fault
-----

The first replica was one 0.5u/16u device per level, drawn at 1/32 of the stack's W/L.
The narrow, long device does not scale with the 2u/8u unit, so c came out near 1/38.6
instead of 1/32. With that replica, vcurve_gain was 4.079 ppm/C against its floor of
4 ppm/C (vcurve bench, tt_27C_3v3, schematic, run build/before_vcurve_tt).

c is measured by scripts/vcurve_ratio.tcl on the folders of the trim bench's runs at the
three corners (2.3, 3.3 and 3.6 V, schematic). It solves the
circuit of each corner once more at 27 C and the trimmed code, from that code's own
state, and divides the current of the PTAT diode (the smaller copy, which the stack
passes) by the current that the replica sinks from ref.

.. list-table::
   :header-rows: 1

   * - Replica
     - ss_m40C_2v3
     - tt_27C_3v3
     - ff_125C_3v6
   * - One 0.5u/16u device per level
     - 1/38.3
     - 1/38.6
     - 1/38.8
   * - Strings of ten 2u/8u units against four
     - 1/38.9
     - 1/39.1
     - 1/39.2
   * - Strings of four 2u/8u units against ten
     - 1/39.3
     - 1/39.5
     - 1/39.6

Fix
---

The replica was rebuilt from the unit, first as strings of n units against the four
units of the first stack, and c was chosen from the vcurve bench at tt_27C_3v3
(schematic), with the cascode bias of doc/notes/cascode_bias.rst in place.
Too large a c overcorrects near the point where the two copies cross, and the box TC is
then set by a dip there:

.. list-table::
   :header-rows: 1

   * - Replica strings
     - c
     - tc_with_ppm
     - vcurve_gain (ppm/C)
   * - 7 units
     - 1/28
     - 4.877
     - 3.127
   * - 8 units
     - 1/32
     - 3.608
     - 4.396
   * - 9.5 units (last segment two in parallel)
     - 1/38
     - 2.314
     - 5.690
   * - 10 units
     - 1/40
     - 2.392
     - 5.612
   * - 12 units
     - 1/48
     - 3.165
     - 4.839

The TC without the cell is 8.004 ppm/C in every run. c = 1/40 was kept, because a whole
number of units per string is the simpler layout and the gain differs from that of 9.5
units by less than the effect of one trim code. The measured c is about 1/39.5 rather
than 1/40 because the top of the replica sits at ref, well below its gate, while the
diode it copies has its drain at its gate.

Corners
-------

The new replica tilts Vref against temperature by about +2.4 uV/C at every corner, which
helps the fast corner and costs the slow one (trim bench, schematic):

.. list-table::
   :header-rows: 1

   * - V-curve cell
     - tc at ss_m40C_2v3, 2.3 V
     - tc at tt_27C_3v3, 3.3 V
     - tc at ff_125C_3v6, 3.6 V
   * - One 0.5u/16u device per level
     - 15.671 ppm/C
     - 3.917 ppm/C
     - 13.919 ppm/C
   * - Strings of ten units against four, c = 1/40
     - 20.276 ppm/C
     - 2.392 ppm/C
     - 9.679 ppm/C
   * - Strings of four units against ten, c = 1/40
     - 20.268 ppm/C
     - 2.458 ppm/C
     - 9.682 ppm/C

The tilt does not come from the new cascode bias: with the new mirror and the first
replica, the slow corner gives 15.674 ppm/C. Neither does it follow c, because strings
of 9.5 units give 20.239 ppm/C there. Moving the point where the copies cross moves the
tilt. A CTAT limit raised by an eighth (a sink of 4.5 units, with c = 1/36) gave
3.669 ppm/C of gain at typical. A CTAT diode of 3 2/3 units (raising the limit by an
eleventh) gave 18.117 ppm/C at the slow corner but only 4.959 ppm/C of gain at typical.
Both were dropped in favour of the full gain at typical. Every figure stays within the
30 ppm/C of the tc row.

Supply rejection
----------------

Strings of ten units cost 12.8 dB of supply rejection at the fast corner: psrr_10k_db
fell from 58.754 dB to 45.980 dB (psrr bench, ff_125C_3v6). With the new mirror and the
first replica it was 58.750 dB, and with the first mirror and the new replica 45.980 dB,
so the replica alone caused it. At 125 C the PTAT copy is the larger one, its mirror
output leaves saturation, and ivp follows vdd. The strongly driven replica XRP then
couples ivp into ref through its whole gate area, 160 um2 against the 8 um2 of the first
replica, and ref sees about 110 kOhm of trim string.

The stack was therefore made wider and each replica string shorter, which keeps
c = 1/40 with less gate area on ivp:

.. list-table::
   :header-rows: 1

   * - V-curve cell
     - psrr_10k_db at ff_125C_3v6
     - vcurve_gain at tt_27C_3v3
   * - First replica, 0.5u/16u
     - 58.754 dB
     - 4.079 ppm/C
   * - Four units a level, strings of ten
     - 45.980 dB
     - 5.612 ppm/C
   * - Twenty units a level, strings of two
     - 55.021 dB
     - 5.506 ppm/C
   * - Ten units a level, strings of four
     - 51.743 dB
     - 5.546 ppm/C

Twenty units a level gave the better rejection, but the supply current bench then
stopped with a timestep too small in an npn13G2 of the array, 1.7 us into its supply
ramp (iq bench, tt_27C_3v3), so no supply current could be measured. The larger load
of sixty units on ivp and ivc changes the ramp enough to reach that fault of the
npn13G2 model. With ten units a level the same bench runs and gives 61.26 uA, so ten
units a level were kept.

Unit size and supply rejection
------------------------------

With 2 um by 8 um units the replica's gate area coupled the ripple on ivp into ref at the
fast corner, where the PTAT copy is the larger and ivp follows vdd: psrr_10k fell to 52.3 dB
at the worst code (psrr bench, ``signoff sim``, fast corner, 2026-12-25). The units are now
1 um by 4 um at the same W/L, which keeps c = 1/40 and gave 58.9 dB in the same bench, and
58.1 dB in the CI run of commit f5dcef1. vcurve_gain fell from 5.5 to 4.72 ppm/C with it.

Weight and crossing for the worst corner
----------------------------------------

The replica's tilt left the slow corner the largest TC of the three corners, 21.2 ppm/C at
2.3 V, against 3.8 at typical and 8.0 at fast, each at its own supply. The weight c and
the point where the two copies cross were swept for it by scripts/vcurve_sweep.tcl, which
runs the trim bench at the three corners at their own supply (``signoff sim ... trim
--samples 0 --at vdd=V``, extracted core, on commit e985ed2 with one change to the cell
each). The crossing moves with the CTAT diode XMC1: fewer units against the sink's ten
raise the CTAT limit. The weight moves with the length of the replica strings,
c = 1/(10 n) for strings of n units.

.. list-table::
   :header-rows: 1

   * - CTAT diode
     - c
     - tc, slow, 2.3 V
     - tc, typical, 3.3 V
     - tc, fast, 3.6 V
   * - 10 units
     - 1/40
     - 21.173 ppm/C
     - 3.768 ppm/C
     - 7.952 ppm/C
   * - 10 units
     - 1/50
     - 21.303 ppm/C
     - 4.330 ppm/C
     - 8.174 ppm/C
   * - 9 units
     - 1/40
     - 18.491 ppm/C
     - 2.595 ppm/C
     - 10.653 ppm/C
   * - 8 units
     - 1/30
     - 12.933 ppm/C
     - 8.163 ppm/C
     - 16.093 ppm/C
   * - 8 units
     - 1/40
     - 15.160 ppm/C
     - 5.474 ppm/C
     - 13.998 ppm/C
   * - 8 units
     - 1/50
     - 16.495 ppm/C
     - 4.708 ppm/C
     - 13.026 ppm/C

The weight alone barely moves the slow corner (21.2 to 21.3 ppm/C from 1/40 to 1/50),
as expected of a slope change common to the corners. The crossing moves it by about
2.7 ppm/C a unit, and the fast corner the other way. With eight units the slow corner
reaches 15.2 ppm/C, but typical then needs less weight than 1/40, and at 1/50 it is still
4.7 ppm/C, above the 4.49 ppm/C that vcurve_gain allows with 8.49 ppm/C without the
cell. Nine units at c = 1/40 are kept: the largest TC of the three corners falls to
18.5 ppm/C (slow) and typical improves to 2.6 ppm/C. The aim of 16 ppm/C at the worst
corner is not met, and it stands in signoff/pending with this best figure.
