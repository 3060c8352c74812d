* Test fixture: fake_load_ohms across the rail, gate pulsed from 0 to fake_gate_high of the rail
.subckt clamp_lv VDD VSS
Rload VDD VSS {fake_load_ohms}

* The gate is a fraction of the rail, so it crosses half of the rail when that
* fraction crosses 0.5, whatever the rail does during the pulse.
Bgate gate VSS V = v(VDD, VSS) * v(fraction, VSS)
Vfraction fraction VSS PULSE(0 {fake_gate_high} {fake_gate_at} 1n 1n {fake_gate_width} {fake_gate_period})

* x and d, which the trip and powered benches hold at the rail while they find their operating point
Rx VDD x 1k
Rd VDD d 1k
.ends
