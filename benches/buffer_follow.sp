* Buffer follower range, tracking, supply current and slew

.param vin_lo=0.35 vin_hi=0.95

* supply and bias
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
iref vdd nbias dc 0.5u
rref vdd nbias 100meg
xmb nbias nbias 0 0 sg13_lv_nmos w=4u l=4u ng=4 as=1.36p ad=1.36p ps=10.72u pd=10.72u $ bias reference, four 1u/4u units at 0.5 uA

* window ends as nodes for the control section
vlo nlo 0 {vin_lo}
vhi nhi 0 {vin_hi}

* input steps across the window with 10 ns edges
vin src 0 dc {vin_lo} pwl(0 {vin_lo} 20u {vin_lo} 20.01u {vin_hi} 60u {vin_hi} 60.01u {vin_lo} 100u {vin_lo})
rsrc src inp 10k $ fast against the slew

* follower and load
xbuf inp out out nbias vddb 0 buffer
xcl out 0 cap_cmim w=36.45u l=36.45u $ 2.0 pF load

.control
op
let lo = v(nlo)
let hi = v(nhi)
let top = v(vdd)
let v20 = lo + 0.2 * (hi - lo)
let v80 = lo + 0.8 * (hi - lo)
let v20f = hi - 0.2 * (hi - lo)
let v80f = hi - 0.8 * (hi - lo)
let swing = hi - lo
set lo = "$&lo"
set hi = "$&hi"
set top = "$&top"
set v20 = "$&v20"
set v80 = "$&v80"
set v20f = "$&v20f"
set v80f = "$&v80f"
set swing = "$&swing"

echo buffer_follow: tracking across the window
dc vin $lo $hi 1m
let aerr = abs(v(out) - v(inp)) * 1000
let iddv = -i(vddb) * 1e6
meas dc follow_err_mv max aerr
meas dc idd_ua max iddv

echo buffer_follow: top of the range
dc vin 0 $top 2.5m
let aerr = abs(v(out) - v(inp)) * 1000
meas dc range_hi_v find v(inp) when aerr=10 cross=last

echo buffer_follow: slew across the window
tran 5n 100u
meas tran t_rise trig v(out) val=$v20 rise=1 targ v(out) val=$v80 rise=1
meas tran t_fall trig v(out) val=$v20f fall=1 targ v(out) val=$v80f fall=1
let slew_v_ms = 0.6 * $swing / max(t_rise, t_fall) / 1000
print slew_v_ms
echo buffer_follow: done
.endc

.end
