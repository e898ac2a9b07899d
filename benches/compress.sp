Diamble compress bench
.include spice/diamble.sp
.include benches/fixture.sp

* RF port through 50 ohm and a 1 nF DC block
Rsrc src rfp 50
Cdc rfp rf 1n

* RF power steps
* -30 dBm available, then 2 dB more every 40 ns up to -4 dBm; each step
* changes at a zero crossing of the 2.4 GHz carrier, settles 20 ns and is read
* over the next 20 ns
Brf src 0 v = 0.02*pow(10, 0.1*min(floor(time/40n), 13))*sin(2*pi*2.4g*time)

* Collector and emitter nets of every npn13G2, and the quad's collector currents
.save v(rf) v(if_p) v(if_n) v(lo_p) v(lo_n)
+ v(xdut.tc_p) v(xdut.tc_n) v(xdut.ifc_p) v(xdut.ifc_n) v(xdut.lb_p) v(xdut.lb_n) v(xdut.tail)
+ v(xdut.ib_cb) v(xdut.ib_ce) v(xdut.xif.cp) v(xdut.xif.cn)
+ v(xdut.xcore.xtc.cb_e) v(xdut.xcore.xtc.cbr_e) v(xdut.xcore.xtc.ce_e1) v(xdut.xcore.xtc.ce_e2) v(xdut.xcore.xtc.cer_e)
+ @q.xdut.xcore.xquad.xq1.qnpn13g2[ic] @q.xdut.xcore.xquad.xq2.qnpn13g2[ic]
+ @q.xdut.xcore.xquad.xq3.qnpn13g2[ic] @q.xdut.xcore.xquad.xq4.qnpn13g2[ic]

.option rshunt=1e12
.tran 5p 560n 0 5p
.control
run
linearize
write compress.raw
.endc
.end
