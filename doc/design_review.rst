Design review
=============

The plan was reviewed before any circuit work, the first circuit was reviewed against the specification once it worked at typical, and the changes that repaired it were reviewed again before the design built on them. Each review worked concrete failing cases through the design. Each case below gives the failing case, its severity, the fix taken or the reason for none, and the test or run that covers it. Figures are from sign-off runs (``signoff run signoff/beckon_lux.toml``), with the fast-adapt switch open and the element settled, on the extracted cores with the schematic bias network and buffers. The element, leakage and bias-unit benches run on schematic copies of the cores. The cases of the first four reviews give the figures of the revision that closed them, as tt / ss / ff over the three corners of that time. The last two reviews give this revision's figures as tt / ss 0 C / ss 70 C / ff, and the datasheet gives this revision's figure of every row.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - At ff 70 C, 1 nA, the adapted output falls under the telescopic cascode's floor. The gm/ID tables confirm it: an area-matched lv nMOS needs under 0.07 V of gate-source voltage for 1 nA there, so V_GS,n + V_GS,fb stays far below 8 VT.
     - serious
     - The amplifier is a folded cascode, so the adapted level no longer has to clear a cascode stacked on Qn. Qn's source sits on a low-impedance rail near 0.23 V.
     - ``dc_sweep`` prints the saturation margin of Qn, Qp, Qcas and Qsink over 1 to 100 nA (see Operating point). The tightest is 28.1 mV (Qp at ss), and 12.5 mV (Qcas) at the ss transistor and bcs passives crossing (``make crossings``).
   * - R2
     - A single lv element adapts in tens of microseconds at ff 70 C, and a slow one fails start-up at ss 0 C.
     - serious
     - Antiparallel 0.3/0.5 um pMOS with wells on vdd, whose body effect is deepest at ff, where vo sits lowest. The fast-adapt switch sets the state at power-up.
     - ``element``: rows ``adaptation_time_fast`` and ``adaptation_time_slow``, 36.7 / 725.1 / 1.04 ms (``signoff sim`` with ``--schematic``, Mdn 0.15/0.13 um).
   * - R3
     - The element's capacitance across C2 lowers the divider ratio.
     - serious
     - The element is 0.3 um wide, and C2 plus Ce is read from the bench.
     - ``element``: A_div of 10.0 at every corner.
   * - R4
     - The damping formula lacked a slope factor, and the amplifier current was set for too small a load.
     - serious
     - The amplifier carries 10 nA from whole bias units, with one MIM unit cell on vo beside C2's two.
     - ``step_1n``: overshoot 0.73 / 0.27 / 0.66 %. ``ac_1n``: 26.8 / 26.5 / 25.6 kHz.
   * - R5
     - Nothing conducts when vf is above vo, so recovery after a flash takes tens of seconds.
     - serious
     - The second pMOS of the element conducts from vf to vo.
     - ``make flash``: see D5.
   * - R6
     - Qn's mismatch reaches vo multiplied by n_fb.
     - serious
     - Qn is 0.6 um2 and Qfb 0.4 um2. The load and sink are long pMOS-ratioed units.
     - ``offset_spread``, 30 samples: 8.80 / 8.57 / 9.96 mV.
   * - R7
     - The start-up figure could not see the output.
     - minor
     - ``lock_us`` also requires every output to follow its amplifier output within 10 mV, which holds only inside the buffer's range.
     - ``startup``: 52.2 / 490.6 / 490.6 us, where 490 us is the release of ``adapt_n`` (D2).
   * - R8
     - The transient-gain margin was overstated.
     - minor
     - A_div of 10, and no noise sources in the step, DC and AC benches.
     - ``step_1n``: 687.7 mV/dec at ss, the lowest corner.
   * - R9
     - A minimum MIM square breaks MIM.f.
     - minor
     - Every unit cell is 5.8 um wide.
     - ``signoff run signoff/core4.toml``: zero DRC errors on the drawn cores.
   * - R10
     - Equation 23 of Delbrück and Mead overstates the noise here.
     - minor
     - The model integrates each source, shot and flicker noise alike, through its own transfer to vo.
     - ``model`` bench: the integrated noise at 1 nA reads 0.56 / 0.58 / 0.54 % against 0.58 / 0.59 / 0.57 % from ``.noise``, where equation 23 gives 2.26 / 2.61 / 1.78 %.
   * - S1
     - Start-up is tested only at 1 nA, but at 100 nA the element has less voltage to charge vf.
     - held
     - ``startup_100n`` runs at 100 nA. The fast-adapt switch removes the dependence on the element.
     - ``startup_100n``: 490.6 / 490.6 / 44.3 us.
   * - S2
     - A buffer that runs out of range at 100 nA passes every row, because clipping lowers the static gain and the overshoot.
     - held
     - ``dc_sweep`` holds every output to its amplifier output over 1 to 100 nA (``follow_100n``), and ``step_100n`` holds the transient gain at 100 nA to 350 mV/dec (``gain_100n``).
     - ``follow_100n``: at most 0.25 mV. ``gain_100n``: 738 mV/dec at ss.

