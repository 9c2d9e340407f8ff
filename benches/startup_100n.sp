startup_100n: power-up at 100 nA
.include ../ip/core.sp
.include ../ip/core4.sp
.include ../ip/beckon_lux.sp
.include models/photodiode.sp

* supply and bench current ramp together in 10 us; adapt_n is held low until 100 us
Vsup vsup 0 pwl(0 0 10u {vdd})
Rsup vsup vdd 1
Iref vdd irefin pwl(0 0 10u 1u)
Rrefshunt irefin vdd 100meg
Rref irefin iref 1k
Vadapt adapt_in 0 pwl(0 0 100u 0 101u {vdd})
Radapt adapt_in adapt_n 1k

Xdut pd1 pd2 pd3 pd4 out1 out2 out3 out4 iref vpr adapt_n vdd 0 beckon_lux
Vl1 light1 0 100
Vl2 light2 0 100
Vl3 light3 0 100
Vl4 light4 0 100
Xpd1 pd1 light1 0 photocurrent
Xpd2 pd2 light2 0 photocurrent
Xpd3 pd3 light3 0 photocurrent
Xpd4 pd4 light4 0 photocurrent
XCl1 out1 0 cap_cmim w=36.5u l=36.5u
XCl2 out2 0 cap_cmim w=36.5u l=36.5u
XCl3 out3 0 cap_cmim w=36.5u l=36.5u
XCl4 out4 0 cap_cmim w=36.5u l=36.5u

.option gmin=1e-14 method=gear reltol=1e-4
.control
tran 2u 20m uic
let vdd = v(vdd)
let vo1 = v(xdut.vo1)
let vo2 = v(xdut.vo2)
let vo3 = v(xdut.vo3)
let vo4 = v(xdut.vo4)
write startup_100n.raw vdd pd1 pd2 pd3 pd4 vo1 vo2 vo3 vo4 out1 out2 out3 out4
.endc
.end
