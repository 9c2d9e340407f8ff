large_step: recovery after a thousandfold step on channel 1
.include ../ip/core4.sp
.include ../ip/beckon_lux.sp
.include models/photodiode.sp
.include fixture.sp

* channel 1 rises from 1 nA to 1 uA for 2 ms with 10 us edges, the others stay at 1 nA, switch open
* Keep extra corners of equal level around both edges: each is a breakpoint, so the step shrinks
* gradually into the edges and through the first milliseconds of recovery. With only the edge
* corners, ngspice came into an edge from a 100 us step and stopped with a timestep too small at ss,
* and at tt and ss it stopped inside the falling edge and in the first 0.3 ms of recovery until both
* had corners of their own, 10 us apart after the edge.
Vsup vsup 0 {vdd}
Iref vdd irefin 1u
Vadapt adapt_in 0 {vdd}
Vl1 light1 0 pwl(0 1 100u 1 150u 1 190u 1 199u 1 200u 1 210u 1000 1m 1000 2m 1000 2.15m 1000 2.19m 1000 2.199m 1000
+ 2.2m 1000 2.202m 800.2 2.204m 600.4 2.206m 400.6 2.208m 200.8 2.209m 100.9 2.21m 1
+ 2.22m 1 2.23m 1 2.24m 1 2.25m 1 2.26m 1 2.27m 1 2.28m 1 2.29m 1 2.3m 1 2.31m 1
+ 2.32m 1 2.33m 1 2.34m 1 2.35m 1 2.36m 1 2.37m 1 2.38m 1 2.39m 1 2.4m 1 2.41m 1
+ 2.42m 1 2.43m 1 2.44m 1 2.45m 1 2.46m 1 2.47m 1 2.48m 1 2.49m 1
+ 2.5m 1 2.7m 1 3m 1 3.5m 1 4.5m 1 6m 1 10m 1 20m 1)
Vl2 light2 0 1
Vl3 light3 0 1
Vl4 light4 0 1

* allow Newton 400 iterations, which the open state needs at ss 0 C for some netlists
.option gmin=1e-14 method=gear reltol=1e-4 itl1=400
.control
tran 10u 8 0 100u
let vo1 = v(xdut.vo1)
write large_step.raw vo1 out1 out2 out3 out4 light1 light2 light3 light4
.endc
.end
