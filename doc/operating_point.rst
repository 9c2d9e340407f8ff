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
     - ff_1p32V_70C
   * - photodiode node vp at 1 nA
     - 388.2
     - 484.0
     - 281.2
   * - feedback gate vf at 1 nA
     - 483.1
     - 695.8
     - 238.7
   * - amplifier output vo at 1 nA
     - 474.9
     - 702.6
     - 225.6
   * - buffered output at 1 nA
     - 474.8
     - 702.4
     - 225.6
   * - vo window, 1 to 100 nA
     - 474.9 to 640.9
     - 702.6 to 860.7
     - 225.6 to 408.6
   * - input rail vrail
     - 233.4
     - 244.3
     - 225.8
   * - Qn drain-source less 4 VT, lowest over the sweep
     - 538.9
     - 676.4
     - 373.5
   * - Qp source-drain less 4 VT
     - 218.1
     - 28.9
     - 480.1
   * - Qcas source-drain less 4 VT
     - 134.1
     - 62.1
     - 194.7
   * - Qsink drain-source less 4 VT
     - 371.5
     - 608.4
     - 107.3
   * - largest follower error, 1 to 100 nA
     - 0.13
     - 0.21
     - 0.04

The buffer follows its input within 10 mV from 0 V to 1.134 V at tt, to 1.063 V at ss and to 1.266 V at ff (``benches/buffer_follow.sp``, run by hand once per corner on the buffer with its 0.25 uA tail), so every window lies inside its range. ``buffer_loop`` reads the phase margin with its input at 0.25 V and at 0.90 V, which spans the windows of all three corners.

Bias units
----------

``bias_units`` runs on schematic copies of the cores and prints every unit current against its intended value and, for every current source and cascode, its drain-source voltage less the saturation voltage that the kit's model reports. The figures below are from the sign-off run of this revision, in mV. Msks, the sink under the follower that drives ``vsink``, runs in triode on purpose and is left out of the row ``bias_saturation``. Channel sources show the least of the four channels.

.. list-table::
   :header-rows: 1

   * - source
     - tt_1p20V_27C
     - ss_1p14V_0C
     - ff_1p32V_70C
   * - Qp (``qp``)
     - 217.5
     - 27.6
     - 481.2
   * - Qcas (``qcas``)
     - 297.4
     - 214.6
     - 372.7
   * - Qsink (``qsink``)
     - 365.6
     - 607.3
     - 101.7
   * - level-shift source Msrc (``shift``)
     - 346.3
     - 130.1
     - 648.5
   * - buffer tail (``tail``)
     - 188.4
     - 343.5
     - 25.0
   * - buffer output sink (``osink``)
     - 353.9
     - 596.9
     - 87.7
   * - buffer mirror (``mirror``)
     - 207.7
     - 284.5
     - 107.3
   * - load reference Mn1 (``load_ref``)
     - 144.9
     - 182.8
     - 101.2
   * - Mn1's cascode (``load_cascode``)
     - 484.0
     - 340.0
     - 700.7
   * - Mp2 (``sink_load``)
     - 216.4
     - 27.1
     - 480.9
   * - Mp2's cascode (``sink_cascode``)
     - 228.3
     - 177.1
     - 365.8
   * - sink reference Mnsk (``sink_ref``)
     - 435.9
     - 645.4
     - 109.0
   * - buffer reference load Mpb (``buffer_load``)
     - 663.7
     - 477.4
     - 929.0
   * - buffer reference Mbr (``buffer_ref``)
     - 310.9
     - 457.2
     - 134.1
   * - rail follower Mrf (``rail_follower``)
     - 132.7
     - 169.3
     - 91.6
   * - rail cascode Mrc (``rail_cascode``)
     - 611.5
     - 524.6
     - 750.1
   * - rail sink Mrs (``rail_sink``)
     - 112.8
     - 134.8
     - 88.8
   * - follower's sink Msks (``follower_sink``)
     - -136.1
     - -77.8
     - -216.3

