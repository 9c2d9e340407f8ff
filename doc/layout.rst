Layout of the four cores
========================

.. image:: core4_layout.png
   :alt: the four receptor cores in their ring of dummy MIM cells, inside the substrate ring

The four receptor cores (``core4``) are drawn side by side by ``layout/core4.py``, a gdstk script that places and wires the device cells. ``layout/pcells.py`` makes each device cell once from the kit's PCells (library SG13_dev) under KLayout's Python and writes them to ``build/layout/devices.gds``. Both scripts read every transistor's width, length and finger count from the core netlists (``ip/frontend.sp``, ``ip/amp.sp`` and ``ip/divider.sp``), so a change of size in a netlist is redrawn by ``make layout`` without an edit to either script. A transistor that a netlist adds stops ``make layout`` with its name until a row of ``layout/core4.py`` places it. A device of several fingers gets a poly strap across its gates and a wire from every finger's diffusion. You build the layout with ``make layout``, which writes ``build/layout/core4.gds``, and the picture above with ``make layout-png``. Neither GDS is committed.

Arrangement
-----------

Each core is a slice 36.5 um wide, five pitches of the divider array, and the slices abut. Left of the first core stand a column of dummy MIM cells and the dummies that end each device row, and right of the last core stand the other row-end dummies and a well tap. A ring of substrate ties on vss runs round the whole block, which measures 160.7 by 66.5 um. The bands of a core are listed from the bottom.

.. list-table::
   :header-rows: 1

   * - band of a core
     - contents
   * - nMOS row
     - Qn, Qfb, Qfb's cascode, the inverter's nMOS and the pull-down from the left edge, then the tie and the level-shift follower, each in its own well on ``shift``, and Qsink at the right edge
   * - wiring channels
     - Metal1 and Metal2 tracks for the shared bias lines and each core's nets, joined by Metal3 spines
   * - pMOS row on two wells
     - the element well on ``vwell`` from 2 um inside the left edge, with Mup, Mdn, its well tap and the switch Msw, then after the well space the vdd well to the right edge, with the inverter's pMOS, Qcas, the vdd well tap, the level shift's current source and Qp
   * - divider, over the devices
     - 20 cap_cmim cells of 5.8 um in 5 rows and 4 columns on one Metal5 plate that is ``vf``, inside a ring of dummy cells at the same 7.3 um pitch
   * - top
     - the photodiode window (dantenna, 11 by 11 um) with its n-well collector, the vo stack up to TopMetal2, and the amplifier's load cell in the top row of the dummy ring

A Metal4 plane on vss lies under the whole block, opened at the photodiode windows and where a ``vf`` or ``vo`` via passes. A TopMetal2 plane on vss covers the block except the photodiode windows and an island that joins C2's top plates to the load cell and the vo stack. The photodiode's PCell covers the whole junction with Metal1 and 900 contacts. ``layout/pcells.py`` keeps one row of 30 contacts along its lower edge, so Metal1 covers 2.3 % of each diode and no other metal lies over it.

Matching
--------

Every row fills its slice. One group of devices is packed from each edge of the slice, so in the nMOS row the last device of one core stands 0.7 um from the first of the next, the same gap as inside the row. In the pMOS row the vdd well of one core and the element well of the next are on different nets, so Qp stands 2.8 um from the next core's Mup, the well space of 2 um and the wells' margins. Every device therefore has the same neighbours at the same distances in every core, and the end dummies repeat the neighbours of the outer cores at those gaps. The nMOS dummies have every terminal on vss and the pMOS dummies every terminal on ``vwell``, each in an element well, so LVS drops them as shorted devices. The table lists the matched devices.

.. list-table::
   :header-rows: 1

   * - device
     - W/L, um
     - left neighbour
     - right neighbour
     - dummy at the row's end
   * - Qn
     - 1.2/0.5
     - the previous core's Qsink, 0.7 um
     - Qfb, 0.7 um
     - a 1/4 nMOS left of core 1
   * - Qfb
     - 3.6/0.25, 3 fingers
     - Qn, 0.7 um
     - Qfb's cascode, 0.7 um
     - none needed
   * - Qsink
     - 1/4
     - the level-shift follower's well tap, 6.3 um
     - the next core's Qn, 0.7 um
     - a 1.2/0.5 nMOS right of core 4
   * - Mup
     - 0.3/0.6
     - the previous core's Qp, 2.8 um
     - Mdn, 0.7 um
     - a 1/4 pMOS on ``vwell`` left of core 1, in core 1's element well
   * - Mdn
     - 0.3/0.6
     - Mup, 0.7 um
     - the element well's tap, 0.7 um
     - none needed
   * - Qp
     - 1/4
     - the level shift's source, 0.7 um
     - the next core's Mup, 2.8 um
     - a 0.3/0.6 pMOS on ``vwell`` right of core 4, in a well of its own with a tap

