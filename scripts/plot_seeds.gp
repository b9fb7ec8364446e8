# gnuplot -e "data='...'; output='...'; caption='...'" scripts/plot_seeds.gp
corners = "typical slow fast"
colours = "#1f5fa8 #2e8b57 #c0392b"

set terminal pngcairo size 640,400 font "sans,10" noenhanced
set output output
set title "Mean-output error at 0.5 V peak and 50 kHz over 30 mismatch seeds"
set label 1 caption at screen 0.99, screen 0.02 right font ",8"
set bmargin 4
set xrange [0.5:3.5]
set xtics ("typical" 1, "slow" 2, "fast" 3)
set xlabel "seeds 1 to 30 at each corner"
set yrange [*<-2.5:2.5<*]
set ytics 0.5
set ylabel "error (%)"
set grid ytics
set key off

# limits of the untrimmed error
set arrow 1 from graph 0, first 2 to graph 1, first 2 nohead lw 1.5 dt 2 lc rgb "#c0392b"
set arrow 2 from graph 0, first -2 to graph 1, first -2 nohead lw 1.5 dt 2 lc rgb "#c0392b"
set label 2 "+2 % limit" at graph 0.01, first 2.15 font ",8" tc rgb "#c0392b"
set label 3 "-2 % limit" at graph 0.01, first -2.15 font ",8" tc rgb "#c0392b"

# seeds spread across each corner's slot
plot for [i = 1:words(corners)] data index (i - 1) using (i - 0.3 + 0.6 * ($1 - 1) / 29):2 \
    with points pt 7 ps 0.7 lc rgb word(colours, i)
