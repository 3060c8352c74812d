* ramp: VDD ramped from 0 to vdd_max in ramp_us by a stiff source, held as long again
Xdut vdd_pin 0 clamp_lv
Vsense vdd vdd_pin 0
Vramp vdd 0 PWL(0 0 {ramp_us*1e-6} {vdd_max} {2*ramp_us*1e-6} {vdd_max})

* The run lasts the ramp and as long again at the top.
.csparam run_end = {2*ramp_us*1e-6}

* Gear integration keeps the capacitor currents in the pin current free of
* trapezoidal ringing, which would otherwise show as false microamperes.
* The peak is read off the time points. A maximum step of 20 ns read at most
* 0.25 % off a 5 ns step at the ten corners of signoff/clamp_lv.toml, in a
* third less time, and 5 ns had read 0.2 % below 2.5 ns.
.options method=gear reltol=1e-5 klu

.control
tran 20n $&run_end
let idd_ma = i(vsense) * 1e3
meas tran peak_ma max idd_ma
.endc
