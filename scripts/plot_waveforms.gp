# gnuplot -e "data='...'; output='...'; caption='...'" scripts/plot_waveforms.gp
set terminal pngcairo size 640,400 font "sans,10" noenhanced
set output output
set title "Channel output and filter node, 0.5 V peak at 50 kHz"
set label 1 caption at screen 0.99, screen 0.02 right font ",8"
set bmargin 4
set xlabel "time (us)"
set ylabel "voltage (V)"
set key top right horizontal
set grid
set autoscale xfix
set yrange [*<0:2.4<*]
plot data using 1:2 with lines lw 2.5 lc rgb "#8fb3dd" title "out", \
     data using 1:3 with lines lw 2 lc rgb "#c0392b" title "filt", \
     data using 1:4 with lines lw 1 dt 2 lc rgb "#000000" title "4|inp - inn|"
