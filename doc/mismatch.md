# Mismatch of the trigger and the timer

CI holds four rows over 30 fixed-seed mismatch samples on the extracted netlist. The TLP and ramp rows run at tt, the ramp row runs again at `fast_hot_high_passives` where the ramp current is greatest, and the detector's own trip (`trip.step_v`, the least 1 ns step on the powered rail that turns the clamp on) runs at `fast_cold`, where it trips last of the configured corners. Its worst crossing, sf at 1.95 V and -40 C with low passives, is not a configured corner (Corner crossings of clamp_lv, section Corners added), so `make mc` ran it there in the run below while it briefly was one. `make mc RUNS=N` runs N samples of each of these at its own corners, and also the on-time at `fast_hot` and the powered release at `fs_cold_high_passives`, the tightest configured corners of those rows, from `benches/mismatch.toml`.

## CI rows on the present design

The full `signoff run` of 15:59 UTC in the working tree, on the design with the Schmitt timer end and the 2 um NAND stack, gave these spreads over 30 samples each.

| Row | Corner | Least | Greatest | Limit |
|---|---|---|---|---|
| `tlp_peak_mismatch` | tt | 1.6982 V | 1.7008 V | at most 3.3 V |
| `ramp_current_mismatch` | tt | 0.0189 mA | 0.0202 mA | at most 1 mA |
| `ramp_current_mismatch_worst` | `fast_hot_high_passives` | 0.269 mA | 0.306 mA | at most 1 mA |
| `trip_step_mismatch` | `fast_cold` | 1.1461 V | 1.1578 V | at most 1.35 V |

The first sizing of the Schmitt stage, with a 0.42 um NAND stack, spread from 0.54 to 1.15 mA on the ramp at `fast_hot_high_passives` and failed the row. There the gate is held near 0.4 V by small devices in their subthreshold region, so the current follows their mismatch almost exponentially. With the 2 um stack the gate stays lower and the spread is 12 % of the nominal.

`make mc RUNS=30` ran again from 18:17 to 18:47 UTC on six cores, on the same design while `sf_cold_low_passives` was a configured corner, before the powered bench's operating point moved to source stepping. Its output is `build/mc.txt`.

| Figure | Corner | Least | Greatest | Sigma | Limit |
|---|---|---|---|---|---|
| `trip.step_v` | `sf_cold_low_passives` | 1.2586 V | 1.2703 V | 2.7 mV | at most 1.35 V |
| `ontime.gate_on_us` | `fast_hot` | 1.224 us | 1.280 us | 14 ns | at least 1 us |
| `ramp.peak_ma` | `fast_hot_high_passives` | 0.2687 mA | 0.3063 mA | 10 uA | at most 1 mA |
| `powered.settle_us` | `fs_cold_high_passives` | no figure in 7 of 30 samples | | | at most 5 us |

The powered release over mismatch is not measured. Three samples at `fs_cold_high_passives` stopped at their initial time point with "Timestep too small" on a piece of `gate`, and in four the clamp current still ended above 10 uA (sample 11 among them). Samples 1, 11 and 13 started from a false operating point of the poly resistor, with R_delay's inner nodes at some -220 V or below. Run again with the operating point from source stepping, which the powered bench now uses, they settled in 4.764, 4.639 and 4.687 us. The other four samples were not run again, and `make mc` was not run again after the change.

## Run on an earlier design

We ran `make mc RUNS=30` on 2026-12-23 from 07:06 to 07:20 UTC on all eight cores, on the extracted netlist of the design with 396 discharge fingers and `detect_p` of 20 um at L 0.25 um. That run read the configuration before the ramp row at `fast_hot_high_passives` was added, so its figures are not in it. The output is `build/mc.txt`, and the per-sample logs are under `build/mc/spec/`.

## Results

| Figure | Corner | Nominal | Least | Greatest | Sigma | Limit |
|---|---|---|---|---|---|---|
| `tlp.peak_v` | tt | 1.690 V | 1.6888 V | 1.6920 V | 0.72 mV | at most 3.3 V |
| `tlp.trigger_v` | tt | 1.0443 V | 1.04414 V | 1.04459 V | 0.14 mV | none |
| `ramp.peak_ma` | tt | 0.0158 mA | 0.01537 mA | 0.01629 mA | 0.23 uA | at most 1 mA |
| `trip.step_v` | `fast_cold` | 1.153 V | 1.1461 V | 1.1672 V | 4.3 mV | at most 1.35 V |
| `ontime.gate_on_us` | `fast_cold` | 1.044 us | 1.0318 us | 1.0565 us | 6.0 ns | at least 1 us |
| `powered.settle_us` | `fs_cold_high_passives` | 4.462 us | 4.154 us | 4.640 us, and one sample with no figure | 0.108 us over 29 | at most 5 us |

The trip and the on-time hold over every sample. The least on-time sample keeps 32 ns of the row's 1 us, which is the thin margin Corner crossings of clamp_lv reports at `fast_cold`.

## A sample that does not settle

Sample 20 of the powered release at `fs_cold_high_passives` gave no `settle_us`: the clamp current was still 42 mA at 12.1 us, with the rail held at 0.58 V through the 10 Ohm supply and the gate at 0.84 V. In the same run ngspice put `d` at 40 V, which no source in the bench can reach, so we suspect the simulation of that sample rather than the circuit, but we have not shown it. The sample stands as an open miss. It is not in CI, since `benches/mismatch.toml` serves `make mc` alone, and a row there that fails makes `make mc` exit with an error.

## What the spread means

The unpowered `trigger_v` hardly moves. With every node at 0 V before the pulse, `b` is held low, so the 540 um last pull-up starts lifting the gate as soon as the rail passes its threshold, and a device of that size averages its mismatch away. The powered trip is set by the small detector devices and moves by 4.3 mV per sigma at `fast_cold`, so the trip bench resolves it to 2.3 mV.

Not run: mismatch at crossings that are not configured corners.
