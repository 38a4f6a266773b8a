# Usage: gnuplot -c scripts/plots/closed_loop.gp RUN OUT.png
load "scripts/plots/style.gp"
corners = "tt ss_cold ss_hot ff_cold ff_hot"
data(corner) = sprintf("%s/spec/closed_loop/%s/closed_loop.dat", ARG1, corner)
do for [corner in corners] {
    call "scripts/plots/require.gp" data(corner) 100 2
}

set output ARG2
set logscale x
set format x "%.0s%c"
set xrange [1e3:1e9]
set yrange [-20:30]
set xlabel "Frequency (Hz)"
set ylabel "Gain from the source (dB)"
set title "Closed-loop response, five corners"
set arrow from 3e6, graph 0 to 3e6, graph 1 nohead ls 9
set label "3 MHz" at 3.3e6, graph 0.06
plot for [index = 1:words(corners)] data(word(corners, index)) using 1:2 \
    with lines ls index title word(corners, index)
