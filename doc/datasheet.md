# sylgap datasheet

sylgap is a curvature-compensated current-mode bandgap reference for IHP SG13G2. It gives
you a 500 mV reference, trimmed by a 5-bit code on pins, from the 2.3 to 3.6 V I/O supply
over −40 to 125 C. It is made for the laser-driver and TIA bias DACs of an optical-link
transceiver, and drives 10 pF in parallel with 50 kOhm through its own unity-gain buffer.

A PTAT current (ΔVBE/R1) and a CTAT current (VBE/R2) from an npn13G2 pair at 1:8 are summed
into a tapped rppd string. A small multiple of the smaller of a PTAT and a CTAT copy is
taken out before the string, and that inverted V flattens the curvature of VBE. The trim
selects a tap of the string, so it moves the magnitude of Vref and never its slope.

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
  sylgap_startup (pushes both loops until the       sylgap_rtrim (trim4..0) -> tap
   PTAT drop shows the core running)                      |
                                             sylgap_buf (unity gain) -> vref
```

## Pins

| Pin | Direction | Level | Description |
|---|---|---|---|
| vdd | supply | 2.3 to 3.6 V | I/O supply |
| vss | supply | 0 V | ground and substrate |
| trim0 | input | CMOS levels of vdd | trim code, least significant bit |
| trim1 | input | CMOS levels of vdd | trim code |
| trim2 | input | CMOS levels of vdd | trim code |
| trim3 | input | CMOS levels of vdd | trim code |
| trim4 | input | CMOS levels of vdd | trim code, most significant bit |
| vref | output | 500 mV | buffered reference |

The trim pins belong to the vdd domain. Each drives an inverter on vdd. With the whole
reference running (trimpin bench, `signoff sim signoff/sylgap.toml trimpin --corner
CORNER`, run on commit ffedfe4, extracted core) the input levels of a pin are:

| Corner | VIL | VIH |
|---|---|---|
| Typical, 3.3 V, 27 C | 1.274 V | 1.653 V |
| Slow, 2.3 V, −40 C | 0.997 V | 1.088 V |
| Fast, 3.6 V, 125 C | 1.340 V | 1.926 V |

A pin held at vss or vdd draws no DC current. Hold the pins static while you use Vref.

A floating trim pin is not safe. It settles at the inverter's threshold, so its bit is
undefined, and the inverter then draws 12 to 68 uA from vdd. The cell has no pull-downs
(see the design note "Trim pins", section "Pull-downs tried"). Tie every trim pin to vss
or vdd.

## Operating conditions

| Condition | Range |
|---|---|
| Supply vdd | 2.3 to 3.6 V |
| Junction temperature | −40 to 125 C |
| Load on vref | up to 10 pF in parallel with 50 kOhm or more |
| Trim code | 0 to 31, static, every pin tied |
| Supply ramp at power-up | 10 us to 1 ms, from 0 V |

## Electrical characteristics

Every figure below comes from the spec check of the whole sign-off in CI (`.ci/run` on a
clean clone of commit beba7ca, 2026-12-25), except the fast corner at 3.6 V of the trim
rows and the start-up at the slow corner, 125 C, which failed in that run in the bench
method and come from `signoff sim` runs of the mended benches on commit 5ab1533 (README,
Results). The transistor figures are from the whole circuit with its core extracted from
the layout (the npn array with R1 and R2, and the amplifiers' input pair), the other
blocks from their schematics. Typical is tt, 3.3 V; slow is ss, 2.3 V with slow passives
and npn; fast is ff, 3.6 V with fast ones. A row at −40, 27 and 125 C gives the range over
the three temperatures, and otherwise each corner runs at its own temperature (27, −40,
125 C). Mismatch is a 30-sample fixed-seed run at typical. Vref is trimmed at 27 C.

| Parameter | Conditions | Limit | Typical | Slow | Fast | Mismatch | Source |
|---|---|---|---|---|---|---|---|
| Vref after trim | 27 C, 2.3 to 3.6 V | 497.5 to 502.5 mV | 500.39 to 500.53 mV | 499.13 to 499.28 mV | 500.68 to 500.82 mV | 499.06 to 500.96 mV | transistors, extracted core |
| Vref before trim | 27 C, code 16 | reported | 502.5 mV | | | 492.3 to 510.9 mV | transistors, extracted core |
| TC, box method | −40 to 125 C, at the trimmed code, 2.3 to 3.6 V | 30 ppm/C (70 with mismatch) | 2.59 to 2.77 ppm/C | 18.51 to 19.21 ppm/C | 10.61 to 11.26 ppm/C | 53.6 ppm/C worst | transistors, extracted core |
| TC at typical (stretch) | 3.3 V | 10 ppm/C | 2.59 ppm/C | | | | transistors, extracted core |
| Line regulation | 2.3 to 3.6 V, at −40 and at 125 C | 2 mV/V | 0.098, 0.141 mV/V | 0.098, 0.141 mV/V | 0.098, 0.142 mV/V | | transistors, extracted core |
| Supply rejection | 10 kHz, −40, 27 and 125 C, worst of codes 0, 15 and 31 at 27 C, 10 pF and 50 kOhm load | 40 dB | 57.9 to 61.9 dB | 56.5 to 60.2 dB | 58.1 to 62.0 dB | | transistors, extracted core |
| Start-up error | 100 us after a 10 us or 1 ms ramp ends, at −40 and at 125 C | 0.1 % | 2.1e-6 % at most | 7.6e-6 % at most | 1.0e-5 % at most | | transistors, extracted core |
| Supply current | 3.3 V, 27 C, load current excluded | 150 uA | 47.2 uA | | | | transistors, extracted core |
| Output noise (stretch) | 10 kHz | 500 nV/rtHz | 347.5 nV/rtHz | 316.6 nV/rtHz | 397.8 nV/rtHz | | transistors, extracted core |
| Output noise, temperature ends | 10 kHz, −40 and 125 C | 500 nV/rtHz | 301.5, 417.1 nV/rtHz | 316.6, 472.7 nV/rtHz | 287.2, 397.8 nV/rtHz | | transistors, extracted core |
| Trim span | code 0 to 31 | 12 % | 12.06 % | 12.06 % | 12.06 % | | transistors, extracted core |
| Trim step | 27 C | 1.5 to 2.3 mV | 1.951 mV | 1.961 mV | 1.944 mV | | transistors, extracted core |
| Phase margin, PTAT loop | −40, 27 and 125 C | 45 deg | 69.3 to 69.7 deg | 71.2 to 72.2 deg | 67.3 to 67.8 deg | | transistors, extracted core |
| Phase margin, CTAT loop | −40, 27 and 125 C | 45 deg | 74.9 to 93.6 deg | 77.5 to 97.0 deg | 72.8 to 90.1 deg | | transistors, extracted core |
| Phase margin, buffer | −40, 27 and 125 C, 10 pF and 50 kOhm | 45 deg | 74.1 to 75.3 deg | 75.5 to 76.9 deg | 71.8 to 73.0 deg | | transistors, extracted core |
| Model against transistors | at −40, 27 and 125 C | 0.3 mV | 0.0088, 0.0003, 0.0235 mV | | | | model and transistors, extracted core |

One crossing of the corners that the ranges above allow is not met: TC reaches
35.8 ppm/C with weak npn and fast resistors (typical MOS, 3.3 V, trim bench on commit
c26ff32, transistors with the extracted core), because the trim moves the magnitude of
Vref and not its slope. The opposite crossing, strong npn and slow resistors, gives
27.9 ppm/C. doc/crossings.rst holds every crossing figure and the attempts; its other
rows were made on the design before the release's repairs and have not been run again.

## Power-up

Vref comes up by itself on supply ramps from 0 V of 10 us to 1 ms, the range that the
start-up rows cover, and 100 us after a ramp of 10 us or 1 ms ends it is within 0.1 % of
its running value at every corner and both temperature ends (row startup). The table gives, over the three corners at −40 and 125 C, when Vref enters
0.1 % of its running value for good, counted from the end of the ramp, the largest
overshoot on the way, and the supply from which Vref stays within 1 %:

| Ramp | Settled after the ramp's end | Overshoot, largest | Supply at which Vref is within 1 % |
|---|---|---|---|
| 10 us | 12.7 to 53.0 us, so the 20 us aimed at is missed at typical and slow, −40 C, and slow, 125 C | under 0.001 % | after the ramp |
| 100 us | up to 30.8 us (slow, −40 C); before the ramp ends at typical, −40 C, and fast, −40 C | 0.13 % | 2.3 to 3.0 V |
| 1 ms | before the ramp ends, at every corner | 0.02 % | 1.38 to 1.65 V |

Note that the start-up cell lets go as soon as a small current flows in the core, so Vref
can wait at 30 to 80 mV for tens of us before both loops come up. This shows on every ramp
from 10 to 300 us (at typical, 27 C, on a 100 us ramp, from 1.15 to 2.6 V, and after the
end of the 10 us ramp in the start-up curve below). Allow 70 us after a 10 us
ramp at the slow corner before you use Vref. Once running, the core holds Vref within 1 %
down to 1.5 V at typical, 27 C (model bench, vdd_min_v), and a second power-up after
100 us off settles like the first (row restart). The settled flag exists only in the
model: the circuit has no power-good output.

## Output

The buffer is a folded-cascode amplifier with a class-AB output: an NMOS source follower
supplies the load's current, and an NMOS pull-down, steered by a pair that compares the
follower's gate with a replica, sinks current pushed into vref. With the resistive load
open the follower and the pull-down idle near 2 uA at typical, and a sourced load turns
the pull-down off. The figures come from the load bench (`signoff sim
signoff/sylgap.toml load --corner CORNER`, run on commit ffedfe4, extracted core),
with 10 pF on vref, beside 50 kOhm or with the resistive load open:

| Parameter | Typical | Slow | Fast |
|---|---|---|---|
| Vref change, 50 uA drawn, 50 kOhm and open | 0.008, 0.011 mV | 0.012, 0.017 mV | 0.012, 0.017 mV |
| Vref change, 20 uA pushed in, 50 kOhm and open | 0.013, 0.016 mV | 0.021, 0.026 mV | 0.020, 0.048 mV |
| Peak deviation, 50 uA drawn in 10 ns, 50 kOhm and open | 77, 112 mV | 71, 109 mV | 88, 123 mV |
| Peak deviation, 20 uA pushed in 10 ns, 50 kOhm and open | 102, 141 mV | 111, 158 mV | 100, 137 mV |
| Settling into 0.5 mV after a 50 uA step, 50 kOhm and open | 1.00, 1.04 us | 1.22, 1.28 us | 0.83, 0.83 us |
| Settling into 0.5 mV after a 20 uA step, 50 kOhm and open | 1.24, 1.25 us | 1.45, 2.70 us | 1.14, 1.11 us |
| pm_buf, load open, 10 pF and 20 pF | 64.0, 52.2 deg | 64.6, 52.8 deg | 61.9, 49.8 deg |

The load capacitance on vref must be at most 20 pF, with or without a resistive load, so
that the buffer keeps 45 deg of phase margin at every corner. The pull-down sinks up to
36 times the buffer's unit current (about 25 uA at the slow corner), so vref holds with
20 uA pushed in even with the resistive load open. CI figures of the load rows are filled
in by the next whole sign-off.

## Supply current

| Supply | Typical | Slow | Fast |
|---|---|---|---|
| 2.3 V | 46.0 uA | 36.9 uA | 59.2 uA |
| 3.6 V | 46.4 uA | 37.3 uA | 59.6 uA |

The current excludes the load's and comes from the iq bench at each corner's temperature
(`signoff sim signoff/sylgap.toml iq --corner CORNER --at vdd=2.3` and `vdd=3.6`, commit
f5dcef1, extracted core), before the buffer's class-AB output, which added about 0.9 uA at
typical; this table has not been run again. At typical, 3.3 V, 27 C it is 47.2 uA in the
CI run of commit beba7ca (rows iq and iq_budget). The branch currents are PTAT, so the
supply current rises with temperature.

## Noise

The output noise density at 10 kHz is 347.5, 316.6 and 397.8 nV/rtHz (typical, slow, fast,
each at its own temperature), and rises to 472.7 nV/rtHz at the slow corner, 125 C.
Integrated from .noise at typical, it is 40.3 uV rms from 0.1 to 10 Hz and 109.6 uV rms from
10 Hz to 100 kHz (noise bench, CI run of commit beba7ca, extracted core; the rppd resistors make thermal
noise in .noise and are included). The PTAT amplifier's input pair and load mirror make
most of it.

## Supply rejection

At 10 kHz the rejection is 61.9, 60.2 and 62.0 dB at 27 C at the worst of codes 0, 15
and 31 (typical, slow, fast; trim pins tied to vdd or vss through 1 kOhm), and falls to
57.9, 56.5 and 58.1 dB at 125 C at code 31, the worst code (CI run of commit beba7ca). The supply gain rises at 20 dB a decade
above a few hundred hertz, and near 1 MHz, where the loops run out of gain, the rejection
falls to 23 to 28 dB (the supply rejection curve below). Filter vdd if your supply carries ripple near 1 MHz.

## Accuracy after trim

After trim at 27 C the error of Vref has three parts: the trim's resolution (half a step,
about 1 mV), the drift over −40 to 125 C, and the line regulation (under 0.2 mV over 2.3
to 3.6 V). The drift of a part is its box TC times 500 mV and 165 K, so 10 ppm/C is
0.83 mV. The figures below come from the trim and linereg benches of the CI run of commit
beba7ca (extracted core) and add the three parts as worst cases.

| Case | Box TC | Drift | Error after trim |
|---|---|---|---|
| Worst process corner without mismatch (slow, 3.3 V) | 19.2 ppm/C | 1.6 mV | 2.8 mV (0.56 %) |
| Worst crossing of npn against resistors (npn wcs, resistors bcs, typical MOS, 3.3 V) | 35.8 ppm/C | 3.0 mV | 4.1 mV (0.83 %) |
| Mismatch at typical, mean of 30 samples | 23.6 ppm/C | 1.9 mV | 3.1 mV (0.62 %) |
| Mismatch at typical, worst of 30 samples | 53.6 ppm/C | 4.4 mV | 5.6 mV (1.1 %) |
| Mismatch at typical, mean plus three sigma (sigma 15.1 ppm/C) | 69 ppm/C | 5.7 mV | 6.9 mV (1.4 %) |

Note that 11 of the 30 trimmed mismatch samples exceed 30 ppm/C, so a part taken at random
misses the 30 ppm/C of the process corners with a chance of about one in three. The
crossing figure comes from a trim bench run at that crossing on commit c26ff32 (the same
circuit), not from CI. doc/mismatch_budget.rst splits the spread by device group: the npn
array sets most of it, and chopping the amplifiers would not narrow it much.

## Model range of the npn13G2

The kit states the npn13G2 model's range as VBE 0.65 to 0.96 V and VCE 0.4 to 2.0 V. The
devices are diode-connected, so VCE equals VBE, and at about 4 uA a branch VBE lies below
that range at every temperature but the coldest: Q1 at 723.6, 628.8 and 483.0 mV and Q2 at 681.3, 573.8 and 408.7 mV at −40, 27 and 125 C at typical, and Q2 at 404.1 mV at 125 C at the fast corner (trim bench, CI run,
extracted core). Every figure that depends on the npn model is extrapolated there. The
array's ΔVBE over kT/q ln 8, which is 1 for an ideal device at equal currents, is
1.012, 1.024 and 1.041 at −40, 27 and 125 C at typical, so the device departs from ideal by
1 to 4 %, most at 125 C, where it runs farthest outside its range.

## Area and outline

Only the core is drawn so far: the npn array with R1 and R2 (sylgap_qr, 108.0 by 122.7 um)
and the input pair and load mirror of each amplifier (sylgap_ea_pair, 58.0 by 41.5 um,
used twice). Together they take about 0.018 mm². The other blocks are schematics, so the
block has no outline and no pin positions yet. It is planned at about 0.06 mm² with its
compensation capacitors, with every pin on one edge.

## Typical curves

Every curve below comes from `make datasheet-plots` (scripts/datasheet_plots.tcl), which
runs the project's benches with `signoff sim` and draws the PNGs with the gnuplot scripts
in doc/plots. Its last run (2026-12-25, on the design of commit f5dcef1, before this
release's class-AB buffer and V-curve weight) took 7 minutes, and the curves have not been
redrawn since, so they show the earlier design.
The runs use the extracted npn array and input pairs, with the rest of the circuit from
its schematic, and start-up is drawn at 27 C.

![Vref against temperature at the three corners](plots/vref_corners.png)

![Vref against temperature with and without the V-curve cell](plots/vref_vs_temperature.png)

![Vref against trim code](plots/vref_vs_code.png)

![Supply rejection against frequency](plots/psrr.png)

![Start-up for both ramps](plots/startup.png)

![Output noise](plots/noise.png)

## Trimming

You trim each part once, at 27 C and your operating supply, with the load in place:

1. Set code 16 (trim4 high, trim3 to trim0 low) and power up. Wait until Vref has
   settled (Power-up above).
2. Measure Vref. Each code step moves it by about 1.95 mV, and code 0 to 31 spans about
   60 mV (12 % of 500 mV) in the CI run above (extracted core), so the code you need is
   about 16 + (500 mV − Vref) / 1.95 mV.
3. Set that code and measure again, then compare it with its two neighbours and keep the
   one nearest 500 mV.

After a code change Vref settles into half a step within 0.23 us for a change of one
code (15 to 16) and within 0.97 us for the full span (0 to 31), over the three corners
with 10 pF beside 50 kOhm (trimpin bench, run on commit ffedfe4, extracted core), so you
can measure 10 us after each change.

Vref at code 16 before trim spreads from 492.3 to 510.9 mV (sigma 5.2 mV) over the
30-sample mismatch run of the CI run of commit beba7ca (extracted core), well inside the
span. The trim moves the magnitude only, so the TC does not depend on the code you choose
(2.57 ppm/C at code 0 and 2.62 ppm/C at code 31, trim bench at typical in the same run).

## Using the model

model/sylgap.sv is a real-number SystemVerilog model for your top-level simulations. It
takes the supply and the temperature as reals and the trim pins as logic, and gives Vref
as a real and a settled flag. The flag exists only in the model, to tell your testbench
when Vref may be used; the circuit has no such output.

```systemverilog
sylgap u_reference (
    .vdd(vdd_v), .temp(temp_c),
    .trim0(trim[0]), .trim1(trim[1]), .trim2(trim[2]), .trim3(trim[3]), .trim4(trim[4]),
    .vref(vref_v), .settled(vref_ok)
);
```

The model computes, on a 10 ns update step,

    Vref = (vref_code0_v + trim_step_v * code)
           * (1 + tc1 dT + tc2 dT^2 + tc3 dT^3 + tc4 dT^4 + vcurve (|T - Tv| - |T0 - Tv|))
           + supply path

with dT = T − 27 C, where the last temperature term is the V-curve cell's inverted V with
its vertex at Tv. The supply path has a low-frequency line gain, a zero and one pole, and
stays at the circuit's largest supply gain above the pole. Its line gain, high-frequency
gain and pole are given on a grid of 2.3, 3.3 and 3.6 V by −40, 27, 45, 60 and 125 C and
interpolated linearly between, because the circuit's supply gain depends on both and steps
up by about 3.7 dB between 52 and 60 C at 3.3 V.

The core starts when the supply reaches vdd_on_v and runs down to vdd_min_v, below which the
model gives 0 V with settled low. From the start, each update step advances the start-up by
its share of the start-up delay at the present supply, which is given at 2.3, 3.3 and 3.6 V
(startup_delay_low_s, startup_delay_mid_s, startup_delay_high_s) and interpolated between,
because the circuit settles later at a lower supply. settled rises once the start-up is
complete, and only while the supply moves Vref by less than a quarter of 0.1 %, so that
Vref is within 0.1 % of its value whenever settled is high. An x or z on a trim pin holds
Vref at 0 and settled low, with a warning.

The default parameters are those of the typical corner from the model bench's fit.
`tclsh model/refit.tcl` runs the model bench at typical, 27 C, and writes its fit into the
defaults, together with the circuit's figures that the model's testbench checks them
against; run `make test` after it. For a corner, take the parameters that the model bench
fits (`signoff sim signoff/sylgap.toml model --corner CORNER --at temp=27`, file
model_params.txt in its run folder).

### Accuracy

Every figure of this section comes from the model bench at typical, the trimmed code and
3.3 V, with the model run in Icarus against the whole circuit with the extracted core
(`signoff sim signoff/sylgap.toml model --corner tt_27C_3v3 --samples 0`, run on commit
e0028a1).

| Temperature | Model | Transistors | Difference |
|---|---|---|---|
| −40 C | 500.45 mV | 500.44 mV | 0.0090 mV |
| 27 C | 500.54 mV | 500.54 mV | 0.0003 mV |
| 125 C | 500.74 mV | 500.75 mV | 0.0174 mV |

The model's TC is 3.45 ppm/C against the circuit's 3.77 ppm/C at typical. Its supply gain
lies within 0.58 dB of the circuit's from 100 Hz to 100 kHz at every point of the grid, and
within 0.37 dB at 3.3 V, 60 C, which the fit does not use (row model_supply). Close to the
step between 35 and 40 C it can be about 1 dB off. Its settled flag rises after the
circuit's Vref is within 0.1 % on the ramps from 0 V that the fit does not use (85 us to
3.3 V, 50 and 300 us to 2.3 V, 50 us to 3.6 V), by 1.63 us at the least (row
model_settled_early). The start-up is fitted at 27 C, and the flag also rises after the
circuit settles on the 10 us ramp to 2.3 V at −40 and 125 C and on the 50 us one at −40 C,
by 5.6 us at the least (the bench's decks run at those temperatures). On slow ramps the
flag is late: it waits for the end of a 300 us ramp to 3.3 V, about 100 us after the
circuit has settled.

### Trim sweeps

`make trim-sweep` fits the model at the three corners and runs it over all 32 codes,
−40 to 125 C in 5 C steps and at 27 C, and 2.3, 3.3 and 3.6 V, and records the run in
doc/trim_sweep.md. Its last record (2026-12-25 07:28 UTC) was made on the design and model
before the release's repairs, and it has not been run again since, so its figures do not
describe this release.

## Notes for integrators

Simulate the whole reference with these options, which every bench of the sign-off uses:

```
.option reltol=1e-5 rshunt=1e12 chgtol=1e-16 maxord=1
```

You can set your own reltol and method on top of them, but keep chgtol and maxord. The
npn13G2 array's junction charges at −40 C lie far below ngspice's default chgtol, and
with gear above first order a slow supply ramp at the slow corner stops with a timestep
too small in one unit of the array. With these options, supply ramps of 10 us to 10 ms,
a step from 2.3 to 3.6 V in 1 us, a dip to 1.5 V and a load step all run at the three
corners (reltol 1e-4 and gear in the deck, crossings/transients.tcl). rshunt gives the
rppd model's internal nodes a DC path and draws under 4 pA a node. The note on
simulation options for transients (doc/notes) gives the runs.

Above about 105 C the kit's npn13G2 can fail Newton even from its own solution, so an
operating point of the whole reference at 125 C may not converge from a nodeset alone.
Find the running state by a power-up transient, and hold it for the operating point of
an AC or noise analysis by a transient from that state (`optran 0 0 0 100n 50u 0` before
`op`), as the benches do.

## Layout

The core of sylgap is drawn in two cells, and the rest of the circuit is simulated from its
schematic. The block's own pins (the table under Pins) have no positions yet, because the
top level is not drawn. The table gives the ports of the two drawn cells, as `make layout`
reports them, with positions from the lower left corner of each cell.

| Cell | Size | Port positions |
|---|---|---|
| sylgap_qr (npn array with R1 and R2) | 108.00 by 122.74 um | vss (Metal1) 0.30, 61.37; na (Metal4) 54.00, 71.25; nb (Metal2) 8.12, 12.05; nc (Metal1) 5.16, 20.70; ne2 (Metal4) 25.88, 22.90 |
| sylgap_ea_pair (input pair and load mirror of both amplifiers) | 58.00 by 41.54 um | vss (Metal1) 20.00, 0.18; tail (Metal2) 1.30, 35.74; inp (Metal3) 6.00, 30.04; inn (Metal3) 52.00, 30.04; d1 (Metal3) 28.70, 30.04; d2 (Metal3) 29.30, 30.04 |

![sylgap_qr](plots/sylgap_qr.png)

![sylgap_ea_pair](plots/sylgap_ea_pair.png)
