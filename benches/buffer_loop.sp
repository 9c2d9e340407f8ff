* Buffer loop gain in unity gain into 2 pF

.param vin_lo=0.25 vin_hi=0.90
.param vin=vin_lo

* supply and bias
vdd vdd 0 {vdd}
iref vdd nbias dc 0.5u
rref vdd nbias 100meg
xmb nbias nbias 0 0 sg13_lv_nmos w=4u l=4u ng=4 as=1.36p ad=1.36p ps=10.72u pd=10.72u $ bias reference, four 1u/4u units at 0.5 uA

* receptor output
* Drive inp through 100 Mohm and 50 fF, the amplifier's high output resistance and the divider's capacitance.
vin src 0 {vin}
rsrc src inp 100meg
xcsrc inp 0 cap_cmim w=5.75u l=5.75u $ 50 fF

* buffer and load
xbuf inp inn out nbias vdd 0 buffer
xcl out 0 cap_cmim w=36.45u l=36.45u $ 2.0 pF load

* loop break
lbrk out inn 1meg $ closed at DC, open over the sweep
cbrk inn acs 1 $ a short over the sweep
vac acs 0 dc 0 ac 1

.control
echo buffer_loop: low end of the input window
ac dec 50 10 1g
let loop = -v(out)/v(inn)
write buffer_loop.raw loop
set appendwrite

echo buffer_loop: high end of the input window
alterparam vin=vin_hi
reset
ac dec 50 10 1g
let loop = -v(out)/v(inn)
write buffer_loop.raw loop
echo buffer_loop: done
.endc

.end
