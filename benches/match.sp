Diamble match bench
.include spice/diamble.sp
.include benches/fixture.sp

* RF port through 50 ohm and a 1 nF DC block
Rsrc src rfp 50
Cdc rfp rf 1n

* Three tones at -40 dBm available each
Vrf1 src t1 dc 0 sin(0 6.325m 2.3g)
Vrf2 t1 t2 dc 0 sin(0 6.325m 2.4g)
Vrf3 t2 0 dc 0 sin(0 6.325m 2.5g)

.option rshunt=1e12
.tran 5p 40n 0 5p
.control
run
linearize v(src) v(rfp) v(rf)
write match.raw
.endc
.end
