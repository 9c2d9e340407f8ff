* Receptor core, one channel

.subckt core vp vo vrail vpr vcas vsink adapt_n vdd vss
Xfront vdd vf vp vpr vss frontend
Xamp vp vo vrail vpr vcas vsink vdd vss amp
Xdiv vo vf adapt_n vdd vss divider
.ends core
