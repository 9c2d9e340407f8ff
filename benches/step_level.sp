step_level: 10% contrast steps at a photocurrent of level nA on all four channels
.include ../ip/core4.sp
.include ../ip/beckon_lux.sp
.include models/photodiode.sp
.include fixture.sp

* time scale
* Stretch the run below 1 nA, where the response slows in proportion to the photocurrent.
.param scale={max(1, 1/level)}
.param up={100u*scale} down={300u*scale} stop={400u*scale} edge={1u*scale} tstep={0.2u*scale}
.csparam stop={stop}
.csparam tstep={tstep}

* supply, switch open from the adapted operating point, steps up and back down
Vsup vsup 0 {vdd}
Iref vdd irefin 1u
Vadapt adapt_in 0 {vdd}
Vlight light 0 pwl(0 {level} {up} {level} {up+edge} {1.1*level} {down} {1.1*level} {down+edge} {level})
Vl1 light1 light 0
Vl2 light2 light 0
Vl3 light3 light 0
Vl4 light4 light 0

* start the open state from gmin stepping
* At ss 0 C and 100 pA, Newton from zero fails on the open state with 400 or 1000 iterations.
.option gmin=1e-14 method=gear reltol=1e-4 itl1=1000 noopiter
.control
tran $&tstep $&stop 0 $&tstep
write step_level.raw out1 out2 out3 out4 light1 light2 light3 light4
.endc
.end