Review of the first circuit
---------------------------

The first circuit changed the plan: a folded cascode whose four input sources shared a rail fed by a pMOS mirror, a fast-adapt switch across the element, and bias ratios carried by pMOS units.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1
     - A 10 mV sine on vdd at tt, 1 nA, switch open, gave 24 to 25 mV peak to peak on every output, because the rail followed the supply and the divider multiplied it by ten.
     - serious
     - The rail is an nMOS source follower on a tap of a ground-referenced resistor string, with its drain cascoded. Qfb's drain sits on a cascode instead of vdd, and vcas is a string tap.
     - ``ripple``: row ``supply_ripple`` (at most 0.25 V/V at 1 and 10 kHz), 0.053 / 0.075 / 0.066 V/V. ``bias_units``: the rail moves 0.0026 V/V with the supply.
   * - C2
     - A tenfold step on channel 1 dipped channel 2 by 9.5 mV through the shared 110 kohm rail.
     - serious
     - The rail's source impedance is about 6 kohm.
     - ``crosstalk``: row ``crosstalk_step`` (at most 3 mV), 0.57 / 0.56 / 0.64 mV, and the same on the drawn cores alone (``core4_crosstalk``).
   * - C3
     - With the switch open, leakage into vf was 2 to 12 times the element's zero-bias current, and the benches judged the switch-closed state.
     - serious
     - The switch is merged into the element's Mdn with its gate tied to vo, Qfb's drain is cascoded, Qfb is 1.2/0.33 um, and C1 and C2 are doubled so that the element conducts twice as much. Every bench starts from the open, settled state.
     - ``leakage``: stretch row ``leakage_share``, 12 / 12.6 / 94 %. ``settle``: vf - vo of +3.3 / -2.4 / +24.1 mV.
   * - C4
     - No operating point at ss 0 C with the switch open, and a silent transient fallback that once read 6.4 MHz of bandwidth.
     - serious
     - The cause was C9. Every bench's post step refuses a run whose log shows the transient fallback.
     - ``settle``: row ``adapted_state``, operating point against a 5 s settled transient, 0.007 / 0.198 / 0.0005 mV. ``ac_1n`` and ``noise_1n`` are measured at ss.
   * - C5
     - The adaptation time read 0.43 ms at ff 70 C and 1.14 V, under its 0.5 ms floor.
     - moderate
     - The element is 0.5 um long and C2 is doubled.
     - ``element``: row ``adaptation_time_crossing``, 1.16 ms at ff 70 C and 1.14 V.
   * - C6
     - The light range is narrower than the part suggests: overshoot of 35 to 41 % at 100 pA, and a dark current near 100 pA at ff 70 C.
     - moderate
     - The datasheet states the range, the dark current and the use of ``vpr`` at low light, from records of the extracted cores and of the model.
     - ``make record-intensity``: the rows hold from 0.2 nA to 1 uA at every corner, 0.1 nA overshoots 28 / 30 / 33 %. ``make record-static``: dark current 40.1 / 23.5 / 118 pA. ``make record-vpr``: at 0.1 nA and tt, 0.75 uA into ``vpr`` takes the overshoot from 28 % to 8.7 %. ``make record-model``: the model's range starts at 0.20 / 0.20 / 0.16 nA. All from the extracted cores at tt / ss / ff.
   * - C7
     - The bias unit currents were unverified, and Mn1's drain sat 0.6 V above the reference's.
     - minor
     - Mn1 has a cascode that holds its drain near the reference's. A bias bench prints every unit.
     - ``bias_units``: row ``bias_unit_error``, 10.4 / 9.3 / 11.1 %, open after three attempts (see D4). ``make record-units``: a 1u/1u unit moves 36.0 / 33.8 / 37.0 % as its drain goes from 0.25 to 0.75 V, a stacked pair 16.6 / 16.9 / 16.1 % (schematic devices).
   * - C8
     - The first circuit's documents made claims that the runs contradicted.
     - minor
     - The README, the operating point and this table were rewritten from the runs of this revision.
     - Reading against the sign-off run. No test covers prose.
   * - C9
     - The kit MIM's series resistor sat on the storage node, so vf's current was resolved only to about 2 fA a cell.
     - serious
     - vf is on the bottom plate (MINUS) of every divider cell.
     - ``settle`` (C4), and the LVS of the drawn cores, which lists every divider cell with vf on its bottom plate over a Metal4 plane on vss.

