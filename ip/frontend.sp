* Receptor front end

.subckt frontend vdd vf vp vpr shift vss

* photodiode junction
XD1 vss vp dantenna w=11u l=11u $ 11 x 11 um n+ to substrate, about 100 fF at the adapted vp

* feedback transistor
XMfb drain vf vp vss sg13_lv_nmos w=3.6u l=0.25u ng=3 as=1.224p ad=1.224p ps=7.88u pd=7.88u $ short, for the width at the least gate area, so the contrast gain at 1 uA stays within 1.3 times that at 1 nA at ss 70 C; its gate tunnels 0.6 pA into vf at ff 70 C

* drain cascode
* Hold Qfb's drain a few tenths of a volt above vp instead of on vdd. Its drain overlap then
* tunnels into vf across at most 0.3 V instead of up to 1 V, and supply ripple no longer reaches it.
XMcfb vdd shift drain vss sg13_lv_nmos w=12u l=0.5u ng=4 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ IC 0.1 to 0.2 at 1 uA; Qfb's drain falls 170 to 213 mV from 1 nA and ends 1 to 9 mV under its saturation voltage

* level shift from vp
XMsrc shift vpr vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one 12.5 nA bias unit
XMsf vss vp shift shift sg13_lv_pmos w=0.3u l=4u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ well on its source, so the shift carries no body effect from vdd

.ends frontend
