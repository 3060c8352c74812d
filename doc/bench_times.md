# Bench times

## Cost of each bench in CI

The wall time of every run of the rows, from its run folder of `build/signoff/clamp_lv/spec`, in two pinned two-core clean-clone CI runs on 2026-12-24, two runs at a time. The first is the landed design, the second the present one, with the 20 samples of `powered_settle_mismatch`, `tlp` at reltol=1e-4, `ramp` at a 20 ns maximum step and the trip search's operating point found with `x` and `d` held at the rail. Corner crossings of clamp_lv, section CI time, gives the stage times of both.

| Bench | 15:22 UTC, runs | Sum | Mean | 18:51 UTC, runs | Sum | Mean |
|---|---|---|---|---|---|---|
| `trip` | 30 | 1786 s | 59 s | 30 | 1046 s | 34 s |
| `powered` | 10 | 471 s | 47 s | 30 | 1461 s | 48 s |
| `tlp` | 40 | 980 s | 24 s | 40 | 736 s | 18 s |
| `ramp` | 70 | 1014 s | 14 s | 70 | 593 s | 8 s |
| `ontime` | 10 | 349 s | 34 s | 10 | 292 s | 29 s |
| `vftlp` | 10 | 279 s | 27 s | 10 | 245 s | 24 s |
| `hbm` | 10 | 188 s | 18 s | 10 | 192 s | 19 s |
| `leak` | 10 | 78 s | 7 s | 10 | 82 s | 8 s |
| all | 200 | 5145 s | | 210 | 4647 s | |

## Earlier one-core timing

The figures below are from the decks and the 326-finger design of 00:52 UTC on 2026-12-23. Since then `ramp` steps at 5 ns, `ontime` ends at 5 us, `vftlp` at 11 ns and `hbm` at 200 ns, and the design has 396 fingers. The stage times of the later two-core CI runs are in Corner crossings of clamp_lv, section CI time. The `trip` bench, added after both, took 21 to 27 s a run on one core at the ten configured corners of that design, with 11 trials a run before its bracket was halved twice more.

Each bench in `benches/` is one ngspice run per corner on the extracted netlist of `clamp_lv`, and the `tlp` and `ramp` rows add 30 mismatch samples each at tt. greenrail-clampsizer architecture, section Benches, gives one run 15 s for `tlp` and `ramp` at their slowest corner and 45 s for every other bench, and the whole CI run must stay under 45 minutes on two cores. This page gives the one-core time of every run at the seven corners of `signoff/clamp_lv.toml` and an estimate of the whole `signoff run` from them.

### Run

The run decks were made on 2026-12-23 at 00:52 UTC by

    signoff sim signoff/clamp_lv.toml tlp vftlp hbm ontime powered ramp leak --samples 0 --out build/bench_times/sim

on the extracted netlist with parasitics "rc". The design was the build whose `sizes.tcl` was written at 23:56 UTC on 2026-12-22 and whose GDS was written at 00:25 UTC, and its sizes begin with

    dict set sizes discharge {model sky130_fd_pr__nfet_01v8 w 10 l 0.15 fingers 326}
    dict set sizes pullup {model sky130_fd_pr__pfet_01v8 w 10 l 0.18 fingers 47}

The extracted cells file of that run has 16,706 lines, with 16,080 resistors, 214 capacitors and 409 devices (341 `nfet_01v8`, 2 `nfet_01v8_lvt`, 54 `pfet_01v8`, 1 `pfet_01v8_lvt`, 3 MIM capacitors and 8 resistor pieces).

Each deck was then timed alone by `benches/time_runs.sh build/bench_times/sim 5`, from 00:59 to 01:27 UTC. The script runs every deck twice with `SPICE_USERINIT_DIR` set to the run's `spice/` folder, pinned to core 5 with `taskset`, and keeps the lower wall time. The machine has 8 cores and was shared with other jobs, which ran up to seven ngspice processes at once on the other cores. The load average was 7.0 at the start and 1.8 at the end.

### Wall time of one run

All times are in seconds on one core.

| Bench | Budget | tt | slow_cold | slow_hot | fast_hot | fast_cold | fast_cold_high_passives | fast_hot_high_passives | Slowest | Time points |
|---|---|---|---|---|---|---|---|---|---|---|
| `tlp` | 15 | 11.23 | 10.03 | 8.29 | 8.03 | 8.65 | 9.81 | 11.29 | 11.29 | 491 to 510 |
| `vftlp` | 45 | 15.72 | 16.16 | 13.06 | 14.19 | 12.28 | 11.58 | 13.36 | 16.16 | 964 to 981 |
| `hbm` | 45 | 17.47 | 16.76 | 17.01 | 19.26 | 16.30 | 19.03 | 15.70 | 19.26 | 930 to 950 |
| `ontime` | 45 | 25.63 | 21.45 | 22.50 | 24.34 | 26.44 | 24.22 | 24.10 | 26.44 | 996 to 1077 |
| `powered` | 45 | 28.09 | 29.71 | 25.16 | 28.95 | 35.77 | 37.33 | 31.69 | 37.33 | 1554 to 1614 |
| `ramp` | 15 | 16.60 | 16.13 | 12.06 | 12.58 | 11.78 | 16.23 | 15.61 | 16.60 | 812 to 815 |
| `leak` | 45 | 2.52 | 2.53 | 2.61 | 2.51 | 2.62 | 2.92 | 2.87 | 2.92 | operating point |

