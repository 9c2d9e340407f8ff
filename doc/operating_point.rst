Operating point
===============

Every bench starts from the state the part is used in: supply and bench current up, fast-adapt switch open (``adapt_n`` at vdd) and the element settled. The figures on this page are from the sign-off run ``signoff run signoff/beckon_lux.toml`` of this revision made by CI on a clean clone, unless a line names another run. That run simulates the extracted cores with the schematic bias network and buffers, except where a section says that its bench runs on schematic copies of the cores. All four channels read the same without mismatch, so channel 1 is shown.

Adapted levels
--------------

The ``dc_sweep`` bench takes the open-switch operating point at 1 nA and sweeps every photocurrent from 1 nA to 100 nA. Voltages are in mV.

.. list-table::
   :header-rows: 1

   * - quantity
     - tt_1p20V_27C
     - ss_1p14V_0C
     - ss_1p14V_70C
     - ff_1p32V_70C
   * - photodiode node vp at 1 nA
     - 388.1
     - 484.0
     - 420.9
     - 281.2
   * - feedback gate vf at 1 nA
     - 499.3
     - 716.8
     - 539.1
     - 251.3
   * - amplifier output vo at 1 nA
     - 496.9
     - 716.9
     - 530.3
     - 233.6
   * - buffered output at 1 nA
     - 496.8
     - 716.8
     - 530.2
     - 233.6
   * - vo window, 1 to 100 nA
     - 496.9 to 657.6
     - 716.9 to 857.9
     - 530.3 to 706.8
     - 233.6 to 424.6
   * - input rail vrail
     - 233.4
     - 244.3
     - 260.1
     - 225.8
   * - Qn drain-source less 4 VT, lowest over the sweep
     - 539.3
     - 676.5
     - 534.3
     - 373.7
   * - Qp source-drain less 4 VT
     - 217.8
     - 29.0
     - 106.0
     - 479.8
   * - Qcas source-drain less 4 VT
     - 117.6
     - 64.8
     - 90.6
     - 179.0
   * - Qsink drain-source less 4 VT
     - 393.4
     - 622.7
     - 412.1
     - 115.3
   * - largest follower error, 1 to 100 nA
     - 0.13
     - 0.21
     - 0.18
     - 0.04

The buffer follows its input within 10 mV from 0 V to 1.134 V at tt, to 1.063 V at ss and to 1.266 V at ff (``benches/buffer_follow.sp``, run by hand once per corner on the buffer with its 0.25 uA tail, at the three corners of the earlier revision and not at ss 70 C), so every window lies inside its range, the window at ss 70 C too, whose top lies under that of ss 0 C on the same supply. ``buffer_loop`` reads the phase margin with its input at 0.25 V and at 0.90 V, which spans the windows of all four corners.

Bias units
----------

``bias_units`` runs on schematic copies of the cores and prints every unit current against its intended value and, for every current source and cascode, its drain-source voltage less the saturation voltage that the kit's model reports. The figures below are from the sign-off run of this revision, in mV. Msks, the sink under the follower that drives ``vsink``, runs in triode on purpose and is left out of the row ``bias_saturation``. Channel sources show the least of the four channels.

