bias_units: bias unit currents and input rail at 1 nA, fast-adapt switch open
.include schematic_cores.sp
.include models/photodiode.sp
.include fixture.sp

* the fast-adapt switch is open, 1 nA on every channel
Vsup vsup 0 dc {vdd} ac 0
Iref vdd irefin 1u
Vadapt adapt_in 0 {vdd}
Vl1 light1 0 1
Vl2 light2 0 1
Vl3 light3 0 1
Vl4 light4 0 1

* probe current into the rail, zero at the operating point
Irail 0 xdut.vrail dc 0 ac 0

* allow Newton 400 iterations, which the open state needs at ss 0 C for some netlists
.option gmin=1e-14 abstol=1e-15 itl1=400
.control
op
let vo1 = v(xdut.vo1)
let vo2 = v(xdut.vo2)
let vo3 = v(xdut.vo3)
let vo4 = v(xdut.vo4)
let vf1 = v(xdut.xcores.xcore1.vf)
let vf2 = v(xdut.xcores.xcore2.vf)
let vf3 = v(xdut.xcores.xcore3.vf)
let vf4 = v(xdut.xcores.xcore4.vf)
let vrail = v(xdut.vrail)

* gather the unit currents
let qp1 = @n.xdut.xcores.xcore1.xamp.xmp.nsg13_lv_pmos[ids]
let qp2 = @n.xdut.xcores.xcore2.xamp.xmp.nsg13_lv_pmos[ids]
let qp3 = @n.xdut.xcores.xcore3.xamp.xmp.nsg13_lv_pmos[ids]
let qp4 = @n.xdut.xcores.xcore4.xamp.xmp.nsg13_lv_pmos[ids]
let qsink1 = @n.xdut.xcores.xcore1.xamp.xmsink.nsg13_lv_nmos[ids]
let qsink2 = @n.xdut.xcores.xcore2.xamp.xmsink.nsg13_lv_nmos[ids]
let qsink3 = @n.xdut.xcores.xcore3.xamp.xmsink.nsg13_lv_nmos[ids]
let qsink4 = @n.xdut.xcores.xcore4.xamp.xmsink.nsg13_lv_nmos[ids]
let qn1 = @n.xdut.xcores.xcore1.xamp.xmn.nsg13_lv_nmos[ids]
let qn2 = @n.xdut.xcores.xcore2.xamp.xmn.nsg13_lv_nmos[ids]
let qn3 = @n.xdut.xcores.xcore3.xamp.xmn.nsg13_lv_nmos[ids]
let qn4 = @n.xdut.xcores.xcore4.xamp.xmn.nsg13_lv_nmos[ids]
let tail1 = @n.xdut.xbuf1.xm5.nsg13_lv_nmos[ids]
let tail2 = @n.xdut.xbuf2.xm5.nsg13_lv_nmos[ids]
let tail3 = @n.xdut.xbuf3.xm5.nsg13_lv_nmos[ids]
let tail4 = @n.xdut.xbuf4.xm5.nsg13_lv_nmos[ids]
let osink1 = @n.xdut.xbuf1.xm7a.nsg13_lv_nmos[ids]
let osink2 = @n.xdut.xbuf2.xm7a.nsg13_lv_nmos[ids]
let osink3 = @n.xdut.xbuf3.xm7a.nsg13_lv_nmos[ids]
let osink4 = @n.xdut.xbuf4.xm7a.nsg13_lv_nmos[ids]
let reference = @n.xdut.xbias.xmref.nsg13_lv_nmos[ids]
let load_ref = @n.xdut.xbias.xmn1.nsg13_lv_nmos[ids]
let sink_ref = @n.xdut.xbias.xmnsk.nsg13_lv_nmos[ids]
let buffer_ref = @n.xdut.xbias.xmbr.nsg13_lv_nmos[ids]
let rail_follower = @n.xdut.xbias.xmrf.nsg13_lv_nmos[ids]
let rail_sink = @n.xdut.xbias.xmrs.nsg13_lv_nmos[ids]
write bias_units.raw vo1 vo2 vo3 vo4 vf1 vf2 vf3 vf4 vrail qp1 qp2 qp3 qp4 qsink1 qsink2 qsink3 qsink4 qn1 qn2 qn3 qn4 tail1 tail2 tail3 tail4 osink1 osink2 osink3 osink4 reference load_ref sink_ref buffer_ref rail_follower rail_sink
set appendwrite

* rail impedance, 1 A into the rail
alter irail acmag = 1
ac dec 10 1k 100k
let zrail = v(xdut.vrail)
write bias_units.raw zrail

* rail against the supply
alter irail acmag = 0
alter vsup acmag = 1
ac dec 10 1k 100k
let psr_rail = v(xdut.vrail)
write bias_units.raw psr_rail vdd vsup
.endc
.end
