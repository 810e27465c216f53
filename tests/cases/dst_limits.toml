# Written by hand for tests/test_datasheet_tables.py: a limits file in the shape of signoff/*.limits.toml, rows and figures made up.
[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 3.0
temp = 85

[[corner]]
name = "ff"
process = "ff"
vdd = 3.6
temp = -40

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 10
max = 20
unit = "dB"
about = "Gain at the centre"

[[spec]]
name = "margin"
figure = "loop.pm_deg"
min = 45
unit = "deg"
about = "Phase margin"

[[spec]]
name = "spread"
figure = "cal.f0_mid_khz"
unit = "kHz"
stretch = true
about = "Centre before trim (reported)"

[[spec]]
name = "model_err"
figure = "model.f0_err_pct"
max = 2
unit = "%"
about = "Model against the transistors"