.. list-table::
   :header-rows: 1

   * - source
     - tt_1p20V_27C
     - ss_1p14V_0C
     - ss_1p14V_70C
     - ff_1p32V_70C
   * - Qp (``qp``)
     - 217.1
     - 27.4
     - 105.9
     - 481.0
   * - Qcas (``qcas``)
     - 274.3
     - 202.8
     - 263.5
     - 365.0
   * - Qsink (``qsink``)
     - 389.1
     - 619.4
     - 409.1
     - 109.6
   * - level-shift source Msrc (``shift``)
     - 346.4
     - 130.1
     - 210.5
     - 648.6
   * - buffer tail (``tail``)
     - 208.7
     - 354.0
     - 222.7
     - 31.8
   * - buffer output sink (``osink``)
     - 377.4
     - 609.0
     - 395.8
     - 95.6
   * - buffer mirror (``mirror``)
     - 208.1
     - 284.6
     - 204.8
     - 107.4
   * - load reference Mn1 (``load_ref``)
     - 144.9
     - 182.8
     - 150.3
     - 101.2
   * - Mn1's cascode (``load_cascode``)
     - 484.0
     - 340.0
     - 369.6
     - 700.7
   * - Mp2 (``sink_load``)
     - 216.4
     - 27.1
     - 105.3
     - 480.9
   * - Mp2's cascode (``sink_cascode``)
     - 228.3
     - 177.1
     - 227.9
     - 365.8
   * - sink reference Mnsk (``sink_ref``)
     - 435.9
     - 645.4
     - 445.4
     - 109.0
   * - buffer reference load Mpb (``buffer_load``)
     - 663.7
     - 477.4
     - 570.3
     - 929.0
   * - buffer reference Mbr (``buffer_ref``)
     - 310.9
     - 457.2
     - 314.0
     - 134.1
   * - rail follower Mrf (``rail_follower``)
     - 132.7
     - 169.3
     - 139.9
     - 91.6
   * - rail cascode Mrc (``rail_cascode``)
     - 611.5
     - 524.6
     - 489.8
     - 750.1
   * - rail sink Mrs (``rail_sink``)
     - 112.8
     - 134.8
     - 124.7
     - 88.8
   * - element well's sink Mws (``well_sink``)
     - 759.6
     - 647.4
     - 669.5
     - 942.1
   * - follower's sink Msks (``follower_sink``)
     - -136.1
     - -77.8
     - -174.9
     - -216.3

The worst unit current is 4.27 % off at tt, 8.63 % at ss 0 C, 4.52 % at ss 70 C and 5.74 % at ff. Qp sits 125 mV under vdd at ss 0 C, so its gm/gds falls from above 800 at tt to about 150 there. The sink Mws under the element well's diode is not a unit of the row: ``vwell`` moves only by n VT ln of its current's error, so it is left uncascoded, with its drain 0.5 to 0.9 V above the units it copies, and carries 150 / 131 / 144 / 175 nA against a unit's 125 nA (``well_sink_na``).

Two methods for the open state
------------------------------

With the switch open, vf is held only by the element, which conducts about 40 fA at ss 0 C at zero bias, so the open state could be a numerical artefact. The ``settle`` bench finds it twice in one run: by an operating point with the switch open, and by a transient that starts adapted with the switch closed, releases it at 10 us and runs 5 s with steps of at most 5 ms. The row ``adapted_state`` takes the largest difference of any vo or vf between the two at the end of the transient, and the bench fails if the last fifth of the transient still moves by more than 1 mV.

.. list-table::
   :header-rows: 1

   * - figure
     - tt_1p20V_27C
     - ss_1p14V_0C
     - ss_1p14V_70C
     - ff_1p32V_70C
   * - operating point against the settled transient, largest of vo and vf, mV (at most 5)
     - 0.013
     - 0.028
     - 0.0015
     - 0.00042
   * - move over the last fifth of the transient, mV
     - 0.0044
     - 0.0052
     - 0.0014
     - 0.00027
   * - open-state offset vf - vo, mV
     - +2.4
     - -0.2
     - +8.7
     - +17.7

The post step of every bench reads the ngspice log and refuses a run whose operating point ngspice reached by its transient fallback. For some mismatch samples at ss 0 C, Newton from zero finds no operating point, so ``spread_1n`` starts from gmin stepping with 1000 iterations a step, and ``step_1n`` allows 400 iterations (Design failures, "Mismatch samples without an operating point at ss").

Leakage into vf
---------------

