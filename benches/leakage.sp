leakage: currents into the feedback gate at the adapted operating point, 1 nA
.include schematic_cores.sp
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

* a second divider at channel 1's level, for the element's zero-bias conductance
Elevel level 0 xdut.vo1 0 1
Eshift shift 0 xdut.xcores.xcore1.shift 0 1
Vrepo repo level dc 0 ac 1
Vrepf repf level dc 0
Xrep repo repf vdd shift xdut.vwell vdd 0 divider

* The element holds vf with femtoamperes, so abstol is lowered with gmin.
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

* take channel 1's device currents as the model reports them
let fb_ige = @n.xdut.xcores.xcore1.xfront.xmfb.nsg13_lv_nmos[ige]
let up_ide = @n.xdut.xcores.xcore1.xdiv.xmup.nsg13_lv_pmos[ide]
let up_ise = @n.xdut.xcores.xcore1.xdiv.xmup.nsg13_lv_pmos[ise]
let up_ige = @n.xdut.xcores.xcore1.xdiv.xmup.nsg13_lv_pmos[ige]
let up_ijd = @n.xdut.xcores.xcore1.xdiv.xmup.nsg13_lv_pmos[ijd]
let up_ijs = @n.xdut.xcores.xcore1.xdiv.xmup.nsg13_lv_pmos[ijs]
let dn_ide = @n.xdut.xcores.xcore1.xdiv.xmdn.nsg13_lv_pmos[ide]
let dn_ise = @n.xdut.xcores.xcore1.xdiv.xmdn.nsg13_lv_pmos[ise]
let dn_ijd = @n.xdut.xcores.xcore1.xdiv.xmdn.nsg13_lv_pmos[ijd]
let dn_ijs = @n.xdut.xcores.xcore1.xdiv.xmdn.nsg13_lv_pmos[ijs]
let dn_igd = @n.xdut.xcores.xcore1.xdiv.xmdn.nsg13_lv_pmos[igd]
let dn_igs = @n.xdut.xcores.xcore1.xdiv.xmdn.nsg13_lv_pmos[igs]
let sw_ide = @n.xdut.xcores.xcore1.xdiv.xmsw.nsg13_lv_pmos[ide]
let sw_ise = @n.xdut.xcores.xcore1.xdiv.xmsw.nsg13_lv_pmos[ise]
let sw_ijd = @n.xdut.xcores.xcore1.xdiv.xmsw.nsg13_lv_pmos[ijd]
let sw_ijs = @n.xdut.xcores.xcore1.xdiv.xmsw.nsg13_lv_pmos[ijs]
let sw_igd = @n.xdut.xcores.xcore1.xdiv.xmsw.nsg13_lv_pmos[igd]
let sw_igs = @n.xdut.xcores.xcore1.xdiv.xmsw.nsg13_lv_pmos[igs]
write leakage.raw vo1 vo2 vo3 vo4 vf1 vf2 vf3 vf4 fb_ige up_ide up_ise up_ige up_ijd up_ijs dn_ide dn_ise dn_ijd dn_ijs dn_igd dn_igs sw_ide sw_ise sw_ijd sw_ijs sw_igd sw_igs

* read the element's zero-bias conductance as the real part of its admittance at 1 kHz
set appendwrite
ac lin 1 1k 1k
let element = i(vrepf)
write leakage.raw element
.endc
.end
