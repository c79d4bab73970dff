# Vref against temperature, with and without the V-curve cell
#   Call with -e "dir='RUNDIR'" where RUNDIR holds the vcurve bench's vref_with.dat and
#   vref_without.dat, each a column of temperatures and one of volts.
set terminal png size 720,480 font ",11"
set output "doc/plots/vref_vs_temperature.png"
set xlabel "Temperature (C)"
set ylabel "Vref (mV)"
set xrange [-40:125]
set grid
set key bottom center opaque
set title "sylgap Vref, trimmed at 27 C, typical (tt), 3.3 V\n{/*0.85 extracted npn array and input pairs, rest of the circuit from its schematic}"
set label "doc/plots/vref_vs_temperature.gp" at screen 0.99, 0.02 right noenhanced font ",8" textcolor "gray50"
plot dir."/vref_with.dat" using 1:($2*1000) with linespoints pointtype 7 pointsize 0.6 title "with V-curve cell", \
     dir."/vref_without.dat" using 1:($2*1000) with linespoints pointtype 5 pointsize 0.6 title "without V-curve cell"
