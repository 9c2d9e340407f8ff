element: adaptation time and divider ratio at the adapted level of a core at 1 nA
.include schematic_cores.sp

* core at 1 nA with its bias, fast-adapt switch closed, sets the level
Vsup vdd 0 {vdd}
Iref vdd iref 1u
Xbias iref nbias vpr vcas vsink vrail vwell vdd 0 bias
Vclose adapt_on 0 0
Xcore vp vo vrail vpr vcas vsink vwell adapt_on vdd 0 core_schematic
Iph vp 0 1n

* a second divider held at that level, vo2 driven for AC and vf2 held by a source
* The open switches' gates rest on the core's own level shift.
Vopen adapt_off 0 {vdd}
Eo level 0 vo 0 1
Eshift shift 0 xcore.shift 0 1
Vo2 vo2 level dc 0 ac 1
Vf2 vf2 level dc 0
Xdiv2 vo2 vf2 adapt_off shift vwell vdd 0 divider

* a third divider loaded by a feedback gate, for the divider ratio
Vo3 vo3 level dc 0 ac 1
Xdiv3 vo3 vf3 adapt_off shift3 vwell vdd 0 divider
Xfront3 vdd vf3 vp3 vpr shift3 0 frontend
Iph3 vp3 0 1n

* the element conducts picosiemens, so gmin is lowered
.option gmin=1e-14
.control
* read the level, then the element's conductance and C2 plus Ce from the current into vf2
op
let vo_mv = 1e3 * v(vo)
echo "level_mv = $&vo_mv"
ac lin 1 1k 1k
let g = abs(real(i(vf2)))
let c2e = abs(imag(i(vf2))) / (2 * pi * 1k)
let tau_ms = 1e3 * c2e / g
let c2e_ff = 1e15 * c2e
let g_ps = 1e12 * g
echo "c2e_ff = $&c2e_ff"
echo "g_ps = $&g_ps"
echo "tau_ms = $&tau_ms"

* read the divider ratio far above the adaptation corner
ac lin 1 100k 100k
let a_div = abs(v(vo3) / v(vf3))
echo "a_div = $&a_div"
.endc
.end