The ``leakage`` bench runs on schematic copies of the cores, because it reads the currents of devices inside them. It takes the open operating point at 1 nA and reads each current into vf of channel 1, with the element's zero-bias current g0 VT from its admittance at 1 kHz. Currents are in fA and positive into vf. The figures are from the sign-off run of this revision, which runs the bench at the four corners for the row ``leakage_share``.

.. list-table::
   :header-rows: 1

   * - quantity
     - tt_1p20V_27C
     - ss_1p14V_0C
     - ss_1p14V_70C
     - ff_1p32V_70C
   * - element zero-bias current g0 VT
     - 236
     - 43.1
     - 881
     - 2082
   * - net leakage into vf
     - 29.9
     - -0.31
     - 274
     - 1567
   * - Qfb gate
     - 14.9
     - -2.0
     - 6.0
     - 605
   * - switch (Msw) gate
     - 10.0
     - 1.7
     - 3.7
     - 63.4
   * - element (Mdn) gate
     - -0.33
     - 0.0032
     - -0.29
     - -11.7
   * - junctions of Mup, Mdn and Msw
     - 5.3
     - 0.022
     - 264
     - 910
   * - leakage against g0 VT, % (row ``leakage_share``, at most 100)
     - 12.7
     - 0.7
     - 31.1
     - 75.2
   * - offset vf - vo, mV
     - +3.3
     - -0.2
     - +8.8
     - +20.1

The element's junctions and Qfb's gate dominate at ff 70 C, where the wells sit on ``vwell`` 1.09 V above vss against a ``vo`` near 0.23 V, and the three devices on ``vf`` have more width than the element on vdd had, so the junctions leak 910 fA there against 608 fA before. At ss 70 C the lower ``vwell`` cuts the same junctions to 264 fA, against 303 fA before, while the element conducts ten times as much (881 fA against 86 fA), which is what takes the leakage share there from 361 % to 31 %. The offsets are common to every channel, so they move the output level and not the spread.

Element and divider
-------------------

The ``element`` bench runs on a schematic copy of a core and reads the element's conductance at the adapted level of a core at 1 nA and the capacitance C2 plus Ce across it. The figures at ss 0 C, ff and the crossing are from the sign-off run of this revision, and those at tt and ss 70 C, where no row runs the bench, from ``signoff sim signoff/beckon_lux.toml element --schematic``.

.. list-table::
   :header-rows: 1

   * - figure
     - tt_1p20V_27C
     - ss_1p14V_0C
     - ss_1p14V_70C
     - ff_1p32V_70C
     - ff_1p32V_70C at 1.14 V
   * - adaptation time (C2 + Ce)/g, ms
     - 11.2
     - 62.3
     - 3.65
     - 1.23
     - 0.579
   * - conductance g, pS
     - 9.19
     - 1.82
     - 31
     - 75.7
     - 161
   * - C2 + Ce, fF
     - 103.1
     - 113.1
     - 113.2
     - 93.0
     - 93.0
   * - divider ratio A_div
     - 10.0
     - 10.0
     - 10.0
     - 10.0
     - 10.0

Power-up and flash recovery
---------------------------

The start-up benches ramp the supply and the bench current in 10 us with ``adapt_n`` low, and release it at 500 us. ``lock_us`` counts from the end of the ramp until every vp holds within 10 mV of its final value and every output follows its amplifier output within 10 mV. The release figures take every vo over the 50 us before ``adapt_n`` starts to rise (1 % of its swing) and over the 50 us after.

.. list-table::
   :header-rows: 1

   * - figure
     - tt_1p20V_27C
     - ss_1p14V_0C
     - ss_1p14V_70C
     - ff_1p32V_70C
   * - start-up at 1 nA, us (row ``startup``, at most 5000)
     - 50.6
     - 85.8
     - 61.4
     - 24.5
   * - start-up at 100 nA, us (row ``startup_100n``, at most 5000)
     - 68.4
     - 490.7
     - 82.8
     - 41.9
   * - move before the release at 1 nA, mV (row ``startup_release``, at most 2)
     - 0.03
     - 0.02
     - 0.03
     - 0.04
   * - move before the release at 100 nA, mV (row ``startup_release_100n``, at most 2)
     - 0.02
     - 0.01
     - 0.02
     - 0.03
   * - step at the release at 1 nA, mV (row ``release_step``, at most 3)
     - 1.03
     - 1.69
     - 1.07
     - 1.32
   * - step at the release at 100 nA, mV (row ``release_step_100n``, at most 3)
     - 1.78
     - 2.28
     - 1.64
     - 1.22

