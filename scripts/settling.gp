# ============================================================================
# settling.gp   Output steps and the 127-to-128 glitch
# ============================================================================
# scripts/plots.tcl sets data, zoom, output, heading, caption, steps,
# glitch_key and settle_key. The steps load 255, 127, 128, 31 and 32.

set terminal png size 640,420 font "DejaVuSans,9" noenhanced
set output output
set multiplot title heading font ",10"
set label 1 caption at screen 0.5, 0.925 center font ",8"

# -------------------------------------------------------------- all steps ---
codes = "255 127 128 31 32"
do for [step = 1:5] {
    set label step + 1 word(codes, step) at word(steps, step) + 2.0, graph 0.94 center
}
set lmargin at screen 0.09
set rmargin at screen 0.58
set tmargin at screen 0.86
set bmargin at screen 0.11
set grid
set xrange [0:24]
set xtics 4
set xlabel "Time (us)"
set yrange [-0.05:1.6]
set ytics 0.2
set ylabel "V(IOUT) (V)"
plot data using 1:2 with lines lw 2 lc rgb "#1f4e9c" notitle
unset label

# ---------------------------------------------------------------- 127 to 128 ---
set lmargin at screen 0.69
set rmargin at screen 0.97
set tmargin at screen 0.86
set bmargin at screen 0.11
set xrange [-20:400]
set xtics 100
set xlabel "Time after the load edge (ns)"
set autoscale y
set ytics auto
set format y "%.0f"
set ylabel "V(IOUT) (mV)"
set offsets 0, 0, graph 0.25, 0
set key at graph 0.97, graph 0.45 right font ",8" samplen 2
set label 1 "127 to 128" at graph 0.97, graph 0.95 right
set label 2 glitch_key at graph 0.97, graph 0.88 right font ",8"
set label 3 settle_key at graph 0.97, graph 0.82 right font ",8"
plot zoom using 1:2 with lines lw 2 lc rgb "#1f4e9c" title "output", \
     zoom using 1:3 with lines lw 1 dt 2 lc rgb "#c03020" title "ideal 100 ns step"

unset multiplot
