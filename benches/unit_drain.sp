unit_drain: bias unit current against its drain voltage, beside the reference diode
* The buffers' units are 1u/1u copies of the 2u/1u reference diode at 1 uA. The matched pair
* takes one finger of a reference of two 1u/1u fingers, and the stacked pair puts two devices
* of each in series, so that geometry, drain voltage and a self-cascode show apart.

* drawn copy, as in the bias network and the buffers
Iref 0 ref 1u
XMref ref ref 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMunit x1 ref 0 0 sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Vm1 drain x1 0

* matched fingers
Iref2 0 ref2 1u
XMref2a ref2 ref2 0 0 sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMref2b ref2 ref2 0 0 sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMunit2 x2 ref2 0 0 sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Vm2 drain x2 0

* stacked pairs of matched fingers
Iref3 0 ref3 1u
XMref3a ref3 ref3 mid3 0 sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMref3b ref3 ref3 mid3 0 sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMref3c mid3 ref3 0 0 sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMref3d mid3 ref3 0 0 sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMunit3a x3 ref3 low3 0 sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMunit3b low3 ref3 0 0 sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Vm3 drain x3 0

Vdrain drain 0 0.3

.control
op
let drawn_ref = v(ref)
let matched_ref = v(ref2)
let stacked_ref = v(ref3)
write unit_drain.raw drawn_ref matched_ref stacked_ref
set appendwrite
dc Vdrain 0.02 1.0 0.01
let drawn = i(Vm1)
let matched = i(Vm2)
let stacked = i(Vm3)
write unit_drain.raw v(drain) drawn matched stacked
.endc
.end
