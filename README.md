# kelsize

kelsize sizes `column_buffer`, a low-power rail-to-rail class-AB output buffer for a column driver, on the SKY130 PDK (kit `sky130A`). The circuit lives in a Jinja2 netlist template (`templates/column_buffer.spice.j2`) and the device sizes and budget targets in a specification (`specs/column_buffer_v2.toml`). `kelsize size` puts the two together into a SPICE netlist and a `sizes.json` that the layout step reads, and works out the block's budgets at every corner, supply and temperature from the device tables (`predictions.json` and `sizing.md`, see doc/sizing.rst).

## v3, sized from targets

v3 of the block (doc/v3.rst: front end, class-AB loop and class-B path, on the schematic) is being built beside v2, which stays the block that CI signs off. Its template is `templates/column_buffer_v3.spice.j2`, and its specification `specs/column_buffer.toml` holds targets and the values that each free design variable may take, but no device sizes: `src/kelsize/v3_topology.py` sizes every device from the design variables, and `kelsize size specs/column_buffer.toml` searches the free ones against the v3 budgets at all 45 points (doc/sizing_v3.rst). The hand sizes of rev F are kept in `specs/column_buffer_v3_hand.toml` as the record that the sized v3 is compared with. `make` sizes v3 into `build/column_buffer/`. `signoff/column_buffer_v3.toml` lists the same benches as the sign-off configuration plus `benches/track_headroom.sp`, `benches/step_pair.sp` (two steps within 1.5 us, each way) and `benches/ramp.sp` (INP ramped from 0.15 V to 1.35 V in 12 us and back), for runs on the schematic while designing (`signoff sim signoff/column_buffer_v3.toml loop --schematic`). v3 is not laid out, so that configuration is not signed off and CI does not run it.

## Setting up

On a fresh clone two commands do all the set-up, build and test:

```
make
make test
```

The first `make` creates a Python virtual environment in `.venv` with `python3` (3.11 or newer), installs the package there with its dependencies from `pyproject.toml`, and then builds the look-up tables into `build/lut/` (about 2 minutes on 8 cores), renders the v2 netlist and the budgets into `build/column_buffer_v2/` (and the v3 netlist into `build/column_buffer/`) and draws the layout into `build/layout/`. Later runs reuse the environment and install again only when `pyproject.toml` changes. `make test` makes the same environment when it is missing and runs the tests. `make signoff` runs the signoff configuration, `make bench` characterises v2 at the 45 points of the locked corners, `make crossings` at the corners that cross process and passives, and `make mc` and `make mc-full` under mismatch (doc/bench.rst, doc/crossings.rst, doc/mc.rst; none of them is part of CI), and `make clean` removes `build/` (the environment stays).

After the first `make`, `kelsize` is called from the environment, either directly as `.venv/bin/kelsize size specs/column_buffer_v2.toml` or after `source .venv/bin/activate` as plain `kelsize`.

## Tools

Signoff is judged by `signoff`, a tool installed on the machine that is not part of this project. Only a run whose last line is `SIGNOFF PASS` counts as signed off. `SIGNOFF OPEN` means that all failures are listed on `signoff/pending`, so the design is not finished yet.

The other tools are also taken from the machine:

| Tool | Used for |
|---|---|
| ngspice 45 | simulation |
| Magic 8.3 | layout, DRC and extraction |
| netgen | LVS |
| KLayout | layout viewing and DRC |
| `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice` | device models and corners |

`PDK_ROOT` must point at the PDK installation (`/opt/pdk` on this machine). The Python dependencies (numpy, scipy, jinja2, spicelib, matplotlib and pytest) are all served by PyPI, so no substitute was needed.

## Commands

