* Diamble IF buffer

.subckt if_buffer ifc_p ifc_n if_p if_n sink_p sink_n vcc gnd

* Collector resistors
* 465 ohm of rsil drops 0.28 V at 0.6 mA, 0.7 of the quad load drop, and
* tracks it over process and temperature, so VCE = 0.3 d + VBE + w stays near 1.2 V
Xrcp vcc cp gnd rsil w=2u l=132.5u
Xrcn vcc cn gnd rsil w=2u l=132.5u

* Followers
* one Nx=1 device at 0.6 mA: 45 ohm out against the 1 kohm half-load
Xqp cp ifc_p if_p gnd npn13G2 Nx=1
Xqn cn ifc_n if_n gnd npn13G2 Nx=1

* Sink feeds
* 200 ohm of rppd keeps the sink's 60 fF of drain capacitance off the output;
* it drops 0.12 V, which the sink can spare at slow_hot
Xrsp if_p sink_p gnd rppd w=2u l=1.5u
Xrsn if_n sink_n gnd rppd w=2u l=1.5u

.ends if_buffer
