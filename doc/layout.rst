Layout of the four cores
========================

.. image:: core4_layout.png
   :alt: the four receptor cores in their ring of dummy MIM cells, inside the substrate ring

The four receptor cores (``core4``) are drawn side by side by ``layout/core4.py``, a gdstk script that places and wires the device cells. ``layout/pcells.py`` makes each device cell once from the kit's PCells (library SG13_dev) under KLayout's Python and writes them to ``build/layout/devices.gds``. Both scripts read every transistor's width, length and finger count from the core netlists (``ip/frontend.sp``, ``ip/amp.sp`` and ``ip/divider.sp``), so a change of size in a netlist is redrawn by ``make layout`` without an edit to either script. A transistor that a netlist adds stops ``make layout`` with its name until a row of ``layout/core4.py`` places it. A device of several fingers gets a poly strap across its gates and a wire from every finger's diffusion. You build the layout with ``make layout``, which writes ``build/layout/core4.gds``, and the picture above with ``make layout-png``. Neither GDS is committed.

Arrangement
-----------

Each core is a slice 36.5 um wide, five pitches of the divider array, and the slices abut. Left of the first core stand a column of dummy MIM cells and the dummies that end each device row, and right of the last core stand the other row-end dummies and a well tap. A ring of substrate ties on vss runs round the whole block, which measures 158.4 by 66.5 um. The bands of a core are listed from the bottom.

.. list-table::
   :header-rows: 1

   * - band of a core
     - contents
   * - nMOS row
     - Qn, Qfb, Qfb's cascode, the inverter's nMOS and the pull-down from the left edge, then the tie and the level-shift follower, each in its own well, and Qsink at the right edge
   * - wiring channels
     - Metal1 and Metal2 tracks for the shared bias lines and each core's nets, joined by Metal3 spines
   * - pMOS row on the vdd well
     - Mup and Mdn from the left edge, the inverter's pMOS, the well tap and Qcas, then the level shift's current source and Qp at the right edge
   * - divider, over the devices
     - 20 cap_cmim cells of 5.8 um in 5 rows and 4 columns on one Metal5 plate that is ``vf``, inside a ring of dummy cells at the same 7.3 um pitch
   * - top
     - the photodiode window (dantenna, 11 by 11 um) with its n-well collector, the vo stack up to TopMetal2, and the amplifier's load cell in the top row of the dummy ring

A Metal4 plane on vss lies under the whole block, opened at the photodiode windows and where a ``vf`` or ``vo`` via passes. A TopMetal2 plane on vss covers the block except the photodiode windows and an island that joins C2's top plates to the load cell and the vo stack. The photodiode's PCell covers the whole junction with Metal1 and 900 contacts. ``layout/pcells.py`` keeps one row of 30 contacts along its lower edge, so Metal1 covers 2.3 % of each diode and no other metal lies over it.

Matching
--------

Every row fills its slice. One group of devices is packed from each edge of the slice, so the last device of one core stands 0.7 um from the first of the next, the same gap as inside the row. Every device therefore has the same neighbours at the same distances in every core, and the end dummies repeat the neighbours of the outer cores at that gap. The nMOS dummies have every terminal on vss and the pMOS dummies every terminal on vdd, so LVS drops them as shorted devices. The table lists the matched devices.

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
     - 3.6/0.33, 3 fingers
     - Qn, 0.7 um
     - Qfb's cascode, 0.7 um
     - none needed
   * - Qsink
     - 1/4
     - the level-shift follower's well tap, 6.3 um
     - the next core's Qn, 0.7 um
     - a 1.2/0.5 nMOS right of core 4
   * - Mup
     - 0.25/0.3
     - the previous core's Qp, 0.7 um
     - Mdn, 0.7 um
     - a 1/4 pMOS left of core 1
   * - Mdn
     - 0.15/0.3
     - Mup, 0.7 um
     - the inverter's pMOS, 0.7 um
     - none needed
   * - Qp
     - 1/4
     - the level shift's source, 0.7 um
     - the next core's Mup, 0.7 um
     - a 0.25/0.3 pMOS right of core 4

A well tap beyond the right pMOS dummy keeps the last core's Qp within the kit's 20 um latch-up distance of a tap.

The divider's 20 active cells sit at one pitch inside a ring of dummy cells: a row below, a row above, and a column on the right that the next core uses as its left side. The column left of core 1 stands in the left end. C2 takes the two middle cells of the middle row, on the common centroid of the array and of C1, which takes the other eighteen. Every active cell, C1's and C2's alike, has a MIM cell on each of its four sides at 7.3 um. A dummy cell has its top plate tied to the TopMetal2 plane and its bottom plate tied through vias in its rim to the Metal4 plane, so both plates are on vss. The load cell takes one place in the top row with its top plate on ``vo``. The pitch is the kit's 0.6 um Metal5 enclosure of MIM on each side plus a 0.3 um space between the ``vf`` plate and each dummy's own plate.

