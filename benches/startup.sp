startup: power-up at 1 nA
.include ../ip/core4.sp
.include ../ip/beckon_lux.sp
.include models/photodiode.sp
.include fixture.sp

* supply and bench current ramp together in 10 us; adapt_n is held low until 500 us
Vsup vsup 0 pwl(0 0 10u {vdd})
Iref vdd irefin pwl(0 0 10u 1u)
Vadapt adapt_in 0 pwl(0 0 500u 0 501u {vdd})
Vl1 light1 0 1
Vl2 light2 0 1
Vl3 light3 0 1
Vl4 light4 0 1

* Put 100 aF on every node, since without it ngspice crawls through the release at ff, and with 10 aF through the supply ramp at ff with wcs passives, on the drawn cores
.option gmin=1e-14 method=gear reltol=1e-4 cshunt=1e-16
.control
tran 2u 20m uic
let vo1 = v(xdut.vo1)
let vo2 = v(xdut.vo2)
let vo3 = v(xdut.vo3)
let vo4 = v(xdut.vo4)
write startup.raw vdd adapt_n pd1 pd2 pd3 pd4 vo1 vo2 vo3 vo4 out1 out2 out3 out4
.endc
.end
