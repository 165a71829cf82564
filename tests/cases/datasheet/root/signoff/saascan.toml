# Known figures for tests/test_datasheet.py: a few rows of each kind
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.71
temp = 105
res = "high"
cap = "high"

[[corner]]
name = "ff"
process = "ff"
vdd = 1.89
temp = -40
res = "low"
cap = "low"

[[cell]]
name = "ctle"
layout = "build/gds/ctle.gds"

[[bench]]
name = "ctle"
deck = "benches/ctle.sp"

[[spec]]
name = "ctle_peaking_long"
figure = "ctle.peaking_long_db"
min = 12.0
unit = "dB"
about = "CTLE peaking at 1 GHz over DC, long setting (transistors)"

[[spec]]
name = "offset_residual"
figure = "offset.residual_mv"
max = 12.0
unit = "mV"
about = "Worst residual offset after trim (transistors, mismatch)"
samples = 2

[[spec]]
name = "ctle_output_cm_long"
figure = "ctle.vcm_out_long_v"
min = 1.26
max = 1.34
unit = "V"
about = "CTLE output common mode, long setting (schematic)"

[[spec]]
name = "eye_height"
figure = "lane.eye_height_mv"
min = 50.0
unit = "mV"
about = "Eye height at the CTLE output, long channel (transistors)"

[[spec]]
name = "receive_energy"
figure = "lane.energy_pj_per_bit"
max = 24.0
unit = "pJ/bit"
about = "Receive energy (transistors)"
corners = ["tt"]
reason = "the specification states receive energy at the typical corner"

[[spec]]
name = "cdr_jitter_tolerance"
figure = "model.jtol_uipp"
min = 0.3
unit = "UIpp"
about = "Sinusoidal jitter at 1 MHz tolerated at 1e-12 (model estimate)"

[[spec]]
name = "cdr_assumed_noise"
figure = "model.assumed_noise_mv"
unit = "mV"
about = "Slicer noise that the estimate assumes (model)"
stretch = true

[[spec]]
name = "flow_setup_slack_slow"
figure = "flow.setup_slack_slow_ns"
min = 0.0
unit = "ns"
about = "Worst setup slack at the slow corner (routed logic)"
corners = ["tt"]
reason = "the flow times its own slow and fast corners"
