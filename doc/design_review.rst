Design review findings
======================

This table follows Design review of the clamp_lv plan, sections Serious findings and Minor findings, rows R15 to R24 of its section Review of the first sign-off and the changed plan, and row R29 of its section Review of the third landing. The last row, ``powered_retriggers``, is a row of our own. Each row names the case that fails, how serious it is, what the design does about it, and the tests or rows that cover it. Where a covering check is not built yet, the row names its item in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The timer window does not close. With the switching point on ``d`` at half the rail, the on-time at ``fast_hot`` and the release at ``slow_cold`` cannot both be met by one R_delay C_delay.
     - serious
     - The switching point on ``d`` was not moved to 0.8 of the rail. The sizer gives 0.44 to 0.70 of the rail over the five locked corners, and the runs on the extracted netlist give 0.49 to 0.54. The window was closed instead by the sizer's stage model, which follows the NAND and ``inv_p`` as ``d`` climbs in both end states, and by R_delay C_delay re-centred between the window's ends, with and without the kit's resistor TC. At tt the window is 0.808 to 0.819 us, and the sizer refuses an empty one. The timer end stays an open item, listed under ``greenrail:study:crossings`` in ``signoff/pending``.
     - timer-window-1 to timer-window-7, sizer-window-1, sizer-window-2 and sizer-stages-1 to sizer-stages-4, and the ``gate_on_time`` and ``powered_settle`` rows at every corner.
   * - R2
     - The powered clamp either misses the pulse or re-triggers itself for as long as the supply is on.
     - serious
     - A PMOS level detector against a weak, long NMOS load, and a slow gate fall from a weak last pull-down, bounded by the sizer's release check.
     - driver-release-1, driver-release-2, sizer-release-1 and sizer-release-2, the ``powered_retriggers`` row with powered-retriggers-1 to powered-retriggers-12 on its figure, the ``powered_settle`` row, and the ``tlp_peak_mismatch`` and ``ramp_current_mismatch`` rows.
   * - R3
     - The settle row sets a 10 uA idle limit at ``fast_hot``, which a short-channel PMOS pull-up would use up alone.
     - serious
     - Every PMOS that is off at idle is ``pfet_01v8`` at L of 0.18 um or more, and the sizer sums every off current against 5 uA.
     - idle-check-1 to idle-check-4, kit-idle-1 to kit-idle-5, sizer-idle-1 and sizer-idle-2, and the ``leakage`` and ``leakage_stretch`` rows.
   * - R4
     - The width rule assumes the gate at the rail, but in the very fast TLP the gate sits near half the rail through coupling.
     - serious
     - A coupling capacitor from VDD to ``gate``, and the discharge width, last pull-up and coupling capacitor solved together at ``slow_hot``.
     - discharge-gate-1, discharge-gate-2, discharge-vftlp-1 to discharge-vftlp-3, sizer-step-1, sizer-step-2 and sizer-predict-vftlp, the ``vftlp_peak`` row, and ``make proof`` with proof-limit-1 and proof-limit-2, which holds the predicted very fast TLP peak within 30 % of the extracted one at every configured corner (doc/proof.md).
   * - R5
     - Faults planted in the sizer's inputs make the sizer refuse the design, a patch to a generated file is overwritten, and one via of an array does not open a net.
     - serious
     - Size faults patch the code that writes checked sizes into the views, and the gate drive enters the discharge gate bus through one via group.
     - signoff's faults check with ``open_gate_via``, ``half_discharge_tlp``, ``half_discharge_vftlp``, ``shorted_delay_resistor`` and ``edge_detect_cap``. ``half_discharge_tlp`` stands in ``signoff/pending``, since half the width still meets the TLP row, and ``half_discharge_vftlp`` catches the same patch.
   * - R6
     - Equation 5.4 of On-Chip ESD Protection Design: Optimized Clamps, section 5.1.1.2, divides by V_DD as printed. V_DD is 0 in every unpowered bench, so its ratio check could never fail.
     - minor
     - The on-time is written as R C ln((V_ESD - V_x0) / (V_ESD - V_M)), and the sizer refuses V_x0 >= V_M.
     - detection-ontime-1 at V_DD = 0, and detection-ontime-3 to detection-ontime-5 on both sides of the bound.
   * - R7
     - One 2000 um kit instance has no model bin, and ngspice stops.
     - minor
     - The discharge device is written as repeated fingers of one bin, and the sizer refuses sizes outside the bins.
     - kit-bin-1 to kit-bin-10 just past each bin bound, and sizer-bins-1.
   * - R8
     - ``tlp.trigger_v`` measured the source, which equals the pin current on an unpowered rail.
     - minor
     - The trigger is the rail voltage when ``gate`` first passes 0.5 V.
     - The ``tlp`` bench with tlp-trigger-1 to tlp-trigger-4.
   * - R9
     - The powered clamp fires only once the rail has roughly doubled.
     - minor
     - The level detector of R2.
     - The ``powered_peak`` stretch row.
   * - R10
     - It was unclear which power state the binding 3.3 V TLP row means.
     - minor
     - None needed. The binding row is judged on the unpowered ``tlp`` bench, and the powered peak is a stretch row.
     - The ``tlp_peak`` and ``powered_peak`` rows.
   * - R11
     - The open gate via.
     - minor
     - Merged into R5.
     - As R5.
   * - R12
     - About 115 bench runs at a one-minute cap do not fit a 45-minute CI on two cores.
     - serious
     - ``tlp`` and ``ramp`` under 15 s each, every other bench under 45 s, fingers of 10 to 20 um, and stage times printed by ``make test``.
     - The stage times of every CI run, and Bench times, sections Wall time of one run and Whole sign-off run. There ``ramp`` took more than its 15 s at four of the seven corners, so that part of the fix is not met yet.
   * - R13
     - Straps sized for the 1.33 A TLP are a third too narrow for the 2 A very fast TLP.
     - minor
     - Each layer is sized for both pulses, keeping the wider.
     - straps-size-1 to straps-size-3, the current-density check ``make check-straps`` with its tests in tests/current_density.test and the fault ``narrow_strap``. The vias are counted but no cited limit judges them (``greenrail:check:current_density:vias`` in ``signoff/pending``).
   * - R14
     - Off current depends on the finger width, so a table made at one width misleads at another.
     - minor
     - The device tables are made at the drawn finger width, with the resistor's temperature coefficient taken per corner.
     - tables-off-1, tables-off-2 and tables-off-4 against fresh operating points, with fingers of 10 and 5 um in tables-off-1, and tables-off-3.
   * - R15
     - The ramp row breaks at fs, 125 C with high passives: 9.90 mA on the extracted netlist against 1 mA. At 0.6 to 0.9 V of rail the leakage of ``detect_p`` (4 um at L 0.18 um) with the ramp's small V_sg held ``o1`` up against the weak ``detect_n``, the switch pulled ``d`` down, ``a`` rose and the pull-up lifted ``gate``. The sizer's ramp check saw only the end supply at five corners.
     - serious
     - ``detect_p`` is drawn at L 0.25 um and 20 um wide, so that it leaks far less at small V_sg and still trips ahead of the NAND's input on ``x``. The sizer's tables gain sf and fs corners and a table of every logic device's I-V, and a stepped ramp check follows the rail from 0 V to ``vdd_max`` through the detector, the switch and ``d``, the NAND, ``inv_p`` and the driver at every table corner. The corner ``fs_hot_high_passives`` holds the row in CI. The stepped model tracks ngspice on the ramp current (8 % at ff, 125 C with high passives) but not on the earlier design's firing, which stays a listed miss.
     - ramp-solve-1 to ramp-run-4, sizer-ramp-stepped-1 (against ngspice) and sizer-ramp-stepped-2, the listed miss sizer-ramp-stepped-3, and the ``ramp_current`` row at ``fs_hot_high_passives`` and every other corner. The crossings study run that ended at 06:33 UTC puts the worst ramp at 0.18 mA (Corner crossings of clamp_lv, section Worst figures).
   * - R16
     - The very fast TLP row breaks at ss, 125 C with the MIM low: 4.007 V against 4.0 V. The configured ``slow_hot`` pairs ss with high caps, which couples 11 % more onto ``gate``.
     - serious
     - The sizer sizes the very fast TLP design at ``slow_hot_low_passives`` (ss, 1.0 V, 125 C, res and cap low), the nearest corner signoff takes, and to 85 % of the row's limit in place of 90 %, since the extracted peak ran 0.43 V above the sizer's own there. The discharge device grew from 326 to 396 fingers and the pull-up from 470 to 540 um.
     - The ``vftlp_peak`` row at ``slow_hot_low_passives`` and every other corner, and the sizer's very fast TLP tests. The extracted margin is 1.4 %, below the 5 % aim (Corner crossings of clamp_lv, section Margins at the configured corners).
   * - R17
     - The on-time row breaks at sf, 1.95 V, -40 C with low passives, and a step to 1.0 V at sf or ss, -40 C with low passives gives no on-time at all. The NAND's switching point on ``d`` is a ratioed weak PMOS against an LVT stack and drops with the PMOS corner.
     - serious
     - The timer ends at a Schmitt stage on ``d`` (``trigger_n``, ``trigger_series``, ``trigger_feedback``, ``trigger_p``) and a buffer to ``done``, which drives ``nand_pd`` and ``nand_nd``. The NMOS pair sets its rising threshold, which the sizer reads from the trigger tables at every table corner, sf and fs among them. At 1.95 V and -40 C the share moves from 0.734 at sf to 0.759 at fs, where the old NAND's fell from 0.54 to 0.49. In the crossings run dated 16:50 UTC the on-time at sf, 1.95 V, -40 C with low passives is 1.254 us (was 0.908 us), and the shortest on-time where there is one is 1.184 us at sf, 1.0 V, -40 C with low passives. For the bottom supply the sizer holds ``detect_p`` to a trip of at most 0.95 of ``vdd_min`` on top of ``vdd_min``, which keeps it at 30 um. A step to 1.0 V at ss, -40 C with low passives still gives no on-time, and the analysis stands in ``signoff/pending``.
     - ``gate_on_time`` at every configured corner, tables-trigger-1 to tables-trigger-5, sizer-stages-1 to sizer-stages-4, sizer-trip-3 and the listed miss sizer-trigger-1 (the share moves 0.025, over its 0.02). ``greenrail:study:crossings`` in ``signoff/pending`` and Corner crossings of clamp_lv, section Crossings that still break.
   * - R18
     - A Schmitt timer end would turn the ramp's partial dip of ``d`` into a full trigger.
     - serious
     - The stepped ramp check takes the Schmitt stage's falling threshold from the trigger tables at each step and refuses any step at which ``d`` falls below it. The ramp row runs over 30 mismatch samples at ``fast_hot_high_passives``, its worst configured corner. That row caught the first sizing of the stage, 1.147 mA in one sample, though the stage never flipped there. Below a 0.9 V rail the 0.42 um NAND stack left ``a`` at half the rail and the driver lifted the gate. The stack is now 2 um wide and the stepped ramp is held to 45 % of the row, and the worst sample of the sign-off of 15:59 UTC drew 0.306 mA.
     - ramp-run-2 (a ``d`` just above and just below the floor), sizer-ramp-floor-1, sizer-ramp-stepped-1 (against ngspice with the stage), sizer-ramp-stepped-2, sizer-ramp-stepped-4, the listed miss sizer-ramp-stepped-3, and the rows ``ramp_current`` and ``ramp_current_mismatch_worst``.
   * - R20
     - CI would not fit. Seven corners took 24.4 minutes pinned to two cores, and thirteen corners with a second block would take 70 minutes or more.
     - serious
     - Each run costs less before corners are added. ``ramp`` steps at 5 ns in place of 2.5 ns, ``ontime`` ends at 5 us in place of 8 us (the longest on-time in the study is under 3 us), ``vftlp`` ends at 11 ns and ``hbm`` at 200 ns. Saving only the probed nets made no measurable difference. Three corners were added, one for each mechanism the study found.
     - The stage times of every CI run, and the pinned two-core runs of 30.5 minutes for ten corners and 37.7 minutes with the two new mismatch rows in Corner crossings of clamp_lv, section CI time.
   * - R19
     - Gate oxide is overstressed in the detector and the NAND's inputs, not in the discharge device. With ``x`` near VSS at the 4 V very fast TLP peak, ``detect_p`` and ``nand_px`` see nearly the whole rail.
     - serious
     - The sizer prints every device's largest oxide voltage and field at the very fast TLP peak, from the kit's own ``toxe`` (4.148 nm NMOS, 4.23 nm PMOS). At the row's 4.0 V the thin NMOS on ``o1``, ``a`` and ``d`` see 9.64 MV/cm and the PMOS 9.46 MV/cm, against 5.54 MV/cm on the discharge gate. No published pulsed oxide limit for this node was found, so nothing judges the figures yet.
     - safe_area-hand-1 to safe_area-hand-3, safe_area-oxide-1 to safe_area-oxide-4, safe_area-worst-1 and safe_area-toxe-1 to safe_area-toxe-8, and ``greenrail:check:safe_area`` in ``signoff/pending``.
   * - R21
     - The fixes move the worst cases, so crossings that break after a mend are not those that broke before.
     - minor
     - The crossings study ran again after the timer end was mended (runs dated 16:50 and 17:20 UTC). It found a new break, a false operating point of the powered bench at tt, 1.0 V, 125 C with high res, which the powered and leak benches now avoid by finding their operating point by source stepping alone. The worst crossings of the trip, of the passing on-time and of the ramp are not corners, since CI on two cores took 68 minutes with the trip's as an eleventh corner.
     - ``make crossings``, Corner crossings of clamp_lv, sections Worst figures and Corners added, and ``greenrail:study:crossings`` in ``signoff/pending``.
   * - R22
     - The tests could not see a wrong pick. Flipping the ramp check's choice of worst corner, or a min for a max in the detection window, left every test green and changed the design. The on-time hand check took its share term from the code under test and accepted a swapped sense.
     - serious
     - The sizer's picks of a worst, least or greatest corner or design go through small procedures of their own, each tested with unequal values in both orders. The on-time hand check takes the switching share on ``d`` and the detector's reset point from ngspice sweeps, not from the code under test, and is also made where the share is far from one half.
     - pick-greatest-1, pick-least-1, pick-span-1, pick-nearest-1 and pick-ascending-1, sizer-ramp-2 to sizer-ramp-4, sizer-detect-1 and sizer-detect-2, and sizer-predict-ontime. That test works the on-time out by hand from ngspice sweeps of the NAND and the detector at tt and at ``fast_hot``, where the share is 0.71, and holds each part within 5 % and their sum within 2.5 %.
   * - R23
     - Bad domain files got through. NaN was refused only later and without naming its key, a repeated key was taken silently, and a file with an endless loop never returned.
     - minor
     - The domain reader refuses NaN, Inf and any value that is not a plain decimal number with its key, refuses a key given twice, evaluates the file in a safe interpreter that knows ``dict create`` alone and stops it after 100 commands, and ``bin/clampsizer`` writes nothing for a refused file.
     - domain-nan and, for each key, domain-NaN-, domain-Inf- and domain--Inf- with the key's name (domain-NaN-tlp_a, for example), domain-repeated_key, domain-endless, domain-commands-100 and domain-commands-101, domain-folder, domain-hex_value and domain-form-refused-1 to domain-form-refused-14, and domain-nothing-written- with each refused case's name (domain-nothing-written-endless, for example).
   * - R24
     - The discharge device runs beyond its model's range at the very fast TLP peak, with its drain at 4.0 V and its gate at 2.1 to 2.7 V, and nothing holds the drain below a snapback trigger.
     - serious
     - The sizer prints the discharge device's V_ds (4.00 V at the row's limit, 3.39 V at its own peak) and current density (0.505 mA/um) at the very fast TLP peak. Neither the references nor a search gave a published snapback trigger for a thin-oxide NMOS of this node, so the figure stands unjudged.
     - safe_area-hand-2, safe_area-judge-1 and safe_area-judge-3, and ``greenrail:check:safe_area`` in ``signoff/pending``.
   * - R29
     - The powered release passed 5 us in 5 of 30 mismatch samples at ``fs_cold_high_passives``.
     - serious
     - run's track moved away from ``d``, and the timer window takes each end 3 threshold sigmas out.
     - ``powered_settle_mismatch``, sizer-sigma-1, sizer-sigma-2 and sizer-shift-1.
   * - ``powered_retriggers``
     - Every locked corner at 1.95 V has low passives, so re-triggering with typical or high passives at 1.95 V is never signed off.
     - serious
     - Two corners of our own, ``fast_hot_high_passives`` and ``fast_cold_high_passives`` (ff, 1.95 V, high res and cap, 125 and -40 C), run every row in every sign-off, and the sizer's release check covers both.
     - The ``powered_retriggers`` row (at most 0 re-triggers) and the ``powered_settle`` row at every corner of every ``signoff run``, and sizer-release-1 and sizer-release-2. See the study below.

Powered release with high passives
----------------------------------

The case held for the design as it stood at 22:47 UTC. With the sizes of that hour, we ran the ``powered`` bench on the schematic at ff and 1.95 V with high passives from a one-off configuration that adds the two corners to the locked limits. At 125 C the clamp re-armed itself about every 1.8 us, counted 5 re-triggers and never settled, with 114 mA still flowing at 12 us and the rail held at 0.81 V. At -40 C it settled in 3.45 us.

We then made the corners part of ``signoff/clamp_lv.toml``, so every row is signed off there, and gave the sizer's release check the same two conditions. The redesign that followed (LVT devices in the NAND stack and ``inv_p``, a longer last pull-down) was sized against them. In the full sign-off of 00:36 UTC on the extracted netlist, ``powered`` counted no re-trigger at any of the seven corners, and the two high-passive corners settled in 3.13 and 3.24 us. The locked file itself is unchanged, since only the project's configuration adds corners.
