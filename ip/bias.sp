* Shared bias network

.subckt bias iref nbias vpr vcas vsink vrail vwell vdd vss

* reference string
* The bench current runs down one string of rppd into the reference diode, so every tap sits a
* fixed I times R above nref and no line below depends on vdd.
XRtop iref vcas vss rppd w=0.5u l=260u $ cascode gates 0.2 V above vcas
XRcas vcas vgate vss rppd w=0.5u l=330u $ vcas 0.37 V above nref, fold 1.02 V at ss
XRrail vgate nref vss rppd w=0.5u l=330u $ rail follower gate, 0.28 V above nref
XMref nref nref vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1 uA, moderate inversion

* load gate
XMn1 pcas nref vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ copy of Mref, 1 uA, drain held near nref
XMn1c vpr vcas pcas vss sg13_lv_nmos w=1u l=1.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ cascode against vdd, long so that Mn1 sits near the reference's drain voltage
XMppr vpr vpr vdd vdd sg13_lv_pmos w=80u l=4u ng=80 as=27.2p ad=27.2p ps=160u pd=160u $ eighty 1u/4u fingers, 12.5 nA each

* sink gate
* Mp2 and its cascode copy Qp and Qcas, so the sink tracks the load current.
XMp2 sfold vpr vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one load unit, 12.5 nA
XMp2c sdrain vcas sfold vdd sg13_lv_pmos w=5u l=0.5u ng=5 as=1.7p ad=1.7p ps=13.4u pd=13.4u $ five Qcas fingers at 2.5 nA each, so sfold sits at the fold node
XMnsk sdrain vsink vss vss sg13_lv_nmos w=5u l=4u ng=5 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ five 1u/4u fingers, 2.5 nA each
XMskf vdd sdrain vsink vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ short and narrow, so its gate-source voltage puts sdrain within 30 mV of vo
XMsks vsink vgate vss vss sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ follower's sink, in triode under vsink's 10 to 160 mV, 55 nA to 1.1 uA

* buffer gate
* The buffers' tail and output sinks copy a diode of the same 1u/4u units. A follower from the
* diode's drain drives its gate, so the drain sits a short device's gate-source voltage above
* nbias, which follows the adapted output over the corners, between the tail and output drains.
XMpb bdrain vpr vdd vdd sg13_lv_pmos w=40u l=4u ng=40 as=13.6p ad=13.6p ps=80u pd=80u $ forty load units, 0.5 uA
XMbr bdrain bgate vss vss sg13_lv_nmos w=4u l=4u ng=4 as=1.36p ad=1.36p ps=10.72u pd=10.72u $ four 1u/4u units, 0.125 uA each
XMbf vdd bdrain bgate vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ follower, holds bdrain 0.17 to 0.25 V above nbias
XMbs bgate bgate vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one unit as the follower's sink
XRnb bgate nbias vss rppd w=0.5u l=10u $ filters the buffers' gate line, which carries no DC
XCnb nbias vss cap_cmim w=10u l=10u

* input rail
* The follower runs at an eighth of the reference's density, so the rail sits near I times R
* plus VT ln 8, and its source impedance near VT over 5 uA. The cascode keeps vdd off its drain.
XMrf rdrain vgate vrail vss sg13_lv_nmos w=80u l=1u ng=16 as=27.2p ad=27.2p ps=112u pd=112u $ 5 uA, an eighth of the reference's density
XMrc vdd iref rdrain vss sg13_lv_nmos w=20u l=1u ng=4 as=6.8p ad=6.8p ps=28u pd=28u $ cascode, drain of Mrf near 0.5 V
XMrs vrail nref vss vss sg13_lv_nmos w=10u l=1u ng=5 as=3.4p ad=3.4p ps=15u pd=15u $ five reference fingers, drain near nref

* element well
* A diode of load units near their own density puts vwell a load unit's gate-source voltage under
* vdd. vwell moves only by n VT ln of the sink's error, so the sink, like Mbs, is left uncascoded.
XMwd vwell vwell vdd vdd sg13_lv_pmos w=10u l=4u ng=10 as=3.4p ad=3.4p ps=26.8u pd=26.8u $ ten 1u/4u fingers at 13 to 18 nA each
XMws vwell nbias vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one buffer unit with its drain 0.5 to 0.9 V above the units it copies, 0.13 to 0.18 uA

* decoupling
XCpr vpr vdd cap_cmim w=10u l=10u
XCcs vcas vss cap_cmim w=10u l=10u
XCsk sdrain vss cap_cmim w=20u l=20u
XCbd bdrain vss cap_cmim w=10u l=10u
XCsf vsink vss cap_cmim w=5u l=5u
XCrl vrail vss cap_cmim w=20u l=20u
XCg vgate vss cap_cmim w=10u l=10u
XCw vwell vdd cap_cmim w=5u l=5u

.ends bias
