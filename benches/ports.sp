* Diamble bench ports

* Supply, enable and reference
* The application switches its reference with en, so the benches draw it from vcc and
* scale it by en, and a supply figure counts it.
Vcc vcc 0 {vdd}
Ven en_drive 0 dc {vdd} pwl(0 {vdd})
Ren en_drive en 100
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
