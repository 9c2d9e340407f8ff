step_1u: 10% contrast steps at 1 nA on channels 1 and 3 and at 1 uA on channels 2 and 4
.include ../ip/core4.sp
.include ../ip/beckon_lux.sp
.include models/photodiode.sp
.include fixture.sp

* supply, switch open from the adapted operating point, steps at 100 us and 300 us
* Each 1 uA channel is read against its 1 nA neighbour in the same run.
Vsup vsup 0 {vdd}
Iref vdd irefin 1u
Vadapt adapt_in 0 {vdd}
Vl1 light1 0 pwl(0 1 100u 1 101u 1.1 300u 1.1 301u 1)
Vl2 light2 0 pwl(0 1000 100u 1000 101u 1100 300u 1100 301u 1000)
Vl3 light3 0 pwl(0 1 100u 1 101u 1.1 300u 1.1 301u 1)
Vl4 light4 0 pwl(0 1000 100u 1000 101u 1100 300u 1100 301u 1000)

* allow Newton 400 iterations, which the open state needs at ss 0 C for some netlists
.option gmin=1e-14 method=gear reltol=1e-4 itl1=400
.control
tran 0.2u 400u
write step_1u.raw out1 out2 out3 out4 light1 light2 light3 light4
.endc
.end