The vdd well's tap stands just left of the level shift's source, so every pMOS of that well lies within the kit's 20 um latch-up distance of it. The element well's tap lies inside that well, between Mdn and the switch, because the tap's buried layer needs 2.2 um to a well on another net.

The divider's 20 active cells sit at one pitch inside a ring of dummy cells: a row below, a row above, and a column on the right that the next core uses as its left side. The column left of core 1 stands in the left end. C2 takes the two middle cells of the middle row, on the common centroid of the array and of C1, which takes the other eighteen. Every active cell, C1's and C2's alike, has a MIM cell on each of its four sides at 7.3 um. A dummy cell has its top plate tied to the TopMetal2 plane and its bottom plate tied through vias in its rim to the Metal4 plane, so both plates are on vss. The load cell takes one place in the top row with its top plate on ``vo``. The pitch is the kit's 0.6 um Metal5 enclosure of MIM on each side plus a 0.3 um space between the ``vf`` plate and each dummy's own plate.

Routing of vf
-------------

``vf`` has no track that crosses a channel. It has one track in each of the three channels that hold one of its pins: below the nMOS row for Qfb's gate, below the pMOS row for Mup's drain and the sources of Mdn and the switch, and above the pMOS row for Mup's gate. Each is only as long as its pins, and a via stack takes ``vf`` straight up through a hole in the Metal4 plane to the divider plate. The layout script lists a vss track on each side of ``vf`` and of ``vo`` in every channel, but it draws only the last vss track that a channel lists (the open review case G7 in Design review), so ``vf`` below each row and ``vo`` below the nMOS row and above the pMOS row have a vss track on one side and an empty track place on the other, while ``vf`` above the pMOS row and ``vo`` below it have empty places on both sides. No other pin's lead crosses a ``vf`` track, and the shared bias lines, the level-shift line, ``gate``, ``adapt`` and ``adapt_n`` are at least one track place away. Above the pMOS row, ``adapt_n`` and ``vwell`` take the tracks farthest from the devices, Mdn's gate takes a ``vo`` track of its own with the drawn vss track between it and the switch's ``gate`` line, and the switch's gate contact sits higher than the others with its lead taken 1 um to the right, clear of ``vf``'s strip, because the edges of ``adapt_n`` and of the switch's gate at the release reach ``vo`` through whatever couples into ``vf``. ``adapt_n`` crosses the slice only on its track below the nMOS row, and its other tracks reach only their own pins. The tie's source reaches ``shift`` through its well tap on Metal1.

Photodiode collector
--------------------

An n-well ring 1 um wide surrounds each photodiode 0.6 um outside its junction and carries an N+ tap with contacts and Metal1. A Metal3 lead from the vdd track ties it to vdd. The ring lies under the TopMetal2 plane, just outside the window, whose margin round the diode is 0.5 um. The vp lead crosses the ring's lower side on Metal1 where the ring has no Metal1.

Slits in the planes
-------------------

The kit limits a solid Metal4 or TopMetal2 plate to 30 um. Metal4 has a 0.7 um slit along each side of every dummy column, under the gaps between the Metal5 plates, from 2 um to 50 um above the core's base. TopMetal2 has a 2 um slit over each dummy column, where the dummy cells' plates still block the light. ``layout/core4.py`` checks that no 30 by 30 um square fits in either plane, and fails otherwise. ``make density`` prints the metal coverage of the block against the kit's global window.

.. list-table::
   :header-rows: 1

   * - metal
     - coverage, %
     - kit's global window, %
   * - Metal4
     - 91.3
     - 35 to 60
   * - Metal5
     - 69.8
     - 35 to 60
   * - TopMetal1
     - 35.3
     - 25 to 70
   * - TopMetal2
     - 83.5
     - 25 to 70

