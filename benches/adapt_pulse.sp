adapt_pulse: re-adaptation by a pulse on adapt_n after a change of light
.include ../ip/core4.sp
.include ../ip/beckon_lux.sp
.include models/photodiode.sp
.include fixture.sp

* every channel settled at 10 nA with the switch open, then channel 1 to 100 nA and the others to 1 nA at 50 us
* adapt_n falls at 100 us; each run sets the low time in the control block
Vsup vsup 0 {vdd}
Iref vdd irefin 1u
Vadapt adapt_in 0 pwl(0 {vdd} 100u {vdd} 101u 0 200u 0 201u {vdd})
Vl1 light1 0 pwl(0 10 50u 10 51u 100)
Vl2 light2 0 pwl(0 10 50u 10 51u 1)
Vl3 light3 0 pwl(0 10 50u 10 51u 1)
Vl4 light4 0 pwl(0 10 50u 10 51u 1)

* allow Newton 400 iterations, which the open state needs at ss 0 C for some netlists
* Tighten the truncation error (trtol 1) and hold the step to 0.1 us. Otherwise ngspice stops with a time
* step too small on channel 1's photodiode junction 0.3 to 0.5 us into the rise of adapt_n, at some low
* times and at every corner.
.option gmin=1e-14 method=gear reltol=1e-4 itl1=400 trtol=1
.control
let supply = @vsup[dc]

* take the adapted levels at the new light with the switch closed
alter @vl1[pwl] = [ 0 100 1 100 ]
alter @vl2[pwl] = [ 0 1 1 1 ]
alter @vl3[pwl] = [ 0 1 1 1 ]
alter @vl4[pwl] = [ 0 1 1 1 ]
alter @vadapt[pwl] = [ 0 0 1 0 ]
op
write adapt_pulse.raw out1 out2 out3 out4
set appendwrite

* restore the change of light
alter @vl1[pwl] = [ 0 10 50u 10 51u 100 ]
alter @vl2[pwl] = [ 0 10 50u 10 51u 1 ]
alter @vl3[pwl] = [ 0 10 50u 10 51u 1 ]
alter @vl4[pwl] = [ 0 10 50u 10 51u 1 ]

* pulse adapt_n low for each low time and run 150 us past the release
foreach low 2u 5u 10u 20u 30u 40u 50u 100u 200u 400u
  let rise = 100u + $low
  let rise_end = rise + 1u
  let stop = rise + 150u
  alter @vadapt[pwl] = [ 0 $&supply 100u $&supply 101u 0 $&rise 0 $&rise_end $&supply ]
  tran 0.1u $&stop 0 0.1u
  let vo1 = v(xdut.vo1)
  let vo2 = v(xdut.vo2)
  let vo3 = v(xdut.vo3)
  let vo4 = v(xdut.vo4)
  write adapt_pulse.raw adapt_n light1 light2 light3 light4 vo1 vo2 vo3 vo4 out1 out2 out3 out4
end
.endc
.end
