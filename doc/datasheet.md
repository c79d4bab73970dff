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
  sylgap_startup (pulls pg1 until isu flows)        sylgap_rtrim (trim4..0) -> tap
                                                          |
                                             sylgap_buf (unity gain) -> vref
```

## Pins

| Pin | Direction | Level | Description |
|---|---|---|---|
| vdd | supply | 2.3 to 3.6 V | I/O supply |
| vss | supply | 0 V | ground and substrate |
| trim0 | input | CMOS, vdd or vss | trim code, least significant bit |
| trim1 | input | CMOS, vdd or vss | trim code |
| trim2 | input | CMOS, vdd or vss | trim code |
| trim3 | input | CMOS, vdd or vss | trim code |
| trim4 | input | CMOS, vdd or vss | trim code, most significant bit |
| vref | output | 500 mV | buffered reference |

The trim pins are gates only and draw no DC current. Hold them static while you use Vref.

## Operating conditions

| Condition | Range |
|---|---|
| Supply vdd | 2.3 to 3.6 V |
| Junction temperature | −40 to 125 C |
| Load on vref | up to 10 pF in parallel with 50 kOhm or more |
| Trim code | 0 to 31, static |
| Supply ramp at power-up | 10 us to 1 ms, from 0 V |

## Electrical characteristics

The table of figures comes from the whole sign-off in CI and is added with that run;
signoff/pending lists it until then.

## Typical curves

Every curve below comes from `make datasheet-plots` (scripts/datasheet_plots.tcl), which
runs the project's benches with `signoff sim` and draws the PNGs with the gnuplot scripts
in doc/plots. The runs use the extracted npn array and input pairs, with the rest of the
circuit from its schematic.

![Vref against temperature at the three corners](plots/vref_corners.png)

![Vref against temperature with and without the V-curve cell](plots/vref_vs_temperature.png)

![Vref against trim code](plots/vref_vs_code.png)

![Supply rejection against frequency](plots/psrr.png)

![Start-up for both ramps](plots/startup.png)

![Output noise](plots/noise.png)

## Trimming

You trim sylgap once, at 27 C and your operating supply, with the load in place:

1. Set code 15 (trim4 low, trim3 to trim0 high) and power up. Vref settles within about
   30 us of the supply passing 1.3 V.
2. Measure Vref. Each code step moves it by about 1.95 mV, and code 0 to 31 spans about
   60 mV (12 % of 500 mV), so the code you need is about 15 + (500 mV − Vref) / 1.95 mV.
3. Set that code, measure again, and keep the code of the two neighbours that lies
   nearest 500 mV.

Vref at code 15 before trim spreads by about ±12 mV over mismatch, well inside the span.
Because the trim moves the magnitude only, the TC you get is that of the trimmed circuit
at every code (see the model's trim sweeps below).

## Using the model

model/sylgap.sv is a real-number SystemVerilog model for your top-level simulations. It
takes the supply and the temperature as reals and the trim pins as logic, and gives Vref
as a real and a settled flag:

```systemverilog
sylgap #(
    .vref_code0_v(0.470785748), .trim_step_v(0.00194947409)  // and the rest of a corner's fit
) u_reference (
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
its vertex at Tv. The supply path has the DC line sensitivity and one pole: its gain is
A0 at DC, rises from a zero at fp·A0/Ahf, and stays at Ahf, the circuit's largest supply
gain, above the pole fp. Below vdd_min_v the model gives 0 V with settled low. When the
supply passes vdd_min_v, Vref rises with a time constant of startup_delay_s / ln(1000),
and settled goes high startup_delay_s later, when Vref is within 0.1 % of its value. An x
or z on a trim pin holds Vref at 0 and settled low, with a warning.

The default parameters are round figures of the typical corner. For a corner, take the
parameters that the model bench fits (`signoff sim signoff/sylgap.toml model --corner
CORNER --at temp=27`, file model_params.txt in its run folder), or those listed in the
trim sweep record.

### Accuracy

The model bench holds the model to the transistors at typical, on the whole circuit with
the extracted core, at the trimmed code and 3.3 V:

The figures of that CI run are added with it.

Over temperature the fitted curve lies within about 30 uV of the circuit's sweep at each
corner, with the V-curve's vertex at 27.5 to 29 C. The supply path follows the circuit
within about 1 dB from its zero (a few hundred hertz) to 100 kHz, which holds the 10 kHz
rejection. Near 1 MHz the circuit's loops peak and the model reads up to 5 dB low there,
and above the peak the model keeps the peak's gain while the circuit falls, so it
overstates ripple at the highest frequencies. Below its zero the model's supply gain is
its DC line sensitivity over 2.3 to 3.6 V, about 11 uV/V at every corner, while the
circuit's small-signal gain at 3.6 V and the fast corner is 27 uV/V.

The model turns on at vdd_min_v, the lowest supply at which a running circuit still holds
Vref within 1 % (1.3 V at typical, from supply steps downward). On a rising supply the
circuit's start-up cell fires later, at about 1.55 V on the 1 ms ramp at typical, so on
slow ramps the model's settled flag rises up to about 60 us before the circuit's Vref has
settled. On the 10 us ramp, from which startup_delay_s is fitted, the two agree.

### Trim sweeps

`make trim-sweep` fits the model at the three corners and runs it over all 32 codes,
−40 to 125 C in 5 C steps and at 27 C, and 2.3, 3.3 and 3.6 V. doc/trim_sweep.md records
its last run (2026-12-25 06:40 UTC) with every parameter set and table. The code that trims each
corner is the same at all three supplies:

| Corner | Code | Vref at 27 C | TC at that code (model) |
|---|---|---|---|
| tt_27C_3v3, 3.3 V | 15 | 500.03 mV | 3.70 ppm/C |
| ss_m40C_2v3, 2.3 V | 14 | 500.70 mV | 15.28 ppm/C |
| ff_125C_3v6, 3.6 V | 16 | 500.33 mV | 14.26 ppm/C |

The model's TC is the same at every code, because it scales its whole temperature curve
with the code as the trim string does. The circuit's own TC at typical moves from
code 0 to code 31 by about 0.1 ppm/C (trim bench at typical, `make datasheet-plots` run,
3.98 and 3.87 ppm/C).

## Layout

The core of sylgap is drawn in two cells, and the rest of the circuit is simulated from its
schematic. Sizes and pin positions are those that `make layout` reports, with positions
from the lower left corner of each cell.

| Cell | Size | Pin positions |
|---|---|---|
| sylgap_qr (npn array with R1 and R2) | 108.00 by 122.74 um | vss (Metal1) 0.30, 61.37; na (Metal4) 54.00, 71.25; nb (Metal2) 8.12, 12.05; nc (Metal1) 5.16, 20.70; ne2 (Metal4) 25.88, 22.90 |
| sylgap_ea_pair (input pair and load mirror of both amplifiers) | 58.00 by 41.54 um | vss (Metal1) 20.00, 0.18; tail (Metal2) 1.30, 35.74; inp (Metal3) 6.00, 30.04; inn (Metal3) 52.00, 30.04; d1 (Metal3) 28.70, 30.04; d2 (Metal3) 29.30, 30.04 |

![sylgap_qr](plots/sylgap_qr.png)

![sylgap_ea_pair](plots/sylgap_ea_pair.png)