Review of the changed architecture
----------------------------------

The repairs of the first circuit changed its architecture: a ground-referenced bias string with a source-follower rail, a cascoded feedback transistor with a level shift, the element's Mdn as the fast-adapt switch with an inverter drive, and a doubled divider. A reader who had no part in these changes reviewed them against the specification and the netlists, with scratch runs of copies.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D1
     - At ss 0 C and 100 nA the fast-adapt pulse, released 90 us after the supply ramp, ended while the amplifier still slewed its 1.1 pF with about 8 nA. vo was 835 mV at the release against 869 mV settled, rose to 1063 mV, out of Qcas's saturation, and took about 0.25 s to come within 10 mV of its adapted level. The start-up row passed.
     - serious
     - adapt_n must be held low for at least 400 us after the supply and the bench current are up, and the start-up benches release it 490 us after the ramp. Two rows of the project's own require every vo to be settled before the release.
     - ``startup`` and ``startup_100n``: rows ``startup_release`` and ``startup_release_100n`` (at most 2 mV over the 50 us before the release), 0.09 to 0.16 mV.
   * - D2
     - At the release, the gate swing of Mdn kicks vf, and the divider carries it to vo. At ss 0 C vo steps down a few millivolts and returns with the element's adaptation time of 0.5 s. On the extracted cores the step is 3.7 to 11.9 mV, after a glitch of 20 to 30 mV that the buffer does not follow within 10 mV, so the start-up figure reaches the release at ss.
     - minor
     - None in the circuit. The step is under 4 % contrast and relaxes like any level offset, which the part removes by design. The README tells you to count the channel ready from the release, and the start-up benches print the step.
     - ``startup`` and ``startup_100n``: figure ``release_step_mv``.
   * - D3
     - Two of the 30 fixed seeds at ss 0 C (15 and 17) had no open-switch operating point within ngspice's 100 Newton iterations, and the spread row could not be judged. The step bench fell back on seed 15 as well.
     - serious
     - ``spread_1n`` and ``step_1n`` allow 400 iterations. The KLU solver and a smaller pivot tolerance converge on both seeds too, within 0.1 mV of the same outputs.
     - ``offset_spread``: 30 of 30 samples at every corner. ``gain_spread``: 16 of 16 at ss.
   * - D4
     - ``bias_unit_error`` missed at tt (a buffer's output sink, 10.4 %) and ff (Qsink, 11.1 %), because their drains sit at the output level against the reference diode's drain.
     - moderate
     - Three attempts (matched reference fingers, 2 um long units, both together) made it worse, and a cascode does not fit under the output at ff (Design failures, "Bias units against the output level"). The row stays open with its best figure. The amplifier current is 3.9 % high at ff.
     - ``bias_units`` (``signoff/pending``).
   * - D5
     - After a 1 ms flash at ss 0 C the output had not returned by the end of the 1 s run, and the flash bench read the unfinished recovery as a 10 mV shift, because it judged recovery against the output's last sample.
     - minor
     - The flash bench judges recovery against the level before the flash and runs 3 s.
     - ``make flash`` at the three corners (see Operating point).
   * - D6
     - The pending list and the documents still described the first circuit (bandwidth not measured at ss, no open DC sweep, switch-closed operating point, a 0.6 um element).
     - minor
     - The pending list, this table, the operating point and the design failures were brought up to date.
     - The sign-off verdict, which fails on a pending row under which nothing fails.

The same review found the supply ripple, the rail, the crosstalk, the loop's stability, the bandwidth, the gain and the adaptation time sound in its own runs, with the narrowest headroom at Qcas (12.5 mV at the ss and bcs crossing) and Qfb's drain (101 mV above vp against 94 mV of 4 VT at ss and 100 nA). It did not run the full sign-off, noise at ss and ff, light outside 1 to 100 nA, large supply dips, or stray light on the junctions.

Review of the drawn circuit
---------------------------

The drawn receptor was reviewed against the specification once it met every row at the corners and the crossings. The review read the netlists, the operating point, the layout and its extraction, and ran stimuli that no bench ran. Only part of its fixes are built in this revision. Each case that is still open names the row or the pending entry that carries it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - E1
     - ``bias_unit_error`` was taken as out of reach after attempts with 1 and 2 um units, but 1u/4u units copying a reference whose drain is held near 0.43 V read 4.2 % worst in scratch unit decks at all three corners.
     - serious
     - The buffer's tail and sinks are 1u/4u units copying four such units, whose drain a follower holds a short device's gate-source voltage above ``nbias``, near the adapted output. Qsink's reference drain sits within about 30 mV of ``vo``. ``bias_units`` reads 5.09 / 8.63 / 7.38 % at tt / ss / ff on this netlist (``signoff sim``, schematic bias and buffers). The model bench reached its held operating point at ss with this netlist only by ngspice's transient fallback until it was allowed 1000 Newton iterations instead of 400.
     - ``bias_units``: row ``bias_unit_error``.
   * - E2
     - Mp2, the copy of Qp that sets the sink gate, is out of saturation at ss 0 C, because its cascode runs at five times Qcas's density. The follower's sink Msks is in triode at every corner, and the buffer tail has 32 mV over its saturation voltage at ff.
     - serious
     - Mp2's cascode has five Qcas fingers, so it runs at Qcas's density, and the buffer's tail is two 1u/4u units at 0.25 uA. ``bias_units`` prints the margin of the drain-source voltage over the saturation voltage of every current source and cascode. The least is 25 mV (a buffer's tail at ff, where vo sits lowest), and Qp and Mp2 have 27 mV at ss (sign-off run). Msks stays in triode, since it only pulls the follower's source down, and is printed but left out of the worst.
     - ``bias_units``: row ``bias_saturation`` (at least 0 mV).
   * - E3
     - A thousandfold step on channel 1 at ss 0 C rails ``vo1`` and clips the buffer, and out1 needs about 1.1 s to come back within 10 mV.
     - minor
     - None in the circuit, since the step is outside the specified light range. The datasheet states the recovery at every corner, which the wider Qfb and shorter Mdn lengthened at ss to 3.1 s (record of this revision).
     - ``make record-large-step`` (Light range in the datasheet).
   * - E4
     - The release of ``adapt_n`` leaves a step of 4.6 to 11.9 mV on the outputs of the extracted cores, about 3 % contrast, which a change detector after the channel reads as an event.
     - serious
     - Mdn is 0.15/0.13 um and its tie 0.15/0.13 um, which halves the channel charge and cuts the charge drawn from vo while Mdn turns off. On the schematic cores the step reads 0.35 / 0.58 / 0.76 mV at 1 nA and 0.62 / 0.89 / 0.55 mV at 100 nA at power-up (``signoff sim`` with ``--schematic``). Three rows of the project's own hold the step to 3 mV, at power-up at 1 nA and 100 nA and in operation after a change of light. The redrawn cores keep vf and vo away from the gate drive, and the extracted cores read 0.62 / 1.18 / 0.91 mV at 1 nA, 1.46 / 1.98 / 0.90 mV at 100 nA and 1.38 / 2.03 / 0.87 mV in operation (sign-off run). The attempts are in Design failures.
     - ``startup`` and ``startup_100n``: rows ``release_step`` and ``release_step_100n``. ``adapt_pulse``: row ``release_step_operation`` and the minimum low time in operation.
   * - E5
     - The transient gain rises from 754 mV/dec at 1 nA to about 1430 at 1 uA (tt), and the model keeps its 1 nA parameters.
     - serious
     - Qfb's drain fell from 248 mV at 1 nA to 53 mV at 1 uA under its cascode, and Qfb left weak inversion. Qfb is 3.6/0.33 um and Mcfb 12/0.5 um, and the model carries Qfb's inversion level, its drain under the cascode and the dark current. The wider Qfb alone missed the stretch row ``leakage_share`` at ff, and with the shorter Mdn of E4 it reads 58.1 % there (Design failures).
     - ``step_1u``, row ``gain_ratio_1u`` (0.7 to 1.3): 1.197 / 1.093 / 1.259 at tt / ss / ff on the extracted cores (sign-off run), 1.220 / 1.111 / 1.300 on the schematic cores. The model against ``step_level`` at tt within 1.5 % from 0.2 nA to 1 uA, schematic cores.
   * - E6
     - The dummies are Qn-sized only, 4 to 12 um from the matched rows, with no pMOS dummy, and Qfb's neighbour differs between core 1 and the others.
     - moderate
     - Every device row fills its slice, so each matched device sees the same neighbours at the row's 0.7 um gap in every core, and the end dummies, nMOS and pMOS, repeat the outer cores' neighbours at that gap.
     - ``signoff run signoff/core4.toml`` (DRC, LVS with the dummies dropped as shorted devices). The Layout of the four cores page lists each matched device's neighbours.
   * - E7
     - C2 sits 3.7 um off C1's centroid, and 14 of C1's 18 cells lie on the array's edge where no C2 cell does.
     - moderate
     - C2 on the common centroid with equal surroundings. C2 takes the two middle cells of the middle row of a 5 by 4 array, on the centroid of the array and of C1, and a ring of dummy cells at the same pitch gives every active cell a MIM neighbour on each side.
     - ``signoff run signoff/core4.toml`` (DRC, LVS, ``core4_crosstalk``). The Layout of the four cores page gives the arrangement.
   * - E8
     - Each ``vf`` runs between the full-width ``vpr`` and ``vcas`` lines, about 2 fF each.
     - minor
     - ``vf`` routed on short tracks between vss tracks and taken straight up to the divider plate. Its coupling to ``vpr`` and ``vcas`` fell from about 2 fF to 0.03 fF or less, and the release step at tt from 3.46 to 0.68 mV with the element of that time (``startup`` on the extracted cores). With this revision's Mdn and tie the extracted cores read 0.62 / 1.18 / 0.91 mV at 1 nA and 1.46 / 1.98 / 0.90 mV at 100 nA (sign-off run).
     - ``make parasitics`` prints the capacitance on every ``vf`` and what couples into it from the nets that move.
   * - E9
     - No collector lies between neighbouring photodiodes, so carriers from deep absorption reach the next channel.
     - moderate
     - An n-well collector on vdd round each photodiode, under the shield just outside its window.
     - ``signoff run signoff/core4.toml`` (DRC, LVS). No bench injects deep carriers.
   * - E10
     - The block covers most of its area with Metal4 and TopMetal2, above the kit's global maxima, and antenna rules are not run on it.
     - minor
     - None in the block. The datasheet states both for the integrator.
     - The datasheet, The drawn cores.
   * - E11
     - ss transistors at 1.26 V and 40 C give 24.3 kHz at 1 nA, below every sign-off corner.
     - minor
     - None. That point is a crossing of its own, and the datasheet states the bandwidth as the lowest of the corners and the crossings, 23.3 kHz at ``ff_wcs_1p14V_70C`` on the redrawn cores (``make crossings`` of this revision; 24.7 kHz at the ss point).
     - ``make crossings``.

