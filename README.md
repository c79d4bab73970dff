# sylgap

sylgap is a curvature-compensated current-mode bandgap reference for IHP SG13G2. It runs
from the 2.3 to 3.6 V I/O supply and gives a 500 mV reference, trimmed by a 5-bit code on
pins, through a unity-gain buffer into 10 pF in parallel with 50 kOhm. It serves the bias
DACs of an optical-link transceiver. A PTAT current (ΔVBE/R1) and a CTAT current (VBE/R2)
are summed into a tapped rppd string, and a small multiple of the smaller of a PTAT and a
CTAT copy is taken out before the string. That inverted V flattens the curvature of VBE.

Every block is a hand-written SPICE subcircuit on sg13_hv MOS, npn13G2, rppd and cap_cmim.
The trim string and the npn array with R1 and R2 are regular netlists typed out by short
Tcl scripts, committed beside them. The
core is drawn: the npn array with R1 and R2 (sylgap_qr) and the amplifiers' input pair
with its load mirror (sylgap_ea_pair) come from Magic Tcl scripts in layout/, and every
bench of the whole circuit simulates their extracted netlists. doc/datasheet.md is the
user's guide, with the figures, curves, trim procedure and real-number model.

## Block diagram

```
                               vdd
   +----------------------------+------------------------------------+
   | sylgap_core                                                     |
   |  sylgap_mirror: cascoded PMOS array, MPD1 (pg1), MPD2 (pg2)     |
   |  sylgap_qr (drawn): Q1 (16) at na, R1+Q2 (128) at nb, R2 at nc  |
   +--+-------+-------+-----------+------------+----------+----------+
      na      nb      nc        pg1,pg2      ivp,ivc     ref (A*Iptat + B*Ictat)
      |       |       |           |            |          |
  sylgap_ea (nb,na -> pg1)        |       sylgap_vcurve --+ sinks c*min(ivp, ivc)
  sylgap_ea_ctat (nc,na -> pg2)   |                       |
   (each: sylgap_ea_pair, drawn,  |                       |
    and a schematic stage)        |                       |
  sylgap_startup (pushes both loops until the       sylgap_rtrim (trim4..0) -> tap
   PTAT drop shows the core running)                      |
                                             sylgap_buf (unity gain) -> vref
```

## Results

Figures from the spec check of the whole sign-off in CI (`.ci/run` on a clean clone of
commit beba7ca, 2026-12-25, empty HOME), unless a row says otherwise. That run had not
ended when this table was written: its bench runs had, but not its planted faults nor the
drawn cells' configurations, so the run's verdict is not stated here, and the rows of the
two drawn cells come from the CI run of commit f5dcef1 (the cells have not changed since).
Every figure of the whole circuit comes from the extracted core: sylgap_qr and
sylgap_ea_pair from their layouts, the other blocks from their schematics (the run's
netlist names each). Typical is tt, 3.3 V, 27 C; slow is ss, 2.3 V, −40 C with slow
passives and npn; fast is ff, 3.6 V, 125 C with fast ones. "Nine points" are the three
corners, each at −40, 27 and 125 C. The sign-off table calls every row of
signoff/sylgap.toml "schematic", because that configuration is of kind models; the drawn
cells' own configurations judge their layouts.

Four figures come from runs after that CI run, because two of its runs failed there and
were mended in the bench method after it (doc/notes/operating_point.rst): the trim bench
at fast, 3.6 V (a code scan that lost its operating point, now swept in finer steps) and
the start-up bench at slow, 125 C (a held operating point that saw the ramp's 0 V, now a
settled power-up). Both were run again with `signoff sim` on commit 5ab1533 and give
500.82 mV and 10.65 ppm/C, and 1.9e-6 % with a margin of −27.8 us on the 10 us ramp.

