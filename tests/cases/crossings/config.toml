include = "tests/cases/crossings/limits.toml"

[[bench]]
name = "ring"
command = "build/bin/lentick-bench vco"
cell = ["bias", "ring",
        "bands"]

[[bench]]
name = "det"
deck = "benches/detector.sp"
cell = ["pfd", "pulse_detector"]

[[corner]]
name = "cold"
process = "ss"
vdd = 1.71
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "hot"
process = "ff"
vdd = 1.89
temp = 125
res = "low"
cap = "low"
