* Receptor amplifier, folded cascode

.subckt amp vp vo vrail vpr vcas vsink vdd vss

* input
XMn fold vp vrail vss sg13_lv_nmos w=1.2u l=0.5u as=0.41p ad=0.41p ps=3.08u pd=3.08u $ gm/ID 30 at 10 nA, 0.6 um2 for 5 mV sigma Vt

* load and fold
XMp fold vpr vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one 12.5 nA bias unit, gm/gds about 150 and 27 mV over saturation at ss, above 800 at tt
XMcas vo vcas fold vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 2.5 nA, weak inversion, fold node 125 mV under vdd at ss and 323 mV at tt

* output sink
* Keep the sink a small share of the load current: the kit's lv nMOS has gm/gds of only 30 to 60,
* so its drain-voltage error then moves the input current little.
XMsink vo vsink vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one 2.5 nA bias unit, copies Mnsk, whose drain follows vo

* output load
XCoa vo vss cap_cmim w=5.8u l=5.8u $ one unit cell beside C2's two sets Q near 0.7 at 1 nA

.ends amp
