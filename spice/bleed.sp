* Diamble bleed network

.subckt bleed tc_n vcc gnd

* place the left dummy
xrdl vcc vcc gnd rppd w=1u l=65.5u

* join four 17.1 kohm units into 4.3 kohm
* 0.3 mA of bleed leaves the CE-side pair the same 1.5 mA as the CB side.
* Note that 1 um width keeps each unit near 0.08 mA/um and gives 65 squares for matching.
xru1 vcc tc_n gnd rppd w=1u l=65.5u
xru2 vcc tc_n gnd rppd w=1u l=65.5u
xru3 vcc tc_n gnd rppd w=1u l=65.5u
xru4 vcc tc_n gnd rppd w=1u l=65.5u

* place the right dummy
xrdr vcc vcc gnd rppd w=1u l=65.5u
.ends bleed
