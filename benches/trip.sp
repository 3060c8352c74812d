* trip: vdd settled through a stiff source, then the least 1 ns step on top of it that turns the clamp on
Xdut vdd 0 clamp_lv
Vsupply supply 0 {vdd}
Vstep vdd supply PWL(0 0 1n 0)

* The search reads no microamperes, so reltol=1e-4 is enough. It moves the
* trip by about 1 mV from 1e-5 on the schematic and halves the time points.
* The plain Newton iterations of the operating point do not converge on the
* extracted netlist, so noopiter goes straight to gmin stepping, which cuts
* each trial's operating point at tt from 1.7 s to 0.6 s. noinit keeps the
* table of 21,000 nodes at the start of every trial out of the log.
*
* Every trial finds its operating point with x and d held at the rail, as the
* powered bench does, which keeps it off the false points of the kit's poly
* resistor. At fast_cold it also cut the gmin stepping of 11 trials from 3,124
* iterations to 462 and the run from 50 to 38 s, with the same trip.
.options method=gear reltol=1e-4 klu noopiter noinit
.ic v(xdut.x)={vdd} v(xdut.d)={vdd}

* The clamp counts as on when the gate passes half of the stepped rail, vdd
* plus the step, as in the ontime and powered benches. A step that does not
* trip couples the gate to about a fifth of the rail through C_couple, and
* one that trips takes it to the rail within 20 ns, so the line between them
* is clear. A threshold on the clamp current would move with the discharge
* width and the supply.
*
* Each trial is one transient that starts from the operating point at vdd,
* without uic, so it begins settled whatever the trial before it left, and
* alter changes only the step, so a mismatch sample keeps its draw. The
* coarse grid assumes that a larger step never trips less. It brackets the
* trip within 0.3 V and seven halvings bring the bracket to 2.3 mV, which
* makes at most 13 trials. Mismatch moves the trip by a few mV at tt, so a
* coarser bracket would give every sample the same figure.
.control
let grid_first = 0.3
let grid_step = 0.3
let grid_last = 1.8
let resolution = 2.5m
let budget = 13
let window = 100n

let settled = @vsupply[dc]
let passed = -1
let tripped = -1
let trial_v = grid_first
let trials = 0
let searching = 1

* Every reading is made here, outside the trial's own plot, which is
* destroyed after each trial together with anything first made in it.
let half = 0
let last = 0
let start_over = 0
let peak_over = 0
let gate_peak = 0

while searching
  alter @vstep[pwl] = [ 0 0 1n $&trial_v ]
  let half = (settled + trial_v) / 2

  * A trial stops where the gate passes half of the rail, since the rest of
  * a trial that trips costs twice the time points of one that does not.
  * The condition takes a number, because one on a second node reads 0 once
  * the plot it was set in is destroyed.
  delete all
  save v(xdut.gate)
  stop when v(xdut.gate) > $&half
  tran 1n $&window 0 5n
  let trials = trials + 1

  * Readings of this trial start from values that no reading can have. A
  * trial that stops at its first point has scalars, so nothing is indexed.
  let last = -1
  let start_over = 1e30
  let peak_over = -1e30
  let gate_peak = -1e30
  let last = vecmax(time)
  let start_over = mean((v(xdut.gate) - half) * (time le 0)) * length(time)
  let peak_over = vecmax(v(xdut.gate) - half)
  let gate_peak = vecmax(v(xdut.gate))
  destroy all

  * trial checks
  let searching = 1
  if (last lt window * 0.999) and (peak_over le 0)
    echo step_v not measured: the $&trial_v V trial did not run to the end of its window
    let searching = 0
  end
  if start_over gt 1e29
    echo step_v not measured: the gate of the $&trial_v V trial was not read
    let searching = 0
  end
  if (start_over ge 0) and (start_over lt 1e29)
    echo step_v not measured: the gate is above half of the rail at the operating point
    let searching = 0
  end
  if searching
    if peak_over gt 0
      echo trip: the $&trial_v V step turns the clamp on and the gate passes $&half V
      let tripped = trial_v
    else
      echo trip: the $&trial_v V step leaves the clamp off and the gate peaks at $&gate_peak V
      let passed = trial_v
    end
  end

  * next step, from the grid until a step trips and then by halving
  if searching
    let searching = 0
    if tripped lt 0
      if trial_v ge grid_last - grid_step / 100
        echo step_v not measured: no step up to $&grid_last V turns the clamp on
      else
        let trial_v = trial_v + grid_step
        let searching = 1
      end
    else
      if passed lt 0
        echo step_v not measured: the lowest step of the grid already turns the clamp on at $&grid_first V
      else
        if tripped - passed le resolution
          let step_v = tripped
          print step_v
        else
          let trial_v = (passed + tripped) / 2
          let searching = 1
        end
      end
    end
  end

  if searching
    if trials ge budget
      echo step_v not measured: the search used its $&budget trials
      let searching = 0
    end
  end
end
.endc
