static_sweep: adapted output from 1 uA to 3.2 pA, a fresh operating point at each photocurrent
.include ../ip/core4.sp
.include ../ip/beckon_lux.sp
.include models/photodiode.sp
.include fixture.sp

* photocurrent on all four channels, switch open
Vlight light 0 1
Vl1 light1 light 0
Vl2 light2 light 0
Vl3 light3 light 0
Vl4 light4 light 0
Vsup vsup 0 {vdd}
Iref vdd irefin 1u
Vadapt adapt_in 0 {vdd}

* allow Newton 400 iterations, which the open state needs at ss 0 C
* gmin is 1e-13 and not 1e-14 as in the other benches: at ss 0 C near 5 pA no operating point
* was found with 1e-14, with a transient fallback of 10 ns, 100 ns or 1 us alike; at tt the
* static slope and the dark current move by 0.2 % or less between the two
.option gmin=1e-13 reltol=1e-4 itl1=400

* solve each point afresh, twenty a decade, down to 3.2 pA: the static slope halves above 3.2 pA
* at every corner, and at ss 0 C the points near 1 pA ran for many minutes each
* A DC sweep carries each solution to the next point, and at ss 0 C it jumped to states with
* vf 60 mV below vo or vo at ground, which an operating point solved from scratch does not reach.
* The marker before each point lets the post step drop points that took the transient fallback,
* which is cut to 10 ns because at ss 0 C a fallback of the default 10 us ran for many minutes.
.control
optran 1 1 1 1n 10n 0
let exponent = 3
while exponent > -2.5001
  let level = 10^exponent
  alter vlight dc = $&level
  echo "static point $&level"
  op
  let vo1 = v(xdut.vo1)
  let vo2 = v(xdut.vo2)
  let vo3 = v(xdut.vo3)
  let vo4 = v(xdut.vo4)
  let vf1 = v(xdut.xcores.xcore1_vf)
  let vf2 = v(xdut.xcores.xcore2_vf)
  let vf3 = v(xdut.xcores.xcore3_vf)
  let vf4 = v(xdut.xcores.xcore4_vf)
  write static_sweep.raw light1 vo1 vo2 vo3 vo4 vf1 vf2 vf3 vf4
  set appendwrite
  setplot const
  let exponent = exponent - 0.05
end
.endc
.end
