Open trim pins
==============

Each trim pin of sylgap_rtrim reaches only gates: its inverter (sg13_hv_pmos 1 um by
0.45 um, sg13_hv_nmos 0.5 um by 0.45 um, both on vdd) and the high switches of its bit.
A pin driven through 1 kOhm switches at the levels in the table (trim cell alone, DC
sweep of one pin, ref at 0.53 V), where the inverter draws its largest current.

.. list-table:: Input threshold and the current through both devices at it
   :header-rows: 1

   * - Corner
     - Threshold at 2.3 V
     - Threshold at 3.6 V
     - Current at 2.3 V
     - Current at 3.6 V
   * - tt_27C_3v3
     - 1.06 V
     - 1.64 V
     - 16 uA
     - 68 uA
   * - ss_m40C_2v3 (−40 C)
     - 1.05 V
     - 1.63 V
     - 12 uA
     - 64 uA
   * - ff_125C_3v6 (125 C)
     - 1.08 V
     - 1.66 V
     - 19 uA
     - 67 uA

An open pin is not safe. In a power-up of the trim cell alone (vdd ramped in 10 us, ref
to 0.53 V, pins 0 to 3 through 1 kOhm to ground, pin 4 open, switches of 1 um by 0.45 um)
the pin coupled up to the inverter threshold and stayed there.

.. list-table:: Pin 4 open after a 10 us power-up
   :header-rows: 1

   * - Corner
     - Pin at 20 us
     - Pin at 100 us
     - Inverter current at 20 us
   * - tt_27C_3v3, 3.3 V
     - 1.46 V
     - 1.41 V
     - 53 uA
   * - ff_125C_3v6, 3.6 V, 125 C
     - 1.57 V
     - 1.52 V
     - 63 uA
   * - ss_m40C_2v3, 2.3 V, −40 C
     - 1.04 V
     - 1.01 V
     - 12 uA

The bit is then undefined, both inverter devices conduct, and the half-on switches of the
bit join two taps of the string. The later decay (0.73 V at 1 ms at typical) comes only
from the simulator's 1 TOhm from every node and from leakage, so it is no pull-down that
the silicon will have.

A weak pull-down, sg13_hv_nmos 0.5 um by 10 um with its gate on ref, held the open pin
below 0.3 mV from 20 us on at typical and at the fast corner. With it on every pin, the
trim bench's code scan lost the operating point on the edge from code 1 to code 2 at
typical in steps of 0.05 code, and so did the same scan with the gate on tap 0 or on vss
(an off device of 2 um by 0.45 um). The scan then runs again in steps of 0.01 code, which
costs more than the temperature sweeps save, so the pull-downs are not in the cell and
every trim pin must be tied to vss or vdd.
