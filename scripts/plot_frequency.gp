# gnuplot -e "data='...'; output='...'; caption='...'" scripts/plot_frequency.gp
corners = "typical slow fast"
colours = "#1f5fa8 #2e8b57 #c0392b"

set terminal pngcairo size 640,400 font "sans,10" noenhanced
set output output
set title "Mean-output error against frequency"
set label 1 caption at screen 0.99, screen 0.02 right font ",8"
set bmargin 4
set logscale x
set xrange [9.99:200.01]
set xtics (10, 20, 50, 100, 200)
set xlabel "frequency (kHz)"
set ylabel "error (%)"
set key top left
set grid
plot for [i = 1:words(corners)] data index (i - 1) using 1:2 with linespoints pt 7 ps 0.6 \
    lc rgb word(colours, i) title word(corners, i)
