# Written by hand for tests/test_datasheet_tables.py: a configuration in the shape of signoff/tokbiq.toml (its limits file and one row of its own).
include = "tests/cases/dst_limits.toml"

[[spec]]
name = "noise"
figure = "noise.out_uvrms"
max = 80
unit = "uVrms"
stretch = true
about = "Output noise (project row)"
