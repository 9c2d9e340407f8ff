step_100n: 10% contrast steps at 100 nA on all four channels
.include ../ip/core4.sp
.include ../ip/beckon_lux.sp
.include models/photodiode.sp
.include fixture.sp

* supply, switch open from the adapted operating point, steps at 100 us and 300 us
Vsup vsup 0 {vdd}
Iref vdd irefin 1u
Vadapt adapt_in 0 {vdd}
Vl1 light1 0 pwl(0 100 100u 100 101u 110 300u 110 301u 100)
Vl2 light2 0 pwl(0 100 100u 100 101u 110 300u 110 301u 100)
Vl3 light3 0 pwl(0 100 100u 100 101u 110 300u 110 301u 100)
Vl4 light4 0 pwl(0 100 100u 100 101u 110 300u 110 301u 100)

* allow Newton 400 iterations, which the open state needs at ss 0 C for some netlists
.option gmin=1e-14 method=gear reltol=1e-4 itl1=400
.control
tran 0.2u 400u
write step_100n.raw out1 out2 out3 out4 light1 light2 light3 light4
.endc
.end
