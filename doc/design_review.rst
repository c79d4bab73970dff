Design review findings
======================

The architecture of sylgap was reviewed before design work began, and a second set of
cases was raised against it later. Each table below keeps a finding with its failing case,
its severity, the fix and the test or run that covers it. Rows of the project's own
configuration are named as in signoff/sylgap.toml.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - With an NMOS common-source stage and a Miller capacitor, pg1 and pg2 follow vss
       above the dominant pole, so every mirror PMOS sees vdd ripple as VSG ripple and
       40 dB at 10 kHz is out of reach.
     - high
     - Each amplifier's output stage sinks from a diode-connected, cascoded PMOS reference
       (MPD1, MPD2) in the mirror array, so the gate lines sit one VSG below vdd.
     - psrr bench, which also prints the rejection of VSG ripple on pg1 and pg2, held by the rows
       pg1_rejection and pg2_rejection (at least 40 dB at 10 kHz).
   * - DR2
     - One amplifier cell cannot serve both loops, because the CTAT loop has up to 18 times
       the gain outside the amplifier and a pole at nc.
     - high
     - sylgap_ea_ctat is a cell of its own, with a degenerated output stage and its own
       compensation capacitor.
     - stab bench: pm_core and pm_ctat from one netlist, each loop broken by Tian's double
       injection while the other stays closed.
   * - DR3
     - One and eight npn13G2 instances give a 10.6 % sigma of IS2/IS1, about 2.7 mV of
       ΔVBE and a worst TC far above 70 ppm/C.
     - high
     - Nine positions of 16 instances, Q1 at the centre (16) and Q2 around it (128).
     - trim bench in the 30-sample mismatch run prints dvbe_mv, held by the row dvbe_sigma
       (sigma at most 1.0 mV), beside tc_mc and vref_untrim_mc.
   * - DR4
     - The start-up and iq benches pass on a dead core, because an error taken against the
       run's own end reads 0 %.
     - high
     - The start-up benches compare with the running DC value of the same case and require
       a running core at the end of every power-up, and iq prints only when Vref is in range.
     - Planted faults startup_never_fires and startup_never_releases, each of which must fail
       the startup row.
   * - DR5
     - A CTAT weight of 0.40 puts the zero-TC output below the trim range.
     - medium
     - The CTAT share is about 300 mV of the 500 mV and the PTAT share about 200 mV, set by
       R1, R2 and the unit counts of the copies into ref.
     - trim bench at typical, held by the row trim_mid (code 12 to 19), and tc_tt.
   * - DR6
     - The crossings hbt wcs with res bcs and hbt bcs with res wcs tilt Vref by +33 and −27
       ppm/C, and uncascoded copies add tilt through λ.
     - medium
     - Cascoded mirror array.
     - Crossing runs of the trim bench (doc/crossings.rst, third run, extracted core):
       32.2 ppm/C at npn wcs with resistors bcs and 31.0 ppm/C at npn bcs with resistors
       wcs, both over the limit of 30. Three recorded attempts (V-curve weight both ways,
       PTAT share centred) reach 31.78 ppm/C at best, so the item stands in
       signoff/pending as crossing_tc_npn_resistors.
   * - DR7
     - With the trim bus reversed the same 32 taps are reached, so the search still trims
       while one LSB moves Vref by 31 mV.
     - medium
     - The trim bench prints span, least and largest step and the order of the codes.
     - Rows trim_span, trim_step_least, trim_step_largest and trim_order, and the planted
       fault trim_bits_crossed (the two lowest bits crossed), which must fail trim_order.
       The earlier fault that reversed the whole bus could no longer be judged, because its
       code scan lost the operating point at the slow corner with the least-size switches
       (doc/notes/trim_gate_ripple.rst).
   * - DR8
     - A dead V-curve cell, or a selector that passes the maximum, stays inside the tc and
       tc_mc limits.
     - medium
     - The vcurve bench trims the typical case with and without the cell and prints both TCs
       and their difference.
     - Row vcurve_gain (at least 4 ppm/C at typical) and the planted fault
       vcurve_passes_maximum, which must fail it.
   * - DR9
     - One ngspice start per code and long start-up transients take the whole run far past
       30 minutes on two cores.
     - medium
     - The trim scan is one DC sweep of the code in one session and the sweep at the chosen
       code a second. The start-up benches stop 100 us after the ramp, and the power cycle
       is a bench of its own.
     - The bench-time table that scripts/bench_times.tcl prints after every CI run, and the
       README's copy of it from the last CI run. No row or test fails on the time.
   * - DR10
     - At 125 C VBE of Q2 falls near 0.4 V, below the model's stated range of 0.65 to 0.96 V.
     - low
     - About 4 uA a branch. Every TC figure carries the caveat, with the measured VBE.
     - The trim bench prints VBE of Q1 and Q2 at −40, 27 and 125 C and the array's ΔVBE over
       kT/q ln 8 (dvbe_ideal_ratio_m40 and the others). These are printed figures and no
       row holds them: the caveat is stated, not tested.
   * - DR11
     - The contact resistance of a short rppd segment has its own temperature coefficient,
       so a trim built from other segments would change the slope with the code.
     - low
     - R1, R2, Rbase, Runit and the degeneration of sylgap_ea_ctat all use one segment,
       w = 1 um and l = 5 um, in series and parallel.
     - Row trim_slope of signoff/sylgap.toml: TC at code 31 less TC at code 0, typical, at
       most 2 ppm/C.
   * - DR12
     - Miller capacitors from pg1 and pg2 to the first-stage outputs inject sCm·v of supply
       ripple, which only an input error can absorb, so 40 dB at 10 kHz is out of reach.
     - high
     - Neither amplifier has a capacitor to pg1 or pg2. Each is compensated by a cap_cmim
       from its first-stage output to vss, which does not follow vdd. This departs from
       the specification's two-stage Miller amplifier: the second stage is there, but
       its pole is split by a grounded capacitor at the first stage's output, not by a
       Miller capacitor. In the CI run of commit beba7ca (extracted core) the phase
       margins are 67.3 to 72.2 deg (PTAT loop) and 72.8 to 97.0 deg (CTAT loop) over the
       three corners at −40, 27 and 125 C, and psrr_10k is 56.5 to 62.0 dB.
     - psrr bench with the rows psrr_10k, pg1_rejection and pg2_rejection, and stab bench
       (pm_core, pm_ctat).

