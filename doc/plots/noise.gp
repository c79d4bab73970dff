# Output noise density against frequency, typical
#   Call with -e "dir='RUNDIR'", where RUNDIR holds the noise bench's noise_spectrum.dat,
#   a column of hertz and one of V/rtHz.
set terminal png size 720,480 font ",11"
set output "doc/plots/noise.png"
set title "sylgap output noise at vref, typical (tt), 3.3 V, 27 C\n{/*0.85 10 pF and 50 kOhm load, extracted npn array and input pairs, rest of the circuit from its schematic}"
set label "doc/plots/noise.gp" at screen 0.99, 0.02 right noenhanced font ",8" textcolor "gray50"
set xlabel "Frequency (Hz)"
set ylabel "Noise density (nV/rtHz)"
set logscale xy
set format x "10^{%L}"
set grid xtics mxtics ytics
set key top right opaque
plot dir."/noise_spectrum.dat" using 1:($2*1e9) with lines linewidth 2 title "vref"
