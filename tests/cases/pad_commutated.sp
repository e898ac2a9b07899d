Square-commutated 6 dB pad

* source held at 290 K
* Hold it with dtemp, because ngspice 45 evaluates the noise of a resistor given temp= at the wrong temperature.
Vsrc src 0 dc 0 ac 1
Rsrc src in 50 dtemp=-10.15

* 6 dB T pad
R1 in mid 16.614
R2 mid 0 66.931
R3 mid out 16.614

* noiseless polarity swap, set straight or crossed per phase
Ra out la 1m noisy=0
Rb 0 lb 1m noisy=0
Rc out lb 1T noisy=0
Rd 0 la 1T noisy=0

* noiseless load
Rload la lb 50 noisy=0

.control
set appendwrite
let count = 64
let k = 0
while k < count

  * follow the sign of cos at phase 2 pi (k + 1/2) / count
  let theta = 2 * pi * (k + 0.5) / count
  if cos(theta) > 0
    alter Ra = 1m
    alter Rb = 1m
    alter Rc = 1T
    alter Rd = 1T
  else
    alter Ra = 1T
    alter Rb = 1T
    alter Rc = 1m
    alter Rd = 1m
  end

  * frozen noise and gain
  noise v(la,lb) Vsrc dec 1 150e6 150e6 1
  let phase = theta
  write pad_commutated.raw
  ac lin 1 150e6 150e6
  write pad_commutated.raw v(la,lb)

  let k = k + 1
end
.endc
.end
