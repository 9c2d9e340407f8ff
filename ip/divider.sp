* Capacitive divider and adaptive element

.subckt divider vo vf adapt_n vdd vss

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

* adaptive element, antiparallel pMOS with wells on vdd
* The wells' body effect is deepest at ff, where vo sits lowest, which narrows the corner spread of the conductance.
XMup vf vf vo vdd sg13_lv_pmos w=0.25u l=0.3u as=0.085p ad=0.085p ps=1.18u pd=1.18u $ conducts while vo is above vf; narrow, because its drain junction leaks from the well into vf
XMdn vo gate vf vdd sg13_lv_pmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u $ conducts while vf is above vo, and is the fast-adapt switch; minimum width and length, because the charge of its gate swing lands on vf at release; C2/g 0.65 ms at ff 70 C 1.14 V, 0.85 s at ss 0 C

* fast-adapt gate drive
* Tie Mdn's gate to vo while adapt_n is high and pull it down to adapt_n while adapt_n is low, so no
* switch gate sits at vdd beside vf. The pMOS tie conducts only once adapt is a threshold below vo,
* after the pull-down is off, because any overlap discharges vo, which the amplifier drives with nanoamperes.
XMinp adapt adapt_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ minimum inverter, no static current
XMinn adapt adapt_n vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u $ minimum inverter, no static current
XMtie gate adapt vo vo sg13_lv_pmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u $ minimum, so little charge is drawn from vo while Mdn turns off; well on vo for no body effect, so it holds the gate at vo at ff
XMpull gate adapt adapt_n vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u $ minimum; while open its gate sits vo below its source, so it barely leaks

.ends divider
