# Usage: gnuplot -c scripts/plots/loop_gain.gp RUN OUT.png
load "scripts/plots/style.gp"
set terminal pngcairo size 640,560
differential = sprintf("%s/spec/dm_loop/tt/dm_loop.dat", ARG1)
common = sprintf("%s/spec/cm_loop/tt/cm_loop.dat", ARG1)
call "scripts/plots/require.gp" differential 100 3
call "scripts/plots/require.gp" common 100 3

set output ARG2
set multiplot layout 2,1 title "Loop gains at tt"
set logscale x
set format x "%.0s%c"
set xrange [1e3:2e9]
set lmargin 10

# MAGNITUDE
set ylabel "Loop gain (dB)"
set yrange [-40:80]
set format x ""
set arrow 1 from graph 0, first 0 to graph 1, first 0 nohead ls 9
plot differential using 1:2 with lines ls 1 title "differential", \
     common using 1:2 with lines ls 3 title "common mode"

# PHASE
set xlabel "Frequency (Hz)"
set format x "%.0s%c"
set ylabel "Phase (deg)"
set yrange [-270:30]
set ytics 45
set arrow 1 from graph 0, first -180 to graph 1, first -180 nohead ls 9
plot differential using 1:3 with lines ls 1 title "differential", \
     common using 1:3 with lines ls 3 title "common mode"
unset multiplot
