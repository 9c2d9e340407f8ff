* Capacitive divider and adaptive element

.subckt divider vo vf adapt_n shift vwell vdd vss

* coupling capacitor C2
XC2a vo vf cap_cmim w=5.8u l=5.8u $ two 5.8 um unit cells, about 100 fF, so the element may conduct twice as much
XC2b vo vf cap_cmim w=5.8u l=5.8u

* C1, eighteen unit cells to ground
XC1a vss vf cap_cmim w=5.8u l=5.8u $ divider ratio near 10 with C2, Ce and the feedback gate
XC1b vss vf cap_cmim w=5.8u l=5.8u
XC1c vss vf cap_cmim w=5.8u l=5.8u
XC1d vss vf cap_cmim w=5.8u l=5.8u
XC1e vss vf cap_cmim w=5.8u l=5.8u
XC1f vss vf cap_cmim w=5.8u l=5.8u
XC1g vss vf cap_cmim w=5.8u l=5.8u
XC1h vss vf cap_cmim w=5.8u l=5.8u
XC1i vss vf cap_cmim w=5.8u l=5.8u
XC1j vss vf cap_cmim w=5.8u l=5.8u
XC1k vss vf cap_cmim w=5.8u l=5.8u
XC1l vss vf cap_cmim w=5.8u l=5.8u
XC1m vss vf cap_cmim w=5.8u l=5.8u
XC1n vss vf cap_cmim w=5.8u l=5.8u
XC1o vss vf cap_cmim w=5.8u l=5.8u
XC1p vss vf cap_cmim w=5.8u l=5.8u
XC1q vss vf cap_cmim w=5.8u l=5.8u
XC1r vss vf cap_cmim w=5.8u l=5.8u

* adaptive element, antiparallel pMOS of one geometry in a well on vwell
* vwell sits a load unit's gate-source voltage under vdd, so the body effect falls where the
* element's threshold is high (ss, cold) and stays deep at ff. vo does not follow vdd, so the body
* effect deepens on a higher supply, and at ss 0 C the element conducts least at 1.32 V. At ss 70 C
* the lower reverse bias also cuts the junction leakage into vf; at ff 70 C the wider devices leak more than before.
XMup vf vf vo vwell sg13_lv_pmos w=0.3u l=0.6u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ conducts while vo is above vf; L 0.6 for a narrow corner spread, C2/g 0.58 ms at ff 70 C 1.14 V, 62 ms at ss 0 C 1.14 V and 199 ms at 1.32 V
XMdn vo vo vf vwell sg13_lv_pmos w=0.3u l=0.6u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ conducts while vf is above vo and carries the leakage into vf; 0.18 um2 for a small threshold sigma

* fast-adapt switch
* Its gate rests on shift, 0.2 to 0.3 V above vf at 1 nA, so the open switch adds no conductance
* to the element there. shift does not follow the light, and from about 1 uA vf reaches it, so
* the open switch then conducts as a third element device. Minimum size, because its gate charge
* lands on vf at release.
XMsw vo gate vf vwell sg13_lv_pmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u

* fast-adapt gate drive
* Tie the switch's gate to shift while adapt_n is high and pull it down to adapt_n while adapt_n is
* low. The pMOS tie conducts only once adapt is a threshold below shift, after the pull-down is off,
* and it draws the gate charge from shift, not from vo, which the amplifier drives with nanoamperes.
XMinp adapt adapt_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ minimum inverter, no static current
XMinn adapt adapt_n vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u $ minimum inverter, no static current
XMtie gate adapt shift shift sg13_lv_pmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u $ minimum; well on shift, shared with the level shift's follower
XMpull gate adapt adapt_n vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u $ minimum; while open its gate sits shift below its source, so it barely leaks

.ends divider
