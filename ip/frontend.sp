* Receptor front end

.subckt frontend vdd vf vp vss

* photodiode junction
XD1 vss vp dantenna w=11u l=11u $ 11 x 11 um n+ to substrate, about 100 fF at the adapted vp

* feedback transistor
* Keep it narrow, because its drain overlap tunnels current into vf, which the element holds with picosiemens.
XMfb vdd vf vp vss sg13_lv_nmos w=0.3u l=1.3u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ gm/ID near 30 from 1 to 100 nA, 0.39 um2 for 6 mV sigma Vt

.ends frontend
