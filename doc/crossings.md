# Corner crossings of clamp_lv

The five locked corners tie the passives to the process and leave sf and fs out, so a row met at every configured corner can still break somewhere the specification's ranges allow. The crossings study runs every bench of `signoff/clamp_lv.toml` at each crossing of process (tt, ss, ff, sf, fs), supply ends (1.0 and 1.95 V), temperature ends (-40 and 125 C), and res and cap corners (low and high, each on its own), on the extracted netlist. It runs outside CI.

    make crossings JOBS=6

`benches/crossings.tcl` reads the configuration and its limits, writes one deck for each bench and crossing the way signoff writes its own, runs them over the cores it is given, and writes `build/crossings/report.md` and `results.csv`. signoff takes res and cap only both low or both high, so the study builds the model header itself, from the kit's `parameters_res_*`, `parameters_cap_*` and `rescap/res_*__cap_*` files, which exist for every mixed pair. At the two crossings where we compared it with signoff's own runs of the same netlist, `slow_hot` and `fast_hot` on the ramp bench, the figures agreed to every printed digit.

Every figure of every crossing of the last study is in `doc/crossings_results.csv`, from the `results.csv` of the two runs below, merged as its first line says.

## What runs where

| Bench | Crossings | Why |
|---|---|---|
| `ontime`, `powered` | 80 | every process, supply, temperature, res and cap |
| `tlp`, `vftlp`, `hbm`, `ramp` | 40 each | the deck never uses `vdd`, so the supply cannot bear on it |
| `leak` | 20 | both of its rows are set at 1.95 V and 125 C |

The mismatch rows are left to signoff, which runs their samples in every CI run, and the area row has no bench. The `trip` bench joined the configuration after the run below, for its mismatch row alone, so the study now runs it at 80 crossings too and records its figure without judging it.

The study runs the `trip` bench at all 80 crossings too and records its figure, which no row of the study judges, since its row `trip_step_mismatch` carries samples.

## Worst figures

The run dated 16:50 UTC on 2026-12-23 made 420 runs with none failed, on six cores in 2790 s, for the design with the Schmitt timer end and the 2 um NAND stack (commit "NAND stack 2 um wide and the stepped ramp held to 45 % of its row"). It showed a false operating point in the powered bench at tt, 1.0 V, 125 C with high res (see below), so after that bench and `leak` gained their operating-point option we ran those two benches again at their 100 crossings (run dated 17:20 UTC, six cores, 847 s, none failed). The present design moved `run`'s channel track away from `d` and shortened R_delay from 118.48 to 112.52 um, so we ran `ontime` and `powered` again at their 80 crossings on its extracted netlist (run dated 17:32 UTC on 2026-12-24, four cores, 1777 s, none failed), with `make crossings`'s `-benches ontime,powered`. The other benches were not run again on the present design. The table takes `ontime` and `powered` from that run, `leak` from the second and the rest from the first.

| Row | Limit | Worst | Margin | Where |
|---|---|---|---|---|
| `tlp_peak` | at most 3.3 V | 1.926 V | 1.374 V | ss, -40 C, res and cap low |
| `vftlp_peak` | at most 4.0 V | 3.991 V | 0.009 V | ss, 125 C, cap low (res low or high) |
| `gate_on_time` | at least 1 us | no value | broken | four crossings at 1.0 V and -40 C (below) |
| `gate_on_time`, where it has a value | at least 1 us | 1.140 us | 0.140 us | sf, 1.95 V, -40 C, res and cap low |
| `ramp_current` | at most 1 mA | 0.291 mA | 0.709 mA | sf, 125 C, res and cap high |
| `powered_settle` | at most 5 us | 4.175 us | 0.825 us | fs, 1.0 V, -40 C, res and cap high |
| `leakage` | at most 50 uA | 0.824 uA | 49.2 uA | ff, 1.95 V, 125 C, res high, cap low |
| `powered_retriggers` | at most 0 | 0 | 0 | none anywhere |
| `hbm_peak` (stretch) | at most 3.3 V | 2.051 V | 1.249 V | ss, -40 C, res and cap low |
| `powered_peak` (stretch) | at most 3.3 V | 3.744 V | -0.444 V | ss, 1.95 V, -40 C, res and cap low |

The least step that turns the clamp on lies between 0.600 V (fs, 1.0 V, 125 C, high passives) and 1.263 V (sf, 1.95 V, -40 C, low passives), all below the 1.35 V of `trip_step_mismatch`.

## Crossings that still break

| Row | Crossing | Figure | What happens |
|---|---|---|---|
| `gate_on_time` | ss, 1.0 V, -40 C, res and cap low | no value | on the earlier layout, `detect_p` lifted `o1` only to about 0.75 V, and the switch took `d` down to 0.34 V, not below the Schmitt stage's falling threshold, before `x` recovered through the short R_detect C_detect of low passives |
| `gate_on_time` | ss, 1.0 V, -40 C, res low and cap high | no value | the switch takes `d` down to 0.12 V, but `trigger_p`, below its threshold, lifts `run` only to about half the rail before `d` climbs back, so `done` never falls |
| `gate_on_time` | ss, 1.0 V, -40 C, res high and cap low | no value | not looked at further |
| `gate_on_time` | sf, 1.0 V, -40 C, res and cap low | no value | the gate peaks at 0.45 V, under half the rail |
| `powered_peak` (stretch) | 33 crossings, all at 1.95 V, mostly at -40 C | up to 3.744 V | the stretch row of the powered TLP |

