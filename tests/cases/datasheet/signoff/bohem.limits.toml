# A small stand-in for the locked limits, for tests/test_datasheet.py: three corners and a few
# rows of the real file's kinds (one judged at tt alone, one on mismatch samples, one of the
# model's with no figure in the run).
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 1.62
temp = -20
res = "high"
cap = "high"

[[corner]]
name = "fast_hot"
process = "ff"
vdd = 1.98
temp = 85
res = "low"
cap = "low"

[[spec]]
name = "icp"
figure = "pump.icp_err_pct"
max = 5
unit = "%"
about = "Iup and Idn at mid-rail within 5% of 20 uA"

[[spec]]
name = "mismatch_window"
figure = "window.mismatch_pct"
min = -2
max = 2
unit = "%"
about = "Up/Down mismatch after trim across the window"

[[spec]]
name = "trim_samples"
figure = "trim.trimmed_pct"
min = -1
max = 1
unit = "%"
samples = 3
corners = ["tt"]
about = "every mismatch sample within 1% at mid-rail after the trim"

[[spec]]
name = "model_agreement"
figure = "model.err_ua"
max = 0.1
unit = "uA"
about = "model against transistors on Iup - Idn"

[[spec]]
name = "recovery"
figure = "recovery.peak_ratio"
max = 1.25
about = "peak output current after OUT returns from a rail, against Icp"
