* Shared bias network

.subckt bias iref nbias vpr vcas vsink vrail vdd vss

* reference
XMref iref iref vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1 uA bench current, moderate inversion
XRnb iref nbias vss rppd w=0.5u l=10u $ filters the buffers' gate line, which carries no DC
XCnb nbias vss cap_cmim w=10u l=10u

* load gate
* Carry the ratios in whole units of one size, mostly pMOS: the kit's lv nMOS gain 50 % of current
* from 0.1 V to 0.8 V of drain voltage and scale badly with length.
XMn1 vpr iref vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ about 0.5 uA
XMppr vpr vpr vdd vdd sg13_lv_pmos w=40u l=4u ng=8 as=13.6p ad=13.6p ps=52u pd=52u $ forty 1u/4u units, 12.5 nA a unit

* sink gate
XMp2 vsink vpr vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one unit, 12.5 nA
XMnsk vsink vsink vss vss sg13_lv_nmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ five 1u/4u units, 2.5 nA a unit

* cascode gate
XMn4 vcas vsink vss vss sg13_lv_nmos w=10u l=4u ng=2 as=3.4p ad=3.4p ps=15u pd=15u $ ten sink units, 25 nA
XMpcs vcas vcas vdd vdd sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ a hundred times the cascode's density

* input rail
* Set the rail with low-TC poly: rhigh moved it from 0.70 V at ss 0 C to 0.46 V at ff 70 C.
XMnrf prail iref vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1 uA
XMprf prail prail vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMprl vrail prail vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=2.72p ps=12u pd=12u $ 2 uA into the rail resistor
XRrl vrail vss vss rppd w=0.5u l=150u $ about 110 kohm, 0.23 V under the four Qn sources

* decoupling
XCpr vpr vdd cap_cmim w=10u l=10u
XCcs vcas vdd cap_cmim w=10u l=10u
XCsk vsink vss cap_cmim w=10u l=10u
XCrl vrail vss cap_cmim w=20u l=20u

.ends bias
