# beckon-lux

beckon-lux is a four-channel adaptive logarithmic photoreceptor for IHP SG13G2 at 1.2 V, for optical-encoder and light-curtain chips. Each channel is Delbrück and Mead's continuous-time adaptive receptor ("Analog VLSI Phototransduction by continuous-time, adaptive, logarithmic photoreceptor circuits", section "Adaptive Receptor Circuit"), followed by a unity-gain buffer that drives 2 pF. A photocurrent step is seen at a transient gain of 690 to 780 mV per decade, while a steady photocurrent is seen at 80 to 95 mV per decade, so pixel mismatch stays small beside a contrast change. The four channels share one bias network, which you feed with a bench current of 1 uA.

```
             vdd                                          vdd
              |                                            |
   light -> [pd]--vp--+--[Qn | Qp, Qcas fold | Qsink]--vo--+--[buffer x1]--out (2 pF)
              |       |     vrail  vpr  vcas   vsink        |
          photodiode  +--[Qfb + cascode]--vf--[C1 to vss]   |
                                 |                          |
                                 +--[C2]--------------------+
                                 +--[element, Mdn = switch]-+   adapt_n
   iref -> [bias network] -> vpr, vcas, vsink, vrail, nbias (shared by four channels)
```

Every block is a hand-written SPICE subcircuit under `ip/`, built from sg13_lv devices, cap_cmim capacitors, rppd resistors and the kit's dantenna junction. The devices are sized from the gm/ID tables in `gmid/`.

| port | direction | function |
|---|---|---|
| pd1 to pd4 | input | photodiode nodes, where the benches feed the photocurrents; each core holds its photodiode junction |
| out1 to out4 | output | buffered receptor outputs, each into up to 2 pF |
| iref | input | bench current, 1 uA into the pin |
| vpr | bias | the amplifiers' load gate, brought out for a later bandwidth mode; leave it unconnected |
| adapt_n | input | low: fast adaptation, each feedback gate tied to its amplifier output; high (vdd): normal operation |
| vdd, vss | supply | 1.14 to 1.32 V |

## Results

Every figure below is from the sign-off run `signoff run signoff/beckon_lux.toml` that CI made on a clean clone of this revision, with the fast-adapt switch open and the element settled. The four cores are drawn, and every bench of the top simulates their extracted netlist with the bias network and the buffers as schematics. The report of that run labels these figures "schematic", because the top itself is not drawn. The element, leakage and bias-unit benches read devices inside the cores, so they run on schematic copies of the cores.

| row | limit | tt_1p20V_27C | ss_1p14V_0C | ff_1p32V_70C | status |
|---|---|---|---|---|---|
| transient gain at 1 nA (transient_gain, function_typ at tt) | at least 350 mV/dec | 754.0 | 687.7 | 777.0 | met |
| adapted static gain, 1 to 100 nA (static_gain) | at most 130 mV/dec | 80.8 | 78.3 | 95.0 | met |
| bandwidth at 1 nA (bandwidth_1n) | at least 20 kHz | 26.8 | 26.5 | 25.6 | met |
| overshoot at 100 nA (overshoot_100n) | at most 25 % | 0.74 | 0.77 | 0.78 | met |
| adapted-output spread at 1 nA, 30 samples (offset_spread) | sigma at most 15 mV | 8.80 | 8.57 | 9.96 | met |
| buffer phase margin into 2 pF (buffer_phase_margin) | at least 55 deg | 71.4 | 74.3 | 68.6 | met |
| supply current per channel (supply_current) | at most 20 uA, tt only | 5.68 | | | met |
| receptor overshoot at 1 nA (receptor_stability_1n) | at most 25 % | 0.73 | 0.27 | 0.66 | met |
| start-up at 1 nA (startup) | at most 5000 us | 52.2 | 490.6 | 490.6 | met |
| model bandwidth error (model_bandwidth) | at most 20 % | | | | pending, no model yet |
| transient gain sigma, 16 samples (gain_spread, stretch) | at most 2 %, tt only | 0.57 | | | met |
| input noise at 1 nA (input_noise_1n, stretch) | at most 1 % | 0.58 | 0.59 | 0.57 | met |

