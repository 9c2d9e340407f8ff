settle: adapted state by operating point and by a settled transient
.include ../ip/core4.sp
.include ../ip/beckon_lux.sp
.include models/photodiode.sp
.include fixture.sp

* the switch closes for the first 10 us of the transient and is open otherwise
Vsup vsup 0 {vdd}
Iref vdd irefin 1u
Vadapt adapt_in 0 {vdd} pwl(0 0 10u 0 11u {vdd})
Vl1 light1 0 1
Vl2 light2 0 1
Vl3 light3 0 1
Vl4 light4 0 1

* allow Newton 400 iterations, which the open state needs at ss 0 C for some netlists
.option gmin=1e-14 method=gear reltol=1e-4 itl1=400
.control
* open the switch and take the operating point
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
write settle.raw vo1 vo2 vo3 vo4 vf1 vf2 vf3 vf4
set appendwrite

* start adapted with the switch closed, release it and let the element settle
tran 1m 5 0 5m
let vo1 = v(xdut.vo1)
let vo2 = v(xdut.vo2)
let vo3 = v(xdut.vo3)
let vo4 = v(xdut.vo4)
let vf1 = v(xdut.xcores.xcore1_vf)
let vf2 = v(xdut.xcores.xcore2_vf)
let vf3 = v(xdut.xcores.xcore3_vf)
let vf4 = v(xdut.xcores.xcore4_vf)
write settle.raw vo1 vo2 vo3 vo4 vf1 vf2 vf3 vf4
.endc
.end
