# greenrail-clampsizer

greenrail-clampsizer sizes, draws and signs off RC-triggered active rail ESD clamps on SKY130. A designer describes a power domain in a small Tcl dictionary (`domains/lv.tcl`). The sizer computes every device from closed-form equations and the kit's own device tables, writes the sizes into an xschem schematic, and Magic draws the layout from the same sizes. The first block is `clamp_lv`, a VDD-to-VSS clamp for a domain whose supply sits anywhere from 1.0 to 1.95 V.

## Commands

On a fresh machine these two commands do all the set-up.

| Command | What it does |
|---|---|
| `make` | Sizes the default domain (`lv`), writes the schematic and netlist, draws the layout and LEF, and compiles the behavioural model with its parameters, all into `build/clamp_lv/` |
| `make test` | Runs the unit tests on one core beside the rest: builds everything from source, runs our guard-ring and current-density checks on the built layout, runs `signoff run signoff/clamp_lv.toml` and then the proof of the predictions and the behavioural model's comparison on its report, prints the open items in `signoff/pending`, and ends with a line `N passed, N failed` |

Other targets serve the design work.

| Command | What it does |
|---|---|
| `make unit` | Runs the unit tests alone |
| `make views` | Rebuilds the model's osdi and parameters, and copies the freshly built schematic, LEF and model parameters over the committed ones, after a change that moves them |
| `make model-compare` | Runs the benches on the Verilog-A model and compares its figures with the last sign-off run's extracted ones (doc/model.md) |
| `make datasheet` | Rebuilds `doc/clamp_lv.md` and its plots from the last sign-off run's report, with a TLP sweep and waveform runs on its extracted netlist; installs matplotlib into `build/venv` on first use |
| `make tables` | Remakes the kit device tables in `data/` |
| `make mc RUNS=200` | Runs the mismatch rows over more fixed-seed samples, each at its own corners: `tlp` and `ramp` at tt, `ramp` again at fast_hot_high_passives, the detector's `trip` at fast_cold, the powered release at fs_cold_high_passives, and the on-time of `benches/mismatch.toml` at fast_hot |
| `make check` | Runs our own layout checks on the built GDS, `make check-ring` (a closed P+ tap ring on VSS around the discharge device) and `make check-straps` (every strap on the discharge path at least as wide as both pulses ask), described in doc/checks.md |
| `make proof` | Compares the sizer's predictions at every configured corner with the last sign-off run's extracted figures and fails on a miss beyond 30 % (doc/proof.md) |
| `make crossings JOBS=6` | Runs every bench at every crossing of process, supply ends, temperature ends and independent res and cap corners on the extracted netlist, outside CI, and writes `build/crossings/report.md` and `results.csv` |

`make DOMAIN=NAME` sizes and builds `domains/NAME.tcl`. The sizer refuses a dictionary with a missing, unknown or garbled key, or a value out of range, and then writes nothing.

## Adding a domain

A new domain is one file, `domains/NAME.tcl`, with the keys of `domains/lv.tcl`: the supply range `vdd_min` to `vdd_max`, the typical supply `vdd_typical` at which the tt corner sits, the temperature range, and the currents and limits. `make DOMAIN=NAME` sizes it, draws it and builds its views into `build/clamp_NAME/`, with the cell, the netlist's subcircuit, the LEF macro and the model's wrapper all named `clamp_NAME`. When the committed tables in `data/` are not at the domain's corners, the sizer makes the kit device tables at the domain's own ends into `build/tables/clamp_NAME/`, one ngspice thread a corner over `JOBS` workers (2 unless set), and reuses them after that. The twelve corners follow one rule on the domain's ends, given in `data/README.md`. A garbled table cache is refused; delete the folder to make it again. `make DOMAIN=NAME views` then commits the block's schematic, LEF, model parameters and symbol, and a `signoff/clamp_NAME.toml` like `signoff/clamp_1v8.toml` signs it off, with the bench decks that `make` writes into `build/clamp_NAME/benches/`.

`domains/1v8.tcl`, for 1.62 to 1.95 V, made its tables, sized and drew its schematic and layout from scratch in a clean clone in 203 s with `JOBS=4` on four cores (run of 00:17 UTC), of which the tables took 150 s. The test domain `tests/cases/domain_1v5.tcl` (1.4 to 1.6 V) made its tables and sized from scratch in a clean clone in 618 s with `JOBS=1` on one core (run of 00:26 UTC), 542 s of it for the tables. doc/clamp_1v8.md gives the 1.8 V block's sizes and its sign-off.

## Tools

The machine must already have these, and `.ci/run` stops at once when one is missing.

| Tool | Used for |
|---|---|
| ngspice | the benches and `make tables` |
| xschem | the schematic and its netlist |
| Magic | the layout and LEF |
| Netgen and KLayout | the checks that `signoff` runs |
| KLayout's Python module | our own layout checks, run by `$PYTHON_EXE` or else `python3` |
| OpenVAF | the behavioural model's osdi |
| the SKY130 kit | models, rules and cells under `$PDK_ROOT/sky130A`, so `PDK_ROOT` must be set |
| `signoff` | the sign-off run |

The signed-off benches use the kit's SPICE models alone. OpenVAF compiles the behavioural model `veriloga/clamp_lv.va`, which `make model-compare` runs in ngspice.

`.ci/run` installs the Debian packages tcl, tcllib, make, patch, rsync and coreutils itself when they are missing, then runs `make test` with a fresh empty HOME.

`signoff` is the project's sign-off. It runs DRC, LVS, extraction and every bench on the extracted netlist at the five locked corners and the five that `signoff/clamp_lv.toml` adds, and its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything which failed stands on a row of `signoff/pending`, the list of open items, and nothing with an open item is released.

The limits are the specification's and are locked. `signoff/clamp_lv.limits.toml` is an unchanged copy of the locked file, and `signoff/clamp_lv.toml` includes it and adds the implementation.

## Layout of the repository

| Folder | Contents |
|---|---|
| `bin/` | `clampsizer`, the tclsh entry point |
| `lib/greenrail/` | the sizer, one file per stage |
| `domains/` | one dictionary per domain |
| `data/` | kit device tables and their generator |
| `xschem/` | the template, the generated schematic and the symbol |
| `layout/` | the Magic Tcl layout generator, split by part of the clamp. `clamp.tcl` is the top that Magic runs, with the floorplan in `clamp::main`, and it sources `common.tcl` (units, vias, tap rings, generated cells), `discharge.tcl` (the discharge array with its ring and straps), `logic.tcl` (the driver, timer and detection devices in rows), `passives.tcl` (resistors and MIM capacitors) and `routing.tcl` (channel tracks and drops). The top cell and its files take the block's name from `sizes.tcl` |
| `checks/` | our own layout checks and the proof of the predictions |
| `veriloga/` | the behavioural model, its parameter generator and generated parameters, and its comparison |
| `benches/` | ngspice decks run by `signoff`, the crossings study, the configuration of `make mc`, and the TLP sweep and waveform decks of the datasheet. The decks read the domain's currents and supply ends as parameters, which `write_parameters.tcl` writes from the domain file into `build/BLOCK/bench_parameters.spice` |
| `signoff/` | the configuration, the locked limits and `pending` |
| `tests/` | tcltest suites, `cases/` for our own inputs, `fixtures/` for files from elsewhere, `faults/` for planted test bugs, and `misses`, the listed failing cases |
| `doc/` | the datasheet and its generator, the design review table, bench times, the model and check documents, and reports |
