[[spec]]
name = "swing_peak"
figure = "rectify.out_peak_v"
min = two
