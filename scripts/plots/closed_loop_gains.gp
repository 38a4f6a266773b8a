# Usage: gnuplot -c scripts/plots/closed_loop_gains.gp RUN OUT.png
load "scripts/plots/style.gp"
gains = "5.0 10.0 20.0"
data(gain) = sprintf("%s/spec/closed_loop/tt_gain_%s/closed_loop.dat", ARG1, gain)
do for [gain in gains] {
    call "scripts/plots/require.gp" data(gain) 100 2
}

set output ARG2
set logscale x
set format x "%.0s%c"
set xrange [1e3:1e9]
set yrange [-20:40]
set xlabel "Frequency (Hz)"
set ylabel "Gain from the source (dB)"
set title "Closed-loop response at tt, gains of 5, 10 and 20"
set arrow from 3e6, graph 0 to 3e6, graph 1 nohead ls 9
set label "3 MHz" at 3.3e6, graph 0.06
plot for [index = 1:words(gains)] data(word(gains, index)) using 1:2 \
    with lines ls index title sprintf("gain %d", int(word(gains, index)))
