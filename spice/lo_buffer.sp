* Diamble LO buffer
.subckt lo_buffer lo_p lo_n lb_p lb_n tail vcc gnd

* input termination
* 2 x 50 ohm across the pins, the centre tap biases the pair
Xrt_p lo_p bias gnd rppd w=10u l=1.65u
Xrt_n lo_n bias gnd rppd w=10u l=1.65u

* switching pair
* Nx=1 at 0.5 mA per side, far inside the 3 mA limit, keeps the base load on the termination small
Xq1 lb_n lo_p tail gnd npn13G2 Nx=1
Xq2 lb_p lo_n tail gnd npn13G2 Nx=1

* loads
* 320 ohm x 1.0 mA gives 0.18 V peak at each quad base and a 0.16 V mean drop
Xrb_p top lb_p gnd rppd w=2u l=2.2u
Xrb_n top lb_n gnd rppd w=2u l=2.2u

* level-shift string
* The rsil leg carries the whole tail-pin current (1.1 mA), so its 0.40 V drop copies the quad load drop.
* The quad bases then sit 0.16 V below the IF common mode, set by the rppd loads alone.
Xrd vcc top gnd rsil w=2u l=103.6u
* 3.3k puts the pair's input bias 0.15 V below its output common mode
Xrx top bias gnd rppd w=1u l=12.5u
* 8.4k across one VBE returns about 0.1 mA into the tail pin
Xry bias tail gnd rppd w=1u l=32.6u

.ends lo_buffer
