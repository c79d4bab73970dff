# vdd and Vref after supply ramps of 10 us and 1 ms, typical
#   Call with -e "fast='RUNDIR'; slow='RUNDIR'; temperature='T'", the startup run folders
#   of the 10 us and the 1 ms ramp, each with startup_wave.dat: time and vdd, then time
#   and vref.
set terminal png size 720,480 font ",11"
set output "doc/plots/startup.png"
set multiplot layout 2, 1 title "sylgap start-up, typical (tt), ramp to 3.3 V, ".temperature." C\n{/*0.85 10 pF and 50 kOhm load, extracted npn array and input pairs, rest of the circuit from its schematic}"
set label 1 "doc/plots/startup.gp" at screen 0.99, 0.02 right noenhanced font ",8" textcolor "gray50"
set ylabel "vdd (V)"
set y2label "Vref (mV)"
set yrange [0:3.6]
set y2range [0:600]
set ytics 0, 1 nomirror
set y2tics 0, 200
set grid
set key bottom right opaque

set xlabel "Time (us)" offset 0, 0.5
set label 2 "10 us ramp" at graph 0.02, 0.88
plot fast."/startup_wave.dat" using ($1*1e6):2 with lines linewidth 2 title "vdd", \
     fast."/startup_wave.dat" using ($3*1e6):($4*1000) axes x1y2 with lines linewidth 2 title "Vref"
unset label 1

set xlabel "Time (ms)" offset 0, 0.5
set label 2 "1 ms ramp"
plot slow."/startup_wave.dat" using ($1*1e3):2 with lines linewidth 2 title "vdd", \
     slow."/startup_wave.dat" using ($3*1e3):($4*1000) axes x1y2 with lines linewidth 2 title "Vref"
unset multiplot
