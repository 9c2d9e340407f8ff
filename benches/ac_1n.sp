ac_1n: small-signal response at 1 nA, one channel at a time
.include ../ip/core4.sp
.include ../ip/beckon_lux.sp
.include models/photodiode.sp
.include fixture.sp

* the fast-adapt switch is open
Vsup vsup 0 {vdd}
Iref vdd irefin 1u
Vadapt adapt_in 0 {vdd}
Vl1 light1 0 dc 1 ac 1
Vl2 light2 0 dc 1 ac 0
Vl3 light3 0 dc 1 ac 0
Vl4 light4 0 dc 1 ac 0

* allow Newton 400 iterations, which the open state needs at ss 0 C for some netlists
.option gmin=1e-14 reltol=1e-4 itl1=400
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
write ac_1n.raw vo1 vo2 vo3 vo4 vf1 vf2 vf3 vf4
set appendwrite
ac dec 20 0.1 10meg
write ac_1n.raw out1 out2 out3 out4 light1 light2 light3 light4
alter vl1 acmag = 0
alter vl2 acmag = 1
ac dec 20 0.1 10meg
write ac_1n.raw out1 out2 out3 out4 light1 light2 light3 light4
alter vl2 acmag = 0
alter vl3 acmag = 1
ac dec 20 0.1 10meg
write ac_1n.raw out1 out2 out3 out4 light1 light2 light3 light4
alter vl3 acmag = 0
alter vl4 acmag = 1
ac dec 20 0.1 10meg
write ac_1n.raw out1 out2 out3 out4 light1 light2 light3 light4
.endc
.end
