Diamble core match bench
.include spice/lo_buffer.sp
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

* LO port and buffer
* floating 100 ohm differential source, -2.5 dBm available; the buffer's tail
* current comes from a bench source in place of the bias mirror
Vlo los_p los_n dc 0 sin(0 0.6707 2.25g)
Rlop los_p lo_p 50
Rlon los_n lo_n 50
Xlo lo_p lo_n lb_p lb_n tail vcc 0 lo_buffer
Itail tail 0 1.1m
Xwlbp lb_p 0 cparasitic c=10f
Xwlbn lb_n 0 cparasitic c=10f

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
