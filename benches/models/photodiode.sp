* Photodiode bench model

* photocurrent out of the cathode, 1 nA per volt on light
.subckt photocurrent pd light vss
Gph pd vss light vss 1n
.ends photocurrent

* photocurrent with its shot noise for .noise: a resistor of 2kT/(qI) held at 27 C
* carries 4kT/R = 2qI of noise current, and F copies it into the cathode
.subckt photocurrent_noise pd light vss iph=1n
Gph pd vss light vss 1n
Rshot shot vss {2*1.380649e-23*300.15/(1.602177e-19*iph)} temp=27
Vshot shot 0 0
Fshot pd vss Vshot 1
.ends photocurrent_noise

* photocurrent with seeded shot noise for transient runs, sigma = sqrt(q I / step)
.subckt photocurrent_shot pd light vss iph=1n step=0.1u
Gph pd vss light vss 1n
Vshot shot vss dc 0 trrandom(2 {step} 0 {sqrt(1.602177e-19*iph/step)} 0)
Gshot pd vss shot vss 1
.ends photocurrent_shot
