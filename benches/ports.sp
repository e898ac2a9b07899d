* Diamble bench ports

* Supply, enable and reference
* The application switches its reference with en, so the benches draw it from vcc and
* scale it by en, and a supply figure counts it.
* en is high throughout unless a bench sets en_low = 1, which holds it low until en_rise and
* then ramps it to vdd over en_edge.
.param en_low = 0 en_rise = 1 en_edge = 3n
Vcc vcc 0 {vdd}
Ven en_drive 0 pwl(0 {vdd * (1 - en_low)} {en_rise} {vdd * (1 - en_low)} {en_rise + en_edge} {vdd})
* the en driver is the bench's own, and its noise reaches only switch gates and the reference's scale
Ren en_drive en 100 noisy=0
Bref vcc iref i = 100u * v(en) / {vdd}

* LO port
* floating 100 ohm differential source, -2.5 dBm available (0.671 V peak open circuit)
Vlo los_p los_n dc 0 sin(0 0.6707 2.25g)
Rlop los_p lo_p 50
Rlon los_n lo_n 50

* IF filter input
* its noise belongs to the filter, the next stage
Rif if_p if_n 2k noisy=0
Cif if_p if_n 0.3p
