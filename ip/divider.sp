* Capacitive divider and adaptive element

.subckt divider vo vf adapt_n vdd vss

* coupling capacitor C2
XC2 vo vf cap_cmim w=5.8u l=5.8u $ one 5.8 um unit cell, about 51 fF

* C1, nine unit cells to ground
XC1a vss vf cap_cmim w=5.8u l=5.8u $ divider ratio near 10 with C2, Ce and the feedback gate
XC1b vss vf cap_cmim w=5.8u l=5.8u
XC1c vss vf cap_cmim w=5.8u l=5.8u
XC1d vss vf cap_cmim w=5.8u l=5.8u
XC1e vss vf cap_cmim w=5.8u l=5.8u
XC1f vss vf cap_cmim w=5.8u l=5.8u
XC1g vss vf cap_cmim w=5.8u l=5.8u
XC1h vss vf cap_cmim w=5.8u l=5.8u
XC1i vss vf cap_cmim w=5.8u l=5.8u

* adaptive element, antiparallel diode pMOS with wells on vdd
* The wells' body effect is deepest at ff, where vo sits lowest, which narrows the corner spread of the conductance.
XMup vf vf vo vdd sg13_lv_pmos w=0.6u l=0.5u as=0.2p ad=0.2p ps=1.88u pd=1.88u $ conducts while vo is above vf, C2/g 0.8 ms at ff 70 C
XMdn vo vo vf vdd sg13_lv_pmos w=0.6u l=0.5u as=0.2p ad=0.2p ps=1.88u pd=1.88u $ conducts while vf is above vo, C2/g 0.14 s at ss 0 C

* fast-adapt switch
XMsw vo adapt_n vf vdd sg13_lv_pmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ on while adapt_n is low, its off leakage under 1 pA at ff 70 C

.ends divider
