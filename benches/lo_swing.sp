Diamble LO swing bench
.include spice/diamble.sp
.include spice/core.sp
.include spice/transconductor.sp
.include spice/quad.sp
.include spice/bleed.sp
.include spice/if_buffer.sp
.include spice/bias.sp
.include benches/fixture.sp

* Silent RF port through 50 ohm and a 1 nF DC block
Rsrc 0 rfp 50
Cdc rfp rf 1n

* Quad bases, and the collector, quad base and tail mirror currents
.save v(xdut.lb_p) v(xdut.lb_n)
.save @q.xdut.xlo.xq1.qnpn13g2[ic] @q.xdut.xlo.xq2.qnpn13g2[ic]
.save @q.xdut.xcore.xquad.xq1.qnpn13g2[ib] @q.xdut.xcore.xquad.xq2.qnpn13g2[ib]
.save @q.xdut.xcore.xquad.xq3.qnpn13g2[ib] @q.xdut.xcore.xquad.xq4.qnpn13g2[ib]
.save @n.xdut.xbias.xmtail.nsg13_hv_nmos[ids]

.option rshunt=1e12
.tran 5p 60n 0 5p
.control
run
linearize
write lo_swing.raw
.endc
.end
