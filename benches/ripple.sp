ripple: supply ripple at the outputs at 1 nA, fast-adapt switch open
.include ../ip/core4.sp
.include ../ip/beckon_lux.sp
.include models/photodiode.sp
.include fixture.sp

* An AC magnitude of 1 on the supply stands for a small sine (10 mV): the outputs read in V/V.
Vsup vsup 0 dc {vdd} ac 1
Iref vdd irefin 1u
Vadapt adapt_in 0 {vdd}
Vl1 light1 0 1
Vl2 light2 0 1
Vl3 light3 0 1
Vl4 light4 0 1

* allow Newton 400 iterations, which the open state needs at ss 0 C for some netlists
.option gmin=1e-14 abstol=1e-15 itl1=400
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
write ripple.raw vo1 vo2 vo3 vo4 vf1 vf2 vf3 vf4
set appendwrite
ac dec 1 1k 10k
write ripple.raw out1 out2 out3 out4 vsup
.endc
.end
