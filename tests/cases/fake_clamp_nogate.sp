* Test fixture: a 2 Ohm clamp with no gate net
.subckt clamp_lv VDD VSS
Rclamp VDD VSS 2

* x and d, which the powered bench holds at the rail while it finds its operating point
Rx VDD x 1k
Rd VDD d 1k
.ends
