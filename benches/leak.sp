* leak: clamp current at the operating point
Xdut vdd_pin 0 clamp_lv
Vsense vdd vdd_pin 0
Vsupply vdd 0 {vdd}

* Source stepping alone, as in the powered bench, so that the operating point
* cannot settle on the poly resistor's false high-voltage point
.options noopiter gminsteps=0

.control
op
let idd_ua = i(vsense) * 1e6
print idd_ua
.endc