**`ramp` is over its budget of 15 s in this run, at 16.60 s at tt.** It also took more than 15 s at slow_cold (16.13 s), fast_cold_high_passives (16.23 s) and fast_hot_high_passives (15.61 s). Every other bench is within its budget, and `tlp` has the most margin of the two benches with samples, at 11.29 s.

The number of time points barely depends on the corner, so the spread between corners is mostly the machine, not the circuit. A second timing of `tlp` and `ramp` by the same script from 01:52 to 01:58 UTC, with the other cores idle (load average 2.2 falling to 1.0), gave at most 11.11 s for `tlp` and again more than 15 s for `ramp`, at 15.59 s at fast_hot_high_passives. The `ramp` deck at fast_cold took 11.78 s and 10.18 s in the two timings, and 18.0 s and 20.7 s in two more runs at 02:01 UTC on an idle machine, all for the same 812 points. One-core wall times here therefore vary by up to a factor of two for reasons that the load average does not show, and a single figure near the budget settles nothing.

Instruction counts do not have that noise. Under `valgrind --tool=callgrind` at 02:03 UTC, on the tt decks of the same run, the `tlp` run took 67.7 billion instructions and the `ramp` run 83.5 billion, a ratio of 1.23. With `tlp` at 7.7 to 11.3 s, `ramp` should take about 9.5 to 14 s on this machine, which is within 15 s but without the margin that its 30 samples need. Cutting its 812 points, or the cost of each, is the fix to look at first.

`leak` is a single operating point, so its 2.5 s is almost all the reading of the netlist and the kit's models.

### Mismatch samples

One mismatch sample of each bench at tt was made by

    signoff sim signoff/clamp_lv.toml tlp ramp --corner tt --samples 2 --out build/bench_times/mc

at 00:56 UTC and timed in the same way from 01:27 to 01:30 UTC, at a load average of 1.8 to 4.8. The design had been rebuilt in the meantime (`sizes.tcl` and GDS of 00:53 UTC), with the same discharge and pull-up sizes but six pull-down fingers and a shorter R_delay. Its extracted netlist has 16,354 lines, and each run has the same number of time points as above.

| Bench | Nominal at tt | Sample 1 | Sample 2 |
|---|---|---|---|
| `tlp` | 14.81 | 13.58 | 12.23 |
| `ramp` | 14.56 | 14.60 | 15.18 |

The second `ramp` sample is over the 15 s budget at 15.18 s. A second timing from 01:58 to 02:01 UTC at a load average of 1.0 gave 7.74, 8.55 and 8.17 s for `tlp` and 14.33, 13.13 and 12.40 s for `ramp` in the same order.

### Whole sign-off run

We estimate the CI's `signoff run` on two cores from the one-core times above. The runs are the seven spec benches at seven corners, the 60 mismatch samples at the mean of the two measured samples of each bench (12.9 s for `tlp`, 14.9 s for `ramp`), and the faulted rows. `half_discharge_tlp` runs `tlp`, `half_discharge_vftlp` runs `vftlp`, `shorted_delay_resistor` runs `ontime` and `edge_detect_cap` runs `ramp`, each at seven corners, while `open_gate_via` needs only LVS. The faulted runs are counted at the times of the unfaulted design.

The build and the checks were timed on one core in a copy of the repository at commit aedbfce under `build/bench_times/tree`, at 01:32 UTC. `make` took 10.9 s, and `signoff run signoff/clamp_lv.toml --only drc,lvs,pex -j 1` took 27.1 s for both DRC decks, LVS and extraction together (14.4 s for extraction alone). Each fault rebuild is counted as one `make`, or 6 s of `make layout` for `open_gate_via`, and each faulted spec run as one more extraction.

| Part | Runs | One-core seconds |
|---|---|---|
| Spec benches at seven corners | 49 | 790 |
| Mismatch samples of `tlp` and `ramp` | 60 | 834 |
| Faulted rows at seven corners | 28 | 433 |
| Build | 1 | 11 |
| DRC, LVS and extraction | 1 | 27 |
| Fault rebuilds | 5 | 50 |
| Fault extractions and LVS | 5 | 63 |
| Total | | 2208 |

With the build and the first checks run before everything else and the rest shared evenly between two cores, the whole run takes about 1,120 s, or 19 minutes, against the budget of 45 minutes. The estimate leaves out signoff's own bookkeeping and the unit tests of `make test`. It holds only if the CI machine's cores are about as fast as these, and if every run took twice as long, as the slowest repeats above did, the whole run would take about 37 minutes.

### Earlier schematic run

On 2026-12-22 at 22:47 UTC the same benches on the schematic netlist, which has no parasitics, took 0.25 to 0.73 s per run at the five locked corners, with nearly the same numbers of time points as above. A run on the extracted netlist therefore costs 10 to 50 times as much. The transient decks use Gear integration with `reltol=1e-5` and the KLU solver (`.options klu`). On the layout of 22:29 UTC, the `tlp` run at tt took 14.3 s with the default solver and 4.3 s with KLU.
