* powered: vdd through 10 Ohm, then tlp_a of 100 ns TLP into VDD
Xdut vdd_pin 0 clamp_lv
Vsense vdd vdd_pin 0
Vsupply supply 0 {vdd}
Rsupply supply vdd 10

* The pulse is the tlp bench's and ends at 113.75 ns.
Itlp 0 vdd PWL(0 0 1.25n 0 13.75n {tlp_a} 101.25n {tlp_a} 113.75n 0)

* Gear integration keeps the microamperes of the pin current free of the
* trapezoidal ringing that follows the release, and the tight tolerance
* resolves the sub-nanosecond peak at the start of the pulse. KLU keeps the
* extracted netlist inside the bench's time budget.
*
* The operating point comes from source stepping alone (noopiter, gminsteps=0),
* with x and d held at the rail while it is found, which sets the idle state
* of every stage after them. The held nodes are released at the first time
* point. The kit's poly resistor has a voltage coefficient that drives its
* body resistance to zero and below at some 200 V across a 30 um piece, and
* every method without the held nodes settled on such a false point
* somewhere, with the clamp held on. Plain Newton and gmin stepping put the
* inner nodes of R_delay at 213 to 639 V at tt, 1.0 V, 125 C with high res,
* and source stepping alone put x at -6e13 V and d at 312 V at fast_cold on
* one extraction of the layout.
.options method=gear reltol=1e-5 klu noopiter gminsteps=0
.ic v(xdut.x)={vdd} v(xdut.d)={vdd}

* The run starts from the operating point at power, without uic, so the
* clamp is settled when the pulse arrives. Keep the maximum step at the 10 ns
* that the print step sets. With 50 ns one mismatch sample of 30 at
* fs_cold_high_passives jumped to a false point of the poly resistor in the
* middle of the release, d at 167 V and the clamp held on, and the same
* sample settled in 4.103 us with 10 ns.
.control
tran 10n 12.11375u
meas tran peak_v max v(vdd)

let after_us = (time - 113.75n) * 1e6
let idd = abs(i(vsense))
let points = length(time)

* Both release figures need the whole run, so a run cut short prints neither.
if time[points - 1] lt 12.11u
  echo settle_us and retriggers not measured: the run stopped early
else

  * settle time, only when the current ends below 10 uA, and zero when it
  * never rises to 10 uA after the pulse, since then there is no crossing
  let idd_after = vecmax(idd * (time gt 113.75n))
  if idd[points - 1] lt 10u
    if idd_after lt 10u
      let settle_us = 0
      print settle_us
    else
      meas tran settle_us find after_us when idd=10u fall=last from=113.75n
    end
  else
    echo settle_us not measured: the clamp current ends above 10 uA
  end

  * Rising crossings of the gate through half of the rail after the pulse.
  * The threshold follows the rail, because a clamp that re-arms itself
  * holds the rail near 0.8 V, where the gate never reaches half of vdd.
  let above = v(xdut.gate) gt (v(vdd) / 2)
  let rising = above[1, points - 1] gt above[0, points - 2]
  let late = time[1, points - 1] gt 113.75n
  let retriggers = floor(mean(rising * late) * (points - 1) + 0.5)
  print retriggers
end
.endc
