Diamble IF buffer gain bench
.include spice/if_buffer.sp
.include spice/bias.sp
.include spice/lo_buffer.sp

* Supply and reference
Vcc vcc 0 {vdd}
Iref 0 iref 100u

* Quad loads and IF capacitors
Xrl_p vcc ifc_p 0 rsil w=3u l=114u
Xrl_n vcc ifc_n 0 rsil w=3u l=114u
Xcif ifc_p ifc_n cap_cmim w=8.2u l=8.2u
Xccm_p ifc_p vcc cap_cmim w=23.1u l=23.1u
Xccm_n ifc_n vcc cap_cmim w=23.1u l=23.1u

* Quad collector currents
* A current source stands for each quad collector, which drives this node. Its 1.5 mA sets the
* loads' 0.40 V drop, and its AC part is the differential test signal.
Iqp ifc_p 0 dc 1.5m ac 0.5m 0
Iqn ifc_n 0 dc 1.5m ac 0.5m 180

* IF buffer and its sinks
Xif ifc_p ifc_n if_p if_n sink_p sink_n vcc 0 if_buffer
Xbias iref vcc ib_cb ib_ce tail sink_p sink_n vcc 0 bias

* IF filter input
* its noise belongs to the filter, the next stage
Rif if_p if_n 2k noisy=0
Cif if_p if_n 0.3p

* Other bias outputs
* The base replicas take ib_cb and ib_ce, and the idle LO buffer takes the tail.
Xqcbr ib_cb ib_cb cbr_e 0 npn13G2 Nx=1
Xrcbr cbr_e 0 0 rppd w=1u l=14.92u
Xqcer ib_ce ib_ce cer_e 0 npn13G2 Nx=1
Xrcer cer_e 0 0 rppd w=1u l=7.18u
Rlo lo_p lo_n 100
Xlo lo_p lo_n lb_p lb_n tail vcc 0 lo_buffer

* Estimated wire loads between the blocks, as in the top level
Xwifp ifc_p 0 cparasitic c=10f
Xwifn ifc_n 0 cparasitic c=10f
Xwtail tail 0 cparasitic c=30f
Xwskp sink_p 0 cparasitic c=30f
Xwskn sink_n 0 cparasitic c=30f

.option rshunt=1e12
.control
op

* print the branch currents that the layout is sized for
* Each feed carries its follower's emitter current less the IF load's DC share.
let i_follower_p_ma = 1e3 * @q.xif.xqp.qnpn13g2[ic]
let i_follower_n_ma = 1e3 * @q.xif.xqn.qnpn13g2[ic]
let i_feed_p_ma = -1e3 * (@q.xif.xqp.qnpn13g2[ie] + @rif[i])
let i_feed_n_ma = -1e3 * (@q.xif.xqn.qnpn13g2[ie] - @rif[i])
echo "i_follower_p_ma = $&i_follower_p_ma"
echo "i_follower_n_ma = $&i_follower_n_ma"
echo "i_feed_p_ma = $&i_feed_p_ma"
echo "i_feed_n_ma = $&i_feed_n_ma"

* take the gain at the IF
ac lin 1 150meg 150meg
let gain = db(v(if_p) - v(if_n)) - db(v(ifc_p) - v(ifc_n))
echo "gain_db = $&gain"
.endc
.end
