# [targets] table spliced into the column buffer specification by tests/test_sizing.py
[targets]
limits = "signoff/column_buffer.limits.toml"
tables = "build/lut"
stack = "rail"
settling_load_pf = 100
step = [0.2, 1.3]
band_mv = 11
loop_levels = [0.2, 0.75, 1.3]
supply_levels = [0.15, 0.75, 1.35]
# 40 samples all inside the limit need about three sigma
offset_sigmas = 3
systematic_offset_mv = 1.2
# wiring capacitance of the high-impedance nets, from the last extraction
routing = "specs/column_buffer.routing.toml"

margins = {phase_margin = -5}
