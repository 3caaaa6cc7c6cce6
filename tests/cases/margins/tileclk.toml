include = "tests/cases/margins/limits.toml"

[[bench]]
name = "droop"
command = "python3 -m bench.droop"

[[bench]]
name = "carry"
command = "python3 -m bench.carry"

[[bench]]
name = "logic"
command = "python3 -m bench.logic"
no_corners = "Icarus runs"

[[spec]]
name = "fine_carry"
figure = "carry.excess_steps"
max = 2

[[spec]]
name = "fine_line_skew"
figure = "carry.line_skew_ps"
max = 25
unit = "ps"
