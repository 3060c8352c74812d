* Test fixture: two current pulses into VDD, 50 ns flat with 1 ns edges, none between
.subckt clamp_lv VDD VSS
Iload VDD VSS PWL(0 0
+ {fake_first_at} 0 {fake_first_at + 1n} {fake_first_amps}
+ {fake_first_at + 51n} {fake_first_amps} {fake_first_at + 52n} 0
+ {fake_second_at} 0 {fake_second_at + 1n} {fake_second_amps}
+ {fake_second_at + 51n} {fake_second_amps} {fake_second_at + 52n} 0)
Rgate gate VSS 1k

* x and d, which the trip and powered benches hold at the rail while they find their operating point
Rx VDD x 1k
Rd VDD d 1k
.ends