The worst unit current is 5.35 % off at tt, 8.63 % at ss and 5.74 % at ff. Qp sits 125 mV under vdd at ss, so its gm/gds falls from above 800 at tt to about 150 there.

Two methods for the open state
------------------------------

With the switch open, vf is held only by the element, which conducts 5 fA at ss 0 C at zero bias, so the open state could be a numerical artefact. The ``settle`` bench finds it twice in one run: by an operating point with the switch open, and by a transient that starts adapted with the switch closed, releases it at 10 us and runs 5 s with steps of at most 5 ms. The row ``adapted_state`` takes the largest difference of any vo or vf between the two at the end of the transient, and the bench fails if the last fifth of the transient still moves by more than 1 mV.

.. list-table::
   :header-rows: 1

   * - figure
     - tt_1p20V_27C
     - ss_1p14V_0C
     - ff_1p32V_70C
   * - operating point against the settled transient, largest of vo and vf, mV (at most 5)
     - 0.006
     - 0.124
     - 0.0002
   * - move over the last fifth of the transient, mV
     - 0.002
     - 0.049
     - 0.0003
   * - open-state offset vf - vo, mV
     - +8.2
     - -6.9
     - +13.1

The post step of every bench reads the ngspice log and refuses a run whose operating point ngspice reached by its transient fallback. For some mismatch samples at ss 0 C, Newton from zero finds no operating point, so ``spread_1n`` starts from gmin stepping with 1000 iterations a step, and ``step_1n`` allows 400 iterations (Design failures, "Mismatch samples without an operating point at ss").

Leakage into vf
---------------

The ``leakage`` bench runs on schematic copies of the cores, because it reads the currents of devices inside them. It takes the open operating point at 1 nA and reads each current into vf of channel 1, with the element's zero-bias current g0 VT from its admittance at 1 kHz. Currents are in fA and positive into vf. The figures are from ``signoff sim signoff/beckon_lux.toml leakage --schematic`` at the three corners of this revision.

.. list-table::
   :header-rows: 1

   * - quantity
     - tt_1p20V_27C
     - ss_1p14V_0C
     - ff_1p32V_70C
   * - element zero-bias current g0 VT
     - 59.3
     - 3.3
     - 2173
   * - net leakage into vf
     - 23.9
     - -1.3
     - 1263
   * - Qfb gate
     - 19.3
     - -1.5
     - 659.1
   * - switch (Mdn) gate
     - -0.48
     - 0.08
     - -3.9
   * - element junctions
     - 5.0
     - 0.10
     - 607.7
   * - leakage against g0 VT, % (stretch row ``leakage_share``)
     - 40.3
     - 40.3
     - 58.1
   * - offset vf - vo, mV
     - +10.7
     - -9.2
     - +15.4

Qfb's drain overlap and the element's well junctions dominate at ff 70 C. Qfb is as wide as the transient gain at 1 uA needs, which triples its overlap leakage, and Mdn's 0.13 um length lets the element conduct more at ff than a longer device, which keeps the share under its stretch limit there. The offset of 15.4 mV at ff is common to every channel, so it moves the output level and not the spread.

Element and divider
-------------------

The ``element`` bench runs on a schematic copy of a core and reads the element's conductance at the adapted level of a core at 1 nA and the capacitance C2 plus Ce across it. The figures at ss, ff and the crossing are from the sign-off run of this revision, and those at tt from ``signoff sim signoff/beckon_lux.toml element --schematic``.

