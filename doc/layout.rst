Layout of the four cores
========================

.. image:: core4_layout.png
   :alt: the four receptor cores between two dummy slices, inside the substrate ring

The four receptor cores (``core4``) are drawn side by side by ``layout/core4.py``, a gdstk script that places and wires the device cells. ``layout/pcells.py`` makes each device cell once from the kit's PCells (library SG13_dev) under KLayout's Python and writes them to ``build/layout/devices.gds``. You build the layout with ``make layout``, which writes ``build/layout/core4.gds``, and the picture above with ``make layout-png``. Neither GDS is committed.

Arrangement
-----------

Each core is a slice 36 um wide, and a dummy slice 8 um wide stands at each end of the row. A ring of substrate ties on vss runs round the whole block, which measures 163.2 by 42.3 um.

.. list-table::
   :header-rows: 1

   * - band of a core
     - contents
   * - bottom, nMOS row
     - Qfb, its cascode, Qn, Qsink, the inverter's nMOS and the pull-down, then the level-shift follower and the tie, each in its own well. Qn and Qfb of all four cores sit in this one row in the same orientation.
   * - pMOS row on the vdd well
     - the level shift's current source, Qp, Qcas, the element's Mup and Mdn and the inverter's pMOS
   * - wiring channels
     - Metal1 and Metal2 tracks for the shared bias lines and each core's nets, joined by Metal3 spines
   * - divider, over the devices
     - a 4 by 5 array of 5.8 um cap_cmim cells on one Metal5 plate that is ``vf``. C2's two cells sit one above the other in the middle column, on the common centroid of the array and of C1, which takes the other eighteen. Neither C2 cell is on the array's edge while 14 of C1's cells are, because the array has no dummy ring yet.
   * - top
     - the photodiode window (dantenna, 11 by 11 um), the amplifier's load cell and the vo stack up to TopMetal2

Every divider cell has ``vf`` on its bottom plate (Metal5), and a Metal4 plane on vss lies under the whole array, opened only where the ``vf`` via passes, so no lower metal couples into ``vf``. A TopMetal2 plane on vss covers the block except the photodiode windows and a strip that joins C2's top plates to the load cell and vo. Mcas, Mup, Mdn, the inverter's pMOS and part of Qp lie under that strip or its clearance, where only the Metal4 plane shields them from light. Each core's Metal4 plane has a 1 um slit in its top band, outside the area under the divider, because the kit limits a solid Metal4 plate to 30 um.

The photodiode's PCell covers the whole junction with Metal1 and 900 contacts. ``layout/pcells.py`` keeps one row of 30 contacts along its lower edge, so Metal1 covers 2.3 % of each diode and no other metal lies over it. The dummy slices hold four MIM cells and one nMOS each, with every terminal on vss, so LVS drops them as shorted dummies. There is no dummy pMOS.

Sign-off of the drawn cores
---------------------------

``signoff run signoff/core4.toml`` checks the drawn cores alone. In the CI run of this revision it reported zero DRC errors in the kit's deck, an LVS match of 144 devices and 15 ports, a bounding box of 6915.7 um2 against the plan's 10800 um2 (row ``core4_area``), and 0.57 / 0.56 / 0.64 mV of crosstalk at tt / ss / ff (row ``core4_crosstalk``, at most 3 mV, the extracted cores with the schematic bias network and buffers). The planted fault ``dummy_mim_floating`` drops the via that ties the dummy cells' top plates to vss, and LVS finds eight extra capacitors.

Rule margins
------------

``make rules`` measures two of the kit's rules on the drawn GDS with ``layout/rules.py``. The kit's DRC in the sign-off remains the check. An N+ area is Activ without pSD outside NWell, and a substrate tie is p+ Activ outside NWell that carries a contact. The LU.b figure is the largest distance from any point of an N+ area to the nearest tie. A wide-line figure is the smallest space from a side of a wide line to a facing edge of the same metal over a parallel run longer than the rule's. The figures below are from the CI run of this revision.

.. list-table::
   :header-rows: 1

   * - rule
     - measured
     - rule
     - margin
   * - LU.b, farthest N+ point outside a well from a substrate tie
     - 11.8 um
     - 20 um
     - 8.2 um
   * - Metal1, space beside a line wider than 0.3 um over a run above 1 um
     - 4.1 um
     - 0.22 um
     - 3.88 um
   * - Metal4, the same for lines wider than 0.39 um
     - 1.0 um
     - 0.24 um
     - 0.76 um
   * - Metal4, lines and runs above 10 um
     - 1.0 um
     - 0.6 um
     - 0.4 um
   * - Metal5, lines wider than 0.39 um
     - 0.6 um
     - 0.24 um
     - 0.36 um
   * - Metal5, lines and runs above 10 um
     - 1.6 um
     - 0.6 um
     - 1.0 um

