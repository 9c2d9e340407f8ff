* Receptor core, one channel

.subckt core vp vo vrail vpr vcas vsink vwell adapt_n vdd vss
Xfront vdd vf vp vpr shift vss frontend
Xamp vp vo vrail vpr vcas vsink vdd vss amp
Xdiv vo vf adapt_n shift vwell vdd vss divider
.ends core
