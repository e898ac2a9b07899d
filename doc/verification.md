# Diamble verification

Every figure of Diamble comes from one of three views, and each table here names the run that made it. Transistor figures come from the whole mixer in ngspice with the core extracted from its layout (capacitance only) and the LO buffer, IF buffer and bias as schematics with estimated wire loads. The IIP3 comes from the Verilog-A model, whose parameters are fitted from block benches on that same netlist. The noise figure is an estimate from ngspice .noise at 64 frozen LO phases, because ngspice has no periodic noise analysis.

signoff labels a figure "schematic" while any block of its bench is undrawn, so its own table says "met on the schematic" for every row of the mixer. The core's own configuration (signoff/core.toml) judges the drawn core alone, with DRC, LVS and its S11.

## Testbenches

Each testbench is a plain ngspice deck or a Python command bench, run by signoff at every corner with the corner's models. Sources have their real impedance. RF comes through 50 ohm and a 1 nF DC block, the LO from a floating 100 ohm differential sine source at -2.5 dBm, and the IF drives 2 kohm differential in parallel with 0.3 pF. Single tones lie on a 50 MHz grid (LO 2.25 GHz, RF 2.4 GHz, IF 150 MHz), so every spectrum is read over a whole 20 ns window.

| Bench | Rows | What it does |
|---|---|---|
| convert | function_tt, function, gain | whole mixer at -30 dBm; gain is the IF load voltage over the RF port voltage, purity the IF line over the largest other line from 10 MHz to 1 GHz |
| noise | nf, nf_typical | LO frozen at 64 phases, uniform in time and offset by half a step; at each phase a .noise at 150 MHz on the IF load, .noise across the quad emitters at 150 MHz and 2.4 GHz, and .ac from the source |
| match | s11 | three -40 dBm tones at 2.3, 2.4 and 2.5 GHz with the LO running; S11 from the port voltage and current, worst of three |
| compress | p1db, vce, quad_headroom, quad_headroom_p1db | command bench, one transient with the RF stepped from -30 dBm in 2 dB steps of 40 ns, each read over its last 20 ns (see below); the vce row runs it at 2.625 V |
| supply | idd | mean vcc current over whole IF periods with the LO running |
| leak | lo_leak | LO line at the RF port into 50 ohm, and with no row the IF output DC offset, 20 mismatch samples |
| match (signoff/core.toml) | s11 of the core | the core alone with the three match tones, its quad bases driven by the LO buffer from the 100 ohm LO source (the buffer's tail from a 1.1 mA source), ib_cb and ib_ce from 100 and 225 uA sources, and the IF buffer with the IF load on its collectors |
| model | iip3, model_gain | command bench; block benches on the extracted core give the Verilog-A model's parameters, the model runs the two-tone test, and the transistors and the model run the -30 dBm conversion test |
| op | none | DC operating point, printed as the tables below |

The compress bench reads, over each step's window and up to the first step past the 1 dB point, the largest VCE of every npn13G2 and the smallest VCE of the CE cells, the CB, the quad and the IF followers. It also gives the followers' largest forward VBC, and the smallest current of each quad pair (the sum of its two emitter currents) as a share of that pair's mean current at -30 dBm. quad_headroom_pct is the smaller pair's share at -20 dBm, and quad_headroom_p1db_pct the same share at the measured 1 dB point, interpolated between its steps. The depth of each pair's dips at the LO crossings is read at -30 dBm, once the 2.4 GHz line has been fitted and taken out, as the distance from the mean to the lowest sample. The bench also prints the largest step mean of the DC branch currents (the CB and CE emitters, each quad collector, each load and the bleed), which the layout's current table copies.

The testbenches reach inside the core only through its ports and the inner nets that the layout labels, so one bench serves the schematic and the extracted core. The compress and op benches name every npn13G2 by the nets that it touches (CB, CE cell, quad and so on), and the noise bench assigns each contributor to a block by its nets. The extraction's own wire capacitors and ties form a group of their own (wiring).

The measurement code in measure/ (raw-file reader, DFT, S11, P1dB, the per-step levels and dips, IM3 and the intercept, noise figure, the model's parameter fits, netlist flattening and device roles) has its own pytest cases in tests/, with known answers. Test inputs that the project writes itself are in tests/cases/.

### Noise estimate

The noise bench takes c1, the complex Fourier coefficient of the frozen gains, and NF_DSB = 10 log10(mean S_out / (2 |c1|^2 S_source)) with S_source = 4k x 290 K x 50 ohm. The frozen circuit is solved at 150 MHz, so each frozen gain is scaled by the source's own 2.4 GHz to 150 MHz ratio across the quad emitters. Each front-end contributor (source, transconductor, and the PMOS mirror that feeds its replicas) is scaled by its own ratio from the two .noise runs across the quad emitters, and contributors after the front end are not scaled. The 50 ohm source is held at 290 K with `dtemp`, because ngspice 45 puts the noise of a resistor given `temp=` at the wrong temperature. The bench fails when the frozen gains do not change sign, and prints the 32-phase estimate beside the 64-phase one. doc/noise_budget.md, written by `make noise-budget`, gives the shares by block at every corner, and `make noise-check` sets the source's share beside a whole-mixer transient in which the 50 ohm source's noise is a seeded trrandom voltage.

## Figures at the typical corner

The table holds each row at tt, 2.5 V and 27 C (the vce row at 2.625 V).

<!-- typical:begin -->
<!-- typical:end -->

<!-- offset:begin -->
<!-- offset:end -->

## Compression and headroom

The CE-side quad pair (the two switches on tc_n) sets the measured 1 dB point, not the transconductor. That pair carries 26 mS of the signal against the CB side's 14 mS, and at each LO crossing its current dips while the capacitance on tc_n (the CE collectors, the bleed and their wiring) follows the emitter node. In the RF trough it runs dry about 2 to 4 dB below the 1 dB point at every corner, while the CE cells still conduct, so its share at the measured 1 dB point is at or just below zero. At -20 dBm, the specification's compression input, it keeps at least the quad_headroom row's 10% at every corner. Shallower dips, from less capacitance on tc_n or faster switching, would raise both figures.

The CE cells set the low end of the VCE range. At slow_hot and 2.375 V they fall to 0.434 V at -30 dBm, 0.364 V at -14 dBm, 0.313 V at -10 dBm (0.50 V of forward VBC) and 0.275 V at -8 dBm, the first step past the 1 dB point. Above -14 dBm at slow_hot the CE leaves the 0.4 V floor within which the Verilog-A model's branch fits hold, so the model holds up to about -14 dBm there, and the 1 dB point at slow_hot is found with the CE partly saturated. The largest VCE, 1.391 V at fast_hot and 2.625 V, is also a CE cell's.

<!-- headroom:begin -->
<!-- headroom:end -->

## Verilog-A model

model/diamble.va describes the mixer by the circuit's own equations, and `make model` compiles it with OpenVAF into build/model/diamble.osdi. The RF port is a parallel RC to its DC level. The CB and CE branch currents are each a tanh of the port voltage with its own compression voltage, followed by one pole. The LO buffer is a tanh limiter from the pins to the quad bases, and the quad commutates the branch currents by a tanh of the base voltage, each with its own signed share (kp, kn). The loads are a differential parallel RC, and the followers a gain behind an output resistance. The model uses only continuous-time functions, because OpenVAF compiles cross, timer, transition, idtmod and absdelay but gives wrong results with them.

The model bench (benches/model.py) fits the parameters at each corner from short block benches on the extracted core. Each block bench takes the top level's instances and estimated wire loads from spice/diamble.sp itself, so a slip in the top level reaches the fitted model as it reaches the transistors.

| Block bench | What it gives |
|---|---|
| operating point, LO and RF at rest | the quad emitters' voltages, the DC levels of rf, the LO pins and the IF pins, the reference pin's resistance |
| transconductor, quad bases held 0.6 V below its emitters, tc_p and tc_n held at their mean voltage with the LO running, RF stepped from -30 to -6 dBm in 2 dB steps | the port's input RC, and each branch's transconductance, compression voltage and delay from its current into the held emitter |
| quad, a 100 uA test current at 2.4 GHz drawn from tc_p or tc_n, LO buffer driving the bases at -2.5 dBm and at 6 dB less | the LO amplitude at the quad bases, the buffer's limiter, the switching voltage from the ratio of the two drives' commutation, and the share of each emitter's current that reaches the collectors, with its sign from the IF line's phase against the test current and the LO at the bases |
| loads and followers, .ac at 150 MHz with a differential test current into the quad collectors, then into the IF pins | the load's RC, the followers' gain and output resistance |

The model then runs the two-tone test alone, with tones at 2.40 and 2.42 GHz from one 50 ohm port at -33 to -21 dBm each in 3 dB steps, each read over a whole 100 ns window. IIP3 is where the slope-1 and slope-3 lines through the fundamental and the worse IM3 product (130 or 190 MHz) cross, and the bench fails when a free slope departs from 1 or 3 by more than 0.15. Finally the whole mixer on transistors and the model run the same -30 dBm conversion test as the convert bench, and gain_error_db is the difference of the two gains. The parameters never come from that whole-mixer run. Each corner's model card is written to model_card.spice in the bench's run folder.

The model holds for the nominal LO drive and the 100 uA reference, and at slow_hot up to about -14 dBm (see the CE floor above). It makes no noise, and its supply current is a constant.

### Model under the planted circuit faults

Both planted circuit faults move the model. tests/faults/lo_polarity_swapped.patch drives the CE-side quad pair with the LO swapped, so both pairs commutate in the same phase, and the gain row catches it. The quad bench then reads the CE side's share with the opposite sign, and the model's gain falls with the transistors'. tests/faults/quad_load_typo.patch types the quad's rsil loads and their dummies 11.4 um long for 114 um, in the schematic and the layout script alike, so the loads drop to about a tenth and the gain row catches it at every corner. The model's load bench sees the small loads, and the model's gain falls with the transistors'. signoff's run of a fault reruns only the bench of the row that catches it, so the model's figures under each fault come from `make model-faults`, which plants each fault in a copy of the project and runs the model bench there at every corner.

<!-- model:begin -->
<!-- model:end -->

### Model against the transistors on IIP3

`make model-check` runs the model's two-tone test on the whole mixer's transistors at every corner (model/check.toml adds that bench to the sign-off configuration, so CI does not run it, about 90 s of CPU a corner). The model fits each branch's compression from its fundamental, so its IM3 is only as good as a tanh's is for the real branch.

<!-- model_check:begin -->
<!-- model_check:end -->

## Layout views

The core is drawn by layout/core.py from the kit's KLayout PCells and written to build/gds/core.gds by `make layout`, which is never committed. The script places each device and draws straight wires between them, through the placing, wiring, via and label helpers of layout/draw.py.

![Drawn core](img/core.png)

The quad sits on the vertical axis as a cross-coupled common-centroid array (Q1 and Q4 on one diagonal, Q2 and Q3 on the other). Its collectors are crossed by equal straps above and below the array, and both LO nets run as Metal3 tracks between its rows. tc_p and tc_n drop from the quad in mirror-image Metal4 risers to the CB collector (left) and the CE cells (right). The rsil loads stand above the quad between two shorted dummies, with the IF capacitors beside them. The transistor row below holds the CB replica, the CB, the two CE cells and the CE replica, with R_S, the two R_E units and the CE degeneration under their emitters. The bleed's four units lie in a row between two dummies to the right of the quad. The coupling capacitor, the CB base bypass and the three units of the CE bypass fill two rows at the bottom, close to the devices that they serve. The CE replica's filter capacitors and its 123 um feed resistor sit beside the loads, because their nodes are slow. A ring of substrate ties surrounds the core, and further ties sit between the quad rows and in the transistor row.

Every wire and via stack of a DC path names the branch current that it carries, and layout/density.py checks it against the kit's current densities (IHP SG13G2 process specification, maximum current densities), so `make layout` stops on a wire or stack that is too small for its current. The currents are typed once, in layout/currents.py, as the largest step mean of each branch over the corners and up to the first step past compression, from the compress bench's `i_*_max_ma` figures and the op bench's replica currents. `make layout` prints the most loaded wires, and none runs above 69% of its rating. The ground track is 3 um of Metal3, the CE's ground end a 4 x 2 Via2 stack, and the thin Metal1 pins of R_S, xrds and the loads carry vias across their width under a Metal2 bar. Wiring on tc_p and tc_n is kept short rather than wide, because its capacitance sets the quad's dips and the largest VCE. Every port, and each inner net that a testbench reads, is a label on metal in the top cell.

| Port | Layer | Connects to |
|---|---|---|
| rf | Metal1 | the 50 ohm input through a DC block |
| tc_p, tc_n | Metal2 | the quad emitters (probes and the model's block benches) |
| lb_p, lb_n | Metal3 | the LO buffer outputs |
| ifc_p, ifc_n | Metal3 | the IF buffer inputs |
| ib_cb, ib_ce | Metal3 | the PMOS mirror outputs of the bias |
| vcc, gnd | Metal3 | the supply; gnd also ties the substrate |

The planted layout fault (tests/faults/quad_collectors_uncrossed.patch) draws the quad's collector straps uncrossed, and signoff's LVS of the core's configuration catches it.

The table sets the schematic (with its estimated wire loads, which the drawn core replaces) beside the extracted core, at tt and at each figure's worst corner on the extracted core. The extracted wiring capacitance of four nets follows, read from the extracted netlist of the whole run.

<!-- views:begin -->
<!-- views:end -->

## Operating point at typical

The plan's hand estimates stand beside the simulated values. Two departures from the plan were needed for headroom at the compression input, and doc/failures.md gives their reasons. The quad bases sit 0.16 V below the IF common mode instead of the planned 0.25 V. The CE carries 1.8 mA instead of 3.0 mA and the bleed 0.3 mA instead of 1.5 mA, so both quad pairs still carry 1.5 mA, and the CE emitters sit at 0.43 V instead of 0.08 V. The IF followers carry 1.0 mA instead of 0.6 mA.

<!-- op:begin -->
<!-- op:end -->

## CPU time

CPU_TEXT
