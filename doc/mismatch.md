# Mismatch of the trigger and the timer

CI holds five rows over fixed-seed mismatch samples on the extracted netlist. The TLP and ramp rows run 30 samples at tt, the ramp row runs 30 again at `fast_hot_high_passives` where the ramp current is greatest, the detector's own trip (`trip.step_v`, the least 1 ns step on the powered rail that turns the clamp on) runs 30 at `fast_cold`, where it trips last of the configured corners, and the powered release runs 20 at `fs_cold_high_passives`, where it is longest. `make mc RUNS=N` runs N samples of each of these at its own corners, and also the on-time at `fast_hot`, its shortest configured corner, from `benches/mismatch.toml`.

## CI rows on the present design

The pinned two-core clean-clone CI run started at 18:51 UTC on 2026-12-24 (commit 6d2d884) gave these spreads.

| Row | Corner | Samples | Least | Greatest | Sigma | Limit |
|---|---|---|---|---|---|---|
| `tlp_peak_mismatch` | tt | 30 | 1.6934 V | 1.6962 V | 0.66 mV | at most 3.3 V |
| `ramp_current_mismatch` | tt | 30 | 0.01883 mA | 0.02006 mA | 0.34 uA | at most 1 mA |
| `ramp_current_mismatch_worst` | `fast_hot_high_passives` | 30 | 0.2672 mA | 0.3052 mA | 10 uA | at most 1 mA |
| `trip_step_mismatch` | `fast_cold` | 30 | 1.1461 V | 1.1578 V | 2.4 mV | at most 1.35 V |
| `powered_settle_mismatch` | `fs_cold_high_passives` | 20 | 4.023 us | 4.383 us | 0.106 us | at most 5 us |

The powered release keeps 0.617 us of its 5 us at its worst sample, and 0.818 us at the nominal 4.182 us. It runs 20 samples in CI, not 30, because the same pinned CI with 30 samples, started at 19:52 UTC, took 57.0 minutes against 48.6 with 20. Those 30 samples gave 4.023 to 4.447 us, sigma 0.115 us.

## The powered release

After a powered pulse the clamp holds the rail at about 0.79 V through the bench's 10 Ohm, and the timer ends when `d` climbs to the Schmitt stage's rising threshold. At `fs_cold_high_passives` that rail and -40 C leave every device of the stage below its threshold, so the threshold sits close to the rail, and a few millivolts of mismatch in it move the release by a large share. On the schematic the stage flips with `d` at 0.87 of the sagged rail. On the extracted netlist of the earlier layout it flipped at 0.94, because `run`'s m1 track ran beside `d`'s and coupled 6.6 fF from `d` onto `run`. As `d` climbed, that coupling lifted `run` 58 mV above the rail, which kept the stage's feedback device on. With the same sizes, 1 to 6 fF between `d` and `run` in the schematic took the release from 3.50 us to 4.96 us.

We made two changes. The channel now keeps `run`'s track three tracks from `d`, which leaves 3.1 fF between them, most of it inside the stage's own devices. The sizer now places R_delay C_delay with the stage's rising threshold moved three of its mismatch sigmas against each end, up for the release and down for the on-time. It takes that sigma as the V_th sigmas of the stage's four devices in quadrature, from the kit's own mismatch figures, 11.5 mV against 9.47 mV over 40 copies of the stage in ngspice at tt on a 0.8 V rail (sizer-sigma-2). R_delay went from 118.48 to 112.52 um.

| Design | Run | Nominal | 30 samples | Sigma |
|---|---|---|---|---|
| landed layout and sizes | Design review of the clamp_lv plan, row R29 | 4.748 us | up to 5.107 us, 5 over 5 us | 0.186 us at another seed |
| new channel order, landed sizes | `signoff sim` ending at 15:49 UTC on 2026-12-24 | 4.350 us | 4.181 to 4.620 us | 0.119 us |
| landed channel order, R_delay at 112.52 um | `signoff sim` ending at 17:56 UTC | 4.562 us | 4.357 to 4.908 us | 0.155 us |
| present design | `signoff sim` ending at 18:32 UTC | 4.182 us | 4.023 to 4.447 us | 0.115 us |

The third row shows that the sizer's placement alone, on the landed layout, would have left 92 ns of room at the worst sample. Every run above started from the idle state, and none re-triggered.

One sample of the present design's 30 gave no release with the powered bench's maximum step at 50 ns, which we had tried for speed: halfway through the release the solver jumped to a false point of the kit's poly resistor with `d` at 167 V and the clamp held on. With the bench's 10 ns step the same sample settled in 4.103 us, and the bench keeps 10 ns.

The on-time at `fast_hot` over 30 samples of `make mc`'s seeds ran from 1.1605 to 1.2269 us, sigma 14 ns, against a nominal 1.1935 us (`signoff sim benches/mismatch.toml ontime --corner fast_hot --samples 30`, ending at 18:03 UTC).

## What the spread means

The unpowered `trigger_v` hardly moves. With every node at 0 V before the pulse, `b` is held low, so the 540 um last pull-up starts lifting the gate as soon as the rail passes its threshold, and a device of that size averages its mismatch away. The powered trip is set by the small detector devices and moves by a few mV per sigma at `fast_cold`, so the trip bench resolves it to 2.3 mV. The release moves by 0.115 us a sigma, since the Schmitt stage's threshold sits within 0.1 V of the sagged rail.

Not run: mismatch at crossings that are not configured corners.
