* Diamble bias mirror

.subckt bias iref en ib_cb ib_ce tail sink_p sink_n vcc gnd

* NMOS reference and sinks
* L = 2u everywhere for mirror match and output resistance; 10u fingers at
* 50 uA each keep Vdsat near 0.3 V, under the 0.6 V tail node at slow_cold
* The rows are drawn in two-finger units that share every source strip with the next
* unit, so each device has as much source area as drain area.
XMref  iref iref gnd gnd sg13_hv_nmos w=20u l=2u ng=2 as=3.8p ad=3.8p ps=20.76u pd=20.76u
XMtail tail iref gnd gnd sg13_hv_nmos w=220u l=2u ng=22 as=41.8p ad=41.8p ps=228.36u pd=228.36u
XMsp   sink_p iref gnd gnd sg13_hv_nmos w=200u l=2u ng=20 as=38p ad=38p ps=207.6u pd=207.6u
XMsn   sink_n iref gnd gnd sg13_hv_nmos w=200u l=2u ng=20 as=38p ad=38p ps=207.6u pd=207.6u

* PMOS mirror for the base replicas
* 100 uA reference; 10u fingers at 12.5 uA each leave |Vov| near 0.35 V,
* eight for the CB replica and eighteen for the 225 uA CE replica
XMpd   pg iref gnd gnd sg13_hv_nmos w=20u l=2u ng=2 as=3.8p ad=3.8p ps=20.76u pd=20.76u
XMpref pg pg vcc vcc sg13_hv_pmos w=80u l=2u ng=8 as=15.2p ad=15.2p ps=83.04u pd=83.04u
XMpcb  ib_cb pg vcc vcc sg13_hv_pmos w=80u l=2u ng=8 as=15.2p ad=15.2p ps=83.04u pd=83.04u
XMpce  ib_ce pg vcc vcc sg13_hv_pmos w=180u l=2u ng=18 as=34.2p ad=34.2p ps=186.84u pd=186.84u

* Gate filter
* a mirror gate carries the reference device's noise to every branch: 20 pF of
* cap_cmim on each gate puts that noise below 1 MHz, far from the 150 MHz IF.
* Each is three units, because the kit allows at most 5,625 um2 per MIM device.
Xcn1 iref gnd cap_cmim w=66.4u l=66.4u
Xcn2 iref gnd cap_cmim w=66.4u l=66.4u
Xcn3 iref gnd cap_cmim w=66.4u l=66.4u
Xcp1 vcc pg cap_cmim w=66.4u l=66.4u
Xcp2 vcc pg cap_cmim w=66.4u l=66.4u
Xcp3 vcc pg cap_cmim w=66.4u l=66.4u

* Power-down
* en high runs the mixer. With en low the NMOS mirror's gate and the iref pin are clamped to gnd and
* the PMOS mirror's gate is pulled to vcc, so every mirrored current stops.
* The replica feeds are clamped too: the CB and CE bases then return to their emitters through
* their 1 kohm and 8 kohm feeds, where an open base would leave them at BVCEO with nearly the
* whole supply across them.
XMinvp en_b en vcc vcc sg13_hv_pmos w=2u l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
XMinvn en_b en gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMoffn iref en_b gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMoffp pg en vcc vcc sg13_hv_pmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMoffcb ib_cb en_b gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMoffce ib_ce en_b gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u

.ends bias