Core split for layout
---------------------

The split of the leaf cells for layout (doc/core_split.rst) was reviewed against the
specification and the intended architecture before it was built.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - LS1
     - LVS merges series rppd and parallel npn13G2 and compares sizes within 1 %, so R2
       with 113 of 114 units (0.88 %) or Q2 with 127 of 128 (0.78 %) still matches. The
       first tilts Vref by about 10 ppm/C, which trim cannot remove. ΔVBE at 27 C is
       54.75 mV with the model's emission coefficient of 1.018, not 53.8 mV, and it
       scales with temperature.
     - high
     - The sylgap_qr bench prints ΔVBE over that of one lone unit of Q1 and of Q2 at
       their shares of the current in the same run, and R2 over R1 at equal currents;
       both rows hold a band of plus and minus 0.2 %. (ΔVBE over VT ln 8 spread from
       1.012 to 1.041 over the corners, wider than the band.)
     - Rows dvbe_ratio and r2_over_r1 of signoff/sylgap_qr.toml, and the planted layout
       fault that shorts one R2 unit with a Metal1 link.
   * - LS2
     - The extraction gives capacitance only, so the metal of R1's links is never
       simulated. Nine links of 8 um on narrow Metal2 add about 37 Ohm, 0.27 % of R1 and
       about 2.7 ppm/C of tilt.
     - medium
     - R1's links are drawn wide and short. Their resistance is estimated from the drawn
       widths and lengths and kept in doc/core_split.rst.
     - None that can fail. The extraction that every bench simulates has capacitance only,
       so it cannot see the links, and the one run on an extraction with wire resistance
       (R1's voltage up 0.19 %, about 2 ppm/C of tilt, doc/core_split.rst) has no committed
       configuration.
   * - LS3
     - Four sites a side of 8 um devices give 32 um against the schematic's 16 um, and a
       shorted dummy abutted to the outer drain strip of A B B A shorts d1 or d2.
     - medium
     - One device a site, four a side (4 um by 4 um, later 8 um by 8 um for offset).
       Dummies tie gate and diffusions to the row's source net and share no diffusion
       with a drain.
     - LVS of sylgap_ea_pair in signoff/sylgap_ea_pair.toml.
   * - LS4
     - Without mismatch, d1 equals d2 at zero input in any wiring that is symmetric, so an
       offset row cannot fail, and no simulation sees the placement, because the kit's
       mismatch is drawn per instance.
     - medium
     - The pair's row is the signed first-stage gain from inn to d1 with d1 loaded by the
       common-source gates. Each layout script checks the centroids of its matched groups
       on its own placement and fails where they differ by more than a site.
     - Row gain_inn_d1 of signoff/sylgap_ea_pair.toml holds the pair's gain and polarity.
       No test sees the placement: the centroid checks read the layout scripts' own role
       tables, so a swap of one Q1 and one Q2 unit passes them (RL4, open in
       signoff/pending). Their tcltest cases test the arithmetic of the check only.
   * - LS5
     - The mirror array was meant to be drawn common-centroid, and after the split it stays
       schematic.
     - low
     - Kept schematic. The specification's core is the npn array, R1, R2 and the
       amplifiers' input pairs and mirrors, and the mirror array's mismatch is simulated
       per instance in the mismatch run whatever its placement.
     - Mismatch run of the trim bench (vref_trim_mc, tc_mc).
   * - LS6
     - "10 in series and 10 in parallel" for R1 reads as 10.1 units or as two strings of
       ten, which doubles Iptat.
     - low
     - R1 is 10.1 units: ten in series, then ten in parallel.
     - Row r2_over_r1 (11.29) of signoff/sylgap_qr.toml.

Review of the released design
-----------------------------

The signed-off release was reviewed as a design review would: netlists and operating points
at the corners, the model at points its fit never used, the layout, and the documents as an
integrating designer reads them. The figures below come from the runs named beside them.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - RR1
     - The cascode line came from a weak diode at a PTAT current and did not track the
       mirror. From the settled running state, at ff, 3.6 V, 125 C the pg2 reference
       cascode was in triode (VDS 0.117 V, VDSAT 0.239 V), and at ss, 2.3 V, −40 C the CTAT
       bottom devices kept 0.10 V.
     - high
     - Two cascode lines, vcas1 for the pg1 units and vcas2 for the pg2 units, each from a
       replica of its own unit and cascode at its own current: a string of unit devices in
       triode under a diode-connected copy of the cascode. The bottom devices keep 0.13 V
       or more above VDSAT at every corner, short of the 0.2 V aimed at (doc/notes/cascode_bias.rst).
     - Row sat_margin of signoff/sylgap.toml (satmargin bench): the least VDS − VDSAT over
       every MOS of the mirror, both amplifiers and the buffer, at least 0.1 V at every
       corner.
   * - RR2
     - The buffer's class-A output stage took 28.9 of the 59.2 uA at typical, 18.9 uA of it
       in the driver beyond the 10 uA load.
     - medium
     - A folded-cascode first stage drives an NMOS follower, which supplies the load, over a
       sink of twice the buffer's unit current (doc/notes/buffer_output_stage.rst).
     - Row iq_budget (at most 48 uA at typical) beside the specification's iq, and pm_buf at
       every corner.
   * - RR3
     - The trim inverters run on vdd, and the channel charge of the 31 switch gates that are
       high at every code coupled supply ripple into the string: psrr_10k 60.5 dB with the
       inverters against 66.3 dB with quiet pins, at typical.
     - medium
     - The switches are of the kit's least size, 0.3 um by 0.45 um, which gave 63.9, 61.9 and
       61.2 dB at code 31 (typical, slow, fast) before the other repairs, and 62.0, 60.2
       and 58.1 dB in the CI run. A filtered rail of rppd
       and cap_cmim could not reach a low enough pole in a sane area, and a diode rail
       broke the trim flow's code scan (doc/notes/trim_gate_ripple.rst). The 64 dB aimed at
       is not reached at every corner and code, and signoff/pending says so.
     - psrr bench at codes 0, 15 and 31, printing the worst as psrr_10k_db (row psrr_10k).
   * - RR4
     - The V-curve replica was a narrow device against wide units, so c was 1/38.6 at
       typical, not the 1/32 of its comment, and its ratio was set by short- and narrow-
       channel effects.
     - medium
     - The selector has ten 1 um by 4 um units a level, and each side of the replica is a
       string of four of the same units, so c = 1/40 by construction (doc/notes/vcurve_replica.rst).
       The unit was halved from 2 um by 8 um because the replica's gate area coupled the
       ripple of ivp into ref at the fast corner.
     - Row vcurve_gain, and the planted fault vcurve_passes_maximum.
   * - RR5
     - The PTAT amplifier's pair and load mirror made 306 of the 363 nV/rtHz at 10 kHz.
     - low
     - The buffer's share fell from 128 to 64 nV/rtHz with its new first stage. More tail
       current in the drawn pair lowers the noise but costs the pair its headroom at the fast
       corner, so the pair keeps one tail unit. The 250 and 300 nV/rtHz aimed at are not met,
       and signoff/pending says so with the attempts.
     - None that can fail. Row noise_10k is a stretch row, printed and gating nothing, and
       the aim stays open in signoff/pending (release_noise_aim).
   * - RR6
     - On ramps of 30 to 300 us the start-up let go at a small isu, and both amplifiers then
       slewed on starved tails: Vref sat at 25 to 75 mV for tens of us and came up 89 us into a
       100 us ramp at typical, and overshot to 617 mV on the way.
     - high
     - Open. A start-up that held kick until the PTAT drop showed three quarters of the
       running current, and pushed both first-stage outputs through clamps, met every ramp
       but left the whole circuit a second DC state at the slow corner, 125 C, so the
       released cell is kept (doc/notes/startup_plateau.rst). The CTAT loop's compensation
       gained a zero from that work.
     - Rows startup_settle and startup_overshoot on ramps of 10 us, 100 us and 1 ms at every
       corner and both temperature ends; their misses are listed in signoff/pending.
   * - RR7
     - Power-up transients at −40 C stopped with a timestep too small in
       q.xdut.xcore.xqr.x142, so those runs could not finish.
     - medium
     - The junction charges of the npn units sit far below ngspice's default charge
       tolerance there. The start-up deck runs with chgtol 1e-16, and with the
       configuration's first-order integration at reltol 1e-4, once more at 1e-5 where a
       run stops (doc/notes/startup_plateau.rst, doc/notes/transient_options.rst).
     - Every startup run at −40 C runs to its end, or its row fails.
   * - RR8
     - The npn13G2 runs outside the model's stated range (VBE 0.65 to 0.96 V, VCE 0.4 to
       2.0 V) at every temperature, not only at 125 C, because each device is diode-connected.
     - low
     - The README and the datasheet state the caveat with the measured VBE, and the trim
       bench prints ΔVBE of the array over kT/q ln 8 at −40, 27 and 125 C.
     - Printed figures of the trim bench. No row holds them.
   * - RR9
     - The model's start-up was a supply threshold and a fixed delay, so its settled flag
       rose while the circuit read 45 mV on a 100 us ramp.
     - high
     - settled rises at the later of a delay after vdd_on_v and the supply reaching
       vdd_settle_v, fitted on the 10, 30, 300 and 1000 us ramps, and waits while the supply
       still moves Vref (doc/notes/model_startup_supply.rst).
     - Row model_settled_early: the model's lead over the circuit on the 50 and 100 us
       ramps, which the fit does not use, at most 0. The testbench checks that Vref is within
       0.1 % whenever settled is high, on four ramps.
   * - RR10
     - The model had one supply-rejection curve for every supply and temperature.
     - medium
     - Line gain, high-frequency gain and pole on a grid of 2.3, 3.3 and 3.6 V by −40, 27
       and 125 C from AC runs of the circuit, interpolated between.
     - Row model_supply: the model's supply gain in Icarus within 1.5 dB of the circuit's
       from 100 Hz to 100 kHz at 2.3 and 3.6 V, −40 and 125 C.
   * - RR11
     - The fit was checked on its own Tcl formula, never on the SystemVerilog model.
     - medium
     - Every check of the fit runs model/sylgap.sv in Icarus, and the bench's figures come
       from those runs.
     - The model bench (rows model_vref, model_tc, model_supply) and tests/fit.test.
   * - RR12
     - The model's testbench checked the model against a copy of its own equation, so a
       model with wrong defaults passed every check.
     - high
     - tests/model/sylgap_tb.sv checks the defaults against figures of the circuit (Vref at
       code 15, the step, the TC, the start-up on two ramps, the rejection at 10 kHz), typed
       in with the run that made them, and counts its helpers' checks apart. The trim flow's
       case that checked a format string only now checks a known Iptat and the probe
       columns (tests/trimflow.test, columns-known).
     - tests/model/run.tcl runs three wrong copies of the model (tests/cases/model/bugs),
       each of which must fail a check of the model.
   * - RR13
     - make trim failed on a fresh clone until make layout pex had run, and was silent for
       two minutes.
     - low
     - The targets that run the circuit depend on the drawn core and its extraction, and make
       trim prints the progress of its runs (scripts/follow.tcl).
     - A run of make trim on a fresh clone.
   * - RR14
     - The untrimmed spread was labelled code 15, but the bench measures it at code 16.
     - low
     - Every label says code 16.
     - None; a document fix.
   * - RR15
     - The datasheet lacked the outline, the power-up behaviour, the trim pins' levels, the
       output impedance and load limits, the supply current over corners, the integrated
       noise, the total error after trim and the npn caveat.
     - medium
     - The datasheet has them, each with the run that made it.
     - None; a document fix.
   * - RR16
     - Figures were credited to runs that do not hold them, and several files referred to a
       plan that is not part of the project.
     - low
     - Each figure names its run, and the files say what the design intends in their own
       words.
     - None; a document fix.
   * - RR17
     - The whole sign-off took 102 to 121 CPU-minutes.
     - medium
     - The trim flow sweeps temperature in 5 C steps and refines only where the operating
       point is lost; the box TC reads the 5 C grid only (doc/notes/trim_sweep_steps.rst).
       The model bench runs its ramps and AC runs at 27 C only. The new rows' runs took
       back more than was saved: about 138 CPU-minutes in the CI run of commit f5dcef1, so
       the aim of 100 stays open in signoff/pending.
     - The bench-time table of the CI run. No row or test fails on the time.
   * - RL1
     - layout/rules.tcl counts uncontacted p+ as a substrate tie, so about 110 of the npn
       array's 196 collector N+ areas lie beyond 20 um of a contacted tie.
     - high
     - Mended with the drawing of the whole reference.
     - Open: signoff/pending, layout_lub_contacted_ties.
   * - RL2
     - The wide-line check judges Magic's box fragments, not merged shapes.
     - medium
     - Mended with the drawing of the whole reference.
     - Open: signoff/pending, layout_wide_line_fragments.
   * - RL3
     - R1's ten series segments all sit in one row, so weighted by resistance R1 sits 4.9 um
       from R2.
     - medium
     - Mended with the drawing of the whole reference.
     - Open: signoff/pending, layout_r1_series_row.
   * - RL4
     - The centroid checks read the layout scripts' own role tables, so a swap of one Q1 and
       one Q2 unit passes every check.
     - medium
     - Mended with the drawing of the whole reference.
     - Open: signoff/pending, layout_centroid_from_tables.

