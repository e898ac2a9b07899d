* Diamble IF buffer

.subckt if_buffer ifc_p ifc_n if_p if_n sink_p sink_n vcc gnd

* Collector resistors
* 380 ohm of rsil drops 0.38 V at 1.0 mA, nearly the whole quad load drop, and
* tracks it over process and temperature, so VCE stays near VBE + w
Xrcp vcc cp gnd rsil w=2u l=107.9u
Xrcn vcc cn gnd rsil w=2u l=107.9u

* Collector bypass
* The two collectors swing in antiphase at the IF, so 6 pF across them holds
* each as well as 12 pF to vcc would.
Xcbc cp cn cap_cmim w=63.2u l=63.2u

* Followers
* The base resistance sits in series with the IF, so Nx=4 cuts its noise to about
* a quarter of Nx=1's. At 1.0 mA that is 0.25 mA per Nx, the CE cells' density.
* The emitter then sits 60 mV higher, which takes as much off the VCE.
Xqp cp ifc_p if_p gnd npn13G2 Nx=4
Xqn cn ifc_n if_n gnd npn13G2 Nx=4

* Sink feeds
* 200 ohm of rppd keeps the sink's drain capacitance off the output;
* it drops 0.2 V, which the sink can spare at slow_hot.
* At 0.5 mA/um these carry the densest current of any rppd in the mixer, within
* the kit's 1.2 mA/um (IHP SG13G2 process specification, resistor parameters).
Xrsp if_p sink_p gnd rppd w=2u l=1.5u
Xrsn if_n sink_n gnd rppd w=2u l=1.5u

.ends if_buffer
