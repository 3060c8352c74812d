* Test fixture: a load that settles at 2 us and a gate pulse at 3 us, then a node without a solution at fake_stop_at
.subckt clamp_lv VDD VSS
Iload VDD VSS PWL(0 1m 2u 1m 2.001u 0)
Bgate gate VSS V = v(VDD, VSS) * v(fraction, VSS)
Vfraction fraction VSS PWL(0 0 3u 0 3.001u 1 3.5u 1 3.501u 0)

* The source sets its node high when it is low and low when it is high, so
* the transient stops with a time step too small.
Rstall stall VSS 1
Bstall stall VSS V = time > {fake_stop_at} ? (v(stall, VSS) > 0.5 ? 0 : 1) : 0

* x and d, which the trip and powered benches hold at the rail while they find their operating point
Rx VDD x 1k
Rd VDD d 1k
.ends