| Row | Limit | Figure | Corners | Run | Netlist |
|---|---|---|---|---|---|
| vref_tt | 499 to 501 mV | 500.50 mV (code 15) | typical | trim, CI | extracted core |
| vref_trim | 497.5 to 502.5 mV | 499.13 to 500.82 mV | all three, 2.3, 3.3, 3.6 V | trim, CI | extracted core |
| tc | 30 ppm/C | 2.59 to 2.77 typical, 18.51 to 19.21 slow, 10.61 to 11.26 fast | all three, 2.3, 3.3, 3.6 V | trim, CI | extracted core |
| vref_trim_mc | 497.5 to 502.5 mV | 499.06 to 500.96 mV | typical, 30 samples | trim, CI | extracted core |
| vref_untrim_mc (stretch) | reported | 492.28 to 510.86 mV (sigma 5.2) | typical, 30 samples | trim, CI | extracted core |
| tc_mc | 70 ppm/C | 53.6 ppm/C worst (mean 23.6, sigma 15.1, 11 of 30 above 30) | typical, 30 samples | trim, CI | extracted core |
| line_reg | 2 mV/V | 0.098 to 0.142 mV/V | all three, −40 and 125 C | linereg, CI | extracted core |
| psrr_10k | 40 dB | 56.5 to 62.0 dB (worst of codes 0, 15, 31 at 27 C, code 31 at the ends) | nine points | psrr, CI | extracted core |
| startup | 0.1 % | 1.3e-6 to 1.0e-5 % | all three, −40 and 125 C, 10 us and 1 ms ramps | startup, CI | extracted core |
| iq | 150 uA | 47.18 uA | typical | iq, CI | extracted core |
| pm_core | 45 deg | 67.3 to 72.2 deg | nine points | stab, CI | extracted core |
| pm_ctat | 45 deg | 72.8 to 97.0 deg | nine points | stab, CI | extracted core |
| pm_buf | 45 deg | 71.8 to 76.9 deg | nine points | stab, CI | extracted core |
| model_vref | 0.3 mV | 0.0088 at −40 C, 0.0003 at 27 C, 0.0235 at 125 C | typical | model, CI | model against extracted core |
| tc_tt (stretch) | 10 ppm/C | 2.59 ppm/C | typical | trim, CI | extracted core |
| noise_10k (stretch) | 500 nV/rtHz | 347.5 typical, 316.6 slow, 397.8 fast | all three | noise, CI | extracted core |
| noise_10k_ends (own) | 500 nV/rtHz | 287.2 to 472.7 (472.7 at slow, 125 C) | all three, −40 and 125 C | noise, CI | extracted core |
| vcurve_gain (own) | 4 ppm/C | 8.49 without, 2.59 with, gain 5.90 | typical | vcurve, CI | extracted core |
| trim_span (own) | 12 % | 12.06 % | all three | trim, CI | extracted core |
| trim steps (own) | 1.5 to 2.3 mV | 1.944 to 1.961 mV | all three | trim, CI | extracted core |
| trim_order (own) | in order | in order | all three | trim, CI | extracted core |
| trim_mid (own) | code 12 to 19 | 15 | typical | trim, CI | extracted core |
| trim_slope (own) | 2 ppm/C | 0.046 ppm/C (2.570 at code 0, 2.615 at code 31) | typical | trim, CI | extracted core |
| dvbe_sigma (own) | 1.0 mV | 0.844 mV | typical, 30 samples | trim, CI | extracted core |
| pg1_rejection, pg2_rejection (own) | 40 dB | 69.5 to 73.1 and 75.0 to 80.6 dB | nine points | psrr, CI | extracted core |
| sat_margin (own) | 0.1 V | 0.116 V least (fast, 125 C, the pull-down's pair), 0.129 slow, 0.131 typical | nine points | satmargin, CI | extracted core |
| iq_budget (own) | 48 uA | 47.18 uA | typical | iq, CI | extracted core |
| restart (own) | 0.1 % | 3.7e-6 to 7.6e-6 % | all three | restart, CI | extracted core |
| startup_27c (own) | 0.1 % | 1.6e-5 % at most, both ramps | typical, 27 C | startup, CI | extracted core |
| startup_settle (own) | 0 us or more | −33.0 to 598.2 us, late on the 10 us ramps at typical, −40 C and slow, −40 and 125 C, and the 100 us ramps at slow, −40 and 125 C (open) | all three, −40 and 125 C, 10 us, 100 us and 1 ms ramps | startup, CI | extracted core |
| startup_overshoot (own) | 1 % | 0.134 % at most | all three, −40 and 125 C, 10 us, 100 us and 1 ms ramps | startup, CI | extracted core |
| load rows (own) | 1 mV each | 0.008 to 0.048 mV (0.048 with 20 uA pushed into the open load at fast) | all three | load, CI | extracted core |
| pm_buf_open, pm_buf_open_cmax (own) | 45 deg | 61.9 to 64.6 deg at 10 pF, 49.8 to 52.8 deg at 20 pF | all three | load, CI | extracted core |
| trim_settle (own) | 5 us | 0.61 to 0.99 us (code 0 to 31) | all three | trimpin, CI | extracted core |
| model_tc (own) | 30 ppm/C | 2.795 ppm/C | typical | model, CI | model |
| model_settled_early (own) | 0 us | −2.73 us | typical, 27 C | model, CI | model against extracted core |
| model_supply (own) | 1.5 dB | 0.29 dB | typical, 27 C | model, CI | model against extracted core |
| dvbe_ratio (sylgap_qr) | 0.998 to 1.002 | 0.99993 to 0.99997 | all three | qr, CI of f5dcef1 | layout |
| r2_over_r1 (sylgap_qr) | 11.264 to 11.310 | 11.287 | all three | qr, CI of f5dcef1 | layout |
| gain_inn_d1 (sylgap_ea_pair) | 100 V/V | 864 fast to 1342 slow | all three | pair, CI of f5dcef1 | layout |

What is open, and why, is listed in signoff/pending, which CI prints; doc/notes/
holds a short note on each design and bench failure, and doc/crossings.rst the runs at
the corners that the specification's ranges allow beyond these three. Of those, only the
trims at the two npn-against-resistor crossings and the stab and psrr runs at npn wcs with
resistors bcs, 125 C were run again on this release; the rest predate its repairs.

Every figure that depends on the npn13G2 model carries a caveat. The kit states the model's
range as VBE 0.65 to 0.96 V and VCE 0.4 to 2.0 V, and the devices are diode-connected, so
VCE equals VBE. At about 4 uA a branch VBE lies below that range at every temperature but
the coldest: Q1 at 723.6, 628.8 and 483.0 mV and Q2 at 681.3, 573.8 and 408.7 mV at −40, 27 and 125 C at typical, and Q2 at 404.1 mV at 125 C at the fast corner (trim bench, CI run, extracted core). The array's ΔVBE over
kT/q ln 8 is 1.012, 1.024 and 1.041 at −40, 27 and 125 C at typical, so the device departs from ideal by
1 to 4 %, most at 125 C, where it runs farthest outside its range. The rppd resistors make thermal noise in .noise, so the noise
figure includes them.

![Vref against temperature with and without the V-curve cell](doc/plots/vref_vs_temperature.png)

The plot above is the vcurve bench's output at typical, 3.3 V, on the extracted core, from
the `make datasheet-plots` run of 2026-12-25 on the design of commit f5dcef1, before this
release's class-AB buffer and V-curve weight, and has not been redrawn since (`make plot`
redraws it alone). doc/datasheet.md holds the
other curves.

