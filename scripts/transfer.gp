# ============================================================================
# transfer.gp   Output current, DNL and INL against code
# ============================================================================
# scripts/plots.tcl sets data, output, heading, caption, dnl_key and inl_key

set terminal png size 640,420 font "DejaVuSans,9" noenhanced
set output output
set datafile missing "NaN"
set multiplot title heading font ",10"
set label 1 caption at screen 0.5, 0.925 center font ",8"

# ----------------------------------------------------------------- current ---
set lmargin at screen 0.11
set rmargin at screen 0.97
set tmargin at screen 0.89
set bmargin at screen 0.58
set grid
set xrange [0:255]
set xtics 32 format ""
set ylabel "IOUT (uA)"
set yrange [0:260]
set ytics 50
plot data using 1:2 with lines lw 2 lc rgb "#1f4e9c" notitle
unset label 1

# --------------------------------------------------------- DNL and INL ---
set tmargin at screen 0.55
set bmargin at screen 0.11
set xtics 32 format "%g"
set xlabel "Code"
set ylabel "Error (LSB)"
set yrange [*:*]
set autoscale y
set ytics auto
set key top left horizontal font ",8"
set offsets 0, 0, graph 0.22, 0
plot data using 1:4 with lines lw 1 lc rgb "#c03020" title dnl_key, \
     data using 1:3 with lines lw 2 lc rgb "#1f4e9c" title inl_key

unset multiplot