Three of the four on-time breaks are new with the present channel order. On the extracted netlist of the earlier order, the 6.6 fF between `d` and `run` carried `run` up with `d` after the switch let go, and the stage flipped: at ss with mixed passives the gate then stayed on for 2.47 and 2.13 us. At sf with low passives the gate rose only at 0.441 us and fell at 1.184 us, which the on-time bench, counting from the step, read as 1.184 us, though the gate was on for 0.74 us. The same coupling held `run` up at the end of a powered release and made it 0.4 us longer at `fs_cold_high_passives` (Mismatch of the trigger and the timer, section The powered release). We kept the new order, since that row is binding at a configured corner, and the bottom step at -40 C stays an open item.

In the first run the powered bench also gave no settle time at tt, 1.0 V, 125 C with high res (cap low and cap high). Its operating point had put the inner nodes of R_delay at 213 to 639 V and `d` at -1.13 V, with the clamp held on from the start. That is a false point of the kit's poly resistor, whose voltage coefficient drives the body resistance to zero and below at some 200 V across a 30 um piece, and ngspice's gmin stepping had settled on it. The powered and leak benches now find their operating point by source stepping alone (`noopiter gminsteps=0`), which raises the supply from 0 V and stays on the true branch. With 500 plain Newton iterations first, as we tried before, both crossings started from the true point and settled in 3.12 and 3.64 us, but three mismatch samples at `fs_cold_high_passives` still found the false point; source stepping gave all three a settle time.

The bottom step stands in `signoff/pending` under `greenrail:study:crossings`. At 1.0 V and -40 C every device of the detector and the switch runs near its threshold. On the extracted netlist at that crossing no `detect_p` from 12 to 60 um fired, a wider switch loads `o1` and also lost the locked `slow_cold` corner, and on the sizer's stepped ramp a `detect_p` wider than 30 um takes `d` below the stage's falling threshold at ff and fs, 125 C with high passives, which would fire the clamp on a power-up ramp.

## What changed in the design

The timer now ends at a Schmitt stage on `d` whose rising threshold the NMOS pair `trigger_n` and `trigger_feedback` sets. At 1.95 V and -40 C the sizer's rising share moves from 0.734 of the rail at sf to 0.759 at fs, where the old NAND's switching point fell from 0.54 to 0.49.

| Row | Crossing | Before | After |
|---|---|---|---|
| `gate_on_time` | sf, 1.95 V, -40 C, res and cap low | 0.908 us | 1.254 us |
| `gate_on_time` | ss, 1.95 V, -40 C, res and cap low | 0.992 us | 1.309 us |
| `powered_settle` | fs, 1.0 V, -40 C, res and cap high | 4.462 us | 4.755 us |
| `ramp_current` | sf, 125 C, res and cap high | 0.177 mA | 0.291 mA |
| `vftlp_peak` | ss, 125 C, cap low | 3.943 V | 3.991 V |

The first sizing of the Schmitt stage failed `ramp_current_mismatch_worst` in CI, 1.147 mA in one sample of 30 at `fast_hot_high_passives`. The stage never flipped. Below a 0.9 V rail `x` lags the ramp by some 0.17 V, and the NAND stack of 0.42 um left `a` at about half the rail, so `inv_n` held `b` down and the 540 um pull-up lifted the gate to 0.44 V against the weak pull-down. The stack is now 2 um wide, which took that sample from 1.70 to 0.32 mA on the extracted netlist, and the sizer holds its stepped ramp to 45 % of the row. The wider stack moves the NAND's trip on `x` away from the detector's, so the sizer now holds `detect_p` between a ceiling on its powered trip and a limit on its trip on the bottom supply. That gives 30 um, as before.

## Corners added

The corners of earlier studies stay, and this study adds none.

| Corner | Process, supply, temperature, passives | Row it holds |
|---|---|---|
| `fs_hot_high_passives` | fs, 1.95 V, 125 C, high | `ramp_current` (earlier run) |
| `slow_hot_low_passives` | ss, 1.0 V, 125 C, low | `vftlp_peak` |
| `fs_cold_high_passives` | fs, 1.0 V, -40 C, high | `powered_settle` |

