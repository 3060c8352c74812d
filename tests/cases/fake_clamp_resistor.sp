* Test fixture: a resistor of fake_ohms across the rail, gate at VDD - fake_gate_offset
.subckt clamp_lv VDD VSS
Rclamp VDD VSS {fake_ohms}
Bgate gate VSS V = v(VDD, VSS) - {fake_gate_offset}

* x and d, which the powered bench holds at the rail while it finds its operating point
Rx VDD x 1k
Rd VDD d 1k
.ends