Review of the repaired receptor
-------------------------------

The repaired receptor was reviewed once it signed off at its three first corners. The review ran the benches at points between and beyond the locked corners, the supply ramp and dips, 100 mismatch samples, the operating point of every device from 1 nA to 1 uA, and the GDS with its extraction. It put slow transistors at 70 C among the locked corners. This revision takes up the cases that concern the element and that corner. The others stay open and are listed with the reason.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - G1
     - At ss 1.14 V 70 C the adapted-output spread reads 18.6 mV over 30 samples (extracted) against at most 15 mV. The element's ``vf`` junctions leak 303 fA into ``vf`` against a zero-bias element current of 86 fA, and the minimum Mdn that carries it turns its threshold mismatch into each channel's offset.
     - serious
     - The element is two matched 0.3/0.6 um pMOS in a well on ``vwell``, a load unit's gate-source voltage under vdd, and the fast-adapt switch is a separate minimum device whose open gate rests above ``vf``. The spread reads 8.70 / 8.49 / 9.16 / 9.42 mV, and the leakage share 12.7 / 0.7 / 31.1 / 75.2 %, which is now a binding row of the project's own (Design failures).
     - ``spread_1n``: row ``offset_spread`` at the four corners. ``leakage``: row ``leakage_share``. ``make crossings`` runs ``spread_1n`` at every crossing.
   * - G2
     - The contrast-gain ratio at 1 uA and the bandwidth at 1 nA are worst at slow transistors and 70 C, which neither the corners nor the crossings covered.
     - moderate
     - ss 1.14 V 70 C is a sign-off corner, and the crossings add ss at 1.32 V 70 C and ff at 0 C on both supplies. Qfb is 3.6/0.25 um, so the gain ratio reads 1.18 / 1.15 / 1.26 / 1.17. The bandwidth reads 28.0 / 27.8 / 22.9 / 26.5 kHz, and 23.4 kHz at the lowest crossing, ss at 1.32 V 70 C.
     - ``step_1u``: row ``gain_ratio_1u``. ``ac_1n``: row ``bandwidth_1n``. ``make crossings``.
   * - G3
     - A fixed 100 mV limit on ``vf`` - ``vo`` rejected the real adapted state at ss 1.32 V 70 C, where the offset was 131 mV.
     - moderate
     - The limit stays. The new element holds the offset at 3.3 / -0.2 / 8.8 / 20.1 mV at the corners and 32.5 mV at ss 1.32 V 70 C (``make crossings``), so every bench prints its figures there.
     - ``leakage`` prints ``offset_mv``. ``settle``: row ``adapted_state``. ``make crossings``.
   * - G4
     - The release rows read the step 50 us after the release and miss a dip of 12 mV in its first microsecond at ss 0 C, which the tie caused by drawing the switch's gate charge from ``vo``.
     - serious for change detection
     - The tie now draws the gate charge from ``shift``. Scratch runs of the schematic cores read the largest move of any output over the 50 us after the release as 0.59 to 0.87 mV at 100 nA and 1 uA at the four corners. The rows still read the step at the end of the window, so the case stays open until they take the largest move.
     - ``startup``, ``startup_100n`` and ``adapt_pulse`` (end point only). Open.
   * - G5
     - At ss 0 C and 1 uA, ``vo`` sits 64.5 mV above ``vf`` and Qcas and the buffer's input pair leave saturation.
     - moderate
     - Not taken up in this revision. The element's leakage offset at 1 uA is not printed yet.
     - Open.
   * - G6
     - The two flash directions recover at different rates at ss 0 C (3.1 s and 0.52 s), because Mdn and Mup differ in geometry.
     - moderate
     - Mup and Mdn are one geometry, 0.3/0.6 um. After a bright flash the outputs recover within 10 mV in 23 / 128 / 7.5 / 2.2 ms and after a dark one in 13 / 60 / 4.5 / 1.8 ms (``make flash`` of this revision), so the two directions stay within a factor of about two. The re-adapt pulse is the remedy after a flash (Power-up in the datasheet).
     - ``make flash`` at the four corners (see Operating point).
   * - G7
     - Five of the nine vss shield tracks are not drawn, because the layout script keys its tracks by channel and net.
     - serious for the documents
     - Not taken up in this revision. The Layout of the four cores page states which tracks are drawn.
     - Open.
   * - G8
     - The element, leakage and bias-unit benches run on schematic copies with estimated wire loads, not the extracted ones.
     - moderate
     - Not taken up in this revision.
     - Open.
   * - G9
     - ``vp`` couples 4.53 fF to vdd beside the full-width vdd track.
     - minor
     - Not taken up in this revision. The supply ripple row holds (0.25 V/V).
     - ``ripple``: row ``supply_ripple``. Open.
   * - G10
     - Seven comments are contradicted by the operating point.
     - minor
     - Only the comments of the changed devices are rewritten in this revision.
     - Open.
   * - G11
     - The spread bench fails about 5 % of samples numerically at ss 0 C over 100 samples.
     - minor
     - Not taken up in this revision. The 30 samples of the sign-off converge at every corner.
     - Open.
   * - G12
     - Several documents quote figures of earlier runs.
     - minor
     - The documents this revision changes give the figures of its own runs.
     - Open for the rest.

