Diamble S11 sweep bench
.include spice/diamble.sp
.include benches/fixture.sp

* RF port through 50 ohm and a 1 nF DC block
Rsrc src rfp 50
Cdc rfp rf 1n

* Nine tones from 2.2 to 2.6 GHz at -40 dBm available each
* The 2.25 GHz tone sits on the LO. Without mismatch the LO's own line at rf
* is about 70 dB below it, but under mismatch (-76 dBm) it would move that
* point by a few dB.
Vrf1 src t1 dc 0 sin(0 6.325m 2.2g)
Vrf2 t1 t2 dc 0 sin(0 6.325m 2.25g)
Vrf3 t2 t3 dc 0 sin(0 6.325m 2.3g)
Vrf4 t3 t4 dc 0 sin(0 6.325m 2.35g)
Vrf5 t4 t5 dc 0 sin(0 6.325m 2.4g)
Vrf6 t5 t6 dc 0 sin(0 6.325m 2.45g)
Vrf7 t6 t7 dc 0 sin(0 6.325m 2.5g)
Vrf8 t7 t8 dc 0 sin(0 6.325m 2.55g)
Vrf9 t8 0 dc 0 sin(0 6.325m 2.6g)

.option rshunt=1e12
.tran 5p 40n 0 5p
.control
run
linearize v(src) v(rfp) v(rf)
write s11_sweep.raw
.endc
.end