Review of the changes after the release
---------------------------------------

The stages after the release (the repairs above, the chopped mode and the whole reference
drawn) were reviewed before they were built. Rows are added here as their parts are built.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - CR4
     - A PMOS common-source buffer output cannot be driven from the buffer's first stage: its
       gate would need about vdd − VSG, 2.8 V at 3.6 V, against a first-stage output below
       1.4 V.
     - high
     - The buffer's output is an NMOS follower from a folded-cascode first stage, and only
       its sink's current is quiescent.
     - Rows iq_budget and pm_buf.
   * - CR5
     - The CPU budget was already broken before the chopped mode: 102 CPU-minutes in CI.
     - medium
     - Sweep points that no row reads are dropped (5 C steps in the trim flow), and the
       model bench runs its ramps and AC runs at 27 C only.
     - None that can fail. CI prints the bench-time table of its run, and no row or test
       fails on the time; the aim stays open in signoff/pending (release_cpu_time) while
       it is missed.
   * - SR1
     - The supply-current budget left about 3.7 uA for the buffer's new pull-down, its
       bias and the trim pull-downs once the 2 Iu sink was dropped.
     - high
     - The class-AB pull-down and its steering pair take their current as ratios of the
       buffer's unit, and every addition was costed against the 48 uA row: 47.18 uA at
       typical (iq bench, CI run of commit beba7ca, extracted core). The trim pull-downs
       were not built (RR2-4).
     - Rows iq and iq_budget at typical.
   * - SR2
     - A pull-down gated from the fold's level gets no current cold and twelve times the
       follower's current hot, because the fold sits 0.42 V below and 0.11 V above what
       an NMOS at the follower's density needs.
     - high
     - The pull-down's gate is not taken from the fold. A replica follower at a quarter of
       the unit current sets where n1 idles, and a pair compares n1 with it and steers its
       tail into the pull-down as n1 falls (doc/notes/buffer_output_stage.rst). The fold's
       cascode line still comes from its weak diode, not from a replica.
     - Load bench at every corner: rows load_source_50k, load_sink_50k, load_source_open
       and load_sink_open (at most 1 mV each), beside iq_budget.
   * - SR3
     - vcurve_gain of at least 4 ppm/C with 8.49 ppm/C without the cell bounds typical at
       4.49, a slope common to every corner balances slow against fast near 15.2 ppm/C,
       and the worse crossing cannot fall below about 31.6.
     - medium
     - The weight and the crossing point were swept before a value was chosen
       (scripts/vcurve_sweep.tcl, doc/notes/vcurve_replica.rst). Typical is held at most
       4.4 ppm/C, and both crossings stay listed.
     - Trim bench at the three corners (row tc), the vcurve bench (row vcurve_gain), and
       the trim bench at both npn-against-resistor crossings (doc/crossings.rst).
   * - SR4
     - stab, psrr, noise and satmargin took 1156 s at the corners' own temperatures, so
       both ends add about 19 CPU-minutes to a sign-off that already took 138.
     - medium
     - psrr runs code 31 alone at −40 and 125 C and three codes at 27 C, noise runs one
       frequency at the ends, a held operating point reuses the power-up's state, and both
       start-up faults rerun the start-up row at 27 C only.
     - None that can fail. CI prints the bench-time table, and the aim stays in
       signoff/pending (release_cpu_time) while it is missed.
   * - SR5
     - With the load open the buffer's output pole falls to about 1.1 MHz at 10 pF, so
       its margin falls to about 52 deg at 10 pF and 20 deg at 100 pF, and the
       datasheet's load-capacitance limit held only beside 50 kOhm.
     - medium
     - The largest load capacitance stated is 20 pF, with or without the resistive load.
       With the load open pm_buf is 64.0, 64.6 and 61.9 deg at 10 pF and 52.2, 52.8 and
       49.8 deg at 20 pF (typical, slow, fast; load bench, CI run of commit beba7ca,
       extracted core).
     - Rows pm_buf_open (10 pF) and pm_buf_open_cmax (20 pF), load open, at every corner.

