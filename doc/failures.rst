Design failures
===============

Each failure met while the circuit was designed, with its cause and its fix. The runs named are single-block or single-corner runs made while designing, unless a bench is named.

Telescopic cascode without headroom at ff 70 C
   Cause: an area-matched lv nMOS carries 1 to 5 nA at a gate-source voltage of 0 to 0.07 V at ff 70 C, so V_GS,n + V_GS,fb stayed near 0.1 V against the 0.24 V of 8 VT, and no length choice lifted it far enough. Fix: a folded cascode, whose output need not sit above a cascode on Qn, with Qn's source on a shared rail.

Input rail from rhigh
   Cause: a rail set by 1 uA in rhigh read 0.70 V at ss 0 C and 0.46 V at ff 70 C, so the adapted window moved the wrong way for the buffer. Fix: 2 uA into rppd, which holds the rail at 0.23 V within 10 mV over the corners.

Leakage into the feedback gate
   Cause: with Qfb 0.8 um wide, gate tunnelling at its drain overlap pushed vf 0.12 V above vo at tt, because the element holds vf with picosiemens. Fix: Qfb 0.3 um wide and 1.3 um long, which keeps its area for matching. The remaining offset is tens of millivolts and is shown by the flash bench.

Element too weak against leakage
   Cause: a 0.3/1 um element conducted 0.09 pS at ss 0 C against femtoamperes of leakage into vf. Fix: 0.6/0.5 um, which conducts 0.42 pS at ss 0 C and still keeps C2/g at 0.81 ms at ff 70 C. The four-channel operating point at ss still fails, as the next note says.

No operating point at ss with the element open
   Cause: with four channels and the fast-adapt switch open, every Newton, gmin and source stepping attempt fails at ss 0 C, and ngspice's transient fallback leaves vf hundreds of millivolts from vo. Its AC result then read a bandwidth of 6.4 MHz, which passed the row. Fix: the fast-adapt switch is part of the first circuit, and the step, supply, DC and spread benches take their operating point with it closed. The AC and noise benches keep it open, lower abstol to 1e-15 A so that Newton resolves vf at tt and ff (it had failed at tt after a 10 % change of junction areas), and refuse an operating point whose vf lies more than 100 mV from vo, so the ss figures stood as not measured. The cause was the storage node on the top plate, and the benches now judge the open state at every corner, as the entries below describe.

Transient benches slowed by abstol
   Cause: abstol of 1e-15 A made a 20 us transient of the top take 59 s instead of 0.7 s. Fix: only gmin is lowered in the transient benches, and abstol only in the AC and noise benches.

Amplifier current set by nMOS ratios
   Cause: a 0.15 um nMOS mirror and nMOS sinks of 1u/4u set the input current to 4.3 nA at ss, 10.9 nA at tt and 19.6 nA at ff, and the bandwidth at ss fell to 11.9 kHz. The gm/ID tables show why: the lv nMOS has gm/gds of 30 to 60, so its current rises 50 % from 0.1 V to 0.8 V of drain voltage. A 1u/40u nMOS carried 1/2.2 of a 1u/4u one, not 1/10. Fix: the ratios are carried by whole 1u/4u pMOS units, and the nMOS sink carries only a fifth of the load current.

Overshoot at ff 70 C
   Cause: with one MIM cell on vo the step overshoot at ff 70 C reached 27 %. Fix: two unit cells on vo.

Element conductance from a DC sweep
   Cause: a 2 mV DC sweep read femtoampere currents below ngspice's abstol and gave noise of either sign. Fix: the ``element`` bench reads the conductance as the real part of the admittance at 1 kHz.

Flash recovery judged against the level before the flash
   Cause: after the flash the outputs settle away from the level that the fast-adapt pulse left (25 mV below at tt, 70 mV above at ss), so no output came back to its earlier level. Fix: the flash measurement judges recovery against the output's final level and prints the shift. The shift at ss was the storage node's artefact (next entry). From the open, settled state the shift after a flash is 0.02 mV at tt and below 0.001 mV at ff (``make flash``), while at ss the output is still 10 mV short of its earlier level at the end of the 1 s run, because the element's adaptation time there is 0.5 s.

Storage node on the top plate of the MIM cells
   Cause: every divider cell had vf on its top plate (PLUS), where the kit's cap_cmim puts a 55 mohm series resistor. Ten such resistors on a node that carries femtoamperes leave its current resolved only to about 2 fA a cell, so the four-channel operating point at ss 0 C with the switch open did not exist, and transients froze at levels set by the time step. Fix: vf is on the bottom plate (MINUS) of every cell. The open-switch operating point then converges at all three corners with default abstol (``ac_1n`` at ss 0 C reads 41.6 kHz, where it had no result), and it agrees with a transient released from the closed switch and settled for 5 s within 0.2 mV (``settle``).

