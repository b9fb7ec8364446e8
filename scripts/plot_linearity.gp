# gnuplot -e "data='...'; mean_output='...'; linearity='...'; caption='...'" scripts/plot_linearity.gp
corners = "typical slow fast"
colours = "#1f5fa8 #2e8b57 #c0392b"

set terminal pngcairo size 640,400 font "sans,10" noenhanced
set output mean_output
set title "Mean output against amplitude at 50 kHz"
set label 1 caption at screen 0.99, screen 0.02 right font ",8"
set bmargin 4
set xlabel "amplitude (% of full scale)"
set ylabel "mean output (V)"
set key top left
set grid
set xrange [0:100<*]
set yrange [0:*]
plot for [i = 1:words(corners)] data index (i - 1) using 1:2 with linespoints pt 7 ps 0.6 \
    lc rgb word(colours, i) title word(corners, i)

set terminal pngcairo size 640,280 font "sans,10" noenhanced
set output linearity
set title "Mean-output error against amplitude at 50 kHz"
set ylabel "error (%)"
set key top right
set yrange [*:*]
plot for [i = 1:words(corners)] data index (i - 1) using 1:3 with linespoints pt 7 ps 0.6 \
    lc rgb word(colours, i) title word(corners, i)
