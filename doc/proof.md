# Proof of the sizer's predictions

The sizer predicts four figures of clamp_lv from its closed-form equations and the kit's device tables, at every corner of its tables, and writes them to `build/clamp_lv/predict.tcl`. `make proof` compares them with the extracted figures of the last sign-off run, which it reads from `build/signoff/clamp_lv/report.json` and the per-corner values beside it in `spec/values.csv`, with tcllib's json and csv packages. It prints a table of the predicted and extracted figure and the deviation of each at every configured corner, then every deviation beyond 30 % of the extracted figure. It fails on any such miss, on a figure or corner that it cannot find on either side, and on a report whose spec check did not run.

| Figure | Row whose values it reads | Prediction |
|---|---|---|
| `tlp.plateau_v` | `tlp_plateau` | W J(V, V) = 1.33 A with the gate on the rail, plus the drop across contacts and straps |
| `tlp.peak_v` | `tlp_peak` | equal to the plateau |
| `vftlp.peak_v` | `vftlp_peak` | the rail at which charge sharing onto the gate plus the pull-up's charge within the rise carries 2 A |
| `ontime.gate_on_us` | `gate_on_time` | detection, the timer of equation 5.8 of On-Chip ESD Protection Design: Optimized Clamps, section 5.1.1.2, with the Schmitt stage's rising threshold on `d`, and the gate's fall to half the rail |

`tlp_plateau` is a row of `signoff/clamp_lv.toml` with the TLP row's 3.3 V, added so that the plateau reaches `spec/values.csv`.

## What the predictions leave out

The TLP plateau takes the strap and contact resistance from the sizer's own model of the array, not from extraction, and the device current from the tables at the drawn finger width. It leaves out any drop of the gate below the rail, self-heating, and the kit's lack of a snapback model. The peak is taken equal to the plateau, so it leaves out the overshoot while the gate comes up on the 10 ns edge, which is largest at the cold corners.

The very fast TLP peak leaves out the resistance and capacitance of the extracted gate bus across the fingers, the drain junction's charging current, and any delay between the driver and the far fingers. It treats the gate as one node.

The on-time leaves out the wiring capacitance on `d`, the delays of the buffer, the NAND and `inv_p` once `d` has crossed, and the pull-down's falling current as the gate nears half the rail. All of these lengthen the extracted on-time, so the prediction reads short.

## Results

`make proof` on the report of the pinned clean-clone CI run started at 18:51 UTC on 2026-12-24 (SIGNOFF OPEN, every binding row met at all ten configured corners), run at 19:48 UTC.

| Figure | Deviation, least | Deviation, greatest | Worst corner |
|---|---|---|---|
| `tlp.plateau_v` | +3.6 % | +4.3 % | `fast_cold_high_passives` |
| `tlp.peak_v` | -10.3 % | +3.4 % | `fast_cold` |
| `vftlp.peak_v` | -18.6 % | -14.6 % | `fs_cold_high_passives` |
| `ontime.gate_on_us` | -22.6 % | -7.4 % | `slow_cold` |

No figure missed by more than 30 %. The on-time at `slow_cold` comes closest, 2.216 us predicted against 2.864 us extracted.

## The halved discharge device

The fault `half_discharge_tlp` halves the discharge width in the writer of the checked sizes, after the sizer has predicted the figures, so the predictions stay those of the full width. `signoff sim signoff/clamp_lv.toml tlp` on a copy with `tests/faults/half_discharge.patch` applied, finished at 22:21 UTC, gave a TLP peak of 2.363 V at tt and 2.631 V at `slow_hot`, against 1.700 and 1.844 V predicted. The proof's deviations on the two TLP figures then run from -25.1 % (`fast_cold`) to -30.6 %, and only `fast_hot` and `fast_hot_high_passives` (2.441 V against 1.694 V, -30.6 % on the peak and -30.5 % on the plateau) pass the 30 % line. So the proof catches the fault on its TLP figures, but by a hair, and at two corners only. We ran only the TLP bench on the patched copy, so the very fast TLP peak and the on-time of the halved device are not in this comparison. The TLP row itself still holds at 2.631 V of its 3.3 V, so `half_discharge_tlp` keeps its row in `signoff/pending`. The very fast TLP row catches the same patch in the fault `half_discharge_vftlp`.