Tightened tolerances at ss 0 C
   Cause: an operating point with abstol 1e-13, reltol 1e-5 and vntol 1e-7 at ss 0 C failed Newton, gmin and source stepping, and ngspice took its transient fallback without an error, leaving vf at 89 mV against vo at 478 mV. Fix: the adapted state is shown by a second method of another kind, a transient released from the closed switch and settled (``settle``). The post step of every bench now reads the run log and refuses a run whose operating point came from the transient fallback.

Input rail following the supply
   Cause: the rail current came from a pMOS mirror whose reference drain followed vdd, so the rail moved about 0.12 V per volt of supply and the divider carried ten times that to every output (1.23 V/V at tt, switch open). The same 110 kohm rail moved 0.85 mV when one channel's input current swung during a tenfold step, which showed as a 9.5 mV dip on the other channels. Fix: an nMOS source follower at 5 uA whose gate is a tap of the bench-current resistor string, with its drain cascoded and its sink mirrored from the ground-referenced reference. The rail now moves 0.0026 V/V with the supply and its source impedance is about 6 kohm.

Cascode gate referred to vdd
   Cause: with a quiet rail, a vcas that followed vdd moved each fold node and so Qn's drain 1:1 with the supply, and Qn's finite gm/gds alone gave 0.27 V/V at the outputs (tt, ideal rail and a quiet feedback drain). Fix: vcas is a tap of the reference string, so the fold node is set from ground and the load's source-drain voltage takes the ripple, which the pMOS's long channel tolerates.

Bias units 25 to 60 % above their values
   Cause: Mn1 and Mn4 had their drains near vdd against the reference's 0.27 V, the load diode was built from 5 um fingers against the 1 um fingers of Qp, and the sink diode ran at a drain voltage of 30 mV at ff, below 4 VT. Qp carried 19.5 nA instead of 12.5 at tt and the amplifier 16 nA instead of 10. Fix: Mn1 is a copy of the reference with a cascode that holds its drain near the reference's, the load diode is eighty 1 um fingers, and the sink diode's drain is lifted to near the amplifier output by a short nMOS follower.

Sink diode below 4 VT at ff
   Cause: a follower sink of one sink unit mirrored from vsink ran in triode at ff, where vsink is 10 mV, so the follower lifted the diode's drain only 60 mV and Qsink still carried 20 % more than its copy. Fix: the follower's sink takes its gate from the rail follower's gate tap, so it carries a few hundred nA at every corner.

Cascode out of saturation at ss with the switch open
   Cause: with the element open, leakage lifts the top of the vo window at ss 0 C from 854 mV to 910 mV, and the first vcas tap left Qcas 22 mV short of 4 VT there (DC sweep with the switch open). Fix: the vcas tap was moved 40 mV up the string, which leaves Qcas 14 mV and Qp 28 mV above 4 VT at ss and at least 100 mV at tt and ff.

Fast-adapt switch tunnelling into vf
   Cause: with the switch open, its gate sat at vdd, 0.5 to 0.8 V above vf, and its overlap tunnelled about 76 fA into vf at tt and 0.81 pA at ff 70 C, against an element zero-bias current g0 VT of about 110 fA at tt. Its own well junction on vf added 0.45 pA at ff. Fix: the element's Mdn is the switch. While adapt_n is high a tie ties its gate to vo, and while adapt_n is low a pull-down takes it to adapt_n, so no gate beside vf sits far from vf and no extra junction is placed on it. The tie and the pull-down took their final form after the release failure below.

Feedback transistor's drain on vdd
   Cause: Qfb's gate-drain overlap tunnelled 38 fA into vf at tt and 0.99 pA at ff 70 C, where vo sits lowest, and the drain carried supply ripple to the output (about 0.2 V/V, estimate). Fix: an nMOS cascode holds Qfb's drain about 0.3 V above vp, its gate on a level shifted up from vp by a source follower on one bias unit.

Gate-channel tunnelling of Qfb at 100 nA
   Cause: once its drain overlap no longer pushed current into vf, the 0.3/1.3 um Qfb, in moderate inversion at 100 nA, drew 100 to 300 fA out of vf through its channel. At ss 0 C, where the element conducts 5 fA, the open-state output at 100 nA sat 71 mV above vf, the static gain read 105 mV/dec and the cascode margin fell to -22 mV. Fix: Qfb 1.2/0.33 um, the same area, stays in weak inversion to 100 nA and tunnels 10 times less. The offset at 100 nA and ss is -21 mV.

Element wells on vo
   Cause: with the wells on vo the element has no junction bias, but without the body effect its zero-bias conductance spread 3800 times from ss 0 C to ff 70 C at 1.14 V, more than the 2000 between the adaptation-time limits. Fix: the wells stay on vdd. Their gate-edge junctions leak in proportion to the reverse voltage, about 1.6 pA per um per volt at ff 70 C, so both element devices are 0.3 um wide and C2 is doubled to let them conduct enough. At ff 70 C the junctions still inject 0.9 pA, 87 % of the element's zero-bias current, and vf sits 23 mV above vo.

