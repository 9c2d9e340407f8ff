* Four receptor cores

.subckt core4 vp1 vp2 vp3 vp4 vo1 vo2 vo3 vo4 vrail vpr vcas vsink vwell adapt_n vdd vss
Xcore1 vp1 vo1 vrail vpr vcas vsink vwell adapt_n vdd vss core
Xcore2 vp2 vo2 vrail vpr vcas vsink vwell adapt_n vdd vss core
Xcore3 vp3 vo3 vrail vpr vcas vsink vwell adapt_n vdd vss core
Xcore4 vp4 vo4 vrail vpr vcas vsink vwell adapt_n vdd vss core
.ends core4
