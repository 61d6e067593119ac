# The sign-off configuration as it stood when tests/cases/bench_runs and tests/cases/mc_runs were
# recorded: the locked rows and the benches that those runs come from, without the project's own
# rows that were added later (such as quiescent_current_50p, whose points at 50 pF were not run).
# The tests of kelsize bench and kelsize mc read the recorded runs against it.
include = "signoff/column_buffer.limits.toml"

[[cell]]
name = "column_buffer"
layout = "build/layout/column_buffer.gds"
schematic = "build/column_buffer_v2/column_buffer.spice"
ports = "VDD VSS VDDB VSSB INP INN OUT"

[[bench]]
name = "supply"
deck = "benches/supply.sp"

[[bench]]
name = "step"
deck = "benches/step.sp"

[[bench]]
name = "loop"
deck = "benches/loop.sp"

[[bench]]
name = "track"
deck = "benches/track.sp"