Leakage read with the wrong sign
   Cause: the PSP model swaps a device's source and drain labels while its channel runs backwards, and reports pMOS terminal totals with the sign turned, while the gate and junction parts keep the sign of a current into the device. A first reading of the old divider did not balance at vf by 77 fA. Fix: the ``leakage`` measurement picks the labels on vf from the sign of vf - vo and fails unless the device currents balance at vf.

Operating point at ss with gmin below 1e-14
   Cause: the leakage bench at ss 0 C with gmin of 1e-15 S, or 1e-16 S with reltol 1e-5, found no operating point and ngspice took its transient fallback (vf - vo of -420 mV). Fix: the bench keeps gmin at 1e-14 S. With it, abstol from the default 1e-12 A down to 1e-16 A moves the offset at tt and ss by less than 0.4 mV.

Release of the fast-adapt switch discharged vo
   Cause: an nMOS tie from vo to Mdn's gate, gated by adapt_n, turned on near 0.45 V of adapt_n, before the inverter turned the pull-down off near 0.6 V. The crowbar pulled vo from 0.53 V to 5 mV at tt, and the step bench, which releases the switch at 5 us, read 278 mV/dec while the outputs recovered. The middle node of a stacked pull-down pair was also kicked to -0.16 V, and the start-up bench at ss stopped there with a time step too small. Fix: a pMOS tie driven by the inverter, which conducts only once the pull-down is off, and a single pull-down to adapt_n, which is held off by vo while open. At the release vo now dips 3 mV at tt and 6 mV at ss.

Spread samples at ss without an operating point
   Cause: with the switch open, 2 of 30 mismatch samples at ss 0 C (seeds 15 and 17) failed Newton, gmin and source stepping within ngspice's default 100 iterations, and ngspice took its transient fallback, which the bench refuses. A DC continuation of adapt_n from the closed state also fell back at some steps. Fix: ``spread_1n`` allows 400 iterations (itl1). The KLU solver and a smaller pivot tolerance also converge on both samples, and the three agree within 0.1 mV on every output.

Bias units against the output level
   Cause: the buffer's tail and output sinks copy the reference diode, but the sinks sit at the output level (0.26 to 0.73 V over the corners) against the diode's 0.20 to 0.33 V, and the kit's lv nMOS at 1 to 2 um length changes its current by about 10 % for 0.2 V of drain voltage. The worst unit reads 10.4 % high at tt (a buffer's output sink) and 11.1 % at ff (Qsink, which carries the load diode's 4.3 % on top of its own drain error). Three attempts were run with ``bias_units`` at the three corners. Two 1 um reference fingers, so that the copies match in geometry, gave 20.8 % at tt, because the narrow-width offset of the single 2 um diode had hidden part of the drain error. Diodes, copies and buffer units 2 um long at the same W/L gave 14.7 % (a tail, whose drain sits below the diode's) and lowered the rail by 27 mV, which took the ff output from 258 mV to 226 mV. The same with matched fingers gave 27.0 % at ss. A cascode on the output sinks does not fit under the lowest output at ff. The first circuit's sizes stand, and the row ``bias_unit_error`` stays open in ``signoff/pending`` with its best figure.

   The ``unit_drain`` record (``make record-units``, schematic devices at the three corners) measures the unit alone. A 1u/1u unit moves its current by 34 to 39 % as its drain goes from 0.25 V to 0.75 V, whether it copies the drawn 2u/1u diode or a matched reference of two 1u/1u fingers. The drawn copy also starts 9.0 % low at tt and 17.6 % low at ss at the diode's own drain level, because of the width, and that offset is what keeps the drawn units near 10 %. A stacked pair of units copying a stacked reference still moves 16 to 17 % over the same range. A replica that holds the reference's drain at the output level does not help in use, because each sink's drain follows its own channel's output, and the four outputs differ with the light. Only a cascode on every unit would hold the row, and under the lowest output at ff (0.26 V at 1 nA) it has no room.

   A fourth attempt, after the design review, copied every unit at its own density and drain level: Mp2's cascode five fingers wide so that it runs at Qcas's density, Qsink's reference drain lifted to within about 30 mV of vo, and the buffer's tail and sinks built from 1u/4u units copying a diode whose drain follows the adapted output (0.40 / 0.53 / 0.24 V at tt / ss / ff). A whole ``signoff run`` of that netlist read ``bias_unit_error`` at 5.09 / 8.63 / 7.38 % and met every other row it reached (buffer phase margin 76.7 deg or more, supply current 5.44 uA at tt, crosstalk 0.66 mV or less), but the model bench at ss 0 C found its held operating point (vo and vp held) only by ngspice's transient fallback, so ``model_bandwidth`` had no value at ss. That netlist was first held back. The held point at 100 nA and ss needs more than the 400 Newton iterations that the model bench allowed, with the extracted cores of centred C2 (a run on the older layout needed fewer). The model bench now allows 1000, which moves no converged figure, and finds every operating point directly at the three corners. The netlist is now the design, and the row is met.

