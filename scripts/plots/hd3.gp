# Usage: gnuplot -c scripts/plots/hd3.gp RUN OUT.png
load "scripts/plots/style.gp"
harmonics = sprintf("%s/spec/hd3/tt/hd3.dat", ARG1)
call "scripts/plots/require.gp" harmonics 9 2

set output ARG2
set title "Output spectrum at 1 Vpp and 1 MHz, tt"
set xlabel "Harmonic"
set ylabel "Level (dBc)"
set xrange [0.4:9.6]
set xtics 1
floor = -180
set yrange [floor:15]
unset key
set arrow from graph 0, first -50 to graph 1, first -50 nohead ls 9
set label "HD3 limit" at 6.3, -44
plot harmonics using 1:(floor):(0):($2 - floor) with vectors nohead ls 1 lw 8, \
     "" using 1:2:(sprintf("%.1f", $2)) with labels offset 0,0.8
