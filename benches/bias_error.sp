Diamble bias error bench
.include spice/bias.sp
.include spice/core.sp
.include spice/transconductor.sp
.include spice/quad.sp
.include spice/bleed.sp
.include spice/lo_buffer.sp
.include spice/if_buffer.sp

* Supply and reference
Vcc vcc 0 {vdd}
Iref vcc iref 100u

* Bias mirror
* Its supply pin is read apart from the other blocks'. ngspice takes gnd for node 0,
* so the ground pin's current is found from the other pins instead.
Vsupply vcc bias_vcc 0
Xdut iref bias_vcc ib_cb ib_ce tail sink_p sink_n bias_vcc 0 bias

* Ammeters in series with each output
Vmeter_tail lo_tail tail 0
Vmeter_sp if_sink_p sink_p 0
Vmeter_sn if_sink_n sink_n 0
Vmeter_cb ib_cb core_cb 0
Vmeter_ce ib_ce core_ce 0

* LO buffer on the tail, its 100 ohm LO source at rest
Vlo los_p los_n dc 0
Rlop los_p lo_p 50
Rlon los_n lo_n 50
Xlo lo_p lo_n lb_p lb_n lo_tail vcc 0 lo_buffer

* Core on the base replica feeds, its RF port at rest behind 50 ohm and 1 nF
Rsrc rfp 0 50
Cdc rfp rf 1n
Xcore rf tc_p tc_n lb_p lb_n ifc_p ifc_n core_cb core_ce vcc 0 core

* IF buffer on the sinks, fed from the quad collectors and driving the IF filter
Xif ifc_p ifc_n if_p if_n if_sink_p if_sink_n vcc 0 if_buffer
Rif if_p if_n 2k noisy=0
Cif if_p if_n 0.3p

.option rshunt=1e12 method=gear reltol=1e-4
.control
save i(vmeter_tail) i(vmeter_sp) i(vmeter_sn) i(vmeter_cb) i(vmeter_ce) i(vsupply) tail sink_p sink_n ib_cb ib_ce
tran 2n 2u

* average the settled window
meas tran i_tail avg i(vmeter_tail) from=1.5u to=2u
meas tran i_sink_p avg i(vmeter_sp) from=1.5u to=2u
meas tran i_sink_n avg i(vmeter_sn) from=1.5u to=2u
meas tran i_cb avg i(vmeter_cb) from=1.5u to=2u
meas tran i_ce avg i(vmeter_ce) from=1.5u to=2u
meas tran i_vcc avg i(vsupply) from=1.5u to=2u
meas tran v_tail avg v(tail) from=1.5u to=2u
meas tran v_sink_p avg v(sink_p) from=1.5u to=2u
meas tran v_sink_n avg v(sink_n) from=1.5u to=2u
meas tran v_ib_cb avg v(ib_cb) from=1.5u to=2u
meas tran v_ib_ce avg v(ib_ce) from=1.5u to=2u

* compare with the design ratios to the 100 uA reference
let error_tail = 100 * (i_tail / 1.1m - 1)
let error_sink_p = 100 * (i_sink_p / 1m - 1)
let error_sink_n = 100 * (i_sink_n / 1m - 1)
let error_cb = 100 * (i_cb / 100u - 1)
let error_ce = 100 * (i_ce / 225u - 1)
* Give compose the magnitudes, because it reads "-1 -2" as one difference.
let size_tail = abs(error_tail)
let size_sink_p = abs(error_sink_p)
let size_sink_n = abs(error_sink_n)
let size_cb = abs(error_cb)
let size_ce = abs(error_ce)
compose sizes values $&size_tail $&size_sink_p $&size_sink_n $&size_cb $&size_ce
let bias_error = vecmax(sizes)

* print the branch currents in mA for the layout
* The ground pin returns the reference, the vcc pin and the three sinks, less the two feeds.
let i_tail_ma = 1e3 * i_tail
let i_sink_p_ma = 1e3 * i_sink_p
let i_sink_n_ma = 1e3 * i_sink_n
let i_cb_ma = 1e3 * i_cb
let i_ce_ma = 1e3 * i_ce
let i_vcc_ma = 1e3 * i_vcc
let i_pmos_ref_ma = 1e3 * (i_vcc - i_cb - i_ce)
let i_gnd_ma = 1e3 * (100u + i_vcc + i_tail + i_sink_p + i_sink_n - i_cb - i_ce)

echo "i_tail_ma = $&i_tail_ma"
echo "i_sink_p_ma = $&i_sink_p_ma"
echo "i_sink_n_ma = $&i_sink_n_ma"
echo "i_cb_ma = $&i_cb_ma"
echo "i_ce_ma = $&i_ce_ma"
echo "i_pmos_ref_ma = $&i_pmos_ref_ma"
echo "i_vcc_ma = $&i_vcc_ma"
echo "i_gnd_ma = $&i_gnd_ma"
echo "error_tail_pct = $&error_tail"
echo "error_sink_p_pct = $&error_sink_p"
echo "error_sink_n_pct = $&error_sink_n"
echo "error_cb_pct = $&error_cb"
echo "error_ce_pct = $&error_ce"
echo "bias_error_pct = $&bias_error"
.endc
.end