The step at the release comes from the charge that the switch's gate swing injects into vf and, through the extracted couplings, into vo. It relaxes with the element's adaptation time. The switch Msw (0.15/0.13 um) and its tie (0.15/0.13 um) are as small as the kit allows, and the tie draws the gate charge from ``shift``, not from ``vo``. On the schematic cores the step reads 0.51 / 0.72 / 0.58 / 1.09 mV at 1 nA and 0.69 / 0.86 / 0.68 / 0.73 mV at 100 nA (``signoff sim`` of ``startup`` and ``startup_100n`` with ``--schematic`` on this revision), so the wiring adds up to 1.5 mV, most at ss 0 C and 100 nA. For a moment the release moves vo there by more than the buffer follows within 10 mV, so at ss 0 C and 100 nA the start-up figure reaches the release at 490 us after the ramp.

The ``adapt_pulse`` bench shows how long a pulse on ``adapt_n`` must be to re-adapt the channels in operation. It starts from the open state with every channel at 10 nA, moves channel 1 to 100 nA and the others to 1 nA at 50 us, and holds ``adapt_n`` low from 100 us for 2 to 400 us, one transient for each low time. The longest pulse must bring every output within 3 mV of the operating point with the switch closed at the new light. The minimum low time is the shortest from which every output, 50 us after the release, lies within 3 mV of where the longest pulse leaves it. The step is the largest move of an output over the 50 us after the longest pulse's release. The figures of the drawn cores are from the sign-off run of this revision, and those of the schematic cores from ``signoff sim signoff/beckon_lux.toml adapt_pulse --schematic`` at each corner.

.. list-table::
   :header-rows: 1

   * - figure
     - tt_1p20V_27C
     - ss_1p14V_0C
     - ss_1p14V_70C
     - ff_1p32V_70C
   * - minimum low time, us (drawn cores)
     - 30
     - 30
     - 40
     - 100
   * - minimum low time, us (schematic cores)
     - 30
     - 30
     - 30
     - 40
   * - step at the release, mV (row ``release_step_operation``, at most 3, drawn cores)
     - 1.70
     - 2.29
     - 1.62
     - 1.28
   * - step at the release, mV (schematic cores)
     - 0.68
     - 0.85
     - 0.67
     - 1.08

The distance does not always fall steadily with the low time, so the minimum low time is taken as the shortest from which every longer pulse re-adapts. After the release, each output drifts by its open-state offset over the element's adaptation time.

The flash bench, which no row uses, runs 8 s from the open state. Channels 1 and 2 see 1 nA rise to 10 nA for 1 ms, and channels 3 and 4 see 10 nA fall to 1 nA. Recovery counts from the end of the flash until every output stays within 10 mV of its level before the flash. These figures are from ``make flash`` of this revision (``signoff sim`` of the ``flash`` bench at each corner).

.. list-table::
   :header-rows: 1

   * - figure
     - tt_1p20V_27C
     - ss_1p14V_0C
     - ss_1p14V_70C
     - ff_1p32V_70C
   * - recovery after a bright flash, ms
     - 23.2
     - 128
     - 7.49
     - 2.18
   * - recovery after a dark flash, ms
     - 12.7
     - 59.7
     - 4.53
     - 1.83
   * - level at the end of the run against the level before the flash, mV
     - -0.019
     - -0.033
     - -0.00055
     - 0.0004
