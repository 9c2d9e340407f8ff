step_vpr: 10% contrast steps at level nA with a current of pull uA into vpr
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

* current into the load gate
* The pMOS diode on vpr carries the 1 uA mirrored from iref less this current, and every
* load unit copies an eightieth of what is left.
Ipull vdd vpr {pull*1u}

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
* At ss 0 C and 0.1 to 1 nA, Newton from zero fails on the open state for some currents into vpr.
.option gmin=1e-14 method=gear reltol=1e-4 itl1=1000 noopiter
.control
op
let load = @n.xdut.xbias.xmp2.nsg13_lv_pmos[ids]
let vpr = v(vpr)
write step_vpr.raw load vpr
set appendwrite
tran $&tstep $&stop 0 $&tstep
write step_vpr.raw out1 out2 out3 out4 light1 light2 light3 light4
.endc
.end
