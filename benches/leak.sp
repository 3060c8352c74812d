* leak: clamp current at the operating point
Xdut vdd_pin 0 clamp_lv
Vsense vdd vdd_pin 0
Vsupply vdd 0 {vdd}

* Newton first, as in the powered bench, so that gmin stepping cannot settle
* on the poly resistor's false high-voltage point
.options itl1=500

.control
op
let idd_ua = i(vsense) * 1e6
print idd_ua
.endc
