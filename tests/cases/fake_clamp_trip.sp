* Test fixture: gate to fake_gate_high of the rail once VDD rises fake_trip above its settled value, then held
.subckt clamp_lv VDD VSS
Rload VDD VSS 10k

* settled rail, held through a run by a time constant of 1 s
Rsettled VDD settled 1g
Csettled settled VSS 1n

* The latch charges in about 1 ns once VDD passes the settled rail by
* fake_trip, and then keeps its charge for a second as the timer holds the
* real gate. A trial that does not start from a fresh operating point
* therefore finds the gate already high.
Bcharge VSS held I = 1m * (1 - v(held, VSS)) * (1 + tanh((v(VDD, settled) - {fake_trip}) / 0.1m)) / 2
Cheld held VSS 1p
Rheld held VSS 1g

Bgate gate VSS V = v(VDD, VSS) * {fake_gate_high} * v(held, VSS)

* x and d, which the trip and powered benches hold at the rail while they find their operating point
Rx VDD x 1k
Rd VDD d 1k
.ends