Review of the changed element
-----------------------------

The element of G1 changed the architecture: a new shared line ``vwell`` from the bias network, the element's wells on it, and the fast-adapt switch parted from the element with its gate resting on the front end's ``shift``. A reader who had no part in the change reviewed the netlists against the specification before the layout was redrawn, with scratch runs of the schematic, and found the cases below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - H1
     - ``shift`` is set by ``vp`` and does not follow the light, while ``vf`` rises by n VT ln 10 a decade. At 1 uA ``shift`` lies only 5 to 42 mV above ``vf``, and 19 mV below it at ss 0 C with the 0.25 um Qfb, so the open switch adds 17 to 149 % to the element's conductance there. At ff 70 C and 1.14 V it costs each channel 47 to 173 mV/dec of gain at 1 uA (16 samples), and at 10 uA the adaptation time falls to 9.4 us.
     - moderate
     - A resting level a small follower's gate-source voltage above ``vo`` kept the gate 0.07 V or more above ``vf`` up to 10 uA at every corner and met every row on the schematic cores, but it needs two more devices and a ``vo`` track in each core's nMOS row, and was not taken. The gain ratio at 1 uA holds at every corner with the switch conducting, and the datasheet states where the open switch starts to conduct.
     - ``step_1u``: row ``gain_ratio_1u`` at 1 uA. ``make record-intensity`` up to 1 uA.
   * - H2
     - At ss 1.32 V 70 C the leakage share reads 149 % in the review's runs (138.7 % in ``make crossings``) against at most 100 %, because ``vwell`` follows vdd and ``vo`` does not, so the higher supply raises the junctions' reverse bias and deepens the body effect.
     - moderate
     - None in this revision. The point is a crossing, not a locked corner, and the spread there reads 10.3 mV over 30 samples on the extracted cores (``make crossings``). The miss stays in the pending list. Referencing ``vwell`` to the output window instead of vdd would cost the floor of the adaptation time at ff and 1.32 V.
     - ``make crossings``: ``leakage`` and ``spread_1n`` at ss 1.32 V 70 C, listed as a miss in Crossings of the ranges.
   * - H3
     - At ff 70 C the junction leakage into ``vf`` rose from 608 fA to 910 fA, because three devices of more width now sit on ``vf``.
     - minor
     - The comments and documents say that the lower reverse bias cuts the leakage at ss 70 C and not at ff. The leakage share at ff reads 75.2 %.
     - ``leakage``: row ``leakage_share``.

