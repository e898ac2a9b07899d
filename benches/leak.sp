Diamble leak bench
.include spice/diamble.sp
.include benches/fixture.sp

* RF port through 50 ohm and a 1 nF DC block
Rsrc src rfp 50
Cdc rfp rf 1n

* Source held at zero, LO running
Vrf src 0 dc 0

.option rshunt=1e12
.tran 5p 30n 0 5p
.control
run
linearize v(rfp) v(if_p) v(if_n)
write leak.raw
.endc
.end
