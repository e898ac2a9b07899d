* Diamble core

.subckt core rf tc_p tc_n lb_p lb_n ifc_p ifc_n ib_cb ib_ce vcc gnd

* drawn as one layout
Xtc    rf tc_p tc_n ib_cb ib_ce vcc gnd transconductor
Xbleed tc_n vcc gnd bleed
Xquad  tc_p tc_n lb_p lb_n ifc_p ifc_n vcc gnd quad

.ends core
