beckon-lux datasheet
====================

beckon-lux is a four-channel adaptive logarithmic photoreceptor for IHP SG13G2 at 1.2 V, made for optical-encoder and light-curtain chips that must see a small contrast change at any ambient light. Each channel is Delbrück and Mead's continuous-time adaptive receptor ("Analog VLSI Phototransduction by continuous-time, adaptive, logarithmic photoreceptor circuits", section "Adaptive Receptor Circuit") followed by a unity-gain buffer that drives 2 pF. A change of light is seen at the transient gain, set by the capacitive divider, while a steady level is seen only at the much lower static gain, so the channel-to-channel offsets stay small beside a contrast step. The four channels share one bias network, which you feed with a bench current of 1 uA.

The circuit is hand-written SPICE under ``ip/``, built from sg13_lv devices, cap_cmim capacitors, rppd resistors and the kit's dantenna junction. The four receptor cores are drawn, and every figure of the top on this page is simulated on their extracted netlist with the bias network and the buffers as schematics, unless its table names another source.

Block diagram
-------------

::

                vdd                                           vdd
                 |                                             |
      light -> [pd]--vp--+--[Qn | Qp, Qcas fold | Qsink]--vo--+--[buffer x1]--out (2 pF)
                 |       |    vrail  vpr  vcas   vsink         |
             photodiode  +--[Qfb + cascode]--vf--[C1 to vss]   |
                                    |                          |
                                    +--[C2]--------------------+
                                    +--[element, vwell]--------+
                                    +--[switch Msw]------------+   adapt_n
      iref -> [bias network] -> vpr, vcas, vsink, vrail, vwell, nbias (shared by four channels)

A photocurrent step moves the photodiode node ``vp``. The amplifier, a folded cascode whose input Qn sits on the rail ``vrail``, drives ``vo``, and the divider of C1 and C2 moves the gate ``vf`` of the feedback transistor Qfb until ``vp`` is clamped again. The transient gain is A_div times the static gain, with A_div = (C1 + C2 + Ce + Cf)/(C2 + Ce), where Ce is the element's own capacitance across C2 and Cf the rest of the capacitance on ``vf``. The adaptive element moves charge slowly between ``vo`` and ``vf``, so a steady photocurrent is seen only at the static gain. The amplifier carries 10 nA, drawn from the bench current through whole pMOS bias units, so the loop's damping at 1 nA follows from ratios of capacitance and current and not from the process.

Changes from the original receptor
----------------------------------

The receptor of Delbrück and Mead was drawn in a 2 um process. Carrying it to 1.2 V and to this kit changed five parts of it.

