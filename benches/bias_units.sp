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
let well_sink = @n.xdut.xbias.xmws.nsg13_lv_nmos[ids]
write bias_units.raw vo1 vo2 vo3 vo4 vf1 vf2 vf3 vf4 vrail qp1 qp2 qp3 qp4 qsink1 qsink2 qsink3 qsink4 qn1 qn2 qn3 qn4 tail1 tail2 tail3 tail4 osink1 osink2 osink3 osink4 reference load_ref sink_ref buffer_ref rail_follower rail_sink well_sink
set appendwrite

* gather the drain and saturation voltages of every current source
let qp1_vds = @n.xdut.xcores.xcore1.xamp.xmp.nsg13_lv_pmos[vds]
let qp1_vdss = @n.xdut.xcores.xcore1.xamp.xmp.nsg13_lv_pmos[vdss]
let qcas1_vds = @n.xdut.xcores.xcore1.xamp.xmcas.nsg13_lv_pmos[vds]
let qcas1_vdss = @n.xdut.xcores.xcore1.xamp.xmcas.nsg13_lv_pmos[vdss]
let qsink1_vds = @n.xdut.xcores.xcore1.xamp.xmsink.nsg13_lv_nmos[vds]
let qsink1_vdss = @n.xdut.xcores.xcore1.xamp.xmsink.nsg13_lv_nmos[vdss]
let shift1_vds = @n.xdut.xcores.xcore1.xfront.xmsrc.nsg13_lv_pmos[vds]
let shift1_vdss = @n.xdut.xcores.xcore1.xfront.xmsrc.nsg13_lv_pmos[vdss]
let qp2_vds = @n.xdut.xcores.xcore2.xamp.xmp.nsg13_lv_pmos[vds]
let qp2_vdss = @n.xdut.xcores.xcore2.xamp.xmp.nsg13_lv_pmos[vdss]
let qcas2_vds = @n.xdut.xcores.xcore2.xamp.xmcas.nsg13_lv_pmos[vds]
let qcas2_vdss = @n.xdut.xcores.xcore2.xamp.xmcas.nsg13_lv_pmos[vdss]
let qsink2_vds = @n.xdut.xcores.xcore2.xamp.xmsink.nsg13_lv_nmos[vds]
let qsink2_vdss = @n.xdut.xcores.xcore2.xamp.xmsink.nsg13_lv_nmos[vdss]
let shift2_vds = @n.xdut.xcores.xcore2.xfront.xmsrc.nsg13_lv_pmos[vds]
let shift2_vdss = @n.xdut.xcores.xcore2.xfront.xmsrc.nsg13_lv_pmos[vdss]
let qp3_vds = @n.xdut.xcores.xcore3.xamp.xmp.nsg13_lv_pmos[vds]
let qp3_vdss = @n.xdut.xcores.xcore3.xamp.xmp.nsg13_lv_pmos[vdss]
let qcas3_vds = @n.xdut.xcores.xcore3.xamp.xmcas.nsg13_lv_pmos[vds]
let qcas3_vdss = @n.xdut.xcores.xcore3.xamp.xmcas.nsg13_lv_pmos[vdss]
let qsink3_vds = @n.xdut.xcores.xcore3.xamp.xmsink.nsg13_lv_nmos[vds]
let qsink3_vdss = @n.xdut.xcores.xcore3.xamp.xmsink.nsg13_lv_nmos[vdss]
let shift3_vds = @n.xdut.xcores.xcore3.xfront.xmsrc.nsg13_lv_pmos[vds]
let shift3_vdss = @n.xdut.xcores.xcore3.xfront.xmsrc.nsg13_lv_pmos[vdss]
let qp4_vds = @n.xdut.xcores.xcore4.xamp.xmp.nsg13_lv_pmos[vds]
let qp4_vdss = @n.xdut.xcores.xcore4.xamp.xmp.nsg13_lv_pmos[vdss]
let qcas4_vds = @n.xdut.xcores.xcore4.xamp.xmcas.nsg13_lv_pmos[vds]
let qcas4_vdss = @n.xdut.xcores.xcore4.xamp.xmcas.nsg13_lv_pmos[vdss]
let qsink4_vds = @n.xdut.xcores.xcore4.xamp.xmsink.nsg13_lv_nmos[vds]
let qsink4_vdss = @n.xdut.xcores.xcore4.xamp.xmsink.nsg13_lv_nmos[vdss]
let shift4_vds = @n.xdut.xcores.xcore4.xfront.xmsrc.nsg13_lv_pmos[vds]
let shift4_vdss = @n.xdut.xcores.xcore4.xfront.xmsrc.nsg13_lv_pmos[vdss]
let load_ref_vds = @n.xdut.xbias.xmn1.nsg13_lv_nmos[vds]
let load_ref_vdss = @n.xdut.xbias.xmn1.nsg13_lv_nmos[vdss]
let load_cascode_vds = @n.xdut.xbias.xmn1c.nsg13_lv_nmos[vds]
let load_cascode_vdss = @n.xdut.xbias.xmn1c.nsg13_lv_nmos[vdss]
let sink_load_vds = @n.xdut.xbias.xmp2.nsg13_lv_pmos[vds]
let sink_load_vdss = @n.xdut.xbias.xmp2.nsg13_lv_pmos[vdss]
let sink_cascode_vds = @n.xdut.xbias.xmp2c.nsg13_lv_pmos[vds]
let sink_cascode_vdss = @n.xdut.xbias.xmp2c.nsg13_lv_pmos[vdss]
let sink_ref_vds = @n.xdut.xbias.xmnsk.nsg13_lv_nmos[vds]
let sink_ref_vdss = @n.xdut.xbias.xmnsk.nsg13_lv_nmos[vdss]
let buffer_load_vds = @n.xdut.xbias.xmpb.nsg13_lv_pmos[vds]
let buffer_load_vdss = @n.xdut.xbias.xmpb.nsg13_lv_pmos[vdss]
let buffer_ref_vds = @n.xdut.xbias.xmbr.nsg13_lv_nmos[vds]
let buffer_ref_vdss = @n.xdut.xbias.xmbr.nsg13_lv_nmos[vdss]
let rail_follower_vds = @n.xdut.xbias.xmrf.nsg13_lv_nmos[vds]
let rail_follower_vdss = @n.xdut.xbias.xmrf.nsg13_lv_nmos[vdss]
let rail_cascode_vds = @n.xdut.xbias.xmrc.nsg13_lv_nmos[vds]
let rail_cascode_vdss = @n.xdut.xbias.xmrc.nsg13_lv_nmos[vdss]
let rail_sink_vds = @n.xdut.xbias.xmrs.nsg13_lv_nmos[vds]
let rail_sink_vdss = @n.xdut.xbias.xmrs.nsg13_lv_nmos[vdss]
let follower_sink_vds = @n.xdut.xbias.xmsks.nsg13_lv_nmos[vds]
let follower_sink_vdss = @n.xdut.xbias.xmsks.nsg13_lv_nmos[vdss]
let well_sink_vds = @n.xdut.xbias.xmws.nsg13_lv_nmos[vds]
let well_sink_vdss = @n.xdut.xbias.xmws.nsg13_lv_nmos[vdss]
let tail1_vds = @n.xdut.xbuf1.xm5.nsg13_lv_nmos[vds]
let tail1_vdss = @n.xdut.xbuf1.xm5.nsg13_lv_nmos[vdss]
let osink1_vds = @n.xdut.xbuf1.xm7a.nsg13_lv_nmos[vds]
let osink1_vdss = @n.xdut.xbuf1.xm7a.nsg13_lv_nmos[vdss]
let mirror1_vds = @n.xdut.xbuf1.xm4.nsg13_lv_pmos[vds]
let mirror1_vdss = @n.xdut.xbuf1.xm4.nsg13_lv_pmos[vdss]
let tail2_vds = @n.xdut.xbuf2.xm5.nsg13_lv_nmos[vds]
let tail2_vdss = @n.xdut.xbuf2.xm5.nsg13_lv_nmos[vdss]
let osink2_vds = @n.xdut.xbuf2.xm7a.nsg13_lv_nmos[vds]
let osink2_vdss = @n.xdut.xbuf2.xm7a.nsg13_lv_nmos[vdss]
let mirror2_vds = @n.xdut.xbuf2.xm4.nsg13_lv_pmos[vds]
let mirror2_vdss = @n.xdut.xbuf2.xm4.nsg13_lv_pmos[vdss]
let tail3_vds = @n.xdut.xbuf3.xm5.nsg13_lv_nmos[vds]
let tail3_vdss = @n.xdut.xbuf3.xm5.nsg13_lv_nmos[vdss]
let osink3_vds = @n.xdut.xbuf3.xm7a.nsg13_lv_nmos[vds]
let osink3_vdss = @n.xdut.xbuf3.xm7a.nsg13_lv_nmos[vdss]
let mirror3_vds = @n.xdut.xbuf3.xm4.nsg13_lv_pmos[vds]
let mirror3_vdss = @n.xdut.xbuf3.xm4.nsg13_lv_pmos[vdss]
let tail4_vds = @n.xdut.xbuf4.xm5.nsg13_lv_nmos[vds]
let tail4_vdss = @n.xdut.xbuf4.xm5.nsg13_lv_nmos[vdss]
let osink4_vds = @n.xdut.xbuf4.xm7a.nsg13_lv_nmos[vds]
let osink4_vdss = @n.xdut.xbuf4.xm7a.nsg13_lv_nmos[vdss]
let mirror4_vds = @n.xdut.xbuf4.xm4.nsg13_lv_pmos[vds]
let mirror4_vdss = @n.xdut.xbuf4.xm4.nsg13_lv_pmos[vdss]
write bias_units.raw qp1_vds qp1_vdss qcas1_vds qcas1_vdss qsink1_vds qsink1_vdss shift1_vds shift1_vdss qp2_vds qp2_vdss qcas2_vds qcas2_vdss qsink2_vds qsink2_vdss shift2_vds shift2_vdss qp3_vds qp3_vdss qcas3_vds qcas3_vdss qsink3_vds qsink3_vdss shift3_vds shift3_vdss qp4_vds qp4_vdss qcas4_vds qcas4_vdss qsink4_vds qsink4_vdss shift4_vds shift4_vdss load_ref_vds load_ref_vdss load_cascode_vds load_cascode_vdss sink_load_vds sink_load_vdss sink_cascode_vds sink_cascode_vdss sink_ref_vds sink_ref_vdss buffer_load_vds buffer_load_vdss buffer_ref_vds buffer_ref_vdss rail_follower_vds rail_follower_vdss rail_cascode_vds rail_cascode_vdss rail_sink_vds rail_sink_vdss follower_sink_vds follower_sink_vdss well_sink_vds well_sink_vdss tail1_vds tail1_vdss osink1_vds osink1_vdss mirror1_vds mirror1_vdss tail2_vds tail2_vdss osink2_vds osink2_vdss mirror2_vds mirror2_vdss tail3_vds tail3_vdss osink3_vds osink3_vdss mirror3_vds mirror3_vdss tail4_vds tail4_vdss osink4_vds osink4_vdss mirror4_vds mirror4_vdss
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
