RC low-pass with a 1 kHz corner
* Ideal parts are fine here, the deck only exercises the raw reader.

vin in 0 dc 1 ac 1 pulse(0 1 10u 1n 1n 1 2)
r1 in out 1k
c1 out 0 159.1549n

.control
set num_threads=1
op
write rc_lowpass.raw
set appendwrite
ac dec 20 10 100k
write rc_lowpass.raw v(in) v(out)
tran 2u 1m
write rc_lowpass.raw v(in) v(out)
unset appendwrite
set filetype=ascii
ac dec 20 10 100k
write rc_lowpass_ascii.raw v(in) v(out)
.endc

.end
