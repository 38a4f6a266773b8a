# Usage: gnuplot -c scripts/plots/cm_shift.gp RUN OUT.png
load "scripts/plots/style.gp"
sweep = sprintf("%s/spec/cm_shift/tt_gain_10.0_plot_sweep_1.0/cm_shift.dat", ARG1)
call "scripts/plots/require.gp" sweep 100 3

set output ARG2
set title "Output common-mode shift, tt"
set xlabel "Differential output (V)"
set ylabel "Output common mode - vcm (mV)"
set xrange [-1:1]
set arrow from -0.5, graph 0 to -0.5, graph 1 nohead ls 9
set arrow from 0.5, graph 0 to 0.5, graph 1 nohead ls 9
set label "1 Vpp" at 0.53, graph 0.08
unset key
plot sweep using 2:($3*1e3) with lines ls 1