.. list-table::
   :header-rows: 1

   * - figure
     - tt_1p20V_27C
     - ss_1p14V_0C
     - ff_1p32V_70C
     - ff_1p32V_70C at 1.14 V
   * - adaptation time (C2 + Ce)/g, ms
     - 43.2
     - 849.6
     - 1.21
     - 0.645
   * - conductance g, pS
     - 2.38
     - 0.133
     - 76.8
     - 144.0
   * - C2 + Ce, fF
     - 103.0
     - 113.0
     - 92.9
     - 92.9
   * - divider ratio A_div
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
     - ff_1p32V_70C
   * - start-up at 1 nA, us (row ``startup``, at most 5000)
     - 48.6
     - 490.6
     - 23.6
   * - start-up at 100 nA, us (row ``startup_100n``, at most 5000)
     - 66.1
     - 490.7
     - 40.0
   * - move before the release at 1 nA, mV (row ``startup_release``, at most 2)
     - 0.04
     - 0.03
     - 0.05
   * - move before the release at 100 nA, mV (row ``startup_release_100n``, at most 2)
     - 0.03
     - 0.02
     - 0.04
   * - step at the release at 1 nA, mV (row ``release_step``, at most 3)
     - 0.62
     - 1.18
     - 0.91
   * - step at the release at 100 nA, mV (row ``release_step_100n``, at most 3)
     - 1.46
     - 1.98
     - 0.90

The step at the release comes from the charge that Mdn's gate swing injects into vf and, through the extracted couplings, into vo. It relaxes with the element's adaptation time. Mdn (0.15/0.13 um) and its tie (0.15/0.13 um) are as small as the kit allows, which halves Mdn's channel charge and draws less charge from vo while Mdn turns off, and the redrawn cores keep vf and vo clear of the gate drive. On the schematic cores the step reads 0.35 / 0.58 / 0.76 mV at 1 nA and 0.62 / 0.89 / 0.55 mV at 100 nA (``signoff sim`` of ``startup`` and ``startup_100n`` with ``--schematic`` on this revision), so the wiring adds 0.15 to 1.1 mV. For a moment the release moves vo by tens of millivolts, faster than the buffer follows within 10 mV, so at ss the start-up figure reaches the release at 490 us after the ramp.

The ``adapt_pulse`` bench shows how long a pulse on ``adapt_n`` must be to re-adapt the channels in operation. It starts from the open state with every channel at 10 nA, moves channel 1 to 100 nA and the others to 1 nA at 50 us, and holds ``adapt_n`` low from 100 us for 2 to 400 us, one transient for each low time. The longest pulse must bring every output within 3 mV of the operating point with the switch closed at the new light. The minimum low time is the shortest from which every output, 50 us after the release, lies within 3 mV of where the longest pulse leaves it. The step is the largest move of an output over the 50 us after the longest pulse's release. The figures of the drawn cores are from the sign-off run of this revision, and those of the schematic cores from ``signoff sim signoff/beckon_lux.toml adapt_pulse --schematic`` at each corner.

.. list-table::
   :header-rows: 1

   * - figure
     - tt_1p20V_27C
     - ss_1p14V_0C
     - ff_1p32V_70C
   * - minimum low time, us (drawn cores)
     - 50
     - 40
     - 100
   * - minimum low time, us (schematic cores)
     - 30
     - 30
     - 100
   * - step at the release, mV (row ``release_step_operation``, at most 3, drawn cores)
     - 1.38
     - 2.03
     - 0.87
   * - step at the release, mV (schematic cores)
     - 0.63
     - 0.86
     - 0.74

The distance does not always fall steadily with the low time, so the minimum low time is taken as the shortest from which every longer pulse re-adapts. After the release, each output drifts by its open-state offset over the element's adaptation time.

The flash bench, which no row uses, runs 8 s from the open state. Channels 1 and 2 see 1 nA rise to 10 nA for 1 ms, and channels 3 and 4 see 10 nA fall to 1 nA. Recovery counts from the end of the flash until every output stays within 10 mV of its level before the flash. These figures are from ``make flash`` of this revision (``signoff sim`` of the ``flash`` bench at each corner).

.. list-table::
   :header-rows: 1

   * - figure
     - tt_1p20V_27C
     - ss_1p14V_0C
     - ff_1p32V_70C
   * - recovery after a bright flash, ms
     - 111.4
     - 3136
     - 2.1
   * - recovery after a dark flash, ms
     - 49.5
     - 517
     - 2.1
   * - level at the end of the run against the level before the flash, mV
     - 0.007
     - -0.09
     - 0.0002
