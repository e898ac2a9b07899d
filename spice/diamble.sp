* Diamble top level

.subckt diamble rf lo_p lo_n if_p if_n iref vcc gnd

* Blocks
Xcore  rf tc_p tc_n lb_p lb_n ifc_p ifc_n ib_cb ib_ce vcc gnd core
Xlo    lo_p lo_n lb_p lb_n tail vcc gnd lo_buffer
Xif    ifc_p ifc_n if_p if_n sink_p sink_n vcc gnd if_buffer
Xbias  iref ib_cb ib_ce tail sink_p sink_n vcc gnd bias

* Estimated wire loads
* Metal2 at about 0.1 fF/um to substrate and neighbours, from the planned floorplan.
* Every cell is drawn and carries its own wiring, so each net keeps only its run
* from one cell's edge to the next, and tc_p and tc_n, inside the core, have none.
Xwlbp  lb_p   gnd cparasitic c=10f
Xwlbn  lb_n   gnd cparasitic c=10f
Xwifp  ifc_p  gnd cparasitic c=10f
Xwifn  ifc_n  gnd cparasitic c=10f
Xwtail tail   gnd cparasitic c=30f
Xwskp  sink_p gnd cparasitic c=30f
Xwskn  sink_n gnd cparasitic c=30f
Xwcb   ib_cb  gnd cparasitic c=20f
Xwce   ib_ce  gnd cparasitic c=20f

.ends diamble