Routing of vf
-------------

``vf`` has no track that crosses a channel. In each of the three channels that holds one of its pins (Qfb's gate, Mup's drain with Mdn's source, and Mup's gate), its track is the one nearest the devices, lies between two vss tracks and is only as long as its pins. A via stack takes it straight up through a hole in the Metal4 plane to the divider plate. No other pin's lead crosses a ``vf`` track, and the shared bias lines, the level-shift line, ``gate``, ``adapt`` and ``adapt_n`` are at least one vss track away. Over the pMOS row, ``adapt_n`` takes the track farthest from the devices, and Mdn's gate contact sits higher than the others with its lead taken 1 um to the right, clear of ``vf``'s strip and stack, because the edges of ``adapt_n`` and of Mdn's gate at the release reach ``vo`` through whatever couples into ``vf``. ``adapt_n`` crosses the slice only on its track below the nMOS row, and its other tracks reach only their own pins. ``vo`` too runs between two vss tracks in both channels beside the rows, away from the shared rail and the fold node, and the tie's source reaches ``vo`` through its well tap.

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
     - 91.2
     - 35 to 60
   * - Metal5
     - 70.9
     - 35 to 60
   * - TopMetal1
     - 35.8
     - 25 to 70
   * - TopMetal2
     - 83.3
     - 25 to 70

The planes stay over the window's maximum, because they are the shield and the ``vf`` screen. The density rules apply to a finished chip, and the integrator fills round the block.

Sign-off of the drawn cores
---------------------------

``signoff run signoff/core4.toml`` checks the drawn cores alone. The run of this revision reported zero DRC errors in the kit's deck, an LVS match of 144 devices and 15 ports, a bounding box of 10546.4 um2 against the plan's 10800 um2 (row ``core4_area``), and the crosstalk row ``core4_crosstalk`` (at most 3 mV, the extracted cores with the schematic bias network and buffers) as below. The planted fault ``dummy_mim_floating`` drops the via that ties each dummy cell's top plate to vss, and LVS finds the 63 dummy cells as extra capacitors. The rows moved as follows from the layout before the dummy ring, whose figures come from the CI run of the earlier revision.

.. list-table::
   :header-rows: 1

   * - row
     - earlier layout
     - this layout
   * - ``core4_crosstalk``, tt / ss / ff, mV
     - 0.57 / 0.56 / 0.64
     - 0.50 / 0.43 / 0.54
   * - ``core4_area``, um2
     - 6915.7
     - 10546.4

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
     - 0.79 um
     - 0.22 um
     - 0.57 um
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

``make parasitics`` extracts the cores with ``signoff extract`` and sums the wiring capacitors of the extracted netlist on each core's ``vf`` and ``vo`` with ``layout/parasitics.py``, which also prints what couples into each ``vf`` from its own ``vo`` and from the nets that move. These are the capacitances of the wiring and plates outside the devices' own models, so C1, C2, the element and the gates come on top. Values are in fF and do not depend on the corner. The earlier layout's figures were reproduced by the same script on the extracted GDS of that revision. Where the four cores differ, the table gives the range.

.. list-table::
   :header-rows: 1

   * - net
     - earlier layout
     - this layout
   * - vf, total
     - 93.63 to 93.78
     - 109.67 to 109.68
   * - vf to vss
     - 81.3 to 82.1
     - 107.0 to 107.1
   * - vf to vdd
     - 0.50
     - 0.25
   * - vf to the other channels' nets
     - 0.65 to 1.30
     - 0.008 to 0.035
   * - vf to its own vo
     - 2.09
     - 1.94
   * - vf to vpr
     - 1.99
     - 0.011 to 0.030
   * - vf to vcas
     - 1.95
     - 0.008 to 0.009
   * - vf to the level-shift line
     - 1.95
     - 0.064
   * - vf to Mdn's gate
     - 0.30
     - 0.057
   * - vf to adapt_n
     - 0.18
     - 0.009 to 0.010
   * - vo, total
     - 23.9
     - 27.4
   * - vo to vss
     - 16.6
     - 22.5 to 22.7
   * - vo to vrail
     - 2.5
     - 0.05 to 0.25
   * - vo to Mdn's gate
     - 1.26
     - 0.24
   * - vo to adapt_n
     - 0.11
     - 0.20

Most of ``vf``'s wiring capacitance is its Metal5 plate over the Metal4 plane. The plate grew with the pitch of the array from 923 to 1046 um2, so ``vf`` carries 16 fF more to vss, about 1.5 % of C1. Apart from its own ``vo`` beside C2 and its own ``vp`` (0.15 fF, at Qfb), no net that moves couples more than 0.1 fF into ``vf``. The ``vo`` load grew by 3.5 fF, because its Metal3 lead and its TopMetal2 island now run past the top row of the dummy ring to the vo stack, while its coupling to the shared rail fell from 2.5 fF to at most 0.25 fF.

