Diamble core match bench
.include spice/if_buffer.sp

* Supply
Vcc vcc 0 {vdd}

* RF port through 50 ohm and a 1 nF DC block
Rsrc src rfp 50
Cdc rfp rf 1n

* Three tones at -40 dBm available each
Vrf1 src t1 dc 0 sin(0 6.325m 2.3g)
Vrf2 t1 t2 dc 0 sin(0 6.325m 2.4g)
Vrf3 t2 0 dc 0 sin(0 6.325m 2.5g)

* LO buffer loads and level-shift rsil
* The rsil carries the buffer's whole 1.1 mA, its 0.1 mA bias string included,
* so the quad bases sit where the buffer puts them at every corner.
Xrd vcc top 0 rsil w=2u l=103.6u
Xrb_p top lb_p 0 rppd w=2u l=2.2u
Xrb_n top lb_n 0 rppd w=2u l=2.2u
Istring top 0 100u

* LO switching pair
* An ideal 1.0 mA bipolar pair at the buffer's 0.335 V peak input switches hard,
* so each base swings as the buffer drives it (0.2 V at 2.25 GHz).
Vlo lo 0 dc 0 sin(0 0.335 2.25g)
Bsw_p lb_p 0 i = 0.5m*(1 - tanh(v(lo)/52m))
Bsw_n lb_n 0 i = 0.5m*(1 + tanh(v(lo)/52m))

* Base feeds from the PMOS mirror
Icb vcc ib_cb 100u
Ice vcc ib_ce 225u

* IF buffer with its sinks and the IF filter load
* the filter's noise belongs to the next stage
Xif ifc_p ifc_n if_p if_n sink_p sink_n vcc 0 if_buffer
Isp sink_p 0 1m
Isn sink_n 0 1m
Rif if_p if_n 2k noisy=0
Cif if_p if_n 0.3p

Xdut rf tc_p tc_n lb_p lb_n ifc_p ifc_n ib_cb ib_ce vcc 0 core

.option rshunt=1e12
.tran 5p 40n 0 5p
.control
run
linearize v(src) v(rfp) v(rf)
write match.raw
.endc
.end
