* beckon-lux top level

.subckt beckon_lux pd1 pd2 pd3 pd4 out1 out2 out3 out4 iref vpr adapt_n vdd vss
Xbias iref nbias vpr vcas vsink vrail vwell vdd vss bias
Xcores pd1 pd2 pd3 pd4 vo1 vo2 vo3 vo4 vrail vpr vcas vsink vwell adapt_n vdd vss core4
Xbuf1 vo1 out1 out1 nbias vdd vss buffer
Xbuf2 vo2 out2 out2 nbias vdd vss buffer
Xbuf3 vo3 out3 out3 nbias vdd vss buffer
Xbuf4 vo4 out4 out4 nbias vdd vss buffer
.ends beckon_lux
