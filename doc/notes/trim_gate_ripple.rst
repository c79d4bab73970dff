Supply ripple through the trim switch gates
==========================================

The switch tree of sylgap_rtrim holds 31 of its 62 gates high at every code, each at vdd
(an inverter output) or at a trim pin. Their channel capacitance couples supply ripple
into the string, and the injected current raises ref, and with it Vref, by about the
string's resistance below the node. With 1 um by 0.45 um switches this cost 6 dB of supply
rejection at 10 kHz.

The psrr deck tied the pins at code 16 with trim4 from the rippled supply, and gave
60.5 dB at typical, 59.0 dB slow and 58.8 dB fast (psrr bench, extracted core). A copy of
the deck at code 16 with the pins from a quiet source gave 60.6 dB with the inverters on
vdd and 66.6 dB with the inverters on an ideal quiet supply, so almost all of the loss
came from the gates.

Quiet rail and the operating point
----------------------------------

A linear filter of rppd and cap_cmim cannot reach a pole near 1 kHz in a reasonable
area. The rail of the gates carries no static current, so a diode-connected
sg13_hv_pmos in subthreshold with 1.35 to 3 pF of cap_cmim was tried instead, with the
bit inverters on that rail and a second inverter for the true bit, so that the pins
reached no switch gate. It met the rejection at typical but broke the trim bench. Between
codes the rail inverters draw current through both devices, and the rail falls by up to
0.4 V through the diode's exponential characteristic. On the trim cell alone the bench's
code scan took 23.9 s with 70 fallbacks to gmin stepping against 2.4 s before. On the whole reference at
typical, 3.3 V, the power-up stopped with a timestep too small at reltol 1e-3 and the
code scan lost the operating point in steps of 0.05 code.

The trim bench's code scan now solves each integer code as an operating point from the
power-up state (note "Trim pins", section "Code scan from the running state"), so the inverter currents between codes that
pulled the rail down no longer enter the scan. The quiet rail has not been tried again
with that scan, and the stalled power-up at typical remains to be checked.

Least switch size
-----------------

The switches are now of the least size the kit allows, 0.3 um by 0.45 um, which cuts
the gate area and the coupled current by 3.3 times. They carry no DC current, so their
larger on-resistance moves no code (trim bench, typical, 3.3 V: every code within
0.01 mV of the earlier run). At the slow corner, 2.3 V, the code scan and the walk to the
chosen code lost the operating point in steps of 0.05 code and ran in steps of 0.01; the
earlier switches lost it in the same way at the fast corner, 3.6 V.

The psrr deck now runs codes 0, 15 and 31 with every pin through 1 kOhm from the rippled
supply or from ground. Newton does not reach code 0 from the state of code 15, so the deck
holds three copies of the reference that one power-up brings up, and psrr_10k_db is the
worst of the three.

.. list-table:: psrr_10k in dB at codes 0, 15 and 31 (psrr bench, extracted core)
   :header-rows: 1

   * - Design
     - tt_27C_3v3
     - ss_m40C_2v3
     - ff_125C_3v6
   * - Inverters on vdd, 1 um switches
     - 60.9, 60.5, 60.1
     - 59.5, 59.0, 58.7
     - 59.2, 58.8, 58.4
   * - Diode rail, 1.35 pF, bits buffered on the rail
     - 67.0, 66.4, 65.9
     - 64.5, 64.0, 63.5
     - 63.2, 62.8, 62.3
   * - Ideal quiet rail and quiet pins (study, code 16 at typical, 15 otherwise)
     - 66.6
     - 64.1
     - 63.1
   * - Inverters on vdd, 0.3 um switches
     - 64.8, 64.4, 63.9
     - 62.8, 62.3, 61.9
     - 62.1, 61.6, 61.2

The diode rail was run with 1.35 pF at every corner, and with 3 pF at the fast corner it
gave 63.0 dB at code 15. The study row is the bound for any change inside sylgap_rtrim.
At the slow and fast corners the ripple that the core itself puts on ref keeps code 31
below 64 dB, and code 31 is always the lowest because its tap sits at ref. The least-size
switches still hold 31 gates on the string, so they stay below the bound at every corner.

Planted fault of the trim bus
-----------------------------

In the whole sign-off in CI (commit f5dcef1) the planted fault that reversed the whole trim
bus could not be judged with the least-size switches. With the bus reversed the code scan
at the slow corner, 2.3 V, lost the operating point in steps of 0.05 and of 0.01 code, so
the run gave no value, and a fault whose row gives no value is not caught. The fault now
crosses the two lowest bits, a slip of the same kind. Its scan runs at all three corners
and gives codes_in_order 0, with steps from −1.95 to 3.90 mV (``signoff sim
signoff/sylgap.toml trim --corner CORNER`` on a patched copy of that commit, 2026-12-25).