Second review of the release
----------------------------

The repaired release was reviewed again from its netlists, operating points and waveforms
at both temperature ends of every corner, from the model at points its fit never used,
from a new user's path and from the datasheet. Each case was reproduced by a run of its
own before it was mended.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - RR2-1
     - Only the buffer's 2 Iu sink pulled vref down. With the load open and 10 pF at ss,
       −40 C, 2.3 V, 1.5 uA pushed in drove n1 to 0 V and vref to 3.8 V, and with the load
       open pm_buf fell to 52.9 deg at 10 pF at the fast corner.
     - high
     - Class-AB output: the sink is replaced by a pull-down of six 12 um fingers that a
       pair steers from a replica of the follower (SR2). Pushing 20 uA into the open load
       moves Vref by 0.016, 0.026 and 0.048 mV (typical, slow, fast), and drawing 50 uA by
       0.011, 0.017 and 0.017 mV.
     - Load bench rows at every corner (SR2, SR5), and the datasheet's Output table from
       that bench.
   * - RR2-2
     - stab, psrr, noise and satmargin ran at each corner's own temperature only, and at
       ss, 125 C Newton failed even from the settled power-up's state.
     - high
     - The kit's npn13G2 fails Newton above about 105 C at hbt_typ and hbt_wcs even from
       its own solution, in a deck of one diode-connected unit (crossings/npn_newton.tcl,
       doc/notes/operating_point.rst). Where Newton fails, a deck holds the power-up's
       state by ngspice's transient operating point for 50 us at the full supply, and the
       run fails unless the held state is the power-up's within 0.5 mV and 1 %.
     - The locked rows pm_core, pm_ctat, pm_buf and psrr_10k at −40, 27 and 125 C at every
       corner, sat_margin at the same nine points, and noise_10k_ends at both ends.
   * - RR2-3
     - The V-curve weight had been chosen for the gain at typical, and the slow corner's
       TC rose to 21.9 ppm/C.
     - medium
     - The CTAT side of the selector has nine units in place of ten, which gives 18.5,
       2.6 and 10.7 ppm/C (slow, typical, fast; vcurve_gain 5.89). The aim of 16 at the
       worst corner is not reached without typical passing 4.49, and stays in
       signoff/pending (release_tc_worst_corner_aim). The crossing npn wcs with resistors
       bcs reads 35.8 ppm/C and stays listed; the opposite crossing now meets 30 (27.9).
     - Row tc at every corner and supply, vcurve_gain, and the crossing trims recorded in
       doc/crossings.rst.
   * - RR2-4
     - A floating trim pin drew up to 68 uA, and the pins had no pull-downs because the
       code scan lost its operating point with them.
     - medium
     - The code scan solves each code on its own from the running state wherever the DC
       sweep of the code loses the operating point. Pull-downs of 2.3 nA still lost the
       trim flow's temperature sweeps, so after three recorded attempts
       (doc/notes/trim_pins.rst) the pins must be tied, and signoff/pending says so
       (trim_pin_pulldown). VIL, VIH and the settling after a code change are stated.
     - trimpin bench (row trim_settle at every corner), tests/trimflow.test for the scan's
       fallback.
   * - RR2-5
     - Transients of the whole reference stopped with a timestep too small in the npn
       array, at ss, −40 C 3 us into a power-up and on a 10 ms ramp even with chgtol 1e-16.
     - medium
     - The configuration's spice options carry chgtol=1e-16 and maxord=1, and the
       datasheet's notes for integrators give them with their reason
       (doc/notes/transient_options.rst).
     - crossings/transients.tcl, outside CI: ramps of 10 us, 1 ms and 10 ms, a supply
       step, a dip and a load step at the three corners, every one finished.
   * - RR2-6
     - The model's settled flag rose 7.7 us early on a 10 us ramp to 2.3 V, its supply
       gain read 2.9 dB low at 45 C, its tests missed three wrong copies, and two tests of
       the fit could not fail.
     - high
     - The start-up delay is fitted at 2.3, 3.3 and 3.6 V, the supply grid has rows at 35
       and 40 C, the fit uses tcllib's linear algebra and interpolation, and the
       testbench checks the defaults at 125 C, at 2.3 V and on slow ramps
       (doc/notes/model_startup_supply.rst).
     - Rows model_settled_early (ramps to 2.3, 3.3 and 3.6 V that the fit does not use)
       and model_supply (with the held-out point at 3.3 V, 60 C); tests/model/run.tcl
       with six wrong copies that must fail; tests/fit.test.
   * - RR2-7
     - Documents did not match the release: stale figures, a pin table of the core's
       ports, "any supply ramp", review rows whose tests cannot fail, a stab deck that
       wired the top level by hand, rows that named neither netlist nor corners.
     - low
     - The stab deck includes cells/sylgap.spice and opens each loop with a probe that
       deck.tcl inserts. Every row names its corners and netlist, and the review rows
       LS2, LS4, RR5 and CR5 say that no test can fail them.
     - None that can fail; a document fix, except the stab deck, which every pm row runs.
   * - RR2-8
     - 12 of the 30 trimmed samples exceed 30 ppm/C, and the TC spread had no budget by
       device group.
     - medium
     - doc/mismatch_budget.rst splits it from trim runs with one group's mismatch at a
       time: the npn array sets 83 % of the variance, the mirror 11 %, each amplifier
       3 % or less. Chopping both amplifiers leaves 21.8 of 22.1 ppm/C.
     - make mismatch-budget, outside CI. No row holds the budget.
   * - RR2-9
     - The landing CI took 54 minutes and about 138 CPU-minutes, one start-up fault 20
       minutes alone.
     - medium
     - Faults aimed at the shortest rows that catch them, psrr at one code at the ends,
       and the fit's tests split over the cores (SR4).
     - None that can fail; the bench-time table of the CI run.
