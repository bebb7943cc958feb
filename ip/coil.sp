* coil: lumped model of every coil of alfselfcal (Lg, Ls, Ld), p to n.
* The one ideal element of the IP: a coil outside the drawn core, modelled as L in series
* with R = 2*pi*2.14 GHz*L/10, which gives Q = 10 at band centre (2.14 GHz). The series R
* is a plain resistor, so it makes thermal noise in .noise like a real coil's loss.
.subckt coil p n l=1n
L1 p mid {l}
R1 mid n {2*3.141592653589793*2.14e9*l/10}
.ends coil