## Error amplifiers

The specification names the error amplifier a two-stage Miller amplifier. Both amplifiers
have the two stages, but each is compensated by a cap_cmim from its first-stage output to
vss (40 um by 40 um in sylgap_ea, 84 um by 84 um in series with 40 rppd segments in
sylgap_ea_ctat), not by a Miller capacitor. The second stage drives pg1 or pg2, which must
follow vdd for the mirror array to reject supply ripple, and a Miller capacitor from pg1 or
pg2 to the first-stage output would inject that ripple into the loop (item DR12 of
doc/design_review.rst). With the grounded capacitor, the phase margins are 67.3 to 72.2 deg
(PTAT loop) and 72.8 to 97.0 deg (CTAT loop) over the three corners at −40, 27 and 125 C,
psrr_10k is 56.5 to 62.0 dB (worst of codes 0, 15 and 31 at 27 C, code 31 at the ends),
and the gate lines reject vdd ripple by 69.5 dB or more (the CI run above, extracted core).

The buffer is a folded-cascode amplifier with a class-AB output. An NMOS source follower
supplies the load's current, and an NMOS pull-down, steered by a pair that compares the
follower's gate with a replica follower, sinks current pushed into vref, so the output
holds within 0.05 mV with 20 uA pushed in even with the resistive load open. Its phase
margin is 71.8 to 76.9 deg into 10 pF and 50 kOhm (same run), and the load capacitance may
be up to 20 pF with or without the resistive load.

