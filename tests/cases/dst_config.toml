# Written by hand for tests/test_datasheet_tables.py: a configuration in the shape of signoff/tokbiq.toml (its limits file and one row of its own).
include = "tests/cases/dst_limits.toml"

[[spec]]
name = "noise"
figure = "noise.out_uvrms"
max = 80
unit = "uVrms"
stretch = true
about = "Output noise (project row)"

[[spec]]
name = "centre"
figure = "ac.f0_khz"
min = 436.8
max = 473.2
unit = "kHz"
about = "Centre (a bench that lists the drawn cell)"

[[spec]]
name = "failures"
figure = "logic.failures"
max = 0
about = "Logic bench failures"

# the drawn cell: its extraction stands in the benches that list it
[[cell]]
name = "core"
layout = "build/layout/core.gds"

[[bench]]
name = "ac"
command = "python3 benches/ac/run.py"
cell = ["core", "bias"]

[[bench]]
name = "loop"
command = "python3 benches/loop/run.py"
cell = ["bias"]

[[bench]]
name = "logic"
command = "python3 benches/logic/run.py"
