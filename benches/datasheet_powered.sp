* datasheet_powered: rail, gate and pin current of the tlp_a TLP on the rail powered through 10 Ohm
Xdut vdd_pin 0 clamp_lv
Vsense vdd vdd_pin 0
Vsupply supply 0 {vdd}
Rsupply supply vdd 10

Itlp 0 vdd PWL(0 0 1.25n 0 13.75n {tlp_a} 101.25n {tlp_a} 113.75n 0)

* Source stepping alone for the operating point with x and d held at the
* rail, as in the powered bench, because every method can settle on a false
* point of the kit's poly resistor with the clamp held on.
.options method=gear reltol=1e-5 klu noopiter gminsteps=0
.ic v(xdut.x)={vdd} v(xdut.d)={vdd}

.control
save v(vdd) v(xdut.gate) i(vsense)
tran 10n 8u
set wr_vecnames
set wr_singlescale
wrdata powered.txt v(vdd) v(xdut.gate) i(vsense)
let points = length(time)
print points
.endc
