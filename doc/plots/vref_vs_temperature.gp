# Vref against temperature, with and without the V-curve cell
#   Call with -e "dir='RUNDIR'" where RUNDIR holds the vcurve bench's vref_with.dat and
#   vref_without.dat, each a column of temperatures and one of volts.
set terminal png size 720,480 font ",11"
set output "doc/plots/vref_vs_temperature.png"
set xlabel "Temperature (C)"
set ylabel "Vref (mV)"
set xrange [-40:125]
set grid
set key bottom center
set title "sylgap Vref, trimmed at 27 C, typical corner, 3.3 V (extracted core)"
plot dir."/vref_with.dat" using 1:($2*1000) with linespoints pointtype 7 pointsize 0.6 title "with V-curve cell", \
     dir."/vref_without.dat" using 1:($2*1000) with linespoints pointtype 5 pointsize 0.6 title "without V-curve cell"
