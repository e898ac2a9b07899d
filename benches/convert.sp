Diamble convert bench
.include spice/diamble.sp
.include benches/fixture.sp

* RF port through 50 ohm and a 1 nF DC block
Rsrc src rfp 50
Cdc rfp rf 1n

* RF at -30 dBm available, 2.4 GHz
Vrf src 0 dc 0 sin(0 20m 2.4g)

.option rshunt=1e12
.tran 5p 40n 0 5p
.control
run
linearize v(if_p) v(if_n) v(rf)
write convert.raw
.endc
.end
