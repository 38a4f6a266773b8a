# Usage: gnuplot -c scripts/plots/trim_transfer.gp build/records/trim_transfer.dat OUT.png
load "scripts/plots/style.gp"
call "scripts/plots/require.gp" ARG1 64 2
if (STATS_records != 64 || STATS_min_x != 0 || STATS_max_x != 63) {
    exit error sprintf("%s: expected one row for each code 0 to 63", ARG1)
}

set output ARG2
set title "Trim transfer of the real-number model, tt"
set xlabel "Code"
set ylabel "Trim offset at the input (mV)"
set xrange [-1:64]
set xtics 8
set yrange [-20:20]
unset key
set arrow from graph 0, first 15.75 to graph 1, first 15.75 nohead ls 9
set arrow from graph 0, first -15.75 to graph 1, first -15.75 nohead ls 9
set label "+/-15.75 mV" at 1, 17.2
plot ARG1 using 1:2 with linespoints ls 1 pt 7 ps 0.5
