* Diamble Gilbert quad
.subckt quad tc_p tc_n lb_p lb_n ifc_p ifc_n vcc gnd

* switching pairs
* Nx=2 halves rb noise. At -10 dBm, near the 1 dB point, the CE-side on device peaks at
* 4.3 mA (2.2 mA per Nx) at tt and the CB-side at 3.1 mA, in narrow pulses at the RF crest.
Xq1 ifc_p lb_p tc_p gnd npn13G2 Nx=2
Xq2 ifc_n lb_n tc_p gnd npn13G2 Nx=2
Xq3 ifc_n lb_p tc_n gnd npn13G2 Nx=2
Xq4 ifc_p lb_n tc_n gnd npn13G2 Nx=2

* loads
* 267 ohm at 1.5 mA gives the 0.40 V drop that the LO level-shift string copies in rsil
Xrl_p vcc ifc_p gnd rsil w=3u l=114u
Xrl_n vcc ifc_n gnd rsil w=3u l=114u

* place a shorted dummy on each side of the loads
Xrd_l vcc vcc gnd rsil w=3u l=114u
Xrd_r vcc vcc gnd rsil w=3u l=114u

* IF pole
* 0.8 pF per side to vcc and 0.1 pF across put the differential pole near 600 MHz.
* Most of it sits to vcc because the unequal CB/CE drive leaves a common-mode RF current on both collectors, and only a cap to vcc filters it.
Xcif ifc_p ifc_n cap_cmim w=8.2u l=8.2u
Xccm_p ifc_p vcc cap_cmim w=23.1u l=23.1u
Xccm_n ifc_n vcc cap_cmim w=23.1u l=23.1u

.ends quad
