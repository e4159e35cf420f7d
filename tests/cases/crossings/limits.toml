# included corners are not crossings
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 25

[[spec]]
name = "ring_low"
figure = "ring.fmin_mhz"
max = 600
unit = "MHz"

[[spec]]
name = "ring_high"
figure = "ring.fmax_mhz"
min = 1200
unit = "MHz"

[[spec]]
name = "det_window"
figure = "det.threshold_ps"
min = 150
max = 450
unit = "ps"