| Command | Does | State |
|---|---|---|
| `kelsize lut --devices LIST [--resistors LIST] --vdd V [-j N]` | lookup tables of device and resistor characteristics | built (see doc/lut.rst) |
| `kelsize size SPEC [--out DIR] [-j N]` | netlist, `sizes.json`, and with a `[targets]` table the searched free sizes, `predictions.json` and `sizing.md`, all in a folder of `build/` named after the spec file unless `--out` is given; a specification with a `[free]` table is sized from targets by the v3 topology, with `N` worker processes (default 2) | built (see doc/sizing.rst and doc/sizing_v3.rst) |
| `kelsize bench BUILD [--vdd LIST] [--temps LIST] [--corners LIST] [--benches LIST] [--schematic] [-j N]` | the benches of the sign-off configuration at every corner, supply and temperature, through `signoff sim`, into tables, a summary against the rows and plots | built (see doc/bench.rst) |
| `kelsize mc [BUILD] [--runs N] [--seed S] [--vdd LIST] [--temps LIST] [--corners LIST] [--schematic] [-j N]` | the track, supply and step benches under mismatch samples through `signoff sim`, into statistics against the rows, plots and the offset by device group | built (see doc/mc.rst) |
| `kelsize layout [--sizes FILE] [--out DIR]` | Magic layout from `sizes.json` | built (plain rows, see doc/layout.rst) |
| `kelsize signoff [CONFIG]` | `signoff run signoff/column_buffer.toml` | built |
| `kelsize views` | views for release | not built |

A command that is not built yet says so and exits with code 2. Its item stands on `signoff/pending`. An error in the input is reported on a single line beginning with `kelsize: error:`, and the exit code is 1. Nothing is written unless the whole run succeeds. `kelsize signoff` returns the exit code of `signoff` unchanged.

`kelsize lut` characterises the core devices with ngspice at the five process corners and at -10, 27 and 85 C, at seven widths from 0.42 um to 20 um because the kit's models do not scale with width, and writes one table for each device, corner and temperature to `build/lut/`, with `summary.csv` beside them. `--resistors` adds the resistance of each named kit resistor at its nominal, high and low corner. Unlike the other commands it keeps the tables of the sweeps that finished when another fails, and it exits with code 3 after listing the deck and log of each failed sweep. A second call builds only the tables that are missing or out of date. `make` runs it, and doc/lut.rst describes the tables and how to read them.

`kelsize bench build/column_buffer_v2 --vdd 1.35,1.5,1.65 --temps -10,27,85` runs each bench of `signoff/column_buffer.toml` (the configuration of the build folder unless `--config` is given, and `signoff/column_buffer_v3.toml` for the `build/column_buffer/` of v3) with `signoff sim` at the five corners, on the extracted netlist unless `--schematic` is given, and prints how many runs of each bench have finished every 10 s. `--vdd` and `--temps` replace the supplies and temperatures of the rows, whose other parameters (loads, supply ramps, output currents) stay, and the rows are judged there as `signoff sim` judges them. It writes one CSV per bench with every printed figure at every point, `summary.md` with the worst point and margin of each row, beside the budgets of `predictions.json` where `kelsize size` wrote one, and plots, all in `build/bench/column_buffer_v2/`, with signoff's run folders under `runs/`. A failed run, a figure that a deck prints but a run lacks, or a value that is not a number stops the command with an error that names each such point, and no table is written. `--reuse` reads the runs of the last call again without running them. doc/bench.rst gives the outputs and the figures of the v2 block.

`kelsize mc --runs 40 --seed 7 --vdd 1.35` (or `make mc`) runs the track, supply and step benches of `signoff/column_buffer_mc.toml` with 40 mismatch samples at tt, 1.35 V and each temperature of the rows, and writes `samples.csv` (every figure of every sample), `summary.md` (mean, sigma, worst sample and misses of the tracking error at both ends and the middle, of both class-B rest currents, of quiescent current and of settling, each against its row, and the offset sigma of each device group beside the sigma of the samples) and histograms to `build/mc/column_buffer_v2/`. `make mc-full` runs 400 samples at all five corners, which takes many CPU hours (doc/timing.rst). Both stay out of CI.

## Writing a specification

The specification names the cell, the kit, the template and the ports of the subcircuit in order, followed by one table for each device:

```toml
cell = "column_buffer"
kit = "sky130A"
template = "templates/column_buffer.spice.j2"
ports = ["VDD", "VSS", "VDDB", "VSSB", "INP", "INN", "OUT"]

[devices.M1]
model = "nfet_01v8_lvt"
w = 4.0
l = 2.0

[devices.R0]
model = "res_xhigh_po_0p35"
l = 80.0
group = "bias"
```

