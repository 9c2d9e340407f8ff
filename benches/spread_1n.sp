spread_1n: adapted outputs at 1 nA
.include ../ip/core4.sp
.include ../ip/beckon_lux.sp
.include models/photodiode.sp
.include fixture.sp

* the fast-adapt switch is open
Vsup vsup 0 {vdd}
Iref vdd irefin 1u
Vadapt adapt_in 0 {vdd}
Vl1 light1 0 1
Vl2 light2 0 1
Vl3 light3 0 1
Vl4 light4 0 1

* start the operating point from gmin stepping
* For some mismatch samples at ss 0 C, where the element conducts a few femtoamperes, Newton from
* zero fails even with 2000 iterations, and ngspice would otherwise take its transient fallback.
* The steps need 1000 iterations each for some samples.
.option gmin=1e-14 reltol=1e-4 itl1=1000 noopiter
.control
op
write spread_1n.raw out1 out2 out3 out4
.endc
.end
