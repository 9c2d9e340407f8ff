supply: supply current at 1 nA
.include ../ip/core4.sp
.include ../ip/beckon_lux.sp
.include models/photodiode.sp
.include fixture.sp

* supply, switch open from the adapted operating point, 1 nA
Vsup vsup 0 {vdd}
Iref vdd irefin 1u
Vadapt adapt_in 0 {vdd}
Vl1 light1 0 1
Vl2 light2 0 1
Vl3 light3 0 1
Vl4 light4 0 1

* allow Newton 400 iterations, which the open state needs at ss 0 C for some netlists
.option gmin=1e-14 method=gear reltol=1e-4 itl1=400
.control
tran 0.5u 200u
let idd = -i(vsup)
write supply.raw idd light1 light2 light3 light4
.endc
.end
