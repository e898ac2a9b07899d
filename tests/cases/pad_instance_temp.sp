Matched 6 dB pad with source given temp=

* source given instance temp=16.85, which ngspice 45 does not honour in noise
Vsrc src 0 dc 0 ac 1
Rsrc src in 50 temp=16.85

* 6 dB T pad
R1 in mid 16.614
R2 mid 0 66.931
R3 mid out 16.614

* noiseless load
Rload out 0 50 noisy=0

.control
noise v(out) Vsrc dec 1 150e6 150e6 1
write pad_instance_temp.raw
set appendwrite
ac lin 1 150e6 150e6
write pad_instance_temp.raw v(out)
.endc
.end
