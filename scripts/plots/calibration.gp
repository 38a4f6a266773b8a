# Usage: gnuplot -c scripts/plots/calibration.gp RUN OUT.png
load "scripts/plots/style.gp"
set terminal pngcairo size 640,560
wave = sprintf("%s/spec/channel/tt/channel.dat", ARG1)
call "scripts/plots/require.gp" wave 1000 4

set output ARG2
set multiplot layout 2,1 title "Start-up and calibration, +5.1 mV planted, tt"
set xrange [0:25]
set lmargin 10
set rmargin 8
unset key

# OUTPUT
set format x ""
set ylabel "outp - outn (mV)"
set yrange [-150:150]
plot wave using ($1*1e6):($2*1e3) with lines ls 1

# CODE AND DONE
set xlabel "Time (us)"
set format x "%g"
set ylabel "Code"
set yrange [0:64]
set ytics 8 nomirror
set y2label "done (V)"
set y2range [0:2]
set y2tics 0.5
set key top left
plot wave using ($1*1e6):3 with steps ls 3 title "code", \
     wave using ($1*1e6):4 axes x1y2 with lines ls 9 title "done"
unset multiplot
