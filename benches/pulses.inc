* Gaussian-derivative pulses, unit peak
* The fifth derivative peaks at 5.783057 and the seventh at 35.538918 (x = t / sigma). The seventh
* is reversed so that its correlation with the fifth-derivative template peaks positive.
.func fifth(x) {(-x*x*x*x*x + 10*x*x*x - 15*x)*exp(-x*x/2)/5.783057}
.func seventh(x) {(x*x*x*x*x*x*x - 21*x*x*x*x*x + 105*x*x*x - 105*x)*exp(-x*x/2)/35.538918}