Extracted against schematic
---------------------------

Every bench of the sign-off that simulates the top takes the extracted cores, with the bias network and the buffers still schematic. The sign-off report labels these figures "schematic" because the top is not drawn. The element, leakage and bias-unit benches read devices inside the cores, and run on schematic copies of them. The table compares this revision's sign-off run, on the redrawn cores, with the CI sign-off run of the revision before the cores were drawn, whose cores were schematic with estimated wire loads of 2 to 5 fF. The two columns differ in netlist as well as in wiring, since Qfb, its cascode, the element, its tie and the bias network have changed since, so the table shows where the block stands and not the wiring's share alone. Figures are tt / ss / ff.

.. list-table::
   :header-rows: 1

   * - row
     - schematic cores, first circuit
     - extracted cores, this revision
   * - transient gain at 1 nA, mV/dec
     - 709.5 / 651.5 / 726.6
     - 769.9 / 700.1 / 790.8
   * - bandwidth at 1 nA, kHz
     - 33.9 / 33.2 / 32.7
     - 27.0 / 26.8 / 25.6
   * - overshoot at 100 nA, %
     - 0.31 / 0.35 / 0.29
     - 0.75 / 0.79 / 0.71
   * - overshoot at 1 nA, %
     - 3.04 / 1.68 / 3.38
     - 1.20 / 0.65 / 0.98
   * - static gain, mV/dec
     - 81.0 / 78.5 / 95.3
     - 83.0 / 79.0 / 91.5
   * - spread at 1 nA, sigma of 30 samples, mV
     - 8.74 / 8.56 / 9.52
     - 7.22 / 6.46 / 7.46
   * - transient gain at 100 nA, mV/dec
     - 782.7 / 706.2 / 856.2
     - 807.9 / 719.8 / 880.2
   * - supply ripple at the outputs, V/V
     - 0.027 / 0.052 / 0.038
     - 0.071 / 0.047 / 0.078
   * - tenfold step on channel 1, other outputs, mV
     - 0.44 / 0.39 / 0.48
     - 0.54 / 0.47 / 0.59
   * - input noise at 1 nA, %
     - 0.64 / 0.64 / 0.64
     - 0.56 / 0.57 / 0.56
   * - start-up at 1 nA, us
     - 47.3 / 78.5 / 24.3
     - 48.6 / 490.6 / 23.6

The plate capacitance on ``vf`` raises the divider ratio, and with it the transient gain. The parasitic load on ``vo`` and ``vf`` lowers the bandwidth by about a fifth and damps the loop. At ss the start-up figure reaches the release of ``adapt_n`` at 490 us after the ramp, because the charge that Mdn's gate injects at the release moves ``vo`` for a moment faster than the buffer follows within 10 mV (see Operating point).

Release step on this layout
---------------------------

The start-up benches measure the output step that the release of ``adapt_n`` leaves, at most 3 mV by their rows. The table gives them on the schematic cores (``signoff sim`` with ``--schematic``) and on this layout (the sign-off run), both with this revision's netlists and the schematic bias network and buffers. It also gives the runs that led to this layout, made with the core netlists before Mdn and its tie were shortened (Mdn 0.15/0.3 um, tie 0.6/0.13 um): the earlier floorplan read 3.46 mV at tt at 1 nA, and the first version of this layout 3.50 mV at ss.

.. list-table::
   :header-rows: 1

   * - cores
     - release step at 1 nA, tt / ss / ff, mV
     - release step at 100 nA, tt / ss / ff, mV
   * - schematic
     - 0.35 / 0.58 / 0.76
     - 0.62 / 0.89 / 0.55
   * - extracted, this layout
     - 0.62 / 1.18 / 0.91
     - 1.46 / 1.98 / 0.90

Scratch runs on copies of the schematic at ss, each with one capacitor added, show where the wiring's share comes from. 1.4 fF between ``vo`` and Mdn's gate raised the step from 1.05 to 2.60 mV, 0.08 fF between ``vf`` and Mdn's gate raised it to 1.49 mV, and 107 fF from ``vf`` to vss left it at 1.05 mV. This fits the edge on Mdn's gate kicking ``vo`` while the switch is still turning off, so that the open switch holds part of the kick on ``vf``. At 100 nA and ss the same runs gave 2.66 mV per fF between ``vo`` and Mdn's gate, 2.1 mV per fF between ``vo`` and ``adapt_n``, and 6.4 mV per fF between ``vf`` and Mdn's gate. The layout therefore joins the tie's source to its well tap on Metal1 and places the tie next to the pull-down, so that no ``vo`` lead runs beside the leads to ``gate``, lets ``adapt_n`` cross the slice only below the nMOS row, clear of ``vo``'s spine, and lifts Mdn's gate contact and takes its lead to the right, clear of ``vf``.
