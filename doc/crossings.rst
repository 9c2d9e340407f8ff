Crossings of the ranges
=======================

The sign-off corners pair slow transistors with the cold end and low supply, and fast transistors with the hot end and high supply. The specification's ranges also allow the crossings in between, so each block's shortest bench is run once at five more points, outside CI. You run them with ``make crossings``, which reads ``crossings/beckon_lux.toml``. That configuration includes the sign-off configuration and adds the three corners whose passives differ from the sign-off corners. The supply crossing of the ff corner runs through ``--at vdd=1.14``, and the middle of the ranges with ss transistors through ``--at vdd=1.26 --at temp=40``.

.. list-table::
   :header-rows: 1

   * - crossing
     - transistors
     - resistors and capacitors
     - supply
     - temperature
   * - ``ff_1p32V_70C`` at vdd=1.14
     - ff
     - bcs
     - 1.14 V
     - 70 C
   * - ``ss_bcs_1p14V_0C``
     - ss
     - bcs
     - 1.14 V
     - 0 C
   * - ``ff_wcs_1p32V_70C``
     - ff
     - wcs
     - 1.32 V
     - 70 C
   * - ``ff_wcs_1p14V_70C``
     - ff
     - wcs
     - 1.14 V
     - 70 C
   * - ``ss_1p14V_0C`` at vdd=1.26 and temp=40
     - ss
     - wcs
     - 1.26 V
     - 40 C

Every block works at every crossing, and every row that a bench carries is met except ``bias_unit_error`` at three of them. The bias units read 5.0 % at the supply crossing and 7.2 % in the middle of the ranges, but 14.3 % at ``ss_bcs_1p14V_0C`` and 11.9 % and 11.3 % at the two wcs crossings. There the resistor string moves the cascode gate of the load reference, so Mn1 sits at another drain voltage than the reference diode and carries 8.5 % too little (bcs) or 9.3 % too much (wcs), and every unit copies it. The row holds at the sign-off corners, where the passives follow the transistors. The release step at 1 nA reads 0.71 to 1.13 mV at the crossings against the 3 mV of ``release_step``. The crossing of the element's adaptation time with the supply is a sign-off row of its own (``adaptation_time_crossing``), and reads 0.65 ms at the supply crossing against at least 0.5 ms. The tightest saturation margin of the channel is Qcas at ``ss_bcs_1p14V_0C``, 40.1 mV above 4 VT at the top of the 1 to 100 nA window, and the least margin of a bias source is 29.7 mV (``bias_units``).

The bandwidth at 1 nA is lowest at the crossings, not at the sign-off corners: 23.3 kHz at ``ff_wcs_1p14V_70C`` and 23.6 kHz at ``ff_wcs_1p32V_70C``, against 25.6 kHz at the lowest sign-off corner and the 20 kHz of ``bandwidth_1n``. The datasheet states the lower figure.

The table below is written by ``crossings/run.py`` from the last ``make crossings`` run of this revision (extracted cores with the schematic bias network and buffers, no mismatch, fast-adapt switch open and settled). The element and bias-unit benches run on schematic copies of the cores.

.. include:: crossings_table.rst
