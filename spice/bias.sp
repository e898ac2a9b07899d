* Diamble bias mirror

.subckt bias iref en ib_cb ib_ce tail sink_p sink_n vcc gnd

* NMOS reference and sinks
* L = 2u everywhere for mirror match and output resistance. The outputs take wider fingers than the
* 20u reference, since equal fingers would need 33 of them for the 11:10:10 ratios; the ratio error
* that this costs is held by bias_error.
* Every device is drawn in islands of its own, one to four fingers each, and as, ad, ps and pd are
* the drawn ones: a strip at an island's edge is 0.34u wide, and one between two gates 0.38u, half to
* each of them.
XMref  iref iref gnd gnd sg13_hv_nmos w=20u l=2u ng=1 as=3.8p ad=6.8p ps=20.38u pd=40.68u
XMtail tail iref gnd gnd sg13_hv_nmos w=220u l=2u ng=4 as=58.3p ad=41.8p ps=332.12u pd=221.52u
XMsp   sink_p iref gnd gnd sg13_hv_nmos w=200u l=2u ng=4 as=68p ad=38p ps=402.72u pd=201.52u
XMsn   sink_n iref gnd gnd sg13_hv_nmos w=200u l=2u ng=4 as=68p ad=38p ps=402.72u pd=201.52u

* PMOS mirror for the base replicas
* 100 uA reference in two 40u fingers, the CB replica's two 40u fingers alone either side of it,
* and four 45u fingers for the 225 uA CE replica
XMpd   pg iref gnd gnd sg13_hv_nmos w=20u l=2u ng=1 as=3.8p ad=6.8p ps=20.38u pd=40.68u
XMpref pg pg vcc vcc sg13_hv_pmos w=80u l=2u ng=2 as=27.2p ad=15.2p ps=161.36u pd=80.76u
XMpcb  ib_cb pg vcc vcc sg13_hv_pmos w=80u l=2u ng=2 as=27.2p ad=27.2p ps=161.36u pd=161.36u
XMpce  ib_ce pg vcc vcc sg13_hv_pmos w=180u l=2u ng=4 as=47.7p ad=34.2p ps=272.12u pd=181.52u

* Gate filter
* a mirror gate carries the reference device's noise to every branch: 20 pF of
* cap_cmim on each gate puts that noise below 1 MHz, far from the 150 MHz IF.
* Each is three units, because the kit allows at most 5,625 um2 per MIM device, and every unit
* keeps 4,409 um2; the units beside the rows are 78.3u wide and those across the top 106.3u.
Xcn1 iref gnd cap_cmim w=78.3u l=56.31u
Xcn2 iref gnd cap_cmim w=78.3u l=56.31u
Xcn3 iref gnd cap_cmim w=78.3u l=56.31u
Xcp1 vcc pg cap_cmim w=78.3u l=56.31u
Xcp2 vcc pg cap_cmim w=106.3u l=41.48u
Xcp3 vcc pg cap_cmim w=106.3u l=41.48u

* Power-down
* en high runs the mixer. With en low the NMOS mirror's gate and the iref pin are clamped to gnd and
* the PMOS mirror's gate is pulled to vcc, so every mirrored current stops.
* The replica feeds are clamped too: the CB and CE bases then return to their emitters through
* their 1 kohm and 8 kohm feeds in series with the clamp's channel, where an open base would leave
* them at BVCEO with nearly the whole supply across them. The off bench prints each base-to-emitter
* resistance, the channel included.
XMinvp en_b en vcc vcc sg13_hv_pmos w=2u l=0.45u as=0.38p ad=0.68p ps=2.38u pd=4.68u
XMinvn en_b en gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.19p ad=0.34p ps=1.38u pd=2.68u
XMoffn iref en_b gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.19p ad=0.34p ps=1.38u pd=2.68u
XMoffp pg en vcc vcc sg13_hv_pmos w=2u l=0.45u as=0.38p ad=0.68p ps=2.38u pd=4.68u
XMoffcb ib_cb en_b gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.19p ad=0.34p ps=1.38u pd=2.68u
XMoffce ib_ce en_b gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.19p ad=0.34p ps=1.38u pd=2.68u

.ends bias
