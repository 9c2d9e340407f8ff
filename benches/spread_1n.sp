spread_1n: adapted outputs at 1 nA
.include ../ip/core.sp
.include ../ip/core4.sp
.include ../ip/beckon_lux.sp
.include models/photodiode.sp
.include fixture.sp

* the fast-adapt switch is closed, so vf equals vo as it does after the power-up pulse
Vsup vsup 0 {vdd}
Vadapt adapt_in 0 0
Vl1 light1 0 1
Vl2 light2 0 1
Vl3 light3 0 1
Vl4 light4 0 1

.option gmin=1e-14
.control
op
let vo1 = v(xdut.vo1)
let vo2 = v(xdut.vo2)
let vo3 = v(xdut.vo3)
let vo4 = v(xdut.vo4)
let vf1 = v(xdut.xcores.xcore1.vf)
let vf2 = v(xdut.xcores.xcore2.vf)
let vf3 = v(xdut.xcores.xcore3.vf)
let vf4 = v(xdut.xcores.xcore4.vf)
write spread_1n.raw out1 out2 out3 out4 vo1 vo2 vo3 vo4 vf1 vf2 vf3 vf4
.endc
.end
