* Schematic cores for benches that read devices inside them
* These benches run on the schematic even where the cores are drawn, because the extracted
* netlist renumbers the devices whose currents they read. The estimated wire loads stand in
* for the extracted ones.
.include ../ip/frontend.sp
.include ../ip/amp.sp
.include ../ip/divider.sp

.subckt core_schematic vp vo vrail vpr vcas vsink vwell adapt_n vdd vss
Xfront vdd vf vp vpr shift vss frontend
Xamp vp vo vrail vpr vcas vsink vdd vss amp
Xdiv vo vf adapt_n shift vwell vdd vss divider
Cwvp vp vss 3f
Cwvf vf vss 2f
Cwvo vo vss 5f
.ends core_schematic

.subckt core4_schematic vp1 vp2 vp3 vp4 vo1 vo2 vo3 vo4 vrail vpr vcas vsink vwell adapt_n vdd vss
Xcore1 vp1 vo1 vrail vpr vcas vsink vwell adapt_n vdd vss core_schematic
Xcore2 vp2 vo2 vrail vpr vcas vsink vwell adapt_n vdd vss core_schematic
Xcore3 vp3 vo3 vrail vpr vcas vsink vwell adapt_n vdd vss core_schematic
Xcore4 vp4 vo4 vrail vpr vcas vsink vwell adapt_n vdd vss core_schematic
.ends core4_schematic

.subckt beckon_lux pd1 pd2 pd3 pd4 out1 out2 out3 out4 iref vpr adapt_n vdd vss
Xbias iref nbias vpr vcas vsink vrail vwell vdd vss bias
Xcores pd1 pd2 pd3 pd4 vo1 vo2 vo3 vo4 vrail vpr vcas vsink vwell adapt_n vdd vss core4_schematic
Xbuf1 vo1 out1 out1 nbias vdd vss buffer
Xbuf2 vo2 out2 out2 nbias vdd vss buffer
Xbuf3 vo3 out3 out3 nbias vdd vss buffer
Xbuf4 vo4 out4 out4 nbias vdd vss buffer
.ends beckon_lux
