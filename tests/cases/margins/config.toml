# configuration for the margin table's tests; its limits file is included as the project's is
include = "tests/cases/margins/limits.toml"

[[spec]]
name = "spacing"
figure = "phases.spacing_ps"
max = 2
unit = "ps"
corners = ["tt"]
about = "a row with a greatest value"