Fast-adapt pulse shorter than the amplifier's slew
   Cause: the start-up benches released adapt_n 90 us after the supply ramp. At ss 0 C and 100 nA the bias lines take about 50 us to come up, and the amplifier then slews its 1.1 pF of divider with about 8 nA, so vo was 835 mV at the release against 869 mV settled. It rose to 1063 mV, which took Qcas out of saturation, and needed about 0.25 s to come within 10 mV of its adapted level. The start-up row passed, because it judges vp and the buffers only. Fix: adapt_n is held low until 500 us in both start-up benches, and two rows require every vo to move less than 2 mV over the 50 us before the release. vo settles by 200 us at ss and 100 nA.

Flash recovery judged against a level still moving
   Cause: with the open state settled before the flash, recovery at ss 0 C takes about a second, and the 1 s flash run ended before it. Judged against the output's last sample, the bench read 661 ms of recovery and a shift of -10.4 mV that was only the unfinished recovery. Fix: recovery is judged against the level before the flash, and the run is 3 s with steps of at most 100 us. Recovery reads 1.03 s at ss, and the level at the end is within 0.2 mV of the level before the flash at every corner. With the wider Qfb and the shorter Mdn the bright flash at ss took 3.1 s and outran the run, which is now 8 s.

Estimated wire loads against LVS
   Cause: the core's schematic carried three ideal capacitors as estimated wire loads, and LVS refuses ideal elements. Fix: the drawn cores' schematic has none, since the extracted netlist carries the real ones. The benches that run on schematic copies of the cores keep the estimates in their copies.

Photodiode under Metal1
   Cause: the kit's dantenna PCell covers the whole junction with Metal1 and 900 contacts, which would shade the photodiode. Fix: ``layout/pcells.py`` keeps one row of 30 contacts along the lower edge, so Metal1 covers 2.3 % of each diode. LVS still reads an 11 by 11 um dantenna.

Solid Metal4 plane over 30 um
   Cause: the Metal4 plane on vss under the divider and devices was one solid plate, against the kit's limit of 30 um for solid Metal4 (Slt.c.M4). Fix: a 1 um slit in each core's top band, outside the area under the divider.

PCell via stack with string parameters
   Cause: the kit's via_stack PCell fails with a TypeError when vn_columns and vn_rows are given as strings, as the other PCells' parameters are. Fix: ``layout/pcells.py`` passes them as integers.

Inner nets of the drawn cores not found
   Cause: once the cores were extracted, the crosstalk bench wrote no vf, because sign-off renames probes of an extracted cell's inner nets (v(xdut.x1.n) to v(xdut.x1_n)) only where the deck instantiates the cell itself, and the benches reach the cores through the top (xdut.xcores.xcore1.vf). Fix: the benches of the top name the extracted nets directly (xdut.xcores.xcore1_vf).

Open state at ss with the extracted cores
   Cause: with the extracted cores, the crosstalk bench's operating point at ss 0 C took ngspice's transient fallback, which its post step refused. Fix: every bench that starts from the open state allows Newton 400 iterations.

Release figure caught the start of the kick
   Cause: on the extracted cores the edge of adapt_n couples into vo through the wiring, so vo had already moved 1.3 mV at ff when adapt_n reached a tenth of its swing, and the move before the release read 1.31 mV on an output that was flat for 200 us. Fix: the release is taken where adapt_n reaches 1 % of its swing, and the move before it reads 0.09 to 0.16 mV.

Model noise without flicker
   Cause: the first model counted shot noise only, and read 15 % under ngspice's ``.noise`` at 1 nA and 35 to 49 % under it at 100 nA, where the amplifier's and Qfb's flicker noise rises above the white floor below a few kilohertz. Fitting Qfb's current noise with vf free also mixed in the element's noise as a 1/f² term, and missed by up to 80 %. Fix: the model bench fits white plus K/f noise to the amplifier and to Qfb with vo, vp and vf held, and the model carries each K/f through its own transfer. It now reads 2 to 7 % under ``.noise``. ngspice 45 gives all-zero per-source flicker vectors for the kit's OSDI devices and wrong per-device integrated totals, so the split by device takes each device's total spectrum less its white parts.

Static sweep without an operating point in the dark at ss
   Cause: the static record solves a fresh operating point at each photocurrent. At ss 0 C, where the element conducts about 0.1 pS, ngspice found no operating point near 5 pA with gmin at 1e-14 S, with a transient fallback of 10 ns, 100 ns or 1 us alike, and with the default fallback of 10 us single points ran for minutes; with gmin at 1e-13 S the point near 1.1 pA still ran for more than five minutes. The ss column of the record stayed empty. Fix: the static sweep runs with gmin at 1e-13 S, which moves the static slope and the dark current at tt by 0.2 % or less (the same record run with both values), and stops at 3.2 pA, since the static slope halves above that at every corner (about 17 mV/dec between 4 and 8 pA at ss against 78 mV/dec from 1 to 100 nA, in the static record of the extracted cores, ``make record-static``). Points that ngspice reaches by its transient fallback are dropped from the record and listed in it.

