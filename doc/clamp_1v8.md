# clamp_1v8

clamp_1v8 is the rail clamp of a 1.8 V domain, VDD 1.62 to 1.95 V from -40 to 125 C, with the currents and limits of clamp_lv. `domains/1v8.tcl` is its only input. `make DOMAIN=1v8` makes the device tables at the domain's own corners into `build/tables/clamp_1v8/`, sizes the block and draws it into `build/clamp_1v8/`, and `signoff run signoff/clamp_1v8.toml` signs it off on the same bench decks as clamp_lv, with the cell's name put in by `make`.

## Sizes

The sizer gives the same discharge device as for clamp_lv, 396 fingers of 10 um, and the same driver. Three devices differ.

| Device | clamp_lv | clamp_1v8 |
|---|---|---|
| `detect_p` | 10 um x 3 at L 0.25 um | 4 um x 3 at L 0.25 um |
| `r_detect` | 18.87 um | 21.19 um |
| `r_delay` | 112.52 um in 4 segments | 129.35 um in 5 segments |

The block is 5998 um2 against clamp_lv's 5962 um2.

## Sign-off

`signoff run signoff/clamp_1v8.toml -j 3`, run locally on three cores from 16:52 to 17:13 UTC on 2026-12-24, passed lock, rebuilt, LEF, LVS, DRC and extraction, and met every binding row at all ten configured corners. Its corners are the locked seven and three where the crossings study of clamp_lv found its worst figures, taken at this domain's supply ends. The crossings study itself has not been run on clamp_1v8.

| Row | Worst | At | Limit | Margin |
|---|---|---|---|---|
| `tlp_peak` | 1.845 V | `slow_cold` | at most 3.3 V | 44 % |
| `vftlp_peak` | 3.982 V | `slow_hot_low_passives` | at most 4.0 V | 0.46 % |
| `gate_on_time` | 1.334 us | `fast_hot` | at least 1 us | 33 % |
| `ramp_current` | 0.334 mA | `fast_hot_high_passives` | at most 1 mA | 67 % |
| `powered_settle` | 3.432 us | `fs_cold_high_passives` | at most 5 us | 31 % |
| `leakage` | 0.824 uA | `fast_hot_high_passives` | at most 50 uA | 98 % |
| `powered_retriggers` | 0 | every corner | 0 | |
| `tlp_peak_mismatch` | 1.691 V | tt, 30 samples | at most 3.3 V | 49 % |
| `ramp_current_mismatch` | 0.021 mA | tt, 30 samples | at most 1 mA | 98 % |

The very fast TLP row is measured with a 2 A current pulse whose edges are straight, 0 to 100 % in 125 ps (100 ps from 10 to 90 %). A smoother edge with the same 10 to 90 % rise, such as a Gaussian one, gives a higher peak and fails the row at `slow_hot_low_passives`.

The powered rows are measured with the rail supplied through 10 Ohm and the pulse from a current source. Behind a weaker supply the release takes longer.

The stretch rows `area` (5998 um2 against 4000) and `powered_peak` (3.516 V at `fast_cold` against 3.3 V) are missed, as for clamp_lv. Six of the seven faults were caught. `half_discharge_tlp` was not, since half the discharge device still holds the TLP row at 2.631 V, and it stands in `signoff/pending`.

On that run's report `make DOMAIN=1v8 proof` passed, with the worst deviation -18.4 % on the very fast TLP peak at `fs_cold_high_passives`, and `make DOMAIN=1v8 model-compare` passed with 10 figures within their tolerance.

clamp_1v8 is not part of `make test`. With both blocks the CI on two cores would take about 100 minutes, against the 60 minutes of the specification, so this sign-off stands only as the local run above. The detector's trip over mismatch, the ramp over mismatch at its worst corner and the powered release over mismatch, which clamp_lv holds as rows of its own, have no rows here yet.
