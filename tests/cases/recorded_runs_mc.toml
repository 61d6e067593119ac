# The mismatch configuration of kelsize mc as it stood when tests/cases/mc_runs was recorded
# (see tests/cases/recorded_runs.toml).
include = ["tests/cases/recorded_runs.toml", "signoff/mc_rows.toml"]