Thousandfold step stopped at its edge
   Cause: the large-step record first drove channel 1 from 1 nA to 1 uA with a single pair of corners at each edge, and at ss 0 C ngspice came into the edge from a 100 us step and stopped with a timestep too small on the photodiode junction, with 1 us and 100 us edges alike and with trap integration or reltol 1e-3. A run with a 5 us maximum step finished. At tt the run then stopped inside the falling edge. Fix: the bench puts extra corners of equal level around both edges and through the first milliseconds of recovery, and corners on the falling edge itself, each a breakpoint, so the step shrinks gradually. The 4 s run at ss then takes about 35 s (``make record-large-step``). With the wider Qfb and the shorter Mdn, out1 at ss was still 3.6 mV off its level after 4 s, so the record printed no recovery to 3 mV there. The run is now 8 s, and reads 4.1 s.

Transient gain rising with the light
   Cause: Qfb (1.2/0.33 um) sat under a 2/0.5 um cascode whose gate follows vp, so Qfb's drain fell by about VT for every neper of current, from 248 mV above vp at 1 nA to 53 mV at 1 uA, against a saturation voltage of 124 mV (tt). The drain's pull on Qfb's current then added to the gate's, and Qfb's gm/ID fell as it left weak inversion. ``step_1u`` read a gain at 1 uA of 1.95 times the gain at 1 nA at tt (schematic cores), and the model kept its 1 nA slope at every level, which read 22 % under the transistors at 1 uA even with the wider Qfb below. At ff 70 C the dark current of 138 pA lowers the gain at 1 nA by a further 12 %. Fix: Qfb 3.6/0.33 um in three fingers and its cascode 12/0.5 um in four. Qfb's inversion coefficient at 1 uA is 0.05 to 0.1, its gm/ID falls 10 to 14 % from 1 nA, and its drain ends 1 to 9 mV under its saturation voltage there instead of 71 to 77 mV. ``step_1u`` reads 1.220, 1.111 and 1.300 at tt, ss and ff (schematic cores, row ``gain_ratio_1u``, 0.7 to 1.3). The model carries the inversion level, the drain under the cascode and the dark current, and follows ``step_level`` within 1.5 % from 0.2 nA to 1 uA at tt (schematic cores).