A `[targets]` table turns the locked limits into budgets. It names the limits file, the tables and a routing file with the wiring capacitance of the high-impedance nets (`specs/column_buffer_v2.routing.toml` for v2, written by `tools/routing_caps.py` from the last extraction of v2; v3, which is not laid out yet, reads `specs/column_buffer.routing.toml`, the same tool's output for an earlier v2 layout, as its estimate), and gives the stack form, the step and settling band, the input levels of the loop and supply benches, and the number of offset sigmas that the mismatch samples need. Two entries are optional: `pending`, the pending list (`signoff/pending`), and `margins`, the amount by which a row's budget must beat its limit (for example `margins = {quiescent_current = 0.6, phase_margin = 5}`, in the row's unit). A budget that misses its limit stops `kelsize size` with a one-line error that names the budget, the point and the best figure reached, unless its row stands on the pending list; it is then listed in `sizing.md`. A bad entry stops `kelsize size` with a one-line error.

A `[search]` table names the free sizes and the values each may take, as `"DEVICE.w"`, `"DEVICE.l"` or `"DEVICE.count"` keys (`"MI2P.w" = [0.42, 1, 2]`). `kelsize size` tries each value in turn against the budgets, keeps the one with the least shortfall, prints each step, and renders the netlist with the chosen sizes; `sizing.md` lists them beside the values of `[devices]`.

A specification sized from targets (the v3 `specs/column_buffer.toml`) has no device tables. Its `[targets]` table gives the budgets' targets (the lowest unity-gain frequency, the node-1 pole ratio, the overdrive of the copies, the headroom in UT, the sigmas that Delta must cover, the settling aim on the schematic, the gate area and others), and its `[free]` table names the free design variables of the topology, each with the values it may take (`tail_units = [5, 6, 7, 8]`). The search starts from the topology's own values. A budget that no choice meets stops `kelsize size` with a one-line error naming the budget, the point and the best figure, unless it stands on the pending list as `kelsize:v3_budget:NAME`. doc/sizing_v3.rst lists the design variables and the budgets.

Sizes are in micrometres. The model name is given without the `sky130_fd_pr__` prefix and must be a subcircuit of the kit. A resistor takes its width from the model name (`0p35` is 0.35 um), so it has no `w`. The optional `count` (default 1) repeats the instance in parallel (`XM1`, `XM1_2`, ...), which is how mirror ratios are set, because the kit's models are binned by width and a scaled width does not scale the current exactly. The optional `fingers` (default 1) only splits the drawn device and does not appear in the netlist. A device belongs to group `core` unless it is marked `group = "bias"`.

`kelsize size` checks these rules:

- a core device is `nfet_01v8_lvt` or `pfet_01v8_lvt` with `l` of at least 0.35 um
- a bias device may use any model of the kit
- `w` and `l` are positive numbers of at most six significant digits, because the netlist prints them with `%g`
- every device of the specification is placed exactly once by the template, and the template places no other
- the `.subckt` line lists the ports in the order of `ports`
- no instance carries a multiplier (`m=`), because the layout draws what the netlist says

The template places a device with `{{ inst("M1", "na INP tn VSS") }}`, which expands to one instance line for each copy, with the model and its sizes (for example `XM1 na INP tn VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2`). `{{ dev("M1") }}` gives the model and sizes alone. The variables `spec_path` and `template_path` are also available.

## sizes.json

`sizes.json` is read back from the rendered netlist, so it always agrees with it. It holds the cell, the kit, the ports and one entry for each instance in netlist order, where `device` names the specification entry of a repeated instance:

```json
{
  "name": "M1",
  "device": "M1",
  "model": "sky130_fd_pr__nfet_01v8_lvt",
  "w": 4.0,
  "l": 2.0,
  "fingers": 1,
  "group": "core",
  "pins": {"d": "na", "g": "INP", "s": "tn", "b": "VSS"}
}
```

A resistor has the pins `r0`, `r1` and `sub`.

## Continuous integration

`.ci/run` runs `make`, `make test` and `signoff run signoff/column_buffer.toml` on the clean clone, so the environment comes from `make` exactly as above. It prints the time taken by each step and then `signoff/pending`. The run fails when signoff fails, and otherwise when the tests or the build fail.
