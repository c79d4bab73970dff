# Vref against temperature at the three corners
#   Call with -e "tt='RUNDIR'; ss='RUNDIR'; ff='RUNDIR'", each a trim run folder whose
#   trim_vref.dat holds a column of temperatures and one of volts.
set terminal png size 720,480 font ",11"
set output "doc/plots/vref_corners.png"
set title "sylgap Vref, trimmed at 27 C: tt 3.3 V, ss 2.3 V, ff 3.6 V\n{/*0.85 extracted npn array and input pairs, rest of the circuit from its schematic}"
set label "doc/plots/vref_corners.gp" at screen 0.99, 0.02 right noenhanced font ",8" textcolor "gray50"
set xlabel "Temperature (C)"
set ylabel "Vref (mV)"
set xrange [-40:125]
set grid
set offsets 0, 0, 0, 0.5
set key bottom left opaque
plot tt."/trim_vref.dat" using 1:($2*1000) with linespoints pointtype 7 pointsize 0.6 title "typical (tt), 3.3 V", \
     ss."/trim_vref.dat" using 1:($2*1000) with linespoints pointtype 5 pointsize 0.6 title "slow (ss, slow passives), 2.3 V", \
     ff."/trim_vref.dat" using 1:($2*1000) with linespoints pointtype 9 pointsize 0.7 title "fast (ff, fast passives), 3.6 V"
