Matched 6 dB pad at 85 C
.temp 85

* source held at 290 K while the pad runs at 358.15 K
* Hold it with dtemp, because ngspice 45 evaluates the noise of a resistor given temp= at the wrong temperature.
Vsrc src 0 dc 0 ac 1
Rsrc src in 50 dtemp=-68.15

* 6 dB T pad
R1 in mid 16.614
R2 mid 0 66.931
R3 mid out 16.614

* noiseless load
Rload out 0 50 noisy=0

.control
set sqrnoise
noise v(out) Vsrc dec 1 150e6 150e6 1
write pad_85c.raw
set appendwrite
ac lin 1 150e6 150e6
write pad_85c.raw v(out)
.endc
.end