## Layout

The sizes are those that each layout script reports as it draws (`make layout`), and the
checks are those of the CI run above, on the extracted layouts.

| Cell | Size | Contents | Checks |
|---|---|---|---|
| sylgap_qr | 108.0 by 122.7 um | 16 + 128 npn13G2 on 3 by 3 positions of 4 by 4, Q1 at the centre, 52 dummies in a ring; R1 (10.1 units) and R2 (114 units) of rppd 1 um by 5 um interleaved in two rows with dummies at the ends | DRC, LVS, dvbe_ratio and r2_over_r1 at three corners (signoff/sylgap_qr.toml) |
| sylgap_ea_pair | 58.0 by 41.5 um | input pair as a cross-coupled quad, four 8 um by 8 um PMOS a side; load mirror interdigitated, two 2 um by 16 um NMOS a side; dummies at the row ends | DRC, LVS, gain_inn_d1 at three corners (signoff/sylgap_ea_pair.toml) |

Each script draws from Magic's device generators (the npn13G2 is the kit's own cell from
sg13g2_pr.gds), checks the centroids of its matched groups, and measures two kit rules on
its own flat result before it writes the GDS: LU.b (N+ outside a well within 20 um of a
substrate tie) and the spacing beside wide lines on Metal1 to Metal5 and TopMetal2
(layout/rules.tcl, with tcltest cases in tests/rules.test). The benches simulate
sylgap_qr from its extraction without the shorted dummies and with selft=0 on each
npn13G2 (layout/pex.tcl), because ngspice fails Newton on an npn13G2 in cutoff
(doc/notes/layout_checks.rst).

![sylgap_qr](doc/plots/sylgap_qr.png)

![sylgap_ea_pair](doc/plots/sylgap_ea_pair.png)

## Planted faults

Each fault is a patch in tests/faults/ that signoff applies to a copy of the project. The
status is that of the CI run above, except for trim_bits_crossed.

| Fault | Configuration | Row it must fail | Status |
|---|---|---|---|
| vcurve_passes_maximum | sylgap | vcurve_gain | caught |
| startup_never_fires | sylgap | startup | caught |
| startup_never_releases | sylgap | startup | caught |
| trim_bits_crossed | sylgap | trim_order | caught by `signoff run signoff/sylgap.toml --only faults` on a copy with this fault alone (PASS, 2026-12-25); not yet in a whole CI run |
| ptat_unit_short_channel | sylgap | model_tc | caught |
| r2_unit_shorted (layout) | sylgap_qr | r2_over_r1 | caught |

In the CI run above, the fault that then stood in place of trim_bits_crossed reversed the
whole trim bus, and its code scan lost the operating point at the slow corner, so that run
gave no value and signoff counted the fault as not caught (SIGNOFF FAIL). The fault now
crosses the two lowest bits (doc/notes/trim_gate_ripple.rst).

## CPU time of a whole run

