flash: recovery after a 1 ms flash of ten times the light, both directions
.include ../ip/core4.sp
.include ../ip/beckon_lux.sp
.include models/photodiode.sp
.include fixture.sp

* channels 1 and 2 see 1 nA rise to 10 nA, channels 3 and 4 see 10 nA fall to 1 nA, switch open
Vsup vsup 0 {vdd}
Iref vdd irefin 1u
Vadapt adapt_in 0 {vdd}
Vl1 light1 0 pwl(0 1 200u 1 201u 10 1.2m 10 1.201m 1)
Vl2 light2 0 pwl(0 1 200u 1 201u 10 1.2m 10 1.201m 1)
Vl3 light3 0 pwl(0 10 200u 10 201u 1 1.2m 1 1.201m 10)
Vl4 light4 0 pwl(0 10 200u 10 201u 1 1.2m 1 1.201m 10)

* allow Newton 400 iterations, which the open state needs at ss 0 C for some netlists
.option gmin=1e-14 method=gear reltol=1e-4 itl1=400
.control
tran 10u 8 0 100u
write flash.raw out1 out2 out3 out4 light1 light2 light3 light4
.endc
.end
