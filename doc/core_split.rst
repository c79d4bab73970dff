Core split for layout
=====================

The core of sylgap is drawn and extracted, and the rest stays schematic. Drawn as first
intended, sylgap_core and sylgap_ea would have to be drawn whole, mirror array and output
stages included, so the leaves are split so that the drawn cells hold the matched devices of the
core and little else. The circuit is unchanged apart from finger splits and dummies.

Leaves and levels
-----------------

The drawn cells are leaves in [library] with a layout key. The schematic leaves stay in
[library] without one. The levels above contain instances only and are included by every
deck.

.. list-table::
   :header-rows: 1
   :widths: 22 34 12 32

   * - Cell
     - Ports
     - Kind
     - Contents
   * - sylgap_qr
     - vss na nb nc ne2
     - drawn leaf
     - Q1 (16 npn13G2) at na, Q2 (128) at ne2, on 3 by 3 positions of 4 by 4 with Q1 at
       the centre and a ring of 52 shorted dummies. R1 from nb to ne2 is 10.1 units: ten
       unit segments in series, then ten in parallel. R2 from nc to vss is 114 units in
       series. Every unit is rppd w = 1 um, l = 5 um, in one array with shorted dummies at
       the ends.
   * - sylgap_mirror
     - vdd vss pg1 pg2 na nb nc ref ivp ivc ib1 ib2 ib3 isu
     - schematic leaf
     - the cascoded PMOS mirror array with MPD1 and MPD2 and the cascode bias, as before
   * - sylgap_core
     - as before
     - level
     - sylgap_qr and sylgap_mirror
   * - sylgap_ea_pair
     - vss tail inp inn d1 d2
     - drawn leaf
     - the input pair as a cross-coupled quad (each side four 8 um by 8 um PMOS in the
       well at tail) and the NMOS load mirror interdigitated (each side two 2 um by
       16 um), with dummies at the ends
       of each row whose gate and diffusions are tied to the row's source net (tail or
       vss)
   * - sylgap_ea_stage
     - vdd vss d1 out ib tail
     - schematic leaf
     - bias mirror, tail source, common-source stage and compensation capacitor of the
       PTAT amplifier, as before
   * - sylgap_ea_ctat_stage
     - vdd vss d1 out ib tail
     - schematic leaf
     - the same for the CTAT amplifier, with its degenerated common-source stage
   * - sylgap_ea, sylgap_ea_ctat
     - as before
     - level
     - one sylgap_ea_pair and the amplifier's own stage

Both amplifiers share one drawn cell, because their input pairs and load mirrors have
the same sizes. The probe of the ΔVBE figure (ne2 inside the core) stays reachable as
xdut.xcore.xqr.ne2.

Matching
--------

The array is 14 by 14 npn13G2 sites, which is 3 by 3 positions of 4 by 4 and a ring of
dummies one site wide. Q1 takes the centre position. R1's 20 segments are placed among
R2's 114 in one array of parallel segments, with R1's centroid on R2's, so both see the
same gradient, and two dummies close each end. The links between R1's segments are drawn
wide, because R1 is only 13.8 kOhm and a narrow link of 8 um adds about 4 Ohm, which the
extraction (capacitance only) does not see. One run of the sylgap_qr bench on an
extraction with wire resistance, at typical, raised the voltage across R1 at 4 uA by
0.19 % and gave R2 over R1 as 11.279 against 11.287, within the row's 0.2 %. Its
configuration, a copy of signoff/sylgap_qr.toml with parasitics = "rc", was not committed
and its date was not recorded, so no committed file repeats it; treat the figure as an
estimate. A PTAT share lower by 0.19 % tilts Vref by about
2 ppm/C (1170 ppm/C per unit of relative error), which the benches, on the capacitance
extraction, do not include. The quad places A B B A above B A A B, one
8 um device a site (4 um by 4 um in the first cut; the area was raised four times at
the same W/L to cut the offset, doc/notes/tc_mismatch.rst). The load mirror row reads dummy, A, B, B, A, dummy. The mirror array
of sylgap_mirror stays schematic. Its mismatch is simulated per instance in the mismatch
run, which does not depend on placement, so drawing it would add only its wiring
capacitance.

Per-block checks
----------------

Each drawn cell has a configuration of kind analog of its own, with its corners,
zero DRC errors, an LVS match and one row on that cell alone:

- sylgap_qr: ΔVBE of Q1 and Q2 at 4 uA a branch over the ΔVBE of one lone unit of
  each at its share of the current, in the same run (1 at every corner; ΔVBE over
  VT ln 8 ranged from 1.012 to 1.041 over the three corners, too wide for a band that
  catches one unit), and R2 over R1 with one
  current forced through each (114 over 10.1, 11.29). Both bands are tight enough to
  catch one unit of 128 or 114 moved onto a dummy, which LVS passes at its 1 % size
  tolerance.
- sylgap_ea_pair: gain of the first stage from inn to d1, with d1 loaded by the
  common-source gates of the amplifier. It is positive and about 40 dB, and a swapped
  pair or a diode on the wrong side turns it negative or takes it to about 1.

Without mismatch, neither row sees the placement, because the kit's mismatch is drawn
per instance. The layout script therefore computes the centroid of each matched group
on its own result and fails where the centroids of a pair differ by more than a site.

The whole circuit then simulates the extracted netlists of both cells at every corner,
and the rows tc, line_reg, psrr_10k and tc_tt are judged on them.

Wire loads
----------

The drawn cells carry no estimated wire load. The estimates on na, nb, nc and the other
nets between blocks stay at the top level, because they stand for the wiring between
the cells.