Wider feedback transistor against the leakage into vf
   Cause: the wider Qfb and cascode lift Qfb's drain at 1 nA from 283 mV to 343 mV above vp at ff 70 C, and Qfb's drain overlap, three times as wide, tunnels 659 fA into vf there against 104 fA before. ``leakage`` reads 184 % at ff against at most 100 % (stretch row ``leakage_share``, schematic copies), and the open-state offset vf - vo grows from 24.5 mV to 40.8 mV. Other sizes were run with ``leakage`` at ff and ``step_1u`` at the three corners (schematic, with the bias network before this revision's, which moves these figures by under 1 %). Qfb 1.2/0.33 um under the 12/0.5 um cascode read 102 % and a gain ratio of 1.44, 1.19 and 1.52. Qfb 2.4/0.33 um read 142 % and 1.28, 1.15 and 1.36. Qfb 1.2/0.13 um read 65 % and 1.12 at tt and 1.28 at ff, but at ss its threshold lifts vo to 1.07 V at 1 uA, where Qcas leaves saturation and the ratio reads 0.32. A 24/0.5 um cascode under the 3.6 um Qfb read 201 % and 1.29 at ff. No size holds both rows, because a cascode whose gate follows vp moves Qfb's drain by at least VT ln 1000 over three decades, so a Qfb that is saturated at 1 uA at ff needs about 340 mV of drain at 1 nA, where its overlap tunnels about 180 fA per micron of width, and the element's zero-bias current leaves Qfb about 100 fA beside the element's own junctions. The sizes that hold ``gain_ratio_1u`` stay. The 0.13 um Mdn that the release step brought in (Release step of the fast-adapt switch) conducts more at ff, so with both changes ``leakage`` reads 40.3 / 40.3 / 58.1 % at tt / ss / ff (schematic copies), and the stretch row is met again.

Held operating point of the model bench at ss with the wider Qfb
   Cause: with Qfb 3.6 um wide, the model bench's deck that holds vo1 at its closed-loop level found no operating point at ss 0 C with reltol 1e-4 (schematic cores). Newton, gmin and source stepping failed, also with 1000 iterations, nodesets at the closed-loop levels, KLU or vntol 1e-5, and ngspice took its transient fallback, which the bench refuses, so ``model_bandwidth`` had no value at ss. Fix: the model bench runs with reltol 2e-4 beside its 1000 iterations. It then converges at ss on the schematic cores (bandwidth error 0.28 %) and on the extracted cores (1.15 %), and the bandwidth error at tt and ff moves by less than 0.0001 % (0.357 % and 0.239 %, schematic cores). The bench still refuses a held operating point more than 1 mV from the closed loop's.

Release step of the fast-adapt switch
   Cause: when adapt_n rises, Mdn's gate swings from ground to vo, and the charge of that swing that lands on vf stays there once Mdn is off. The loop then puts vf back where Qfb carries the photocurrent, so vo moves by that charge over C2. With the element shrunk to 0.25/0.3 um (Mup) and 0.15/0.3 um (Mdn), the start-up benches read 0.48 / 1.15 / 0.60 mV at 1 nA and 1.34 / 1.95 / 0.77 mV at 100 nA at tt / ss / ff (``signoff sim`` of ``startup`` and ``startup_100n`` with ``--schematic``). The extracted cores of the earlier layout add about 3 mV at tt through wiring into vf, so the schematic is held to about 1.5 mV.

   Four gate drives were tried on copies of the start-up benches, cut to 1 ms, with the schematic cores (largest step of the four outputs over the 50 us after the release). A slow edge from a weak tie (0.15/2 um and 0.15/8 um) read 1.70 and 16.1 mV at ss 100 nA. The long tie's own channel charge is drawn from vo when it turns on, while Mdn still conducts, and a tie weak enough for a 10 us edge would need tens of picoamperes at every corner, which no device without a bias line gives. A limited swing from an nMOS follower on vdd, gate on vo, against a pMOS pull-down read 0.14 to 0.28 mV at tt and ss, but with Mdn's gate only about 0.2 V below vo the closed switch no longer settled at tt and ff 1 nA (vf 8 mV from vo at the release, 3 mV of drift before it). Against a 0.15/4 um nMOS pull-down the same follower read 0.90 mV at ss 100 nA and 2.14 mV at ff 1 nA, because its off current at ff flows through the tie into vo once the switch is open and the loop reads it as an input offset (34 mV with a 0.5 um long follower). A pMOS pull-down alone, which leaves the gate near a threshold above ground, read 0.03 to 2.87 mV, because the tie then charges the gate from vo while Mdn still conducts.

   Fix: the channel charge is halved and the charge drawn from vo is cut instead. Mdn is 0.15/0.13 um and the tie 0.15/0.13 um (it was 0.6/0.13 um), with no device added. Either change alone left 1.23 mV (Mdn) or 1.66 mV (tie) at ss 100 nA on the cut copies. The start-up benches read 0.38 / 0.67 / 0.53 mV at 1 nA and 0.78 / 0.94 / 0.59 mV at 100 nA (schematic, with the 1.2 um Qfb of that revision). The shorter Mdn conducts more at ff 70 C, so the adaptation time at the fast, hot, low-supply crossing falls from 0.82 ms to 0.55 ms (limit 0.5 ms). Narrowing Mup to 0.15 um to win that back lengthened the adaptation time at ss 0 C to 1256 ms against at most 1000 ms, so Mup stays 0.25 um. A 0.16 um Mdn conducts more at ff than the 0.13 um one, whose halo raises its threshold, and read 0.48 ms at that crossing against at least 0.5 ms (``element``, schematic), so Mdn stays at 0.13 um.

   With the 0.13 um Mdn, ``startup_100n`` at the ss transistor and bcs passive crossing (``signoff sim`` of the crossing configuration with ``--schematic``, not one of the crossing runs of the project) stopped 0.47 us into the rise of adapt_n with a time step too small on channel 1's photodiode junction. The same deck with trtol 1 ran and read 1.10 mV, and the earlier 0.3 um Mdn ran without it, so the stop is numerical. The start-up benches at the sign-off corners and at the other crossings ran with the default truncation error.

Pulse bench stopped at the release
   Cause: the ``adapt_pulse`` bench runs one transient for each low time of adapt_n, from the open state at 10 nA. With the step of the start-up benches (2 us), or with 0.5 us or 0.2 us, ngspice stopped with a time step too small on channel 1's photodiode junction 0.3 to 0.5 us into the rise of adapt_n, at some low times and at a different corner for each setting. Trapezoidal integration failed at tt in the same way. Fix: the bench tightens the truncation error (trtol 1) and holds the step to 0.1 us, which ran every low time at the three corners.

Low time judged against the closed-switch level
   Cause: the first ``adapt_pulse`` measurement compared every output 50 us after the release with the operating point of the closed switch. That distance holds the release step as well, so on the drawn cores, whose step is 8.7 mV at tt, no low time qualified and the bench gave no figure. Judged at the release itself instead, a 30 us pulse at ff passed while the loop was still moving, and the output was 4.9 mV off 50 us later. Fix: the longest pulse is checked against the closed-switch operating point at its release, and the minimum low time is the shortest from which every output, 50 us after the release, lies within 3 mV of where the longest pulse leaves it.

Cascode fingers over the first drain track
   Cause: once Qfb's drain cascode was drawn from the netlist as four 3 um fingers, its diffusion leads ended above the first track of the channel over the nMOS row, and the kit's deck found 36 vias whose Metal1 enclosure fell short (V1.c, V1.c1). Fix: the channels over the device rows start above the tallest device, and the rows are placed from the netlists' sizes.

Slits beside wide Metal4
   Cause: the first slits of the Metal4 plane along the dummy columns were 0.3 um wide, under the gaps between the Metal5 plates, and the kit's deck asks 0.6 um beside a Metal4 line wider than 5 um over a run above 10 um (M4.f), so it flagged all eight. Fix: 0.7 um slits, with the dummy cells' rim vias moved to their lower and upper rims, clear of the slits.

TopMetal2 strip between a slit and a window
   Cause: the TopMetal2 slits over the dummy columns first ran up to 50 um, where they left a strip 1 um wide beside the photodiode windows, under the kit's 2 um minimum width (TM2.a). Fix: the slits stop at 47 um, 3.8 um below the windows.

Last pMOS out of reach of a well tap
   Cause: with the pMOS rows filling their slices, the last core's Qp and the dummy beyond it stood more than 20 um from a well tap, and the kit's deck flagged three P+ areas (LU.a). Fix: a well tap beyond the right pMOS dummy, joined to it on Metal1.

Release step at ss on the first redraw
   Cause: the first redraw with the dummy ring left a release step of 3.50 mV at ss 0 C (``startup`` on the extracted cores, against 1.05 mV with schematic cores), above the 3 mV row, and with the first of the fixes below it still read 5.76 mV at 100 nA (``startup_100n``, against 1.71 mV). Scratch runs on copies of the schematic, each with one capacitor added, showed that at ss and 100 nA every fF between ``vo`` and Mdn's gate adds 2.66 mV, and every fF between ``vf`` and Mdn's gate 6.4 mV. The tie's leads to ``gate`` and ``vo`` ran side by side for 6.7 um, the line to Mdn's gate ran beside ``vo``'s track over the tie, and ``adapt_n`` passed over ``vf``'s stack and under ``vo``'s spine. Fix: the tie's source reaches ``vo`` through its well tap on Metal1, the tie sits next to the pull-down, ``gate`` takes the track nearest the nMOS row, ``vo`` runs between vss tracks, ``adapt_n`` crosses the slice only below the nMOS row, and Mdn's gate contact is lifted and led away from ``vf``. The coupling between ``vo`` and ``gate`` fell from 1.41 to 0.24 fF and that between ``vf`` and ``gate`` from 0.082 to 0.057 fF. The step reads 0.68 / 1.64 / 0.94 mV at 1 nA and 1.75 / 2.90 / 0.93 mV at 100 nA (tt / ss / ff).

Start-up run crawling through the release at ff
   Cause: on the redrawn cores with the 0.13 um Mdn, ``startup`` at ff 70 C ran for more than 20 minutes of the sign-off without reaching the end of its 20 ms transient, where it used to take well under a minute. ngspice crawled through the release edge with the default truncation error. A tighter truncation error (trtol 1) ran that deck in 18 s, but then the crossing at ff and 1.14 V crawled the same way, and adding a tighter charge tolerance (chgtol 1e-16) freed the crossing while the corner at 1.32 V crawled again. Fix: both start-up benches put 10 aF from every node to ground (cshunt), against a few tenths of a femtofarad on Mdn's gate, the smallest node that the release drives. All six start-up runs of the sign-off corners and the five crossing runs of ``startup`` then take 25 to 35 s, and the release steps of the sign-off corners read within 0.03 mV of the runs with trtol 1.

Mismatch samples without an operating point at ss
   Cause: with the wider Qfb and the redrawn cores, three of the thirty mismatch samples of ``spread_1n`` at ss 0 C (samples 1, 12 and 13) found no operating point by Newton from zero, with 400, 1000 or 2000 iterations and with more gmin or source steps, and ngspice took its transient fallback, which the bench refuses. Gmin stepping from the start (noopiter) converged on those three, but then samples 18 and 23 failed in the same way, as did more gmin steps or a smaller gmin factor. Fix: the bench starts from gmin stepping and allows 1000 iterations a step, which converged on all five. Sample 1 reads an offset 0.09 mV apart from the same sample converged by Newton with 1000 iterations, within the bench's reltol of 1e-4 on a 0.71 V output.


Record points without an operating point at ss
   Cause: on the redrawn cores with the wider Qfb, the open state at ss 0 C took ngspice's transient fallback in the intensity record at 100 pA and in three points of the vpr record, which the records refuse. Fix: ``step_level`` and ``step_vpr`` start the open state from gmin stepping with 1000 iterations a step, as ``spread_1n`` does. The intensity record then ran every point, and the vpr record still misses two of its 45 points at ss, which it lists. The static record at ss found no operating point at eight of its points even by the fallback with the bench's own options, and at five with gmin stepping in a scratch copy of the deck, so the bench keeps its options, its ss column is blank on this revision, and the record says so.

Adapted spread at slow transistors and 70 C
   Cause: with the element's wells on vdd, the p+ junctions of Mup's and Mdn's ``vf`` diffusions leaked 303 fA into ``vf`` at ss 1.14 V 70 C (``leakage``), against a zero-bias element current g0 VT of 86 fA. ``vf`` settled 89.6 mV above ``vo``, where the current of the minimum Mdn (0.15/0.13 um) is exponential in its threshold, so each channel's adapted level followed Mdn's threshold. ``spread_1n`` read 15.9 mV on the schematic cores and 18.6 mV on the extracted cores (30 samples) against at most 15 mV. Lone-device runs of lv pMOS at each corner showed that the kit's junction current on a diffusion scales with the device's width and its reverse bias, not with the diffusion's area, and that a diode-connected lv pMOS in a vdd well carries at most about 0.7 times its own ``vf`` junction's leakage at zero bias at ss 70 C, whatever its width and length. No sizing of an element on vdd could therefore bring the leakage under the element's current there. Fix: the element's well moves to ``vwell``, a load unit's gate-source voltage under vdd, which lowers both the body effect and the junctions' reverse bias where the pMOS threshold is high. Mup and Mdn are one geometry, 0.3/0.6 um, and the fast-adapt switch is a separate minimum device whose open gate rests on ``shift``, above ``vf``, so it adds no conductance at ff, where the adaptation-time floor leaves no room. The spread reads 8.70 / 8.49 / 9.16 / 9.42 mV and the leakage share 12.7 / 0.7 / 31.1 / 75.2 % at tt / ss 0 C / ss 70 C / ff (sign-off run, extracted cores for the spread).

Contrast gain at 1 uA at slow transistors and 70 C
   Cause: with the new element and Qfb at 3.6/0.33 um, ``step_1u`` read a gain ratio of 1.314 at ss 70 C on the schematic cores, against at most 1.3, because Qfb leaves weak inversion at 1 uA most where it is slow and hot. A 4.8/0.33 um Qfb read 1.280 but took the leakage share at ff 70 C to 104 %, since its gate tunnels into ``vf`` in proportion to its area. Fix: Qfb 3.6/0.25 um, the same width on less gate area, which reads 1.282 on the schematic cores and 1.261 on the extracted cores at ss 70 C, with the leakage share at ff 70 C at 75.2 % (sign-off run).

Cascoded sink for the element well
   Cause: the one-unit sink that feeds ``vwell``'s diode has its drain 0.5 to 0.9 V above the units it copies. With a cascode on ``vcas`` its current read 11.8 % under the unit's 0.125 uA at ss 0 C and 9.3 % over at ff (``bias_units``, schematic), and with a copy of the buffer reference's follower as its cascode 16.6 % under at ss 0 C, because that puts its drain at the follower's source and not at the reference's drain. Fix: the sink is left uncascoded, like the follower's sink Mbs, and is printed (``well_sink_na``, 131 to 175 nA) but not held to the unit row, because ``vwell`` moves only by n VT ln of its error, about 7 mV for 25 %.

Element well beside the vdd well
   Cause: the first draw of the element's own well put its tap at the well's right end and kept half the well space at each edge of the slice. The kit's deck flagged the tap's buried layer 2.16 um from the vdd well (NBL.d, 2.2 um to a well on another net), the left end dummy's well inside the substrate ring's 0.24 um (NW.f), and the switch's gate lead beside the tap on Metal1 (M1.b). Fix: the tap sits between Mdn and the switch inside the element well, the vdd well runs to the slice's right edge and the element well starts the full well space inside its left edge, so the left dummy clears the ring. The block grows from 158.4 to 160.7 um, 10699 um2 against at most 10800 (``core4_area``).

Start-up runs crawling after the supply ramp
   Cause: on the redrawn cores with the new element, ``startup`` at the crossing of ff transistors with wcs passives ran for more than ten minutes of CPU without passing 9.2 us at 1.32 V, and at 1.14 V past 11 us, where the earlier cores had taken 25 to 35 s. The step fell to about 0.1 ns and the photodiode nodes chattered by 46 uV from one step to the next, and ngspice with the trapezoidal method stopped on a timestep too small at the internal node of the photodiode junction's area diode. 100 aF on every node (cshunt 1e-16) ran the 1.32 V crossing in 14 s. At 1.14 V it still crawled, and so did runs with 1 fF on every node, trtol 1, chgtol 1e-16, gmin 1e-12, abstol 1e-11, vntol 1e-5, reltol 1e-3, a resistor of 1 Tohm on every node, first-order integration, and a supply ramp with rounded corners. Fix: both start-up benches put 100 aF on every node, which moves the release steps at the sign-off corners by at most 0.07 mV and leaves the start-up times within 0.1 us of the runs with 10 aF. The start-up run at ff, wcs passives and 1.14 V is not run, and the crossing table and the pending list say so.
