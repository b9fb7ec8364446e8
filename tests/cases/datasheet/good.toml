# two rows and a bench
[[bench]]
name = "rectify"
deck = "benches/rectify.sp"

[[spec]]
name = "mean_error"
figure = "rectify.mean_error_pct"
about = "Mean-output error"
unit = "%"
min = -2.0
max = 2.0
at = {freq = [20e3, 50e3, 100e3]}

[[spec]]
name = "swing_peak"
figure = "rectify.out_peak_v"
unit = "V"
min = 2.55
stretch = true
corners = ["slow"]
