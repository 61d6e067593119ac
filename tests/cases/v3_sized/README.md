# Runs of the sized v3 schematic

The tables that tests/test_v3_predictions.py holds the v3 sizing's predictions against, for
the design in design.json (the choice of `kelsize size specs/column_buffer.toml` on
2026-12-25, which is rev F device for device). They were written on 2026-12-25 by:

| File | Written by |
| --- | --- |
| supply.csv, loop.csv, step.csv, loop_loaded.csv, track_headroom.csv | `kelsize bench build/column_buffer --schematic --vdd 1.35,1.5,1.65 --temps -10,27,85 -j 5` |
| step_quarter_mn1.csv | `kelsize bench` with `--benches step --corners tt --vdd 1.5 --temps 27` on the netlist of specs/column_buffer_v3_hand.toml patched by tests/cases/v3_faults/quarter_mn1.patch |
| mc_offsets_-10.csv, mc_offsets_27.csv, mc_offsets_85.csv | tools/mc_offsets.py from the samples.csv of `kelsize mc build/column_buffer --schematic --runs 40 --seed 7 --vdd 1.35 --benches track -j 3` |
| design.json | the `design` entry of build/column_buffer/predictions.json |

When the sizing chooses another design, test_fixture_is_the_sized_design fails, and the
tables must be made again with the same commands.
