* Buffer follower offset, one mismatch sample a run

.param vin_lo=0.35 vin_hi=0.95

* supply and bias
vdd vdd 0 {vdd}
iref vdd nbias dc 0.5u
rref vdd nbias 100meg
xmb nbias nbias 0 0 sg13_lv_nmos w=4u l=4u ng=4 as=1.36p ad=1.36p ps=10.72u pd=10.72u $ bias reference, four 1u/4u units at 0.5 uA

* input at the middle of the window
vin src 0 {(vin_lo + vin_hi) / 2}
rsrc src inp 100meg $ high-impedance receptor output

* follower and load
xbuf inp out out nbias vdd 0 buffer
xcl out 0 cap_cmim w=36.45u l=36.45u $ 2.0 pF load

.control
echo buffer_offset: operating point
op
let offset_mv = (v(out) - v(inp)) * 1000
print offset_mv
echo buffer_offset: done
.endc

.end