.. list-table::
   :header-rows: 1
   :widths: 16 34 50

   * - part
     - here
     - reason
   * - amplifier
     - Folded cascode. Qn (1.2/0.5 um) has its source on the shared rail ``vrail``, a cascoded nMOS source follower, and Qp and Qcas fold its current into ``vo`` against the sink Qsink. Qfb's drain is held by a cascode a few tenths of a volt above ``vp``.
     - The original stacks Qcas on Qn, so the adapted ``vo`` must clear V_GS of Qn plus V_GS of Qfb with room for both to saturate. At ff 70 C an lv nMOS carries 1 nA at almost no gate-source voltage, and that stack does not fit under 1.2 V. The fold removes the stack. Qfb's drain cascode keeps supply ripple and gate tunnelling away from ``vf``.
   * - photodiode
     - The kit's dantenna junction, n+ to substrate, 11 by 11 um, about 100 fF at the adapted ``vp``.
     - The junction of this process has a higher capacitance per area than the native diffusion of the original. The input time constant C_in VT/I_ph therefore limits the bandwidth at low light, and the amplifier current is set against it for a well-damped loop at 1 nA.
   * - divider
     - cap_cmim unit cells 5.8 um wide. C2 is two cells from ``vo`` to ``vf``, C1 eighteen cells from ``vf`` to vss, and ``vf`` is on the bottom plate of every cell.
     - The original used poly and metal plates. The kit's MIM model puts a series resistor on the top plate, which leaves a node of femtoamperes unresolved, so ``vf`` takes the bottom plate. In the layout that plate lies over a Metal4 plane on vss, which shields ``vf`` from every lower wire.
   * - adaptive element
     - Two antiparallel diode-connected pMOS of one geometry, Mup and Mdn, 0.3/0.6 um, in a well on the shared line ``vwell``. The bias network holds ``vwell`` a pMOS load unit's gate-source voltage under vdd with a diode of ten load units. No native or zero-threshold device is used.
     - The original element is a MOS transistor in an isolated well whose parasitic bipolar carries the current in one direction. In this process that bipolar branch is too weak, so the second pMOS carries the current when ``vf`` is above ``vo``. The body effect of the well lowers the conductance most at ff, where ``vo`` sits lowest, which narrows the spread of the adaptation time over the corners and keeps every well off ``vf``. A well on vdd did that too, but at slow transistors and 70 C the junction leakage of the element's ``vf`` diffusions then outgrew the element's own current, and the adapted level of each channel followed the threshold of a minimum device. ``vwell`` sits lower where the pMOS threshold is high, so the element conducts more at slow corners, and its ``vf`` junctions see less reverse bias there.
   * - fast-adapt switch
     - Msw, a minimum pMOS (0.15/0.13 um) between ``vo`` and ``vf`` in the element's well. An inverter from ``adapt_n`` pulls its gate low to close it, and a pMOS tie rests the gate on the front end's level-shift node ``shift``, 0.2 to 0.3 V above ``vf`` at 1 nA, in normal operation.
     - A slow element leaves the output far from its adapted level for seconds after power-up, so a switch sets the adapted state. Resting the open gate above ``vf`` keeps the switch from adding to the element's conductance, which the adaptation-time floor at ff 70 C would not allow. Its gate swing at the release of ``adapt_n`` leaves a small step on every output, so it and its tie are of minimum size, and the tie draws the gate charge from ``shift`` and not from ``vo``. ``shift`` does not follow the light, so from about 1 uA ``vf`` reaches it and the open switch conducts as a third element device, which shortens the adaptation time there (see Light range).

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 10 10 26 40

   * - pin
     - type
     - direction
     - range
     - function
   * - pd1 to pd4
     - analog
     - input
     - photocurrent out of the pin, 1 to 100 nA specified
     - Cathode of each channel's photodiode junction (``vp``). Light on the junction draws the photocurrent from this node into vss. The pin exists for test, and a current drawn from it adds to the photocurrent. Leave it unconnected in normal use.
   * - out1 to out4
     - analog
     - output
     - see Adapted levels
     - Buffered receptor outputs, each into up to 2 pF.
   * - iref
     - analog
     - input
     - 1 uA
     - Bench current of the bias network. Feed 1 uA into the pin from a current source at vdd. It runs down a string of rppd resistors into the reference diode.
   * - vpr
     - analog
     - bias
     - leave unconnected
     - Gate of the amplifiers' pMOS loads and of the level shifts' current sources, a pMOS diode of eighty 1/4 um fingers decoupled to vdd and shared by the four channels. Each finger carries 12.5 nA. You can lower the amplifier current through it (see Light range).
   * - adapt_n
     - digital
     - input
     - vss or vdd
     - Low: fast adaptation, with the switch Msw closed and each feedback gate tied to its amplifier output. High (vdd): normal operation.
   * - vdd
     - supply
     - input
     - 1.14 to 1.32 V
     - Supply of the cores, the buffers and the bias network.
   * - vss
     - ground
     - input
     - 0 V
     - Ground and substrate.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - condition
     - range
   * - supply vdd
     - 1.14 to 1.32 V
   * - temperature
     - 0 to 70 C
   * - bench current into iref
     - 1 uA
   * - load on each output
     - up to 2 pF
   * - photocurrent of each channel
     - 1 to 100 nA specified (see Light range)

