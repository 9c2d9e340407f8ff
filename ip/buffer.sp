* Output buffer

.subckt buffer inp inn out nbias vdd vss

* input pair
xm1 d1 inn tail vss sg13_lv_nmos w=6u l=2u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ weak inversion at gm/ID 30, 12 um2 for offset
xm2 x inp tail vss sg13_lv_nmos w=6u l=2u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ weak inversion at gm/ID 30, 12 um2 for offset

* mirror load
xm3 d1 d1 vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ weak inversion for headroom above the input pair
xm4 x d1 vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ weak inversion for headroom above the input pair

* tail from two bias units
* Keep the tail at 0.25 uA: the pair's lower gate-source voltage lifts the tail node at ff, where it sits lowest.
xm5 tail nbias vss vss sg13_lv_nmos w=2u l=4u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u $ two 1u/4u units, 0.125 uA each

* second stage
* Give xm6 the current density of xm4 per finger so that x sits at the level of d1.
* That cancels the systematic offset and keeps xm2 saturated at the top of the range.
* Keep fingers at 8 um, because the kit's pMOS loses current per width above about 14 um a finger.
xm6 out x vdd vdd sg13_lv_pmos w=96u l=1u ng=12 as=20.64p ad=18.24p ps=117.2u pd=100.6u $ weak inversion at gm/ID 28, saturated down to 0.1 V

* output sink from twenty-four bias units
xm7a out nbias vss vss sg13_lv_nmos w=4u l=4u ng=4 as=1.36p ad=1.36p ps=10.72u pd=10.72u $ four 1u/4u units, 0.5 uA
xm7b out nbias vss vss sg13_lv_nmos w=4u l=4u ng=4 as=1.36p ad=1.36p ps=10.72u pd=10.72u $ four 1u/4u units, 0.5 uA
xm7c out nbias vss vss sg13_lv_nmos w=4u l=4u ng=4 as=1.36p ad=1.36p ps=10.72u pd=10.72u $ four 1u/4u units, 0.5 uA
xm7d out nbias vss vss sg13_lv_nmos w=4u l=4u ng=4 as=1.36p ad=1.36p ps=10.72u pd=10.72u $ four 1u/4u units, 0.5 uA
xm7e out nbias vss vss sg13_lv_nmos w=4u l=4u ng=4 as=1.36p ad=1.36p ps=10.72u pd=10.72u $ four 1u/4u units, 0.5 uA
xm7f out nbias vss vss sg13_lv_nmos w=4u l=4u ng=4 as=1.36p ad=1.36p ps=10.72u pd=10.72u $ four 1u/4u units, 0.5 uA

* Miller compensation
* Make rz about 2.5 times 1/gm of xm6, which moves the zero into the left half plane and adds about 7 degrees.
xrz x xz vss rppd w=0.5u l=50u $ 25 kohm
xcc xz out cap_cmim w=20u l=20u $ 0.6 pF for 1.5 MHz unity gain

.ends buffer
