Design review
=============

The plan was reviewed before any circuit work, and a second reading of the plan and the specification followed. Each case below gives the failing case that the review worked out, its severity, the fix taken and the test or run that covers it. The figures in the last column are from the schematic, in the sign-off run of this revision unless a bench is named.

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
     - The amplifier is a folded cascode, so the adapted level no longer has to clear a cascode stacked on Qn. Qn's source sits on a shared rail of 0.23 V set by 2 uA in rppd, which places the window inside the buffer's range.
     - ``dc_sweep`` prints the saturation margin of Qn, Qp, Qcas and Qsink and the vo window at every corner (``doc/operating_point.rst``). The tightest margin is Qp's, 36 mV above 4 VT at ss 0 C, short of the plan's 100 mV budget.
   * - R2
     - A single lv element adapts in tens of microseconds at ff 70 C, and a slow one fails start-up at ss 0 C.
     - serious
     - Antiparallel 0.6/0.5 um pMOS with wells on vdd. The body effect is deepest at ff, where vo sits lowest, so the conductance spans a ratio of about 140 between the corners. A fast-adapt switch on ``adapt_n`` sets the state at power-up.
     - ``element`` bench, rows ``adaptation_time_fast`` (0.81 ms at ff 70 C, at least 0.5) and ``adaptation_time_slow`` (137 ms at ss 0 C, at most 1000). At tt it reads 12.3 ms.
   * - R3
     - The element's capacitance across C2 lowers the divider ratio.
     - serious
     - The element is 0.6 um wide, and C2 plus Ce is read from the bench.
     - ``element`` bench: C2 plus Ce of 47 to 57 fF and A_div of 9.93 to 9.94 at every corner.
   * - R4
     - The damping formula lacked a slope factor, and the amplifier current was set for too small a load.
     - serious
     - The amplifier carries 10 nA from whole bias units, with two MIM unit cells on vo.
     - ``step_1n``: overshoot 6.0 % at tt (Q = 0.75), 2.2 % at ss and 17.2 % at ff. ``ac_1n``: 50.4 kHz at tt and 56.7 kHz at ff. At ss the AC bench has no operating point yet (``signoff/pending``).
   * - R5
     - Nothing conducts when vf is above vo, so recovery after a flash takes tens of seconds.
     - serious
     - The second pMOS of the element conducts from vf to vo.
     - ``make flash`` at ss 0 C: after a tenfold flash for 1 ms, the output settles within 10 mV of its final level 165 ms after a bright flash and 16 ms after a dark one (13 and 18 ms at tt). At ss that final level lies 70 mV above the level before the flash, which stays open in ``signoff/pending``.
   * - R6
     - Qn's mismatch reaches vo multiplied by n_fb.
     - serious
     - Qn is 0.6 um2 and Qfb 0.39 um2. The load and sink are long pMOS-ratioed units.
     - ``offset_spread``, 30 samples: 7.68 mV at tt, 7.76 mV at ss and 7.54 mV at ff, taken with the fast-adapt switch closed. The spread after the element's leakage has settled is not measured yet (``signoff/pending``).
   * - R7
     - The start-up figure could not see the output.
     - minor
     - ``lock_us`` also requires every output to follow its amplifier output within 10 mV, which holds only inside the buffer's range.
     - ``startup``: 19 to 38 us.
   * - R8
     - The transient-gain margin was overstated.
     - minor
     - A_div of 10, and no noise sources in the step, DC and AC benches.
     - ``step_1n``: 553.6 mV/dec at ff, the lowest corner.
   * - R9
     - A minimum MIM square breaks MIM.f.
     - minor
     - Every unit cell is 5.8 um wide.
     - DRC of the drawn core, not built yet (``signoff/pending``).
   * - R10
     - Equation 23 overstates the noise here.
     - minor
     - The model will integrate each source through the transfer function.
     - The model is not built yet. ``noise_1n`` reads 1.31 % at tt from ``.noise``.
   * - S1
     - Start-up is tested only at 1 nA, but at 100 nA the element has less voltage to charge vf.
     - held
     - ``startup_100n`` runs at 100 nA, with the start-up limit as a row of the project's own. The fast-adapt switch removes the dependence on the element.
     - ``startup_100n``: 11.7 to 44.6 us.
   * - S2
     - A buffer that runs out of range at 100 nA passes every row, because clipping lowers the static gain and the overshoot.
     - held
     - ``dc_sweep`` holds every output to its amplifier output over 1 to 100 nA (``follow_100n``, at most 9 mV, three times the buffer's offset budget), and ``step_100n`` holds the transient gain at 100 nA to the specification's 350 mV/dec (``gain_100n``).
     - ``follow_100n``: 0.24 mV at worst. ``gain_100n``: 918 mV/dec at worst.

The first circuit changes the plan's amplifier (folded cascode, shared input rail), adds the fast-adapt switch and carries the bias ratios in pMOS units. These changes have not had a review of their own yet, and that review stands in ``signoff/pending``.