The sign-off corners are tt_1p20V_27C, ss_1p14V_0C and ss_1p14V_70C with wcs passives, and ff_1p32V_70C with bcs passives. Every bench starts from the state that the part is used in, with the supply and the bench current up, ``adapt_n`` high and the element settled. The adapted levels below come from the ``dc_sweep`` bench, which sweeps every photocurrent from 1 nA to 100 nA. The row ``follow_100n`` holds every output to its amplifier output over the sweep.

.. include:: datasheet_tables.rst
   :start-after: .. generated levels begins
   :end-before: .. generated levels ends

Power-up
--------

Bring up vdd and the bench current with ``adapt_n`` low, and hold ``adapt_n`` low for at least 400 us after both are up. Then take ``adapt_n`` to vdd. While it is low, the switch Msw conducts fully and ties each feedback gate to its amplifier output, so every channel starts adapted. At ss 0 C and 100 nA the amplifier slews its output to the adapted level for a large part of that time, and a shorter pulse releases the switch on a moving output. The start-up benches ramp the supply and the bench current in 10 us and release ``adapt_n`` 490 us after the ramp with an edge of 1 us.

At the release, the charge from Msw's gate swing moves every output for a moment and leaves a step that relaxes with the element's adaptation time. Count the channel ready from the release. The start-up figure counts from the end of the ramp until every ``vp`` holds within 10 mV of its final value and every output follows its amplifier output within 10 mV. The move before the release is read over the 50 us before ``adapt_n`` starts to rise, and the step over the 50 us after.

In operation, a shorter pulse on ``adapt_n`` re-adapts the channels after a change of light. Hold it low for at least 100 us. The ``adapt_pulse`` bench moves channel 1 from 10 nA to 100 nA and the others to 1 nA, and finds the shortest pulse after which every output lies within 3 mV of its level after a 400 us pulse: 30 / 30 / 40 / 100 us at tt / ss 0 C / ss 70 C / ff on the extracted cores (sign-off run). The step that the release leaves there is 1.70 / 2.29 / 1.62 / 1.28 mV (row ``release_step_operation``, at most 3 mV).

.. include:: datasheet_tables.rst
   :start-after: .. generated power-up begins
   :end-before: .. generated power-up ends

Electrical characteristics
--------------------------

The figures below are read by ``make datasheet`` from the values of the sign-off run ``signoff run signoff/beckon_lux.toml`` of this revision. Limits are the specification's. The source column says whether a figure comes from the extracted cores, from schematics (the element, leakage and bias-unit benches read devices inside the cores and run on schematic copies of them, and the buffer loop has no core), or from the model. The sign-off report itself labels every row of this configuration "schematic", because the top is not drawn. A stretch row gates nothing, and a row open in ``signoff/pending`` is printed with its best figure.

.. include:: datasheet_tables.rst
   :start-after: .. generated specification-rows begins
   :end-before: .. generated specification-rows ends

.. include:: datasheet_tables.rst
   :start-after: .. generated project-rows begins
   :end-before: .. generated project-rows ends

The bias units meet their own 10 % row because each one is a 1u/4u copy whose reference drain sits near its own drain level: a follower holds the buffer reference's drain a short device's gate-source voltage above ``nbias``, which follows the adapted output over the corners, and Qsink's reference drain sits within about 30 mV of ``vo``. The record of one unit against its drain voltage (``make record-units``, ``doc/records/unit_drain.csv``) shows why shorter units missed it: over the range of the outputs the kit's lv nMOS unit at 1 um moves its current by several times the row's limit.

.. include:: datasheet_tables.rst
   :start-after: .. generated checks begins
   :end-before: .. generated checks ends

Supply ripple and crosstalk
---------------------------

