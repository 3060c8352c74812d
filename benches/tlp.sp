* tlp: tlp_a, 10 ns rise, 100 ns wide into VDD, unpowered
Xdut vdd_pin 0 clamp_lv
Vsense vdd vdd_pin 0

* The edges run 0 to 100 % in 12.5 ns, which is 10 ns from 10 to 90 %.
Itlp 0 vdd PWL(0 0 1.25n 0 13.75n {tlp_a} 101.25n {tlp_a} 113.75n 0)

* The tolerance, not the maximum step, resolves the trigger transient. At
* reltol=1e-4 the peak read at most 0.29 % below 1e-5 at the ten corners of
* signoff/clamp_lv.toml, with the plateau unchanged, in a third less time.
* KLU keeps the extracted netlist inside the bench's time budget.
.options method=gear reltol=1e-4 klu

.control
tran 0.5n 120n
meas tran peak_v max v(vdd)
meas tran plateau_v avg v(vdd) from=60n to=90n
meas tran trigger_v find v(vdd) when v(xdut.gate)=0.5 rise=1
.endc
