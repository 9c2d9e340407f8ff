Crossings of the ranges
=======================

The sign-off corners pair slow transistors with the low supply at both ends of the temperature range, and fast transistors with the hot end and high supply. The specification's ranges also allow the crossings in between, so each block's shortest bench is run once at eight more points, outside CI. You run them with ``make crossings``, which reads ``crossings/beckon_lux.toml``. That configuration includes the sign-off configuration and adds the three corners whose passives differ from the sign-off corners. The other crossings run a sign-off corner through ``--at``: the supply crossing of the ff corner at ``vdd=1.14``, ff transistors cold at both supplies through ``temp=0``, ss transistors hot at the high supply through ``vdd=1.32``, and the middle of the ranges with ss transistors through ``vdd=1.26`` and ``temp=40``. The spread bench draws 30 mismatch samples at every crossing.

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
   * - ``ss_1p14V_70C`` at vdd=1.32
     - ss
     - wcs
     - 1.32 V
     - 70 C
   * - ``ff_1p32V_70C`` at temp=0
     - ff
     - bcs
     - 1.32 V
     - 0 C
   * - ``ff_1p32V_70C`` at vdd=1.14 and temp=0
     - ff
     - bcs
     - 1.14 V
     - 0 C

Every block works at every crossing where its bench runs, and every row that a bench carries is met except two. The bias units read 13.8 % at ``ss_bcs_1p14V_0C`` and 12.6 % and 12.2 % at the two wcs crossings against the 10 % of ``bias_unit_error``. There the resistor string moves the cascode gate of the load reference, so Mn1 sits at another drain voltage than the reference diode, and every unit copies it. The row holds at the sign-off corners, where the passives follow the transistors. The leakage into ``vf`` reads 139 % of the element's zero-bias current at ss transistors, 70 C and 1.32 V against the 100 % of ``leakage_share``, because ``vwell`` follows vdd while ``vo`` does not, so the higher supply raises the junctions' reverse bias and deepens the element's body effect. The offset there is 32 mV, common to every channel, and the spread reads 10.3 mV over 30 samples against at most 15 mV.

The start-up bench does not run at ff transistors with wcs passives at 1.14 V, because ngspice crawls there after the supply ramp (Design failures). It runs at every other crossing, and at ff with wcs passives at 1.32 V.

The spread reads 8.5 to 10.3 mV at the crossings, the highest at ss 1.32 V 70 C. The adaptation time reads 0.58 ms at both fast, hot, low-supply crossings against at least 0.5 ms, and at most 68 ms (ss with bcs passives). The release step at 1 nA reads 1.03 to 1.81 mV against the 3 mV of ``release_step``. The tightest saturation margin of the channel is Qcas at ``ss_bcs_1p14V_0C``, 45.5 mV above 4 VT at the top of the 1 to 100 nA window.

The bandwidth at 1 nA is lowest at the sign-off corner ss_1p14V_70C, 22.9 kHz, against the 20 kHz of ``bandwidth_1n``. The lowest crossing is ss transistors at 70 C and 1.32 V, 23.4 kHz, and the datasheet states the sign-off corner's figure.

The table below is written by ``crossings/run.py`` from the last ``make crossings`` run of this revision (extracted cores with the schematic bias network and buffers, no mismatch, fast-adapt switch open and settled). The element and bias-unit benches run on schematic copies of the cores.

.. include:: crossings_table.rst