The ``ripple`` bench drives the supply with an AC magnitude of 1 and reads every output at 1 kHz and 10 kHz, with the switch open and the channels adapted at 1 nA. A ripple of 10 mV on vdd reaches an output as 10 mV times the printed V/V. The figures assume the benches' fixture, whose bench current is an ideal 1 uA source from vdd with 100 Mohm from ``irefin`` to vdd. That resistor carries part of the ripple into ``iref``, which cancels part of it at the outputs, so a stiffer bench-current source gives more ripple at the outputs. With the resistor moved to ground, the ``ripple`` bench read 0.098 / 0.060 / 0.098 / 0.105 V/V (tt / ss 0 C / ss 70 C / ff), and with no resistor 0.098 V/V at tt and 0.106 V/V at ff, still within ``supply_ripple`` (the ``ripple`` bench run by hand with ``signoff sim`` at each corner on a copy of the fixture whose ``Rrefshunt`` goes to ground, or is removed; extracted cores of this revision). The ``crosstalk`` bench steps channel 1 alone from 1 nA to 10 nA and back, and reports the largest move of outputs 2 to 4 against a second run of the same deck without the step. The drawn cores alone carry the same row in their own sign-off. The rail figures show how well the shared input rail is held.

.. include:: datasheet_tables.rst
   :start-after: .. generated ripple begins
   :end-before: .. generated ripple ends

Adaptation and leakage
----------------------

The ``element`` bench reads the element's conductance at the adapted level of a core at 1 nA and the capacitance C2 + Ce across it, on a schematic copy of a core. The sign-off runs it only where its rows bind: at ss 0 C on the lowest and on the highest supply for the upper bound, and at ff 70 C on the highest and on the lowest supply for the lower bound. ``vwell`` follows vdd and ``vo`` does not, so the well lies higher above the element's source on a higher supply and its body effect is deeper. With slow transistors at 0 C the element therefore conducts least on the highest supply, and the adaptation time is longest there. The upper bound of 1000 ms holds on both supplies.

.. include:: datasheet_tables.rst
   :start-after: .. generated element begins
   :end-before: .. generated element ends

With the switch open, ``vf`` is held only by the element, so any leakage into ``vf`` offsets it from ``vo``. The ``leakage`` bench reads each current into ``vf`` of channel 1 at the open operating point at 1 nA, with the element's zero-bias current g0 VT from its admittance at 1 kHz. The element's well junctions dominate at ff 70 C. The offset there is common to every channel, so it moves the output level and not the spread.

.. include:: datasheet_tables.rst
   :start-after: .. generated leakage begins
   :end-before: .. generated leakage ends

Noise
-----

The ``noise_1n`` bench runs ngspice ``.noise`` on the whole channel with the photocurrent's shot noise 2qI, integrates the output noise from 1 Hz to ten times the receptor's bandwidth and refers it to rms contrast at the input. Delbrück and Mead's estimate ("The Detection Limit (Noise)") does not depend on the intensity. The model integrates each source through its own transfer to ``vo`` and is compared with ``.noise`` at 1 nA and 100 nA. The second table splits the model's noise power by its sources, so you can read which one dominates at each photocurrent. A cell reads "not measured" where the run behind it has not been made.

.. include:: datasheet_tables.rst
   :start-after: .. generated noise begins
   :end-before: .. generated noise ends

Model
-----

The model follows the small-signal analysis of Delbrück and Mead ("Small-Signal Analysis", "Adaptive Element") with parameters measured from block simulations at the same corner. The specification requires its bandwidth at 1 nA to agree with the transistors within 20 % at every corner (row ``model_bandwidth``).

Away from 1 nA the model scales Qfb's source conductance with the photocurrent, as in weak inversion, and keeps the amplifier's bias; its step overshoot is that of the second-order loop with the damping that it reads off the transfer function. Its long mismatch record draws each offset term of every channel of 100000 four-channel chips at each corner, with a fixed seed, and reads channel 1 against the mean of its chip as the ``spread_1n`` bench does. It gives the tails that 30 transistor samples cannot: the offset that 99.9 % of channels stay within, the same for the worst of four on a chip, and how far a sigma read from 30 samples can scatter. Its tables are in Light range.

