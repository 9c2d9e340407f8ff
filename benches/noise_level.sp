noise_level: output noise at level nA with the photocurrent's shot noise
.include ../ip/core4.sp
.include ../ip/beckon_lux.sp
.include models/photodiode.sp
.include fixture.sp

* channel 1 carries the shot-noise source, the fast-adapt switch is open
Vsup vsup 0 {vdd}
Iref vdd irefin 1u
Vadapt adapt_in 0 {vdd}
Vl1 light1 0 dc {level} ac 1
Vl2 light2 0 {level}
Vl3 light3 0 {level}
Vl4 light4 0 {level}
Xshot1 pd1 0 shot_noise iph={level*1n}

* allow Newton 400 iterations, which the open state needs at ss 0 C for some netlists
.option gmin=1e-14 reltol=1e-4 itl1=400
.control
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
write noise_level.raw light1 out1 vo1 vo2 vo3 vo4 vf1 vf2 vf3 vf4
set appendwrite
ac dec 20 0.1 10meg
write noise_level.raw out1 light1
noise v(out1) vl1 dec 20 0.1 10meg
setplot noise1
write noise_level.raw onoise_spectrum
.endc
.end
