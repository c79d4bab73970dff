Trim pins
=========

Each trim pin of sylgap_rtrim reaches only gates: its inverter (sg13_hv_pmos 1 um by
0.45 um, sg13_hv_nmos 0.5 um by 0.45 um, both on vdd) and the high switches of its bit.
The cell has no pull-downs, so every pin must be tied to vss or vdd.

The levels below come from the trimpin bench (``signoff sim signoff/sylgap.toml trimpin
--corner CORNER``, whole reference running, extracted core). trim0 falls from vdd to
0 V in 100 us with the other pins at code 14. VIH is the pin voltage at which the bit's
inverter output rises through 10 % of vdd, and VIL the one at which it rises through
90 %. A bisection over operating points gave the same levels at typical but lost Newton
near the threshold at the slow corner.

.. list-table:: Input levels of trim0 (trimpin bench)
   :header-rows: 1

   * - Corner
     - VIL (V)
     - VIH (V)
   * - tt_27C_3v3
     - 1.274
     - 1.653
   * - ss_m40C_2v3
     - 0.997
     - 1.088
   * - ff_125C_3v6
     - 1.340
     - 1.926

Settling after a code change
----------------------------

The same bench steps every pin through 1 kOhm with 10 ns edges, from code 15 to 16, then
to 0 and from 0 to 31, with 10 pF beside 50 kOhm on vref. The settling time runs from the
edge to the last time Vref is more than half of the 15 to 16 step away from its value
49 us after the edge.

.. list-table:: Settling of Vref into half an LSB (trimpin bench)
   :header-rows: 1

   * - Corner
     - LSB, 15 to 16 (mV)
     - 15 to 16 (us)
     - 0 to 31 (us)
   * - tt_27C_3v3
     - 1.951
     - 0.20
     - 0.76
   * - ss_m40C_2v3
     - 1.959
     - 0.23
     - 0.97
   * - ff_125C_3v6
     - 1.943
     - 0.19
     - 0.59

Code scan from the running state
--------------------------------

The trim bench's code scan was one DC sweep of the code in steps of 0.05 code. The
bench's bit sources move each pin through its inverter's threshold between two codes,
which no pin does in use, and a pull-down on the pins lost the operating point there. The
scan now solves every integer code as an operating point of its own from the power-up
state (benches/lib/trimflow.tcl), so it never crosses a threshold, and the state of the
chosen code comes from an operating point in the same way. At typical, 3.3 V the 32
operating points took about 73 s.

Open pins
---------

A pin driven through 1 kOhm switches where its inverter draws up to 68 uA (typical,
3.6 V; trim cell alone, DC sweep of one pin, ref at 0.53 V). In a power-up of the trim
cell alone with pin 4 open (vdd ramped in 10 us, switches of 1 um by 0.45 um), the pin
coupled up to the inverter threshold and stayed there: 1.46 V at 20 us at typical, 3.3 V,
with 53 uA through the inverter, 1.57 V and 63 uA at the fast corner, 3.6 V, 125 C. The
bit was undefined and the half-on switches of the bit joined two taps of the string. The
later decay (0.73 V at 1 ms at typical) came only from the simulator's 1 TOhm from every
node and from leakage.

Pull-downs tried
----------------

.. list-table::
   :header-rows: 1

   * - Pull-down on every pin
     - Result
   * - sg13_hv_nmos 0.5 um by 10 um, gate on ref
     - Held an open pin below 0.3 mV from 20 us on (trim cell alone, typical and fast).
       Drew 2.3 nA from a pin at 3.3 V (trimpin bench, typical). The code scan by DC
       sweep lost the operating point on the edge from code 1 to code 2 at typical. With
       the scan by operating points it ran, but the temperature sweep at code 15 lost the
       operating point between 95 and 100 C in steps of 5 C, and again in steps of 1 and
       0.25 C and from the settled power-up (trim bench, typical, 3.3 V).
   * - The same, gate on tap 0, or an off device of 2 um by 0.45 um with its gate on vss
     - The code scan by DC sweep lost the operating point as above.
   * - 0.5 um by 10 um with its gate on vss, and 1 um by 2 um with its gate on ref
     - The temperature sweep at code 15 from 27 C in steps of 1 C lost the operating
       point at 34 C and at 58 C. Without any pull-down the same deck swept to 125 C
       with no gmin stepping.

Every device tried whose drain sits on a pin breaks the DC temperature sweeps of the trim
flow, even one that is off, so the cause lies in how Newton follows the pin nodes (driven
through 1 kOhm from behavioural sources) and not in the pull-down's current. The cell
keeps no pull-down until the trim flow's temperature sweeps are mended, and the pins
must be tied.
