Matched 6 dB pad at 27 C

* source held at 290 K
* Hold it with dtemp, because ngspice 45 evaluates the noise of a resistor given temp= at the wrong temperature.
Vsrc src 0 dc 0 ac 1
Rsrc src in 50 dtemp=-10.15

* 6 dB T pad
R1 in mid 16.614
R2 mid 0 66.931
R3 mid out 16.614

* noiseless load
Rload out 0 50 noisy=0

.control
* each plot in binary and in ascii
noise v(out) Vsrc dec 1 150e6 150e6 1
write pad_27c.raw
set filetype=ascii
write pad_27c_ascii.raw
set filetype=binary
set appendwrite

* noise again in V^2/Hz
set sqrnoise
noise v(out) Vsrc dec 1 150e6 150e6 1
write pad_27c.raw
set filetype=ascii
write pad_27c_ascii.raw
set filetype=binary

ac lin 1 150e6 150e6
write pad_27c.raw v(out)
set filetype=ascii
write pad_27c_ascii.raw v(out)
.endc
.end
