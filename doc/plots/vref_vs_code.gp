# Vref at 27 C against the trim code, typical
#   Call with -e "dir='RUNDIR'" where RUNDIR holds the trim bench's trim_scan.txt: the
#   code node's sweep in steps below one code, with the code and vref in its first two
#   columns. Only the integer codes are drawn.
set terminal png size 720,480 font ",11"
set output "doc/plots/vref_vs_code.png"
set title "sylgap Vref at 27 C against the trim code, typical (tt), 3.3 V\n{/*0.85 extracted npn array and input pairs, rest of the circuit from its schematic}"
set label "doc/plots/vref_vs_code.gp" at screen 0.99, 0.02 right noenhanced font ",8" textcolor "gray50"
set xlabel "Trim code"
set ylabel "Vref (mV)"
set xrange [-1:32]
set xtics 0, 4, 31
set mxtics 4
set grid xtics mxtics ytics
set key top left opaque
integer(code) = abs(code - floor(code + 0.5)) < 1e-6
plot dir."/trim_scan.txt" using (integer($1) ? $1 : NaN):($2*1000) with points pointtype 7 pointsize 0.8 title "Vref", \
     500 with lines dashtype 2 linecolor "gray40" title "target, 500 mV"
