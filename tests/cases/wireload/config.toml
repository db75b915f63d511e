# Made-up configuration for the wireload table tests
include = "tests/cases/wireload/limits.toml"

[[bench]]
name = "mux"
command = "true"

[[bench]]
name = "pfd"
command = "true"

[[bench]]
name = "loop"
command = "true"

[[spec]]
name = "dcd"
figure = "buffer.dcd_pct"
max = 2.0
unit = "%"
