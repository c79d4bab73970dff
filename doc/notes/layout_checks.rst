Faults of the first layout runs
===============================

Six faults met while the core was first drawn, with their causes and fixes.

* Magic ends every CIF file it writes with a call of the root cell after its ``DF``,
  and the kit's npn13G2 cell brings octagons on DNWELL, NSDBLOCK and DIFFMASK. The rule
  measurement (layout/rules.tcl) refused both, as it refuses any call and any polygon so
  that no shape is left out, and each layout script first stripped them from its flat
  copy. The reader now takes the one call of the defined cell after its ``DF`` and reads,
  then leaves out, a polygon on a layer that no rule measures. A second call, a call of
  another cell, a polygon on a measured layer and a polygon whose points do not parse
  still fail, each with a tcltest case.
* The first row of sylgap_qr held ΔVBE over VT ln 8 within 0.2 % of 1.018, the model's
  emission coefficient at typical. Over the three corners of signoff/sylgap_qr.toml the
  extracted array gave 1.012 (slow, −40 C) to 1.041 (fast, 125 C): the ratio follows the
  model's corner and temperature as well as the unit count. The bench now runs one lone
  unit of Q1 and one of Q2 at their shares of the current beside the array and prints
  the array's ΔVBE over theirs, which is 1.0000 at every corner, so the same 0.2 % band
  catches one Q2 unit short (0.38 %). The row is dvbe_ratio.
* A Q1 unit placed off the centre of the 3×3 positions moves no simulated figure,
  because the kit draws mismatch per instance and knows no gradient. The layout script
  checks the centroids of its matched groups on its own placement and fails before it
  writes the GDS; the planted layout fault is therefore a wiring slip that a row sees (a
  Metal1 link run on over one R2 unit, which LVS still matches at 113 of 114 units).
* With the split core, every trim run lost its operating point: from the power-up's
  nodeset, accurate to 1 uV, Newton failed, then gmin and source stepping, at typical on
  the schematic and on the extraction alike, while the same bench on the core before the
  split converged at every supply. The cause is the ring of 52 npn13G2 dummies, every
  terminal on vss. A lone npn13G2 in cutoff (base-emitter at 0 V, or reversed by 1 V)
  needs gmin stepping even in a deck of three elements, and converges directly once its
  base-emitter voltage is 0.4 V or more; with the model's quasi-saturation (rci, vo,
  hrcf) or avalanche (avc2) parameter removed from a copy outside the project, it
  converges directly too. Removing the dummies from the trim deck's netlist, and nothing
  else, restored direct convergence. The dummies stay drawn: they carry no current, and
  their capacitances join vss to itself, so the schematic leaves them out (LVS drops
  shorted dummies and still matches), and the benches simulate the sign-off extraction
  without its devices whose terminals all lie on one net (layout/pex.tcl, held by
  tests/netlist.test), set as the cell's extracted netlist in signoff/sylgap.toml.
* The extraction gives each npn13G2 without the schematic's selft=0, so the model's
  self-heating is on. In the 30-sample mismatch run on the extraction, 14 samples lost
  the operating point at the first point of the temperature sweep, where ngspice printed
  "The temperature limiting function received NaN". Self-heating warms a Q1 unit by at
  most 1.4 mK (0.12 uW at 125 C into the model's 11.4 kK/W), which moves ΔVBE by about
  3 uV of 54 mV, so the schematic turns it off. layout/pex.tcl gives each npn13G2 of the
  simulated extraction the same selft=0, which a drawing cannot carry.
* The first netlist filter renamed every net to letters, digits and underscores, and
  so turned ground, ``0``, into a new net ``net_0``. The extraction ties each floating
  metal piece to ground through 1 POhm, and those 142 pieces were tied to the new net
  instead, which floated on the simulator's 1 TOhm shunt. Ground now keeps its name, and
  a tcltest case holds it.