The rows of the project's own, from the same run:

| row | limit | tt_1p20V_27C | ss_1p14V_0C | ff_1p32V_70C | status |
|---|---|---|---|---|---|
| start-up at 100 nA (startup_100n) | at most 5000 us | 490.6 | 490.6 | 44.3 | met |
| follower error, 1 to 100 nA (follow_100n) | at most 9 mV | 0.14 | 0.25 | 0.04 | met |
| transient gain at 100 nA (gain_100n) | at least 350 mV/dec | 821.9 | 738.4 | 903.1 | met |
| adaptation time (adaptation_time_fast, _slow), schematic core | 0.5 ms to 1000 ms | | 500.9 | 2.34 | met |
| adaptation time at ff 70 C and 1.14 V (adaptation_time_crossing), schematic core | at least 0.5 ms | | | 1.16 | met |
| open state against a settled transient (adapted_state) | at most 5 mV | 0.007 | 0.198 | 0.0005 | met |
| supply ripple at the outputs, 1 and 10 kHz (supply_ripple) | at most 0.25 V/V | 0.053 | 0.075 | 0.066 | met |
| tenfold step on channel 1, other outputs (crosstalk_step) | at most 3 mV | 0.57 | 0.56 | 0.64 | met |
| worst bias unit error (bias_unit_error), schematic cores | at most 10 % | 10.4 | 9.3 | 11.1 | missed, pending |
| move before the release at 1 nA (startup_release) | at most 2 mV | 0.13 | 0.10 | 0.14 | met |
| move before the release at 100 nA (startup_release_100n) | at most 2 mV | 0.11 | 0.09 | 0.16 | met |
| leakage into vf against g0 VT (leakage_share, stretch), schematic cores | at most 100 % | 12.2 | 12.6 | 94.1 | met |

The drawn cores alone are signed off by `signoff run signoff/core4.toml`: zero DRC errors, an LVS match, 6915.7 um2 against the plan's 10800 um2 (core4_area), and the crosstalk row again on the four cores (core4_crosstalk). That run ended `SIGNOFF PASS` in CI. The layout, its rule margins, its extracted capacitance and how the rows moved from the schematic cores are on the Layout of the four cores page in doc/.

The loop's damping is set by ratio. The bias network draws the amplifier's 10 nA from the bench current through whole pMOS units, so the quality factor at 1 nA follows from the capacitance ratio and not from the process. The open-state offset of each feedback gate against its amplifier output, the leakage that sets it, the saturation margins and the start-up and flash figures are on the Operating point page in doc/. The bias units miss their own 10 % row, because the buffers' output sinks and Qsink sit at the output level, away from the drains of the diodes that they copy. Three attempts to mend it are recorded in Design failures (doc/), and the row stays open in `signoff/pending`. The amplifier current is 3.9 % high at ff.

Each block's shortest bench was also run at the crossings of the specification's ranges (fast and hot at 1.14 V, slow transistors with bcs passives, fast transistors with wcs passives at both supplies). Every row holds there except the bias units, which reach 18.6 % with wcs resistors, and the lowest bandwidth is 23.1 kHz with wcs passives at 1.14 V (Crossings of the ranges, in doc/).

## Bias network

The bench current runs down a string of rppd into the reference diode, and every bias line is taken from that string or mirrored from the reference, so no line is set by a device whose drain follows vdd. The load gate `vpr` is a pMOS diode of eighty 1u/4u fingers fed by a cascoded copy of the reference, so each load unit carries 12.5 nA. The sink gate `vsink` copies one load unit and its cascode into five sink units. The cascode gate `vcas` is a tap of the string, which places the fold node from ground. The input rail `vrail` is an nMOS source follower at 5 uA whose gate is another tap, with its drain cascoded and its sink mirrored from the reference. The figures are from the sign-off run.

