Operating point
===============

The adapted operating point of each corner, from the ``dc_sweep`` bench in the sign-off run of this revision (schematic, fast-adapt switch closed, so vf equals vo). All four channels read the same without mismatch, so one channel is shown. Voltages are in mV at 1 nA unless a range is given.

.. list-table::
   :header-rows: 1

   * - quantity
     - tt_1p20V_27C
     - ss_1p14V_0C
     - ff_1p32V_70C
   * - photodiode node vp
     - 395
     - 472
     - 301
   * - feedback gate vf and amplifier output vo
     - 530
     - 714
     - 309
   * - buffered output
     - 530
     - 714
     - 309
   * - vo window, 1 to 100 nA
     - 530 to 682
     - 714 to 854
     - 309 to 479
   * - input rail vrail
     - 230
     - 226
     - 235
   * - Qn drain-source less 4 VT, lowest over the sweep
     - 718
     - 688
     - 783
   * - Qp source-drain less 4 VT
     - 43
     - 36
     - 62
   * - Qcas source-drain less 4 VT
     - 268
     - 61
     - 543
   * - Qsink drain-source less 4 VT
     - 426
     - 620
     - 191
   * - largest follower error, 1 to 100 nA
     - 0.15
     - 0.24
     - 0.05

The buffer follows its input within 10 mV from 0 V to 1.145 V at tt, to 1.075 V at ss and to 1.275 V at ff, in the buffer's own follower bench (``benches/buffer_follow.sp``, run once per corner while the buffer was designed), so every window lies inside its range. ``buffer_loop`` reads the phase margin with its input at 0.25 V and at 0.90 V, which spans the windows of all three corners.

Further figures of the project's own benches, from the same run:

.. list-table::
   :header-rows: 1

   * - figure
     - tt_1p20V_27C
     - ss_1p14V_0C
     - ff_1p32V_70C
   * - start-up at 100 nA, us (``startup_100n``, at most 5000)
     - 24.6
     - 44.6
     - 11.7
   * - transient gain at 100 nA, mV/dec (``gain_100n``, at least 350)
     - 971
     - 918
     - 931
   * - element C2/g, ms (``adaptation_time_fast`` and ``_slow``)
     - 12.3 (``signoff sim``)
     - 137
     - 0.81
   * - divider ratio A_div with Ce and the feedback gate
     - 9.94
     - 9.95
     - 9.93
   * - buffer unity-gain frequency, MHz
     - 1.21
     - 0.88
     - 1.45
