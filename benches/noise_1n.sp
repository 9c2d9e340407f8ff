noise_1n: output noise at 1 nA with the photocurrent's shot noise
.include ../ip/core.sp
.include ../ip/core4.sp
.include ../ip/beckon_lux.sp
.include models/photodiode.sp

* channel 1 carries the shot-noise source, the fast-adapt switch is open
Vsup vsup 0 {vdd}
Rsup vsup vdd 1
Iref vdd irefin 1u
Rrefshunt irefin vdd 100meg
Rref irefin iref 1k
Vadapt adapt_in 0 {vdd}
Radapt adapt_in adapt_n 1k
Xdut pd1 pd2 pd3 pd4 out1 out2 out3 out4 iref vpr adapt_n vdd 0 beckon_lux
Vl1 light1 0 dc 1 ac 1
Vl2 light2 0 1
Vl3 light3 0 1
Vl4 light4 0 1
Xpd1 pd1 light1 0 photocurrent_noise iph=1n
Xpd2 pd2 light2 0 photocurrent
Xpd3 pd3 light3 0 photocurrent
Xpd4 pd4 light4 0 photocurrent
XCl1 out1 0 cap_cmim w=36.5u l=36.5u
XCl2 out2 0 cap_cmim w=36.5u l=36.5u
XCl3 out3 0 cap_cmim w=36.5u l=36.5u
XCl4 out4 0 cap_cmim w=36.5u l=36.5u

* The open element conducts picosiemens, so gmin is lowered, and abstol with it,
* because currents under the default abstol leave vf unresolved.
.option gmin=1e-14 abstol=1e-15
.control
op
let light1 = v(light1)
let vo1 = v(xdut.vo1)
let vo2 = v(xdut.vo2)
let vo3 = v(xdut.vo3)
let vo4 = v(xdut.vo4)
let vf1 = v(xdut.xcores.xcore1.vf)
let vf2 = v(xdut.xcores.xcore2.vf)
let vf3 = v(xdut.xcores.xcore3.vf)
let vf4 = v(xdut.xcores.xcore4.vf)
write noise_1n.raw light1 out1 vo1 vo2 vo3 vo4 vf1 vf2 vf3 vf4
set appendwrite
ac dec 20 0.1 10meg
let light1 = v(light1)
write noise_1n.raw out1 light1
noise v(out1) vl1 dec 20 0.1 10meg
setplot noise1
write noise_1n.raw onoise_spectrum
.endc
.end
