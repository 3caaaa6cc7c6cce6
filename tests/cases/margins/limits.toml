kind = "models"

[[spec]]
name = "droop_stretch"
figure = "droop.stretch_pct"
min = 3
unit = "%"

[[spec]]
name = "lock_typical"
figure = "loop.hold_error_pct"
max = 1.0
unit = "%"
corners = ["tt"]
reason = "a row at the typical corner alone"
