# SHARED SETTINGS
set terminal pngcairo size 640,400 font "sans,10" noenhanced
set grid lc rgb "#d8d8d8"
set key top right box opaque
set style line 1 lc rgb "#1f4e9c" lw 2
set style line 2 lc rgb "#2a9d4b" lw 2
set style line 3 lc rgb "#c8342b" lw 2
set style line 4 lc rgb "#e08a12" lw 2
set style line 5 lc rgb "#7a3fa0" lw 2
set style line 9 lc rgb "#606060" lw 1 dt 2
