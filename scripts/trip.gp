# ============================================================================
# trip.gp   Sensed voltage and logic of one trip search
# ============================================================================
# scripts/plots.tcl sets data, output, supply, heading and caption

set terminal png size 640,420 font "DejaVuSans,9" noenhanced
set output output
set multiplot title heading font ",10"
set label 1 caption at screen 0.5, 0.925 center font ",8"

# ------------------------------------------------------------ sensed voltage ---
# Phases of the trip bench
set label 2 "code 48"   at 7.0,  graph 0.92 center font ",8"
set label 3 "code 208"  at 20.0, graph 0.92 center font ",8"
set label 4 "search"    at 35.0, graph 0.92 center font ",8"
set label 5 "shift-out" at 52.0, graph 0.92 center font ",8"
set lmargin at screen 0.10
set rmargin at screen 0.97
set tmargin at screen 0.88
set bmargin at screen 0.50
set grid
set xrange [0:59.5]
set xtics 5 format ""
set ylabel "Voltage (V)"
set yrange [0:2.0]
set ytics 0.5
set key at graph 0.99, graph 0.80 right font ",8" samplen 2
plot data using 1:2 with lines lw 2 lc rgb "#1f4e9c" title "SENSE", \
     data using 1:3 with lines lw 1 lc rgb "#c03020" title "VTHR"
unset label

# ------------------------------------------------------------------- logic ---
set tmargin at screen 0.48
set bmargin at screen 0.10
set xtics 5 format "%g"
set xlabel "Time (us)"
set ylabel ""
set yrange [-0.3:6.0]
set ytics ("DONE" 0.4, "SDO" 1.4, "COMP" 2.4, "LE" 3.4, "START" 4.4, "CLK" 5.4) font ",8"
set grid noytics
vddl = supply + 0.0
level(column_value, offset) = offset + 0.8 * column_value / vddl
plot data using 1:(level($4, 5)) with lines lc rgb "#404040" notitle, \
     data using 1:(level($5, 4)) with lines lc rgb "#404040" notitle, \
     data using 1:(level($6, 3)) with lines lc rgb "#1f4e9c" notitle, \
     data using 1:(level($7, 2)) with lines lc rgb "#c03020" notitle, \
     data using 1:(level($8, 1)) with lines lw 2 lc rgb "#1f4e9c" notitle, \
     data using 1:(level($9, 0)) with lines lw 2 lc rgb "#404040" notitle

unset multiplot
