* sylgap output noise

* supply, load and mid-scale code
Vsupply supply 0 dc {vdd} ac 1
Rsupply supply vdd 10
Rload vref 0 50k
Cload vref 0 10p
Vtrim_low trim_low 0 0
Rtrim0 trim_low trim0 1k
Rtrim1 trim_low trim1 1k
Rtrim2 trim_low trim2 1k
Rtrim3 trim_low trim3 1k
Rtrim4 supply trim4 1k

.include cells/sylgap.spice
.include cells/sylgap_core.spice
.include cells/sylgap_ea.spice
.include cells/sylgap_ea_ctat.spice
Xdut vdd 0 trim0 trim1 trim2 trim3 trim4 vref sylgap

* 1 V at -40 and 125 C, where only the density at 10 kHz is read
Vends ends 0 {abs(temp_c - 27) > 1}

.option reltol=1e-5 vntol=1e-9

.control
op
let running = (v(vref) gt 0.45) and (v(vref) lt 0.55) and ((v(xdut.nb) - v(xdut.xcore.ne2)) gt 0.027)
let ends_flag = v(ends)
set ends_run = "$&ends_flag"
if running
  noise v(vref) vsupply lin 1 10k 10k
  setplot noise1
  let noise_nv = onoise_spectrum * 1e9
  echo "noise_10k_nv = $&noise_nv"
  if $ends_run gt 0.5
    quit 0
  end

  * keep the spectrum for the datasheet
  * The sweep leaves its integrated noise as the current plot, made after its spectrum.
  noise v(vref) vsupply dec 10 10 10meg
  setplot previous
  wrdata noise_spectrum.dat onoise_spectrum

  * integrate the output noise over the two bands a user quotes
  * Each sweep leaves its integral as the current plot.
  noise v(vref) vsupply dec 20 0.1 10
  let band_low_uv = onoise_total * 1e6
  echo "noise_01_10_uv = $&band_low_uv"
  noise v(vref) vsupply dec 20 10 100k
  let band_high_uv = onoise_total * 1e6
  echo "noise_10_100k_uv = $&band_high_uv"
else
  echo "noise: core not running"
end
.endc
.end