The same review found sound, in its own runs: forward bias of the element's junctions where ``vwell`` lies under ``vo`` at ss 0 C (up to 183 mV at 1 uA, with 0.7 fA out of ``vf``), the release of ``adapt_n`` at 100 nA and 1 uA, the start-up of ``vwell`` (within 5 mV 10 us after the ramp), supply ripple, crosstalk through ``vwell`` for a thousandfold step on one channel (under 0.01 mV on ``vwell``), the switch gate's leakage into ``vf``, and the adaptation time at the crossings. It did not run the extracted cores, the flash bench, noise, or the leakage share under mismatch.

Reading of the documents against this revision
----------------------------------------------

The datasheet's statements on the adaptation time and the supply ripple were read against runs of this revision, and two would have led a user astray.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - I1
     - The datasheet said that the ``element`` bench runs at ss because the element conducts least there, and the upper bound was held at ss 0 C on 1.14 V alone. ``vwell`` follows vdd and ``vo`` does not, so at ss 0 C on 1.32 V the element conducts 0.57 pS against 1.82 pS on 1.14 V, and the adaptation time reads 199.4 ms against 62.3 ms.
     - moderate
     - A row holds that point to the same 1000 ms, and the datasheet says where the element conducts least. The limit texts name a corner's temperature and supply where two corners share a process, so the upper bound reads "ss 0 C at 1.14 V only".
     - ``element``: row ``adaptation_time_slow_crossing``, 199.4 ms (sign-off run, schematic). ``tests/test_datasheet.py`` for the limit texts.
   * - I2
     - The ripple figures come from the fixture's bench current, an ideal source from vdd with 100 Mohm from ``irefin`` to vdd, and that resistor cancels part of the ripple at the outputs. With the resistor to ground the outputs read 0.098 / 0.060 / 0.098 / 0.105 V/V, against 0.080 / 0.050 / 0.076 / 0.086 V/V with the fixture.
     - minor
     - The datasheet states the fixture's source beside the ripple table, with the figures of a stiffer source. Every figure stays within ``supply_ripple``.
     - ``ripple``: row ``supply_ripple`` with the fixture. The stiffer sources were run by hand on copies of the fixture (Supply ripple and crosstalk, in the datasheet), not in CI.
