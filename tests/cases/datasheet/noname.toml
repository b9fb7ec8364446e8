[[spec]]
figure = "rectify.out_peak_v"
min = 2.55
