* Diamble bleed network

.subckt bleed tc_n vcc gnd

* place the left dummy
xrdl vcc vcc gnd rppd w=0.5u l=32.75u

* join two 17.1 kohm units into 8.55 kohm
* 0.15 mA of bleed leaves the CE-side pair 1.65 mA against the CB side's 1.5 mA.
* Four units (0.3 mA) balanced the pairs, but their capacitance and the pair's lower
* current cost the CE-side pair a third of its headroom at each LO crossing; the
* 0.15 mA imbalance lets about 0.1 dB more of the LO path's noise through.
* Note that 0.5 um width keeps each unit's end at about a quarter of the 1 um unit's capacitance, at 0.15 mA/um.
xru1 vcc tc_n gnd rppd w=0.5u l=32.75u
xru2 vcc tc_n gnd rppd w=0.5u l=32.75u

* place the right dummy
xrdr vcc vcc gnd rppd w=0.5u l=32.75u
.ends bleed
