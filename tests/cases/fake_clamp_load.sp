* Test fixture: fake_start_amps into VDD until fake_drop_at, then fake_end_amps
.subckt clamp_lv VDD VSS
Iload VDD VSS PWL(0 {fake_start_amps} {fake_drop_at} {fake_start_amps}
+ {fake_drop_at + 1n} {fake_end_amps})
Rgate gate VSS 1k

* x and d, which the trip and powered benches hold at the rail while they find their operating point
Rx VDD x 1k
Rd VDD d 1k
.ends
