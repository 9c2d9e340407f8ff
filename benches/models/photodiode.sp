* Photodiode bench model

* photocurrent out of the cathode, 1 nA per volt on light
.subckt photocurrent pd light vss
Gph pd vss light vss 1n
.ends photocurrent

* shot noise 2qI of a photocurrent iph for .noise, with no DC current: a resistor of 2kT/(qI)
* held at 27 C carries 4kT/R = 2qI of noise current, and F copies it into the cathode
.subckt shot_noise pd vss iph=1n
Rshot shot vss {2*1.380649e-23*300.15/(1.602177e-19*iph)} temp=27
Vshot shot vss 0
Fshot pd vss Vshot 1
.ends shot_noise

* seeded shot noise of a photocurrent iph for transient runs, sigma = sqrt(q I / step)
.subckt shot_transient pd vss iph=1n step=0.1u
Vshot shot vss dc 0 trrandom(2 {step} 0 {sqrt(1.602177e-19*iph/step)} 0)
Gshot pd vss shot vss 1
.ends shot_transient
