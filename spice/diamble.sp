* Diamble top level

.subckt diamble rf lo_p lo_n if_p if_n iref en vcc gnd

* Blocks
Xcore  rf tc_p tc_n lb_p lb_n ifc_p ifc_n ib_cb ib_ce vcc gnd core
Xlo    lo_p lo_n lb_p lb_n tail vcc gnd lo_buffer
Xif    ifc_p ifc_n if_p if_n sink_p sink_n vcc gnd if_buffer
Xbias  iref en ib_cb ib_ce tail sink_p sink_n vcc gnd bias

.ends diamble
