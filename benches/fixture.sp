* Top-level fixture of the benches

* source impedances of the supply, the bench current and adapt_n
Rsup vsup vdd 1
Rrefshunt irefin vdd 100meg
Rref irefin iref 1k
Radapt adapt_in adapt_n 1k

* device under test
Xdut pd1 pd2 pd3 pd4 out1 out2 out3 out4 iref vpr adapt_n vdd 0 beckon_lux

* photocurrents
Xpd1 pd1 light1 0 photocurrent
Xpd2 pd2 light2 0 photocurrent
Xpd3 pd3 light3 0 photocurrent
Xpd4 pd4 light4 0 photocurrent

* 2 pF loads
XCl1 out1 0 cap_cmim w=36.5u l=36.5u
XCl2 out2 0 cap_cmim w=36.5u l=36.5u
XCl3 out3 0 cap_cmim w=36.5u l=36.5u
XCl4 out4 0 cap_cmim w=36.5u l=36.5u