The planes stay over the window's maximum, because they are the shield and the ``vf`` screen. The density rules apply to a finished chip, and the integrator fills round the block.

Sign-off of the drawn cores
---------------------------

``signoff run signoff/core4.toml`` checks the drawn cores alone, at the four locked corners. The run of this revision reported zero DRC errors in the kit's deck, an LVS match, a bounding box of 10699 um2 against the plan's 10800 um2 (row ``core4_area``), and met the crosstalk row ``core4_crosstalk`` (at most 3 mV, the extracted cores with the schematic bias network and buffers), whose figures are in the datasheet. The planted fault ``dummy_mim_floating`` drops the via that ties each dummy cell's top plate to vss, and LVS finds the dummy cells as extra capacitors.

.. include:: datasheet_tables.rst
   :start-after: .. generated size begins
   :end-before: .. generated size ends

Rule margins
------------

``make rules`` measures two of the kit's rules on the drawn GDS with ``layout/rules.py``. The kit's DRC in the sign-off remains the check. An N+ area is Activ without pSD outside NWell, and a substrate tie is p+ Activ outside NWell that carries a contact. The LU.b figure is the largest distance from any point of an N+ area to the nearest tie. A wide-line figure is the smallest space from a side of a wide line to a facing edge of the same metal over a parallel run longer than the rule's. The figures below are from ``make rules`` on this revision.

.. list-table::
   :header-rows: 1

   * - rule
     - measured
     - rule
     - margin
   * - LU.b, farthest N+ point outside a well from a substrate tie
     - 16.8 um
     - 20 um
     - 3.2 um
   * - Metal1, space beside a line wider than 0.3 um over a run above 1 um
     - 0.87 um
     - 0.22 um
     - 0.65 um
   * - Metal4, the same for lines wider than 0.39 um
     - 0.7 um
     - 0.24 um
     - 0.46 um
   * - Metal4, lines and runs above 10 um
     - 0.7 um
     - 0.6 um
     - 0.1 um
   * - Metal5, lines wider than 0.39 um
     - 0.3 um
     - 0.24 um
     - 0.06 um
   * - Metal5, lines and runs above 10 um
     - 7.6 um
     - 0.6 um
     - 7.0 um

The farthest N+ point is the top of Qfb's cascode, whose fingers are 3 um long. Metal2 and Metal3 have no wide line beside another edge over a run above 1 um, and TopMetal2 has none over a run above 50 um. The kit's deck, as the sign-off runs it, flags a wide line beside a narrow one but not two wide lines side by side at the same spacing, so the measured spaces above stand in for that case. The sign-off holds no pending row for it, because no drawn pair fails the kit's deck; the gap is in what the deck checks, not in the cores.

Extracted capacitance
---------------------

``make parasitics`` extracts the cores with ``signoff extract`` and sums the wiring capacitors of the extracted netlist on each core's ``vf`` and ``vo`` with ``layout/parasitics.py``, which also prints what couples into each ``vf`` from its own ``vo`` and from the nets that move. These are the capacitances of the wiring and plates outside the devices' own models, so C1, C2, the element and the gates come on top. Values are in fF and do not depend on the corner. Where the four cores differ, the table gives the range. The figures are from ``make parasitics`` on this revision.

.. list-table::
   :header-rows: 1

   * - net
     - this layout
   * - vf, total
     - 110.64 to 110.66
   * - vf to vss
     - 107.6
   * - vf to vdd
     - 0.030 to 0.054
   * - vf to the other channels' nets
     - 0.008 to 0.025
   * - vf to its own vo
     - 2.31
   * - vf to vpr
     - 0.010 to 0.022
   * - vf to vcas
     - 0.005
   * - vf to the level-shift line
     - 0.066
   * - vf to the switch's gate
     - 0.072
   * - vf to adapt_n
     - 0.007
   * - vo, total
     - 29.6
   * - vo to vss
     - 24.3 to 24.4
   * - vo to vdd
     - 0.86 to 0.87

Most of ``vf``'s wiring capacitance is its Metal5 plate over the Metal4 plane, about 10 % of C1. Apart from its own ``vo`` beside C2, no net that moves couples more than 0.1 fF into ``vf``. The ``vo`` load grew by 2.2 fF on the redraw with the new element, because Mdn's gate now sits on ``vo`` and takes a track of its own above the pMOS row.

