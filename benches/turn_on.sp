Diamble turn-on bench
.include spice/diamble.sp
.include benches/fixture.sp

* en low for one whole window, then rising at 20 ns over 3 ns through the driver's 100 ohm
.param en_low = 1 en_rise = 20n en_edge = 3n

* RF port through 50 ohm and a 1 nF DC block
Rsrc src rfp 50
Cdc rfp rf 1n

* RF at -30 dBm available, 2.4 GHz
Vrf src 0 dc 0 sin(0 20m 2.4g)

* Note that a 20 ps step reads the IF line within 0.02 dB of a 2.5 ps step at tt and of a 5 ps step at
* slow_hot and fast_cold, in every window above half the settled level, while 25 ps stops on a too small
* step at slow_hot and 30 ps misreads windows on the rise.
.save v(if_p) v(if_n) v(en)
.option rshunt=1e12
.tran 20p 1u 0 20p
.control
run
linearize v(if_p) v(if_n) v(en)
write turn_on.raw
.endc
.end
