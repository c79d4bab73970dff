Buffer output stage and the PTAT amplifier's noise
==================================================

The buffer is a folded-cascode amplifier with a class-AB output. A PMOS pair (tail 4 Iu)
folds into long-channel NMOS sinks (3 Iu a side), the cascodes carry Iu each into a PMOS
load mirror, and the mirror's output n1 drives four NMOS followers whose drains sit on
vdd. Iu is half of ib, so it is PTAT: about 1.0 uA at typical, 0.71 uA at the slow corner
and 1.49 uA at the fast corner. A cap_cmim of 50 um by 50 um from n1 to vss sets the
dominant pole.

Class-AB pull-down
------------------

The follower only sources. The pull-down (XMNP1 to XMNP6, 72 um by 1 um in all) mirrors
the current of an NMOS pair that compares n1 with nref, the gate of a replica follower.
The replica (XMR, 10 um by 1 um, source on vref) carries Iu/4 from XMPR, which is the
followers' density at 2 uA, so nref sits where n1 idles with the load open. The pair's
tail is 2 Iu, its n1 side is 16 times wider than its nref side, and the nref side's
current reaches the pull-down through a PMOS mirror (1:1) and an NMOS mirror (1:18).

The loop through the followers, the replica and the pair is translinear. With the load
open the followers and the pull-down settle near 2 uA, set by ratios of Iu alone. A
sourced load raises n1 above nref and the pair cuts the pull-down, and a load that
pushes current in lowers n1 below nref and the pair steers the whole tail into the
mirror, up to 36 Iu (25.6 uA at the slow corner). The fold's level biases nothing, so
the quiescent current does not follow the weak cascode diode XMNK.

The load bench (``signoff sim signoff/sylgap.toml load --corner CORNER``, extracted core,
run on commit ffedfe4) steps the load current from zero to 50 uA drawn and, after it
returns, to 20 uA pushed in, 40 us each, with 10 pF beside 50 kOhm and with the resistive
load open. The change of Vref is read at the end of each step, because a DC sweep or an
operating point of the loaded circuit lost Newton at the slow corner. The phase margins
come from the same bench, with the loop broken at the buffer's inverting input as in the
stab bench and the resistive load open.

.. list-table:: Load bench, extracted core
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - Vref change, 50 uA drawn, 50 kOhm and open (mV)
     - 0.008, 0.011
     - 0.012, 0.017
     - 0.012, 0.017
   * - Vref change, 20 uA pushed in, 50 kOhm and open (mV)
     - 0.013, 0.016
     - 0.021, 0.026
     - 0.020, 0.048
   * - pm_buf, load open, 10 pF and 20 pF (deg)
     - 64.0, 52.2
     - 64.6, 52.8
     - 61.9, 49.8
   * - Peak deviation, 50 uA drawn in 10 ns, 50 kOhm and open (mV)
     - 76.6, 112.4
     - 70.9, 108.8
     - 87.7, 123.0
   * - Peak deviation, 20 uA pushed in 10 ns, 50 kOhm and open (mV)
     - 102.5, 140.9
     - 111.2, 157.8
     - 99.9, 137.3
   * - Settling into 0.5 mV, drawn, 50 kOhm and open (us)
     - 1.00, 1.04
     - 1.22, 1.28
     - 0.83, 0.83
   * - Settling into 0.5 mV, pushed, 50 kOhm and open (us)
     - 1.24, 1.25
     - 1.45, 2.70
     - 1.14, 1.11

With 22 pF and the load open, pm_buf was 44.6 deg at the slow corner and 46.9 deg at the
fast corner, so 20 pF is the largest load capacitance the datasheet states. Beside
50 kOhm and 10 pF (stab bench) pm_buf is 74.7 deg at typical, 27 C, 76.2 and 76.9 deg at
the slow corner at 27 and −40 C, and 71.8 deg at the fast corner, 125 C. The supply current at typical, 3.3 V, 27 C
is 47.18 uA (iq bench), against 46.28 uA with the 2 Iu sink.

A first pull-down mirror had a diode of 1 um by 1 um under pull-down fingers of 6 um. The
narrow diode ran at a lower VGS than the wide fingers for the same current density, so the
pull-down reached about 12 uA instead of 25.6 uA at the slow corner, and 20 uA pushed into
the open load drove Vref 3.64 V up (load bench, slow corner). The diode is now 4 um wide
beside 12 um fingers.

The earlier output sink of 2 Iu under the follower held vref only while the load drew
more current than the buffer was pushed. At the slow corner, 2.3 V, −40 C, a power-up
with 20 uA pushed into 10 pF beside 50 kOhm ended at vref 0.929 V (load bench on the
earlier design), and the DC sweep of the pushed current lost its operating point.

The operating points of the earlier output stage, with its follower and 2 Iu sink, are kept
below. They come from ``op`` in copies of the noise bench's deck, started from its running
state, with the drawn cells extracted.