Extracted against schematic
---------------------------

Every bench of the sign-off that simulates the top takes the extracted cores, with the bias network and the buffers still schematic. The sign-off report labels these figures "schematic" because the top is not drawn. The element, leakage and bias-unit benches read devices inside the cores, and run on schematic copies of them. The table compares the sign-off run of this revision with runs of the same benches on the schematic cores of this revision, with estimated wire loads of 2 to 5 fF (``signoff sim`` of copies of the benches whose probes name the schematic's nets, outside the sign-off). Figures are tt / ss 0 C / ss 70 C / ff.

.. list-table::
   :header-rows: 1

   * - row
     - schematic cores
     - extracted cores
   * - transient gain at 1 nA, mV/dec
     - 722.7 / 657.6 / 716.6 / 736.8
     - 785.7 / 708.1 / 768.7 / 809.2
   * - bandwidth at 1 nA, kHz
     - 35.1 / 34.4 / 28.3 / 33.8
     - 28.0 / 27.8 / 22.9 / 26.5
   * - overshoot at 100 nA, %
     - 0.26 / 0.29 / 0.58 / 0.37
     - 0.66 / 0.70 / 1.19 / 0.56
   * - overshoot at 1 nA, %
     - 3.62 / 2.02 / 0.95 / 4.08
     - 1.72 / 1.00 / 0.15 / 1.45
   * - static gain, mV/dec
     - 80.9 / 70.7 / 88.3 / 96.7
     - 80.4 / 70.5 / 88.2 / 95.5
   * - spread at 1 nA, sigma of 30 samples, mV
     - 7.07 / 6.90 / 7.30 / 7.64
     - 8.70 / 8.49 / 9.16 / 9.42
   * - transient gain at 100 nA, mV/dec
     - 769.1 / 684.7 / 822.1 / 826.9
     - 822.8 / 728.1 / 868.3 / 891.9
   * - supply ripple at the outputs, V/V
     - 0.034 / 0.028 / 0.041 / 0.044
     - 0.080 / 0.050 / 0.076 / 0.086
   * - tenfold step on channel 1, other outputs, mV
     - 0.50 / 0.44 / 0.52 / 0.55
     - 0.55 / 0.48 / 0.56 / 0.59
   * - input noise at 1 nA, %
     - 0.62 / 0.63 / 0.60 / 0.63
     - 0.56 / 0.57 / 0.55 / 0.56
   * - start-up at 1 nA, us
     - 43.9 / 75.6 / 54.0 / 21.0
     - 50.6 / 85.8 / 61.4 / 24.5
   * - step at the release at 1 nA, mV
     - 0.51 / 0.72 / 0.58 / 1.09
     - 1.03 / 1.69 / 1.07 / 1.32
   * - step at the release at 100 nA, mV
     - 0.69 / 0.86 / 0.68 / 0.73
     - 1.78 / 2.28 / 1.64 / 1.22

The plate capacitance on ``vf`` raises the divider ratio, and with it the transient gain. The parasitic load on ``vo`` and ``vf`` lowers the bandwidth by about a fifth and damps the loop. The extracted cores raise the spread by about a fifth, and the wiring adds 0.2 to 1.4 mV to the step that the release of ``adapt_n`` leaves, most at ss 0 C and 100 nA. There the start-up figure reaches the release at 490 us after the ramp, because that charge moves ``vo`` for a moment faster than the buffer follows within 10 mV (see Operating point).

Scratch runs of the earlier layout, on copies of the schematic at ss with one capacitor added at a time, showed where the wiring's share of the release step comes from: every fF between ``vo`` and the switch's gate added 2.66 mV at 100 nA, and every fF between ``vf`` and the switch's gate 6.4 mV, while 107 fF from ``vf`` to vss changed nothing. The layout therefore keeps the switch's ``gate`` line a vss track away from ``vo``, lets ``adapt_n`` cross the slice only below the nMOS row, clear of ``vo``'s spine, and lifts the switch's gate contact and takes its lead to the right, clear of ``vf``. On this layout ``vf`` couples 0.072 fF to the switch's gate (Extracted capacitance).
