# Supply rejection against frequency at the three corners
#   Call with -e "tt='RUNDIR'; ss='RUNDIR'; ff='RUNDIR'", each a psrr run folder whose
#   psrr_ac.dat holds frequency and |vref|, then frequency and |vdd|.
set terminal png size 720,480 font ",11"
set output "doc/plots/psrr.png"
set title "sylgap supply rejection at 27 C, typical (tt 3.3 V), slow (ss 2.3 V), fast (ff 3.6 V)\n{/*0.85 10 pF and 50 kOhm load, extracted npn array and input pairs, rest of the circuit from its schematic}"
set label "doc/plots/psrr.gp" at screen 0.99, 0.02 right noenhanced font ",8" textcolor "gray50"
set xlabel "Frequency (Hz)"
set ylabel "PSRR (dB)"
set logscale x
set format x "10^{%L}"
set xrange [100:1e6]
set grid xtics mxtics ytics
set key top right opaque
psrr(vref, vdd) = -20 * log10(vref / vdd)
plot tt."/psrr_ac.dat" using 1:(psrr($2, $4)) with lines linewidth 2 title "typical (tt), 3.3 V, 27 C", \
     ss."/psrr_ac.dat" using 1:(psrr($2, $4)) with lines linewidth 2 title "slow (ss), 2.3 V, 27 C", \
     ff."/psrr_ac.dat" using 1:(psrr($2, $4)) with lines linewidth 2 title "fast (ff), 3.6 V, 27 C"
