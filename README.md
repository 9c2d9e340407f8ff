# beckon-lux

beckon-lux is a four-channel adaptive logarithmic photoreceptor for IHP SG13G2 at 1.2 V, for optical-encoder and light-curtain chips. Each channel is Delbrück and Mead's continuous-time adaptive receptor ("Analog VLSI Phototransduction by continuous-time, adaptive, logarithmic photoreceptor circuits", section "Adaptive Receptor Circuit"), followed by a unity-gain buffer that drives 2 pF. A photocurrent step is seen at a transient gain of about 600 mV per decade, while a steady photocurrent is seen at about 80 mV per decade, so pixel mismatch stays small beside a contrast change. The four channels share one bias network, which you feed with a bench current of 1 uA.

```
             vdd                                          vdd
              |                                            |
   light -> [pd]--vp--+--[Qn | Qp, Qcas fold | Qsink]--vo--+--[buffer x1]--out (2 pF)
              |       |     vrail  vpr  vcas   vsink        |
          photodiode  +--[Qfb]--vf--[C1 to vss]             |
                                 |                          |
                                 +--[C2]--------------------+
                                 +--[element | switch]------+   adapt_n
   iref -> [bias network] -> vpr, vcas, vsink, vrail, nbias (shared by four channels)
```

Every block is a hand-written SPICE subcircuit under `ip/`, built from sg13_lv devices, cap_cmim capacitors, rppd resistors and the kit's dantenna junction. The devices are sized from the gm/ID tables in `gmid/`.

## Results at the typical corner

All figures are from the schematic (estimated wire loads, no layout yet), in the sign-off run `signoff run signoff/beckon_lux.toml` of this revision at tt_1p20V_27C.

| row | limit | tt_1p20V_27C | worst corner | status |
|---|---|---|---|---|
| transient gain at 1 nA (function_typ, transient_gain) | at least 350 mV/dec | 634.6 | 553.6 at ff 70 C | met |
| adapted static gain, 1 to 100 nA (static_gain) | at most 130 mV/dec | 76.2 | 84.6 at ff 70 C | met |
| bandwidth at 1 nA (bandwidth_1n) | at least 20 kHz | 50.4 | not measured at ss 0 C | pending |
| overshoot at 100 nA (overshoot_100n) | at most 25 % | 0.02 | 4.2 at ff 70 C | met |
| adapted-output spread at 1 nA, 30 samples (offset_spread) | sigma at most 15 mV | 7.68 | 7.76 at ss 0 C | met |
| buffer phase margin into 2 pF (buffer_phase_margin) | at least 55 deg | 71.4 | 68.6 at ff 70 C | met |
| supply current per channel (supply_current) | at most 20 uA | 5.38 | typical only | met |
| receptor overshoot at 1 nA (receptor_stability_1n) | at most 25 % | 6.0 | 17.2 at ff 70 C | met |
| start-up at 1 nA (startup) | at most 5000 us | 19.0 | 37.7 at ss 0 C | met |
| model bandwidth error (model_bandwidth) | at most 20 % | | | pending, no model yet |
| transient gain sigma, 16 samples (gain_spread, stretch) | at most 2 % | 0.37 | typical only | met |
| input noise at 1 nA (input_noise_1n, stretch) | at most 1 % | 1.31 | 1.18 at ff, not measured at ss | missed |

The loop's damping is set by ratio: the bias network draws the amplifier's 10 nA from the bench current through whole pMOS units, so the quality factor at 1 nA follows from the capacitance ratio and not from the process. From the step bench at typical, an overshoot of 6.0 % gives Q = 0.75, and the AC bench gives a -3 dB bandwidth of 50.4 kHz. The static gain and the spread are taken with the fast-adapt switch closed, as the part stands just after power-up. With the element open, leakage into the feedback gate moves each output by tens of millivolts, which is not yet in these two figures (`signoff/pending`). The project's own rows (start-up and gain at 100 nA, the follower error, the element's adaptation time) and the operating point at every corner are in `doc/operating_point.rst`.

## Bias network

The bench current runs down a string of rppd into the reference diode, and every bias line is taken from that string or mirrored from the reference, so no line is set by a device whose drain follows vdd. The load gate `vpr` is a pMOS diode of eighty 1u/4u fingers fed by a cascoded copy of the reference, so each load unit carries 12.5 nA. The sink gate `vsink` copies one load unit and its cascode into five sink units. The cascode gate `vcas` is a tap of the string, which places the fold node from ground. The input rail `vrail` is an nMOS source follower at 5 uA whose gate is another tap, with its drain cascoded and its sink mirrored from the reference.

| quantity | tt_1p20V_27C | ss_1p14V_0C | ff_1p32V_70C |
|---|---|---|---|
| rail level, mV | 233.4 | 244.3 | 225.8 |
| rail source impedance, 1 to 100 kHz, kohm | 6.1 | 5.8 | 6.5 |
| rail move per volt of supply, 1 to 10 kHz | 0.0026 | 0.0027 | 0.0024 |
| worst bias unit error, % | 8.5 | 9.9 | 8.9 |
| supply ripple at the outputs, V/V | 0.155 | 0.198 | 0.151 |
| tenfold step on channel 1, other outputs, mV | 0.39 | 0.36 | 0.41 |

Three benches of the project's own cover the network. `bias_units` prints every unit current at the adapted operating point at 1 nA against its intended value, and the rail figures above. `ripple` drives the supply source `vsup` with an AC magnitude of 1, which stands in for a small sine (10 mV reads as 10 mV times the printed V/V), and reads every output at 1 kHz and 10 kHz. `crosstalk` steps channel 1 alone from 1 nA to 10 nA and back, and compares the other outputs with a second run of the same deck without the step. All three start from an operating point with the fast-adapt switch open. The worst bias unit is a buffer's tail at ss, whose drain sits 0.1 V under the reference's while the output sinks sit 0.37 V above it, so the two bracket the reference.

## Using it

You need the machine's own tools on PATH: ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

Run the main job, the step bench at the typical corner:

    make sim

Run the tests and the whole sign-off, as CI does:

    make test

`make bench BENCH=ac_1n CORNER=ss_1p14V_0C` runs one bench at one corner, `make gmid` remakes the gm/ID tables, and `make flash` runs the flash-recovery bench at the three corners. Each target makes its own Python environment in `build/venv` on first use.

## Power-up

Hold `adapt_n` low while the supply and the bench current come up, then take it to vdd. While it is low, the fast-adapt switch ties each feedback gate to its amplifier output, so every channel starts adapted. The start-up benches ramp the supply in 10 us and release `adapt_n` 90 us after the ramp. After a flash (`make flash`), the outputs settle 25 mV below their earlier level at tt, 39 mV below at ff and 70 mV above at ss, in both directions of the flash. Leakage into the feedback gate is the likely cause at tt and ff, while the shift at ss is not understood yet (`signoff/pending`).

## Layout of the project

| folder | contents |
|---|---|
| ip/ | the blocks: frontend, amp, divider, buffer, bias, and the levels core, core4, beckon_lux |
| benches/ | the ngspice benches, the shared fixture and the photodiode bench model |
| beckon_lux/ | the Python measurements that the benches' post steps run |
| gmid/ | the gm/ID generator and its tables |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest cases, with the test inputs that the project writes in tests/cases/ |
| doc/ | the design review table, the design failures and the operating point |