.. list-table::
   :header-rows: 1

   * - Corner
     - Iu (uA)
     - Follower (uA)
     - Sink (uA)
     - vref - tap (mV)
   * - typical
     - 1.01
     - 12.0
     - 2.02
     - +0.127
   * - slow
     - 0.71
     - 11.5
     - 1.41
     - −0.002
   * - fast
     - 1.49
     - 12.9
     - 2.93
     - +0.247

The offset comes from the load mirror. n1 sits one follower VGS above vref, 1.1 V below
the mirror's diode at typical and 1.6 V below it at the fast corner, and the channel-length
modulation of the mirror's output device unbalances the mirror. At 2.3 V the two nodes
meet.

Fewer source units could not hold the slow corner
-------------------------------------------------

The earlier buffer drove vref with an NMOS common-source stage against 14 PMOS source
units of 2 uA at typical. Its unit current is PTAT and the load's 10 uA is not: a unit
carried 2.07 uA at typical, 1.44 uA at the slow corner and 3.03 uA at the fast corner. The
seven units that the supply current allows at typical give 10.0 uA at the slow corner,
below the 10.08 uA that the load draws there, so the driver would be left without current.
The first stage was therefore folded, so that the output device can supply the load
itself.

Supply rejection with a PMOS driver
-----------------------------------

The first folded buffer drove vref with PMOS common-source devices, compensated by a
Miller capacitor from n1 to vref. It cut iq to 45.2 uA, but psrr_10k fell to 38.0 dB at
typical, 36.5 dB slow and 39.0 dB fast, below the 40 dB limit. At 10 kHz the Miller
capacitor holds n1 to vref, so the whole supply ripple appears across the driver's VSG
and only the loop gain (about 37 dB at 10 kHz) removes it.

Two ways of keeping the PMOS driver failed the buffer's loop:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Result at typical
   * - Capacitor from vref to the output cascode's source (f2) instead of n1
     - psrr_10k 61.0 dB, but the loop gain peaks at +7.5 dB near 5.6 MHz and crosses
       0 dB again at 4.0 MHz. The cascode carries 1 uA (14 uS) and cannot pass the
       capacitor's current above about 600 kHz.
   * - The same, with 2.4 pF from n1 to vdd
     - The peak moves down to the crossover and pm_buf falls to 24 deg

With the NMOS follower, vref follows n1 and the follower's drain is on vdd, so no
capacitor couples the supply into the output stage. psrr_10k is 60.2 dB typical,
58.7 dB slow and 58.6 dB fast, and pm_buf is 75.7, 77.9 and 73.0 deg, with no second
crossing of the loop gain below 1 GHz at typical.

Tail current of the PTAT amplifier
----------------------------------

The PTAT amplifier's input pair and load mirror made 307.5 of the 364.7 nV/rtHz at
10 kHz at typical (71 % of the power). The pair cell is drawn, so its tail current is the
only lever, and it is limited by headroom at the fast corner. There the inputs sit at
about 0.48 V and the pair's source at one VSG above them, while the mirror's diode rises
with the current. Three tail currents were tried:

.. list-table::
   :header-rows: 1

   * - Tail
     - noise_10k (nV/rtHz)
     - Fast corner
   * - 4 units, dominant-pole cap 80 um by 80 um
     - 275.0 typical
     - The power-up settles at Vref 637 mV with a PTAT drop of 110 mV, twice the
       running value, with the pair's diode side 0.16 V from its source. The bench
       reports the core not running.
   * - 3 units, common-source stage resized to the load's density, cap 70 um by 70 um
     - 277.2 typical, 337.4 fast
     - The pair keeps 0.21 V across it, the PTAT loop's DC gain falls from 49.2 to
       26.9 dB and its input offset reaches 0.92 mV
   * - 2 units, common-source stage at the load's density, cap 56 um by 56 um
     - 298.0 typical, 271.1 slow, 339.9 fast
     - Loop gain 40.4 dB, input offset 0.013 mV

Two units left the pair 0.07 V above VDSAT at the fast corner (satmargin bench, least
margin at the pair, 0.068 V), below the 0.1 V of the row sat_margin, and 1.5 units (three
tail units against two diode units) left 0.051 V, because the mismatch of current density
between the load and the common-source stage raised d1. The amplifier keeps its first
tail unit, its 4 um by 16 um common-source units and its 40 um by 40 um cap, and the pair
keeps 0.129 V or more at every corner. noise_10k is then 350.8 nV/rtHz at typical,
316.6 at the slow corner and 397.8 at the fast corner (noise bench, ``signoff sim``,
2026-12-25), where the buffer's share fell from 128 to 64 nV/rtHz. The aims of 250 and
300 nV/rtHz stay open in signoff/pending. A larger pair, redrawn, is the way to lower it
without losing headroom.

Headroom of the earlier output sink
-----------------------------------

With the ib family 2 um wide, the output sink under the follower sat 0.038 V above VDSAT at
the fast corner (satmargin bench, least margin at xbuf.xmo1, vds 0.50 V, vdsat 0.46 V),
below the row sat_margin. The whole family (diode, fold sinks and output sink) is now 4 um
wide at 16 um, which keeps the mirror ratios and leaves 0.155 V or more there.