Three worst crossings are not corners, because of CI's time. With `sf_cold_low_passives` (sf, 1.95 V, -40 C, low passives), where the detector trips last at 1.263 V, as an eleventh corner carrying the trip row's 30 samples, the clean-clone CI on two cores took 68 minutes, 53 of them in the rows. A trip search there takes about twice as long a sample as at `fast_cold`. We took the corner out again, and the trip row's samples run at `fast_cold`. The shortest passing on-time of the present design, 1.140 us at sf, 1.95 V, -40 C with low passives, is 4 % under the 1.193 us of `fast_hot`. The ramp's worst crossing, 0.291 mA at sf, 125 C with high passives, is within 2 % of `fast_hot_high_passives` (0.285 mA), where the ramp's mismatch row already runs. The trip's and the ramp's stand in `signoff/pending` under `greenrail:study:crossings`. The other rows' worst crossings sit at a configured corner (`vftlp_peak`, `powered_settle`, `leakage`) or at ss, -40 C with low passives (`tlp_peak`, `hbm_peak`), where the bottom step breaks the on-time.

## Margins at the configured corners

From the pinned clean-clone CI run started at 18:51 UTC on 2026-12-24, on the present design. Every row was met at all ten corners.

| Row | Worst | At | Margin |
|---|---|---|---|
| `tlp_peak` | 1.850 V | `slow_cold` | 44 % |
| `vftlp_peak` | 3.990 V | `slow_hot_low_passives` | 0.2 % |
| `gate_on_time` | 1.193 us | `fast_hot` | 19.3 % |
| `ramp_current` | 0.284 mA | `fast_hot_high_passives` | 72 % |
| `ramp_current_mismatch_worst` | 0.305 mA | `fast_hot_high_passives`, sample 27 | 69 % |
| `powered_settle` | 4.182 us | `fs_cold_high_passives` | 16.4 % |
| `powered_settle_mismatch` | 4.383 us | `fs_cold_high_passives`, sample 15 of 20 | 12.3 % |
| `leakage` | 0.824 uA | `fast_hot_high_passives` | 98 % |

`vftlp_peak` stays below the 5 % we aim for. The very fast TLP peak rose from 3.943 V with the Schmitt timer end's changes, the wider NAND stack and the Schmitt stage among them, and we have not separated their shares.

## CI time

Clean-clone `.ci/run` runs, each pinned to cores 0 and 1 with `taskset -c 0,1` while other cores ran other work, all of them for clamp_lv. The first two came before the Schmitt timer end, the third had `sf_cold_low_passives` as an eleventh corner with the trip row's samples there, and the fourth added our own layout checks and the proof.

| Stage | 06:04 UTC, ten corners | 07:20 UTC, with the trip and the ramp at its worst corner | 506227c, eleven corners | 22:33 UTC, ten corners |
|---|---|---|---|---|
| unit tests | 126 s | 132 s | 229 s | 246 s |
| build | 35 s | 35 s | 63 s | 76 s |
| own layout checks and proof | | | | 2 s |
| `signoff run`, rows | 1233 s | 1721 s | 3185 s | 2272 s |
| `signoff run`, faults | 436 s | 376 s | 600 s | 480 s |
| `make test` in all | 1831 s | 2265 s | | 3077 s |
| `.ci/run` in all | 30.5 min | 37.7 min | 68 min | 51.3 min |

The second run added two rows of 30 samples each, `trip_step_mismatch` at `fast_cold` and `ramp_current_mismatch_worst` at `fast_hot_high_passives`, which cost about eight minutes. Before adding corners we cut the cost of each run. `ramp` steps at 5 ns in place of 2.5 ns, which read 0.2 % lower at one crossing. `ontime` ends at 5 us in place of 8 us, since the longest on-time in the study is under 3 us, and `vftlp` ends at 11 ns and `hbm` at 200 ns. Saving only the probed nets made no difference we could measure.

The runs below, on 2026-12-24 and pinned the same way, are of the landed design and of the present one with `powered_settle_mismatch`. For that row's runs, `tlp` runs at reltol=1e-4, `ramp` at a 20 ns maximum step, and the trip search finds each trial's operating point with `x` and `d` held at the rail, and the unit tests run on one core beside the rest of `make test`, so their time no longer adds to it.

| Stage | 15:22 UTC, landed design | 18:51 UTC, 20 release samples | 19:52 UTC, 30 release samples |
|---|---|---|---|
| unit tests | 241 s | about 360 s, beside the rest | 369 s, beside the rest |
| build | 72 s | 59 s | 65 s |
| own layout checks | 3 s | 3 s | 3 s |
| `signoff run`, rows | 2614 s | 2382 s | 2770 s |
| `signoff run`, faults | 592 s | 468 s | 580 s |
| `make test` in all | 3524 s | 2914 s | 3422 s |
| `.ci/run` in all | 58.7 min | 48.6 min | 57.0 min |

The landed design failed the run of 15:22 UTC at signoff's lock check, since the locked limits of clamp_xd were not yet copied into `signoff/`, and its times are those of the full run all the same. The configuration keeps 20 release samples, at 48.6 minutes. The same run times on the same machine moved by some 10 % between runs, as the faults' 468 and 580 s show, so we read these as about 49 and 57 minutes. The second block of phase 2 will need the per-run cost cut again before it can sign off beside clamp_lv.
