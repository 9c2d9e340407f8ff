dc_sweep: adapted output from 1 nA to 100 nA
.include ../ip/core4.sp
.include ../ip/beckon_lux.sp
.include models/photodiode.sp
.include fixture.sp

* the fast-adapt switch is open, so the element and the leakage into vf set each point
Vsup vsup 0 {vdd}
Iref vdd irefin 1u
Vadapt adapt_in 0 {vdd}
Vlight light 0 1
Vl1 light1 light 0
Vl2 light2 light 0
Vl3 light3 light 0
Vl4 light4 light 0

* allow Newton 400 iterations, which the open state needs at ss 0 C for some netlists
.option gmin=1e-14 reltol=1e-4 itl1=400
.control
dc Vlight 1 100 1
let vo1 = v(xdut.vo1)
let vo2 = v(xdut.vo2)
let vo3 = v(xdut.vo3)
let vo4 = v(xdut.vo4)
* the cores are drawn and extracted flat, so their inner nets carry names such as xcore1_vf
let vf1 = v(xdut.xcores.xcore1_vf)
let vf2 = v(xdut.xcores.xcore2_vf)
let vf3 = v(xdut.xcores.xcore3_vf)
let vf4 = v(xdut.xcores.xcore4_vf)
let fold1 = v(xdut.xcores.xcore1_xamp_fold)
let fold2 = v(xdut.xcores.xcore2_xamp_fold)
let fold3 = v(xdut.xcores.xcore3_xamp_fold)
let fold4 = v(xdut.xcores.xcore4_xamp_fold)
let vrail = v(xdut.vrail)
write dc_sweep.raw out1 out2 out3 out4 pd1 pd2 pd3 pd4 vo1 vo2 vo3 vo4 vf1 vf2 vf3 vf4 fold1 fold2 fold3 fold4 vrail vdd light1 light2 light3 light4
.endc
.end
