crosstalk: tenfold light step on channel 1, fast-adapt switch open
* The configuration of the drawn cores lists no bias network or buffer, so the deck brings their
* schematics. Where they are cells, sign-off replaces these with its own.
.include ../ip/bias.sp
.include ../ip/buffer.sp
.include ../ip/core4.sp
.include ../ip/beckon_lux.sp
.include models/photodiode.sp
.include fixture.sp

* channel 1 steps from 1 to 10 nA at 20 us and back at 220 us, the others hold 1 nA
* The step is gained in, so that the second run sets its gain to zero and repeats the rest.
Vsup vsup 0 {vdd}
Iref vdd irefin 1u
Vadapt adapt_in 0 {vdd}
Vbase1 base1 0 1
Vstep step1 0 pwl(0 0 20u 0 21u 1 220u 1 221u 0)
Estep light1 base1 step1 0 9
Vl2 light2 0 1
Vl3 light3 0 1
Vl4 light4 0 1

* allow Newton 400 iterations, which the open state needs at ss 0 C for some netlists
.option gmin=1e-14 method=gear reltol=1e-4 itl1=400
.control
* keep the operating point, so that an unadapted element is refused afterwards
op
let vo1 = v(xdut.vo1)
let vo2 = v(xdut.vo2)
let vo3 = v(xdut.vo3)
let vo4 = v(xdut.vo4)
* the cores are drawn and extracted flat, so their inner nets carry names such as xcore1_vf
let vf1 = v(xdut.xcores.xcore1_vf)
let vf2 = v(xdut.xcores.xcore2_vf)
let vf3 = v(xdut.xcores.xcore3_vf)
let vf4 = v(xdut.xcores.xcore4_vf)
write crosstalk.raw vo1 vo2 vo3 vo4 vf1 vf2 vf3 vf4
set appendwrite

* run with the step, then again without it
tran 0.2u 420u 0 0.2u
write crosstalk.raw out1 out2 out3 out4 light1
alter estep gain = 0
tran 0.2u 420u 0 0.2u
write crosstalk.raw out1 out2 out3 out4 light1
.endc
.end