The spec check of the CI run above took 43 minutes in wall time on this machine (8 cores,
shared during part of it with a refit of the model and two single-bench runs). The table
gives each bench's time in that run, summed over its runs, as scripts/bench_times.tcl reads
it from the run folders. One run is one ngspice thread, so the sums are CPU seconds, 20134
in all, about 336 CPU-minutes for the spec check alone, against 111 in the CI run of
commit f5dcef1 and the 100 aimed at. Most of the rise comes from the configuration's
first-order integration, under which every transient at reltol 1e-5 takes two to ten times
as long (linereg, the trim flow's power-ups, the load and trimpin decks), from the
small-signal benches at nine points in place of three, and from two runs that failed and
were mended after the run (trim at fast, 3.6 V, 1551 s). signoff/pending says so.

| Bench | Runs | Total s | Longest s |
|---|---|---|---|
| trim | 42 | 8339 | 1551 |
| startup | 20 | 2990 | 302 |
| linereg | 6 | 1782 | 410 |
| psrr | 9 | 1464 | 358 |
| model | 3 | 1350 | 1067 |
| load | 3 | 1139 | 428 |
| trimpin | 3 | 729 | 267 |
| stab | 9 | 648 | 124 |
| restart | 3 | 596 | 235 |
| noise | 9 | 415 | 77 |
| satmargin | 9 | 382 | 69 |
| vcurve | 1 | 202 | 202 |
| iq | 1 | 98 | 98 |

CI prints the same table after each whole run.

## Tools

sylgap needs `signoff`, the project's sign-off command, on the PATH, with ngspice, Magic,
tclsh (with tcltest), Icarus Verilog (iverilog and vvp, with -g2012) and the IHP SG13G2
kit under $PDK_ROOT. The last line of a sign-off run is its verdict, and only SIGNOFF
PASS is signed off. KLayout draws the layout pictures, and gnuplot (Debian's
gnuplot-nox) the datasheet's curves.

## Commands

Run the trim bench at typical, which prints Vref and its TC at the chosen code:

    make trim

On a fresh clone it first types out the generated netlists, draws the core and extracts
it (about 15 s), and it prints each ngspice run as it starts and ends.

Run the tests, which are the model's testbench in Icarus and the tcltest suites of the
bench, fit and layout scripts:

    make test

`make layout` draws the core into build/gds, `make pex` writes the simulated netlist of
sylgap_qr, and `make signoff` runs the whole sign-off after both. `make crossings` runs the
crossing corners (about 25 minutes on 8 cores at three runs at once in the third run of
doc/crossings.rst), `make trim-sweep`
runs the full trim sweeps on the model at the three corners and records them in
doc/trim_sweep.md, `make mismatch-budget` splits the TC spread of the mismatch run by
device group (doc/mismatch_budget.rst, about 35 minutes at two runs at once),
`make datasheet-plots`, `make layout-plots` and `make plot` redraw the
pictures, and `make check-cells` checks the generated netlists against their scripts.

## Model

model/sylgap.sv is the real-number model of sylgap for top-level simulations, and
doc/datasheet.md tells you how to use it. The model bench (benches/model.tcl) runs the
whole circuit at 27 C (trim scan, temperature sweep at the trimmed code, supply ramps of
10 us to 1 ms, supply steps, and AC runs of the supply rejection on a grid of 2.3, 3.3 and
3.6 V by −40, 27 and 125 C), fits the model's parameters with model/fit.tcl, checks every
fit on Icarus runs of the model, and prints the difference between the model and the
circuit at the bench's temperature as vref_err_mv. At −40 and 125 C it runs only the trim
scan and the temperature sweep that the comparison needs. tests/model/sylgap_tb.sv checks
the model's default parameters against figures of the circuit, typed in with the run that
made them, and tests/model/run.tcl shows that three wrong copies of the model
(tests/cases/model/bugs) each fail it. tests/fit.test tests the fit.

## Files

| Folder | Contents |
|---|---|
| cells/ | one leaf block a file, the levels above them, and the top level sylgap.spice |
| layout/ | the Magic scripts of the drawn cells, their shared drawing helpers, the rule measurement and the netlist filter |
| benches/ | plain ngspice decks, the Tcl command benches and their library |
| signoff/ | the configurations, the copy of the locked limits, and pending |
| crossings/ | the crossing corners and their runner |
| model/ | the real-number model, its parameter fit and its Icarus runner |
| scripts/ | bench times, the trim sweeps on the model, the datasheet's plots, the mismatch budget, the progress of make trim, and the runner that they share |
| tests/ | tcltest suites, the model's testbench in tests/model/, test inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | datasheet.md, trim_sweep.md, design_review.rst, core_split.rst, crossings.rst, mismatch_budget.rst, notes on failures, plots |