| quantity | tt_1p20V_27C | ss_1p14V_0C | ff_1p32V_70C |
|---|---|---|---|
| rail level, mV | 233.4 | 244.3 | 225.8 |
| rail source impedance, 1 to 100 kHz, kohm | 6.1 | 5.8 | 6.5 |
| rail move per volt of supply, 1 to 10 kHz | 0.0026 | 0.0027 | 0.0024 |
| amplifier input current Qn against 10 nA, % | -0.6 | -5.3 | +3.9 |

Three benches of the project's own cover the network. `bias_units` prints every unit current at the adapted operating point at 1 nA against its intended value, and the rail figures above. `ripple` drives the supply source `vsup` with an AC magnitude of 1, which stands in for a small sine (10 mV reads as 10 mV times the printed V/V), and reads every output at 1 kHz and 10 kHz. `crosstalk` steps channel 1 alone from 1 nA to 10 nA and back, and compares the other outputs with a second run of the same deck without the step.

## Power-up and adaptation

Hold `adapt_n` low for at least 400 us after the supply and the bench current are up, then take it to vdd. While it is low, Mdn, one of the element's two devices, conducts fully and ties each feedback gate to its amplifier output, so every channel starts adapted. At ss 0 C and 100 nA the amplifier needs about 200 us after the ramp to slew its output to the adapted level, so a shorter pulse releases the switch on a moving output. The start-up benches release `adapt_n` 490 us after a 10 us ramp.

At the release, the charge from Mdn's gate swing moves every output by 20 to 30 mV for a moment and leaves a step of 3.7 to 11.9 mV, under 4 % contrast, which relaxes with the element's adaptation time (41 ms at tt, 0.5 s at ss 0 C and 2.3 ms at ff 70 C). Count the channel ready from the release. After a tenfold flash of 1 ms, every output comes back within 10 mV of its level before the flash in 86 ms at tt, 1.10 s at ss 0 C and 3.9 ms at ff 70 C, and ends within 0.4 mV of that level (`make flash`, extracted cores).

## Using it

You need the machine's own tools on PATH: ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

Run the main job, the step bench at the typical corner:

    make sim

Run the tests and the whole sign-off, as CI does:

    make test

CI (`.ci/run`) installs what it needs, remakes the gm/ID tables, and runs `make test`. It also builds the layout, runs both sign-off configurations, and prints the rule margins and the extracted capacitance. On a clean clone with an empty HOME it took 177 s on this machine's 8 cores.

`make layout` draws the four cores into `build/layout/core4.gds`, `make rules` prints the margins of two kit rules on it, `make parasitics` extracts it and prints the capacitance on every vf and vo, `make bench BENCH=ac_1n CORNER=ss_1p14V_0C` runs one bench at one corner, `make gmid` remakes the gm/ID tables, `make flash` runs the flash-recovery bench at the three corners, and `make crossings` runs each block's shortest bench at the crossings of the ranges and rewrites the crossing table in doc/. Each target makes its own Python environment in `build/venv` on first use.

## Layout of the project

| folder | contents |
|---|---|
| ip/ | the blocks: frontend, amp, divider, buffer, bias, and the levels core, core4, beckon_lux |
| benches/ | the ngspice benches, the shared fixture and the photodiode bench model |
| beckon_lux/ | the Python measurements that the benches' post steps run |
| gmid/ | the gm/ID generator and its tables |
| signoff/ | the sign-off configurations of the models and of the drawn cores, the locked limits and the pending list |
| layout/ | the scripts that draw the four cores, measure two kit rules on them and read their extracted capacitance |
| crossings/ | the configuration and script of the crossing runs, outside sign-off |
| tests/ | pytest cases, with the test inputs that the project writes in tests/cases/ |
| doc/ | the design review, the design failures, the operating point, the layout with its picture, and the crossing runs |