.. include:: datasheet_tables.rst
   :start-after: .. generated model begins
   :end-before: .. generated model ends

The bandwidth at 1 nA is lowest at the sign-off corner ss_1p14V_70C, 22.9 kHz on the extracted cores. ``make crossings``, on the extracted cores with the schematic bias network and buffers, reads 23.4 kHz with ss transistors at 70 C and 1.32 V, 24.1 kHz with ff transistors and wcs passives at 70 C and 1.14 V, and 25.4 kHz with ss transistors at 1.26 V and 40 C (Crossings of the ranges). Take 22.9 kHz as the part's bandwidth at 1 nA.

Light range
-----------

The rows are specified from 1 nA to 100 nA. Outside that window the records of the long runs give the photocurrent where the transient gain and overshoot rows still hold, the dark current below which the output stops following the logarithm, and what ``vpr`` does at low light. The transistor records (``make record-intensity``, ``make record-static``, ``make record-vpr``) run the extracted cores at the four corners, outside the sign-off; the model's records (``make record-model``) evaluate the model with the parameters that its bench measures at 1 nA on the extracted cores at each corner.

At low light two things bound the range. The overshoot grows as the input node slows, and below the lowest level of the range it is over its limit at every corner. The transient gain falls because a step of the photocurrent moves Qfb's current only by the fraction I/(I + I_dark), where I_dark is the current that Qfb carries without light, and at ff 70 C, where the dark current is largest, the gain at 100 pA is closest to its floor.

At high light the transient gain rises, for two reasons. Qfb leaves weak inversion, so its g_m/I falls. Its drain is the source of a cascode whose gate sits a fixed shift above ``vp``, so the drain falls by about VT for every neper of current, and once Qfb's drain-source voltage nears its saturation voltage the drain's own pull on the current adds to the gate's. The model carries both causes and the dark current: EKV's interpolation gives Qfb's g_m and reverse current at its inversion level, and the cascode's inversion level gives the drain voltage. Its bench reads Qfb and the cascode at 1 nA and 1 uA on schematic copies of the cores. In the records of the extracted cores (``make record-intensity`` and ``make record-model``), the model follows the transistors within 2.5 % from 0.2 nA to 1 uA at tt and ss 0 C, within 4.5 % at ss 70 C, and within 5 % from 0.2 nA to 100 nA at ff, where it reads 9.3 % over at 1 uA (1000 against 915 mV/dec), and 14.6 % over at 100 pA. At ss 0 C and 1 uA, where the earlier revision read 11.3 % over, it reads 3.8 % over (845.6 against 815.0 mV/dec).

From about 1 uA the open fast-adapt switch joins the element. Its gate rests on the level shift, which does not follow the light, so once ``vf`` reaches that level the switch conducts and the adaptation time falls. At 10 uA it is about 9 us at ff 70 C, too short for a step to be read. The gain ratio at 1 uA holds at every corner with the switch conducting (row ``gain_ratio_1u``).

.. include:: datasheet_tables.rst
   :start-after: .. generated light begins
   :end-before: .. generated light ends

A thousandfold step is outside the specified range but happens when a beam is uncovered in a dark enclosure. The large-step record (``make record-large-step``, ``doc/records/large_step.csv``, extracted cores) steps channel 1 from 1 nA to 1 uA for 2 ms and back. While the light is high, ``vo1`` rises to 0.96 V at tt, 1.12 V at ss 0 C, 1.01 V at ss 70 C and 0.70 V at ff, and at ss 0 C the buffer clips it at 1.08 V. After the step back, out1 comes within 10 mV of its earlier level after 23 ms at tt, 128 ms at ss 0 C, 7.6 ms at ss 70 C and 2.3 ms at ff, and within 3 mV after 38, 209, 12 and 3.8 ms. The recovery is logarithmic and is set by the element, so it is slowest where the element conducts least. The other outputs move by at most 0.95 mV at every corner.

