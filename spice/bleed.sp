* Diamble bleed network

.subckt bleed tc_n vcc gnd

* place the left dummy
xrdl vcc vcc gnd rppd w=2u l=30.6u

* join four 4 kohm units into 1 kohm
* Note that 2 um width keeps each unit near 0.19 mA/um and gives 61 squares for matching.
xru1 vcc tc_n gnd rppd w=2u l=30.6u
xru2 vcc tc_n gnd rppd w=2u l=30.6u
xru3 vcc tc_n gnd rppd w=2u l=30.6u
xru4 vcc tc_n gnd rppd w=2u l=30.6u

* place the right dummy
xrdr vcc vcc gnd rppd w=2u l=30.6u
.ends bleed
