* Test fixture: a resistor of fake_ohms across the rail, gate at VDD - fake_gate_offset
.subckt clamp_lv VDD VSS
Rclamp VDD VSS {fake_ohms}
Bgate gate VSS V = v(VDD, VSS) - {fake_gate_offset}

* x and d, which the trip and powered benches hold at the rail while they find their operating point
Rx VDD x 1k
Rd VDD d 1k
.ends
