* Test fixture: a 2 Ohm clamp with no gate net
.subckt clamp_lv VDD VSS
Rclamp VDD VSS 2

* x and d, which the trip and powered benches hold at the rail while they find their operating point
Rx VDD x 1k
Rd VDD d 1k
.ends