At low light the loop's quality factor rises as the photocurrent falls, because the amplifier current stays fixed while the input node slows. You can lower the amplifier current to damp the loop by feeding a current into ``vpr`` from a source at vdd. That current takes part of the 1 uA that the load diode carries, so every load unit and the amplifier current of every channel fall in proportion: the amplifier carries (1 uA - I_vpr)/100. The level shifts of the front ends are fed from ``vpr`` as well and fall with it. The rows from 1 nA up are signed off at the full current only, so lower it only where the light stays below that range. Less amplifier current also lowers the amplifier's gain, and the transient gain with it, most at ff 70 C (the table's last column), so feed only as much as the overshoot needs.

The drawn cores
---------------

.. image:: core4_layout.png
   :alt: the four receptor cores in their ring of dummy MIM cells, inside the substrate ring

The four cores are drawn side by side by ``layout/core4.py``, with dummies at the ends of every device row and a ring of dummy MIM cells round each core's divider, inside a ring of substrate ties on vss. Each core holds its photodiode window with an n-well collector at the top, the divider of 5.8 um MIM cells over the devices, and the amplifier, element and Qfb under metal. You build the layout with ``make layout``, and the drawn cores are checked alone by ``signoff run signoff/core4.toml``. The Layout of the four cores page gives the arrangement in full.

.. include:: datasheet_tables.rst
   :start-after: .. generated size begins
   :end-before: .. generated size ends

``make density`` prints the metal coverage of the block's bounding box, read from the drawn layout. On the layout of this revision the block alone covers 91.3 % of its area with Metal4, 69.8 % with Metal5 and 83.5 % with TopMetal2, against the kit's global maxima of 60 % and 70 %, because the Metal4 plane and the shield metals above it cover the cores. The lower metals are below the kit's global minimum of 35 %. The kit's density rules apply to the finished chip, so you must fill and check the surrounding tile with the block placed. Antenna rules are not run on the block either, and the sign-off's DRC runs the kit's deck without its antenna and density rules. Check both on the finished tile.

``make rules`` measures two of the kit's rules on the drawn GDS. The kit's DRC in the sign-off remains the check, and the measured spaces stand in where its deck does not flag two wide lines side by side.

.. include:: datasheet_tables.rst
   :start-after: .. generated margins begins
   :end-before: .. generated margins ends

``make parasitics`` extracts the cores and sums the wiring capacitors on each core's ``vf`` and ``vo``. These come on top of C1, C2, the element and the gates, and do not depend on the corner. Most of the capacitance on ``vf`` is its Metal5 plate over the Metal4 plane, which raises the divider ratio by a few per cent.

.. include:: datasheet_tables.rst
   :start-after: .. generated parasitics begins
   :end-before: .. generated parasitics ends

Curves
------

The curves are drawn by ``make curves`` from the records in ``doc/records/``, each of which says in its first line which bench, corner and netlist it comes from.

.. include:: datasheet_tables.rst
   :start-after: .. generated curves begins
   :end-before: .. generated curves ends

Remaking this page
------------------

Run the sign-off once, then write the tables:

::

    make signoff
    make datasheet

``make datasheet`` does not repeat the sign-off. It reads ``build/signoff/beckon_lux/spec/values.csv``, ``build/signoff/core4/spec/values.csv``, the figures that each run printed into its folder and the two reports, redraws the curves in ``doc/img/`` from the records in ``doc/records/`` (``make curves``, which fails if a record is missing), redraws the layout to print its size, runs ``make rules`` and ``make parasitics`` into ``build/datasheet/``, and reads the records. It rewrites ``doc/datasheet_tables.rst`` and the results tables of the README, and stops with an error if a file is missing or a row that it needs has no value.
