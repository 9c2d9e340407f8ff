* Receptor front end

.subckt frontend vdd vf vp vpr vss

* photodiode junction
XD1 vss vp dantenna w=11u l=11u $ 11 x 11 um n+ to substrate, about 100 fF at the adapted vp

* feedback transistor
XMfb drain vf vp vss sg13_lv_nmos w=3.6u l=0.33u ng=3 as=1.224p ad=1.224p ps=7.88u pd=7.88u $ weak inversion to 1 uA, so its slope stays within a fifth of the 1 nA slope; wider lifts its gate leakage into vf

* drain cascode
* Hold Qfb's drain a few tenths of a volt above vp instead of on vdd. Its drain overlap then
* tunnels femtoamperes instead of picoamperes into vf, and supply ripple no longer reaches it.
XMcfb vdd shift drain vss sg13_lv_nmos w=12u l=0.5u ng=4 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ weak inversion to 1 uA, so Qfb keeps its saturation voltage there

* level shift from vp
XMsrc shift vpr vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one 12.5 nA bias unit
XMsf vss vp shift shift sg13_lv_pmos w=0.3u l=4u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ well on its source, so the shift carries no body effect from vdd

.ends frontend
