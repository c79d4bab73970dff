Trim pins
=========

Each trim pin of sylgap_rtrim reaches only gates: its inverter (sg13_hv_pmos 1 um by
0.45 um, sg13_hv_nmos 0.5 um by 0.45 um, both on vdd) and the high switches of its bit.
Each pin also has a pull-down, an sg13_hv_nmos of 0.5 um by 10 um whose gate is on ref.
ref is the core's current times the string, about 0.53 V, so the pull-down sits near its
threshold and draws a fraction of a microampere from a driven pin while it holds an open
pin at vss.

The levels below come from the trimpin bench (``signoff sim signoff/sylgap.toml trimpin
--corner CORNER``, whole reference running, extracted core). trim0 is moved by bisection
over operating points with the other pins at code 14, VIL is the pin voltage at which the
bit's inverter output falls to 90 % of vdd and VIH the one at which it falls to 10 %. The
pin current is that of trim0 driven to vdd through 1 kOhm.

.. list-table:: Input levels and driven-pin current (trimpin bench)
   :header-rows: 1

   * - Corner
     - VIL (V)
     - VIH (V)
     - Pin at vdd (uA)
   * - tt_27C_3v3
     - @VIL_TT@
     - @VIH_TT@
     - @PIN_TT@
   * - ss_m40C_2v3
     - @VIL_SS@
     - @VIH_SS@
     - @PIN_SS@
   * - ff_125C_3v6
     - @VIL_FF@
     - @VIH_FF@
     - @PIN_FF@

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
     - @LSB_TT@
     - @S16_TT@
     - @S31_TT@
   * - ss_m40C_2v3
     - @LSB_SS@
     - @S16_SS@
     - @S31_SS@
   * - ff_125C_3v6
     - @LSB_FF@
     - @S16_FF@
     - @S31_FF@

Code scan from the running state
--------------------------------

With the pull-downs in place, the trim bench's code scan, one DC sweep of the code in
steps of 0.05 code, lost the operating point on the edge from code 1 to code 2 at
typical. The bench's bit sources move each pin through its inverter's threshold between
two codes, which no pin does in use. The scan now solves every integer code as an
operating point of its own from the power-up state (benches/lib/trimflow.tcl), so it
never crosses a threshold, and the state of the chosen code comes from an operating point
in the same way. At typical, 3.3 V the 32 operating points took @SCAN_TIME@ s.

Open pins without a pull-down
-----------------------------

Before the pull-downs, a pin driven through 1 kOhm switched where its inverter drew up to
68 uA (typical, 3.6 V; trim cell alone, DC sweep of one pin, ref at 0.53 V). In a power-up
of the trim cell alone with pin 4 open (vdd ramped in 10 us, switches of 1 um by
0.45 um), the pin coupled up to the inverter threshold and stayed there: 1.46 V at 20 us at
typical, 3.3 V, with 53 uA through the inverter, 1.57 V and 63 uA at the fast corner,
3.6 V, 125 C. The bit was undefined and the half-on switches of the bit joined two taps of
the string. The later decay (0.73 V at 1 ms at typical) came only from the simulator's
1 TOhm from every node and from leakage. The pull-down gated by ref held the open pin below
0.3 mV from 20 us on in the same power-up at typical and at the fast corner.
