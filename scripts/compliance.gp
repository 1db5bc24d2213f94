# ============================================================================
# compliance.gp   Code-255 current against output voltage
# ============================================================================
# scripts/plots.tcl sets data1, data2, key1, key2, output, heading and
# caption, the colder run first

set terminal png size 640,420 font "DejaVuSans,9" noenhanced
set output output
set multiplot title heading font ",10"
set label 2 caption at screen 0.5, 0.925 center font ",8"

set lmargin at screen 0.11
set rmargin at screen 0.97
set tmargin at screen 0.86
set bmargin at screen 0.11
set grid
set xrange [0.2:2.4]
set xtics 0.2
set xlabel "V(IOUT) (V)"
set ylabel "IOUT (uA)"
set ytics 0.5
set format y "%.1f"
set offsets 0, 0, graph 0.15, graph 0.1

# The specification holds the current within 1 LSB up to 2.0 V
set arrow 1 from 2.0, graph 0 to 2.0, graph 1 nohead lw 1 lc rgb "#404040"
set label 1 "2.0 V, end of the 1 LSB range" at 1.97, graph 0.06 right

set key top left
plot data1 using 1:2 with lines lw 2 lc rgb "#1f4e9c" title key1, \
     data2 using 1:2 with lines lw 2 lc rgb "#c03020" title key2

unset multiplot