Metal2 and Metal3 have wide lines but none faces another edge over a run above 1 um, and TopMetal2 has none over a run above 50 um. The kit's deck, as the sign-off runs it, flags a wide line beside a narrow one but not two wide lines side by side at the same spacing, so the measured spaces above stand in for that case. The sign-off holds no pending row for it, because no drawn pair fails the kit's deck; the gap is in what the deck checks, not in the cores.

Extracted capacitance
---------------------

``make parasitics`` extracts the cores with ``signoff extract`` and sums the wiring capacitors of the extracted netlist on each core's ``vf`` and ``vo`` with ``layout/parasitics.py``. These are the capacitances of the wiring and plates outside the devices' own models, so C1, C2, the element and the gates come on top. Values are in fF and do not depend on the corner.

.. list-table::
   :header-rows: 1

   * - net
     - core 1
     - core 2
     - core 3
     - core 4
   * - vf, total
     - 93.7
     - 93.6
     - 93.6
     - 93.7
   * - vf to vss
     - 82.2
     - 81.3
     - 81.3
     - 82.1
   * - vf to vdd
     - 0.50
     - 0.51
     - 0.51
     - 0.50
   * - vf to the other channels' nets
     - 0.65
     - 1.30
     - 1.30
     - 0.65
   * - vo, total
     - 23.3
     - 23.3
     - 23.3
     - 23.3
   * - vo to vss
     - 16.1
     - 16.1
     - 16.1
     - 16.1

Most of ``vf``'s wiring capacitance is its Metal5 plate over the Metal4 plane, which adds about 9 % to C1 and raises the divider ratio by several per cent. The coupling into ``vf`` from a neighbour is its neighbour's ``vf`` plate, 0.65 fF on each side against about 1 pF on the node. The largest couplings of ``vf`` to a net that moves are 2.0 fF to its own ``vo`` (beside C2) and about 2 fF to each of the shared bias lines ``vpr`` and ``vcas``. ``vo`` couples 2.5 fF to the rail and 1.3 fF to Mdn's gate, which the release of ``adapt_n`` swings by about 0.7 V.

Extracted against schematic
---------------------------

Every bench of the sign-off that simulates the top now takes the extracted cores, with the bias network and the buffers still schematic. The sign-off report labels these figures "schematic" because the top is not drawn. The element, leakage and bias-unit benches read devices inside the cores, and run on schematic copies of them. The table compares the CI sign-off run of this revision with the CI sign-off run of the revision before the cores were drawn, whose cores were schematic with estimated wire loads of 2 to 5 fF. Figures are tt / ss / ff.

.. list-table::
   :header-rows: 1

   * - row
     - schematic cores
     - extracted cores
   * - transient gain at 1 nA, mV/dec
     - 709.5 / 651.5 / 726.6
     - 754.0 / 687.7 / 777.0
   * - bandwidth at 1 nA, kHz
     - 33.9 / 33.2 / 32.7
     - 26.8 / 26.5 / 25.6
   * - overshoot at 100 nA, %
     - 0.31 / 0.35 / 0.29
     - 0.74 / 0.77 / 0.78
   * - overshoot at 1 nA, %
     - 3.04 / 1.68 / 3.38
     - 0.73 / 0.27 / 0.66
   * - static gain, mV/dec
     - 81.0 / 78.5 / 95.3
     - 80.8 / 78.3 / 95.0
   * - spread at 1 nA, sigma of 30 samples, mV
     - 8.74 / 8.56 / 9.52
     - 8.80 / 8.57 / 9.96
   * - transient gain at 100 nA, mV/dec
     - 782.7 / 706.2 / 856.2
     - 821.9 / 738.4 / 903.1
   * - supply ripple at the outputs, V/V
     - 0.027 / 0.052 / 0.038
     - 0.053 / 0.075 / 0.066
   * - tenfold step on channel 1, other outputs, mV
     - 0.44 / 0.39 / 0.48
     - 0.57 / 0.56 / 0.64
   * - input noise at 1 nA, %
     - 0.64 / 0.64 / 0.64
     - 0.58 / 0.59 / 0.57
   * - start-up at 1 nA, us
     - 47.3 / 78.5 / 24.3
     - 52.2 / 490.6 / 490.6

The plate capacitance on ``vf`` raises the divider ratio, and with it the transient gain, by 5 to 7 %. The parasitic load on ``vo`` and ``vf`` lowers the bandwidth by about a fifth and damps the loop. The supply ripple doubles through the couplings of ``vf`` and ``vo`` to the bias lines, and stays under a third of its limit. The start-up figure now reaches the release of ``adapt_n`` at 490 us after the ramp at ss, and at ff at 1 nA: the charge that Mdn's gate injects at the release moves ``vo`` by 20 to 30 mV for a moment, faster than the buffer follows within 10 mV, and leaves a step of 4 to 12 mV that relaxes with the element's adaptation time (see Operating point).
