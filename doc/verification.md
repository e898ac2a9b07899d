# Diamble verification

Every figure of Diamble comes from one of three views, and each table here names the run that made it. Transistor figures come from the whole mixer in ngspice as one drawn macro (build/gds/diamble.gds, the four drawn cells placed and joined by layout/diamble.py), extracted from its layout (capacitance only), wires between the cells included. The IIP3 comes from the Verilog-A model, whose parameters are fitted from block benches on the four leaf cells' own extractions (the core, the LO buffer, the IF buffer and the bias), and whose conversion gain is compared with the macro's transistors. The noise figure is an estimate from ngspice .noise at 64 frozen LO phases, because ngspice has no periodic noise analysis.

Each drawn cell also has a configuration of its own (signoff/core.toml, signoff/lo_buffer.toml, signoff/if_buffer.toml and signoff/bias.toml), which judges that cell alone with DRC, LVS and one row on its extraction, loaded by the schematics of its neighbours.

## Testbenches

Each testbench is a plain ngspice deck or a Python command bench, run by signoff at every corner with the corner's models. Sources have their real impedance. RF comes through 50 ohm and a 1 nF DC block, the LO from a floating 100 ohm differential sine source at -2.5 dBm, and the IF drives 2 kohm differential in parallel with 0.3 pF. Single tones lie on a 50 MHz grid (LO 2.25 GHz, RF 2.4 GHz, IF 150 MHz), so every spectrum is read over a whole 20 ns window.

| Bench | Rows | What it does |
|---|---|---|
| convert | function_tt, function, gain | whole mixer at -30 dBm; gain is the IF load voltage over the RF port voltage, purity the IF line over the largest other line from 10 MHz to 1 GHz, and with no row the peak of the 2.25 GHz LO line between the IF pins (lo_at_if_mv) |
| noise | nf, nf_typical | LO frozen at 64 phases, uniform in time and offset by half a step; at each phase a .noise at 150 MHz on the IF load, .noise across the quad emitters at 150 MHz and 2.4 GHz, and .ac from the source |
| match | s11 | three -40 dBm tones at 2.3, 2.4 and 2.5 GHz with the LO running; S11 from the port voltage and current, worst of three |
| compress | p1db, vce, quad_headroom, quad_headroom_p1db, branch_table_margin | command bench, one transient with the RF stepped from -30 dBm in 2 dB steps of 40 ns, each read over its last 20 ns (see below); the vce row runs it at 2.625 V |
| supply | idd | mean vcc current over whole IF periods with the LO running |
| leak | lo_leak | LO line at the RF port into 50 ohm, and with no row the IF output DC offset, 20 mismatch samples |
| match (signoff/core.toml) | s11 of the core | the core alone with the three match tones, its quad bases driven by the LO buffer from the 100 ohm LO source (the buffer's tail from a 1.1 mA source), ib_cb and ib_ce from 100 and 225 uA sources, and the IF buffer with the IF load on its collectors |
| lo_swing (signoff/lo_buffer.toml) | lo_swing of the LO buffer | the drawn LO buffer from the 100 ohm LO source at -2.5 dBm, its tail from the bias and its outputs loaded by the rest of the mixer at its operating point (schematics, RF port silent); the 2.25 GHz line of v(lb_p) - v(lb_n) over the last 20 ns of 60 ns, and the DC branch currents that its layout is sized for |
| if_gain (signoff/if_buffer.toml) | if_gain of the IF buffer | the drawn IF buffer driven at the quad collectors through the quad's rsil loads and IF capacitors, each carrying a 1.5 mA source for the quad's collector current with the differential test signal, its sinks from the bias and the IF load on its outputs; v(if_p, if_n) over v(ifc_p, ifc_n) at 150 MHz by .ac, and each follower's and feed's DC current |
| bias_error (signoff/bias.toml) | bias_error of the bias | the drawn bias from the 100 uA reference, with a zero-volt ammeter in series with each output and each output held by its next stage (the LO buffer on tail, the IF buffer on the sinks, the core's replicas on ib_cb and ib_ce, as schematics); each current's error against its design ratio to iref, averaged over the last 0.5 us of a 2 us transient, and the largest magnitude of the five |
| model | iip3, model_gain, model_conversion_gain | command bench; block benches on the extracted cells give the Verilog-A model's parameters, the model runs the two-tone test, and the transistors and the model run the -30 dBm conversion test |
| op | none | DC operating point, printed as the tables below |
| package_match | s11_package | the match bench's three tones on the leaf cells' extractions under a top level of its own, each block's vcc and gnd through the macro's drawn straps and a 0.5 nH bond per supply pin (see the package section) |
| package_convert | none | the convert bench on the same package top level: gain, purity and the LO line between the IF pins |
| off | off_current | command bench; en held low with the LO running and -30 dBm at rf, the vcc current over the last 20 ns of a transient with the switched reference, and every npn13G2's VCE at 2.625 V with the base-to-emitter resistance of each above 1.5 V (see the power-down section) |
| turn_on | turn_on | en low for 20 ns, then rising; the IF line in 40 ns windows until it stays within 0.5 dB of its settled value, with a dead time and first-order fit |

The compress bench reads, over each step's window and up to the first step past the 1 dB point, the largest VCE of every npn13G2 and the smallest VCE of the CE cells, the CB, the quad and the IF followers. It also gives the followers' largest forward VBC, the highest RF step up to which every step keeps the CE cells at 0.4 V or more (vce_floor_dbm), and the smallest current of each quad pair (the sum of its two collector currents) as a share of that pair's mean at -30 dBm. quad_headroom_pct is the smaller pair's share at -20 dBm, and quad_headroom_p1db_pct the same share at the measured 1 dB point, interpolated between its steps. The depth of each pair's dips at the LO crossings is read on its collectors at -30 dBm, once the 2.4 GHz line has been fitted and taken out, as the distance from the mean to the lowest sample. The bench also reads the largest step mean of every branch in the layout's current table (layout/currents.py, all four cells) from the devices' terminal currents: the npn13G2 terminals, PSP's channel current with its direction taken from the end on the rail, and the rppd and rsil body currents. branch_table_margin_pct is the smallest margin of the table over those figures, and the row branch_table_margin holds it at zero or more.

The testbenches reach inside a drawn cell only through its ports and the inner nets that its layout labels with their schematic names, so one bench serves the schematic and the extracted cells. The compress and op benches name every npn13G2 by the nets that it touches (CB, CE cell, quad, LO pair, IF follower), and an npn13G2 drawn as one device keeps its name for probes. The noise bench assigns each contributor of the core and of the bias to a block by its nets, and those of the LO and IF buffers by their instance. The extraction's own wire capacitors and ties form a group of their own (wiring), and the bias's shorted dummy fingers join the core's shorted dummies.

The measurement code in measure/ (raw-file reader, DFT, S11, P1dB, the per-step levels and dips, IM3 and the intercept, noise figure, the model's parameter fits, netlist flattening and device roles) has its own pytest cases in tests/, with known answers. Test inputs that the project writes itself are in tests/cases/.

### Noise estimate

The noise bench takes c1, the complex Fourier coefficient of the frozen gains, and NF_DSB = 10 log10(mean S_out / (2 |c1|^2 S_source)) with S_source = 4k x 290 K x 50 ohm. The frozen circuit is solved at 150 MHz, so each frozen gain is scaled by the source's own 2.4 GHz to 150 MHz ratio across the quad emitters. Each front-end contributor (source, transconductor, and the PMOS mirror that feeds its replicas) is scaled by its own ratio from the two .noise runs across the quad emitters, and contributors after the front end are not scaled. The 50 ohm source is held at 290 K with `dtemp`, because ngspice 45 puts the noise of a resistor given `temp=` at the wrong temperature. The bench fails when the frozen gains do not change sign, and prints the 32-phase estimate beside the 64-phase one. doc/noise_budget.md, written by `make noise-budget`, gives the shares by block at every corner, and `make noise-check` sets the source's share beside a whole-mixer transient in which the 50 ohm source's noise is a seeded trrandom voltage.

## Figures at the typical corner

The table holds each row at tt, 2.5 V and 27 C (the vce row at 2.625 V).

<!-- typical:begin -->
Generated by tools/readme_table.py from `signoff run signoff/diamble.toml` (signoff 1.6c, verdict SIGNOFF PASS), run on 2026-12-25 04:24 UTC on the sources of this commit.

| Row | Figure at tt | Limit | Netlist |
|---|---|---|---|
| function_tt | 83.73 dB | at least 20 dB | macro extracted |
| function | 83.73 dB | at least 20 dB | macro extracted |
| gain | 15.69 dB | at least 6 dB | macro extracted |
| nf | 6.645 dB | at most 13 dB | macro extracted |
| s11 | -24.23 dB | at most -10 dB | macro extracted |
| p1db | -9.524 dBm | at least -20 dBm | macro extracted |
| iip3 | -1.031 dBm | at least -11 dBm | Verilog-A model, block parameters from the leaf cells extracted |
| vce | 1.329 V (vdd=2.625) | at most 1.5 V | macro extracted |
| idd | 6.928 mA | at most 13 mA | macro extracted |
| model_gain | 0.04633 dB | at most 0.5 dB | Verilog-A model (fitted on the leaf cells extracted) against the macro extracted |
| lo_leak (stretch) | -75.86 dBm, worst of 20 samples | at most -50 dBm | macro extracted |
| nf_typical (stretch) | 6.645 dB | at most 10 dB | macro extracted |
| model_conversion_gain | 15.73 dB | at least 6 dB | Verilog-A model, block parameters from the leaf cells extracted |
| s11_package | -38.13 dB | at most -10 dB | leaf cells extracted under the package top level |
| branch_table_margin | 0.9098 % | at least 0 % | macro extracted |
| quad_headroom | 35.79 % | at least 10 % | macro extracted |
| quad_headroom_p1db (stretch) | 0.2332 % | at least 10 % | macro extracted |
| off_current | 0.0005352 uA | at most 1 uA | macro extracted |
| turn_on | 0.6238 us | at most 1 us | macro extracted |
<!-- typical:end -->

<!-- offset:begin -->
Generated by tools/readme_table.py from `signoff run signoff/diamble.toml` (signoff 1.6c, verdict SIGNOFF PASS), run on 2026-12-25 04:24 UTC on the sources of this commit.

The IF output DC offset, v(if_p) - v(if_n), over the 20 mismatch samples of the leak bench at tt is +10.4 mV at worst, with a mean of +0.2 mV and a standard deviation of 4.5 mV. No row of the specification limits it.
<!-- offset:end -->

## Compression and headroom

The CE-side quad pair (the two switches on tc_n) sets the measured 1 dB point, not the transconductor. That pair carries 26 mS of the signal against the CB side's 14 mS, and at each LO crossing its collector current dips below its mean while the capacitance on tc_n follows the emitter node. In the RF trough it runs dry 2 to 4 dB below the 1 dB point at every corner, while the CE cells still conduct, so its share at the measured 1 dB point is zero to within the bench's resolution. At -20 dBm, the specification's compression input, it keeps at least 25% of its mean at every corner, against the quad_headroom row's 10%.

The headroom and the dips are read from the pairs' collector currents, which are what the loads carry. The emitter currents also hold the base current and the base-emitter junctions' displacement current at each crossing, and read about 2 points higher. A dip's depth is its distance below the pair's mean at -30 dBm, not below the plateau between crossings.

The CE cells set the low end of the VCE range, and the 0.4 V floor within which the Verilog-A model's branch fits hold is crossed first at slow_hot. In the CI run on e8cae64, with the redrawn bias, the largest VCE at 2.625 V is 1.396 V on the macro, on a CE cell (CE cell 2) at fast_cold, 0.104 V inside the limit, and a CE-side quad switch (quad 3) reads 1.391 V at slow_hot. With the first drawn bias it was 1.397 V on quad 3 at slow_hot; with the wires between the cells estimated it was 1.385 V there, and a CE cell read 1.394 V at fast_cold.

<!-- model_range:begin -->
Generated by tools/readme_table.py from `signoff run signoff/diamble.toml` (signoff 1.6c, verdict SIGNOFF PASS), run on 2026-12-25 04:24 UTC on the sources of this commit.

The model's branch fits hold while the CE cells keep 0.4 V of VCE. The compress bench steps the RF input in 2 dB steps from -30 dBm, and the CE cells keep that floor at every step up to -6 dBm at tt, -12 dBm at slow_cold, -18 dBm at slow_hot, the last step (-4 dBm) at fast_cold, the last step (-4 dBm) at fast_hot. Keep the RF input at or below -18 dBm where you rely on the model, the limit at slow_hot.
<!-- model_range:end -->

<!-- headroom:begin -->
Generated by tools/readme_table.py from `signoff run signoff/diamble.toml` (signoff 1.6c, verdict SIGNOFF PASS), run on 2026-12-25 04:24 UTC on the sources of this commit.

| Figure | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| P1dB (dBm) | -9.52 | -9.85 | -9.40 | -9.87 | -9.14 |
| quad headroom at -20 dBm, collectors (%) | 35.8 | 26.8 | 38.4 | 31.4 | 43.5 |
| quad headroom at the 1 dB point, collectors (%) | 0.2 | -0.1 | 0.5 | -0.0 | 0.5 |
| CE-side pair's dips below the mean at -30 dBm (mA) | 0.336 | 0.445 | 0.323 | 0.361 | 0.247 |
| CB-side pair's dips below the mean at -30 dBm (mA) | 0.115 | 0.154 | 0.115 | 0.120 | 0.084 |
| smallest CE VCE, -30 dBm (V) | 0.722 | 0.535 | 0.446 | 0.977 | 0.936 |
| highest RF step with the CE at 0.4 V (dBm) | -6 | -12 | -18 | -4 | -4 |
| smallest CE VCE, up to compression (V) | 0.550 | 0.356 | 0.258 | 0.825 | 0.772 |
| smallest margin of the current table (%) | 0.9 | 0.9 | 0.9 | 0.1 | 0.3 |
<!-- headroom:end -->

### Dips at the LO crossings

At an LO crossing both switches of a pair conduct, and the emitter node falls with the common base level and rises again. Every capacitance on that node is charged by the pair, so the pair's collector current falls below its mean by the capacitance times the node's fastest fall. The switches' own base-emitter junctions count here too, because their displacement current flows in the emitters and never reaches the collectors. The crossing bench (benches/crossing.py, run by `make headroom`) takes the operating point with the LO source at zero, which is the crossing, and reads each device's junction capacitances there. It reads each bleed unit's end capacitance from an .ac test of a lone copy, and the wiring from the core's extracted capacitors.

<!-- dips:begin -->
Generated by tools/headroom.py from the compress runs of ../ci-clone/build/signoff/diamble and from `signoff sim headroom/crossing.toml crossing --corner NAME` in build/headroom.

| Net | Contributor (fF) | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|---|
| tc_n | transconductor collectors | 17.5 | 20.2 | 23.4 | 14.4 | 15.0 |
| tc_n | quad base-emitter junctions | 22.0 | 26.2 | 24.2 | 19.9 | 18.4 |
| tc_n | bleed units | 3.2 | 3.2 | 3.2 | 3.2 | 3.2 |
| tc_n | extracted wiring | 15.6 | 15.6 | 15.6 | 15.6 | 15.6 |
| tc_n | total | 58.4 | 65.2 | 66.5 | 53.1 | 52.2 |
| tc_p | transconductor collectors | 4.6 | 5.3 | 5.9 | 3.8 | 4.0 |
| tc_p | quad base-emitter junctions | 21.5 | 25.9 | 23.3 | 19.8 | 17.7 |
| tc_p | bleed units | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| tc_p | extracted wiring | 10.4 | 10.4 | 10.4 | 10.4 | 10.4 |
| tc_p | total | 36.6 | 41.7 | 39.6 | 34.0 | 32.1 |

| Net | Corner | C (fF) | fastest fall (V/ns) | C x fall (mA) | printed dip (mA) | ratio |
|---|---|---|---|---|---|---|
| tc_n | tt | 58.4 | 6.00 | 0.350 | 0.343 | 1.02 |
| tc_n | slow_cold | 65.2 | 7.42 | 0.484 | 0.457 | 1.06 |
| tc_n | slow_hot | 66.5 | 5.41 | 0.359 | 0.329 | 1.09 |
| tc_n | fast_cold | 53.1 | 6.69 | 0.355 | 0.371 | 0.96 |
| tc_n | fast_hot | 52.2 | 4.86 | 0.253 | 0.251 | 1.01 |
| tc_p | tt | 36.6 | 6.17 | 0.226 | 0.116 | 1.94 |
| tc_p | slow_cold | 41.7 | 7.47 | 0.311 | 0.156 | 2.00 |
| tc_p | slow_hot | 39.6 | 5.58 | 0.221 | 0.115 | 1.92 |
| tc_p | fast_cold | 34.0 | 6.79 | 0.231 | 0.122 | 1.90 |
| tc_p | fast_hot | 32.1 | 4.97 | 0.160 | 0.085 | 1.89 |

| Corner | P1dB (dBm) | dips at -30 dBm (%) | RF trough at -30 dBm (%) | linear share at P1dB (%) | printed share at P1dB (%) | pair's mean (mA) | mean for 10% at P1dB (mA) |
|---|---|---|---|---|---|---|---|
| tt | -9.52 | 21.3 | 14.3 | -72 | 0.2 | 1.63 | 3.12 |
| slow_cold | -9.85 | 28.3 | 15.1 | -82 | -0.1 | 1.62 | 3.28 |
| slow_hot | -9.39 | 20.8 | 13.5 | -66 | 0.5 | 1.59 | 2.92 |
| fast_cold | -9.86 | 22.9 | 15.1 | -76 | -0.0 | 1.65 | 3.22 |
| fast_hot | -9.14 | 15.2 | 13.9 | -69 | 0.5 | 1.64 | 3.07 |
<!-- dips:end -->

On tc_n the product of that capacitance and the node's fastest fall at -30 dBm gives the printed dip within 8% at every corner, so the dip is this displacement current and little else. On tc_p the product reads about twice the printed dip. The CB side's dips are small and did not limit any attempt, so that difference was not followed further. With the bleed in two narrow units, tc_n holds 58 fF at tt, of which the quad's own base-emitter junctions are 22 fF and the CE collectors 17.5 fF. Neither can shrink without costing noise or gain.

### The bound at the 1 dB point

A class-A branch compresses by clipping. A lone branch that clips at zero loses 1 dB of its fundamental when its linear peak is 1.5 times its mean, and it is then dry over about a quarter of each cycle, so its smallest current at its own 1 dB point is zero. The CE-side pair carries the CE current less the bleed and its dips, so it runs dry before the CE cells clip, and it sets the mixer's 1 dB point. The last table above takes the pair's dips and RF trough at -30 dBm from its two lowest steps and extends the trough to the measured 1 dB point. A linear pair would need a trough 66 to 82% of its mean below zero there, and 10% at the 1 dB point would need 2.9 to 3.3 mA in a pair that carries 1.6 mA of the CE's 1.8 mA. The stretch row quad_headroom_p1db is therefore bounded at zero, and its printed shares sit on that bound. Only a 1 dB point set by something that compresses before the pair runs dry could lift it, and the 1 dB point may not be brought lower.

### Levers

Each lever was tried on edited copies of the extracted netlists of the drawn design as it stood before this work (commit dd7ba7e, whose netlists come from `signoff sim signoff/diamble.toml compress` at every corner, run on 2026-12-24), with the project's own benches: the compress bench at slow_cold and fast_cold for the headroom and the dip, and at fast_hot and 2.625 V for the largest VCE, the noise bench at slow_hot, where the noise figure is highest, and the supply bench at tt. An edit changes a device's size or net in the extracted netlist and leaves the wiring as drawn, so each row rates the lever, not a layout.

<!-- levers:begin -->
Generated by tools/levers.py, which runs the project's benches on edited copies of the extracted netlists of /work/runs/base, with signoff's own start-up file from that run.

| Lever | What changes | dip on tc_n at slow_cold, -30 dBm (mA) | headroom at slow_cold (%) | headroom at fast_cold (%) | NF at slow_hot (dB) | Idd at tt (mA) | largest VCE at fast_hot, 2.625 V (V) | P1dB at slow_cold (dBm) |
|---|---|---|---|---|---|---|---|---|
| as drawn | the design before the attempts | 0.554 | 15.9 | 19.2 | 7.26 | 6.857 | 1.393 | -10.26 |
| no wiring on tc_n | the core's 16.5 fF of extracted wiring on tc_n taken away | 0.454 | 20.9 | 24.5 | 7.26 | 6.857 | 1.456 | -10.25 |
| CE cells Nx=3 | each CE cell one emitter smaller | 0.504 | 18.6 | 21.4 | 7.52 | 6.820 | 1.411 | -9.89 |
| bleed in rhigh | the four bleed units drawn in rhigh, about a fifth of the area | 0.450 | 24.4 | 24.9 | 7.26 | 6.857 | 1.576 | -9.96 |
| bleed in narrow rppd | the four bleed units at half the width and length | 0.472 | 19.7 | 23.4 | 7.26 | 6.857 | 1.441 | -10.28 |
| half the bleed, longer units | 0.15 mA of bleed through units twice as long | 0.664 | 16.5 | 20.1 | 7.35 | 6.856 | 1.271 | -9.89 |
| half the bleed, two units | 0.15 mA of bleed, two of the four units made dummies | 0.487 | 24.8 | 28.8 | 7.34 | 6.856 | 1.271 | -9.86 |
| half the bleed, two narrow units | 0.15 mA of bleed through two units at half the width and length | 0.445 | 26.9 | 31.0 | 7.34 | 6.856 | 1.271 | -9.86 |
| bleed into tc_p | the bleed enters the CB side's quad emitters | 0.417 | 33.5 | 38.0 | 7.98 | 6.857 | 1.345 | -9.85 |
| CE at 2.1 mA | the CE at 2.1 mA through a 190 ohm shared resistor, the CE-side pair at 1.8 mA | 0.548 | 24.1 | 27.4 | 7.37 | 7.104 | 1.337 | -9.41 |
| quad bases 40 mV higher | the LO buffer's rsil leg 10% shorter, which lifts the quad bases' DC level | 0.553 | 16.2 | 19.6 | 7.26 | 6.859 | 1.417 | -10.24 |
| quad bases 40 mV lower | the LO buffer's rsil leg 10% longer, which lowers the quad bases' DC level | 0.554 | 15.6 | 18.8 | 7.26 | 6.854 | 1.369 | -10.28 |
| LO loads 280 ohm | a smaller LO swing at the quad bases | 0.469 | 20.0 | 22.7 | 7.30 | 6.856 | 1.395 | -10.24 |
| LO loads 360 ohm | a larger LO swing at the quad bases | 0.635 | 12.4 | 16.0 | 7.23 | 6.857 | 1.391 | -10.29 |
<!-- levers:end -->

The table rates the levers against the budget of this work: the largest VCE at 1.45 V, the noise figure at 7.5 dB, the supply current at 8 mA and the 1 dB point no lower.

- Capacitance on tc_n. Taking away tc_n's wiring gains 5 points at slow_cold, but the largest VCE reaches 1.456 V, because tc_n rises faster once the pair runs dry. One emitter less per CE cell gains under 3 points for 0.26 dB of noise. Narrow bleed units gain 4 points at no cost in noise, with the VCE at 1.44 V. Units in rhigh gain 8.5 points, but rhigh's temperature coefficient raises the bleed at fast_hot and the VCE to 1.58 V.
- The bleed's share. Half the bleed through two of the four units gains 9 points and lowers the largest VCE to 1.27 V, because less bleed current is left to lift tc_n. The same half through units twice as long gains under 1 point, because their area adds back the capacitance. Half the bleed through two narrow units gains 11 points, for 0.08 dB of noise, because the pairs then carry 1.5 and 1.65 mA.
- Where the bleed enters. Into tc_p it gives the most headroom, but the pairs then carry 1.2 and 1.8 mA, and the LO path's noise, which a balanced quad cancels, raises the noise figure to 7.98 dB.
- The split of the signal current. A CE at 2.1 mA gives its pair 1.8 mA and 8 points, for 0.25 mA of supply current and 0.11 dB of noise.
- The LO's amplitude and DC level. A smaller swing at the quad bases (280 ohm LO loads) gains 4 points for 0.04 dB of noise, and a larger one loses 3.5 points. Lifting the quad bases' DC level by 40 mV (the LO buffer's rsil leg 10% shorter) gains 0.3 points and raises the largest VCE by 24 mV, and lowering it loses as much, so the DC level moves the VCE more than the dips.

### The attempt

The kept design takes the two levers that cost least: half the bleed (0.15 mA), through two narrow units. It met the 25% target at every corner at the first attempt, with every figure inside its budget, and doc/failures.md records it with its figures. The compression table above comes from the design as built.

## Verilog-A model

model/diamble.va describes the mixer by the circuit's own equations, and `make model` compiles it with OpenVAF into build/model/diamble.osdi. The RF port is a parallel RC to its DC level. The CB and CE branch currents are each a tanh of the port voltage with its own compression voltage, followed by one pole. The LO buffer is a tanh limiter from the pins to the quad bases, and the quad commutates the branch currents by a tanh of the base voltage, each with its own signed share (kp, kn). The loads are a differential parallel RC, and the followers a gain behind an output resistance. The model uses only continuous-time functions, because OpenVAF compiles cross, timer, transition, idtmod and absdelay but gives wrong results with them.

The model bench (benches/model.py) fits the parameters at each corner from short block benches on the leaf cells' own extractions, which signoff supplies beside the macro's because the bench lists all five cells. Each block bench takes the top level's instances from spice/diamble.sp itself, so a slip in the top level reaches the fitted model. The comparison with the transistors (model_gain) runs on the macro extracted. The bench prints the view of each block in its log (`model: the block benches fit on core, extracted`, and `the comparison with the transistors runs on the macro, extracted`).

| Block bench | What it gives |
|---|---|
| operating point, LO and RF at rest | the quad emitters' voltages, the DC levels of rf, the LO pins and the IF pins, the reference pin's resistance |
| transconductor, quad bases held 0.6 V below its emitters, tc_p and tc_n held at their mean voltage with the LO running, RF stepped from -30 to -6 dBm in 2 dB steps | the port's input RC, and each branch's transconductance, compression voltage and delay from its current into the held emitter |
| quad, a 100 uA test current at 2.4 GHz drawn from tc_p or tc_n, LO buffer driving the bases at -2.5 dBm and at 6 dB less | the LO amplitude at the quad bases, the buffer's limiter, the switching voltage from the ratio of the two drives' commutation, and the share of each emitter's current that reaches the collectors, with its sign from the IF line's phase against the test current and the LO at the bases |
| loads and followers, .ac at 150 MHz with a differential test current into the quad collectors, then into the IF pins | the load's RC, the followers' gain and output resistance |
| power-down, an operating point with en low, then a 2 us transient with en rising after 20 ns, LO and -30 dBm RF running | the off current, and the time constant that makes the model's line come within 0.5 dB of its settled value when the line between the quad collectors does (no first-order fit, so that a line that overshoots or settles slowly under a planted fault still gives a time) |

The model then runs the two-tone test alone, with tones at 2.40 and 2.42 GHz from one 50 ohm port at -33 to -21 dBm each in 3 dB steps, each read over a whole 100 ns window. IIP3 is where the slope-1 and slope-3 lines through the fundamental and the worse IM3 product (130 or 190 MHz) cross, and the bench fails when a free slope departs from 1 or 3 by more than 0.15. Finally the whole mixer on transistors and the model run the same -30 dBm conversion test as the convert bench, and gain_error_db is the difference of the two gains. The model's own gain (model_gain_db) is held at 6 dB or more by the row model_conversion_gain, so a slip in the top level that the block benches stopped following would leave a model that no longer falls with the transistors, and the planted slip below must fail that row. The parameters never come from that whole-mixer run. Each corner's model card is written to model_card.spice in the bench's run folder.

The model holds for the nominal LO drive and the 100 uA reference, and over the RF input that the compression section gives for each corner. It makes no noise, and its supply current is a constant.

### Model under the planted circuit faults

Three of the four planted circuit faults of the mixer move the model. tests/faults/if_inputs_copied.patch names ifc_p for both inputs of the IF buffer in spice/diamble.sp, a net name copied from the field before it, so both followers follow ifc_p and the IF output cancels. It lies in the top level alone, which the model's block benches read, so the model bench still fits and prints its figures, and the model's gain falls far below 6 dB. The transistors of the model bench's comparison run the macro's extraction, whose own diamble subcircuit comes first, so they do not see the slip, and the macro's LVS does. The row model_conversion_gain must catch it. A scratch copy of benches/model.py that read a typed copy of the clean top level let the same slip escape that row at tt (the model read 15.695 dB, the transistors -64.7 dB, `signoff sim signoff/diamble.toml model --corner tt`), which is the regression that the row guards against.

The two circuit faults move the model too. tests/faults/lo_polarity_swapped.patch drives the CE-side quad pair with the LO swapped, so both pairs commutate in the same phase, and the gain row catches it. The quad bench then reads the CE side's share with the opposite sign, and the model's gain falls with the transistors'. tests/faults/quad_load_typo.patch types the quad's rsil loads and their dummies 11.4 um long for 114 um, in the schematic and the layout script alike, so the loads drop to about a tenth and the gain row catches it at every corner. The model's load bench sees the small loads, and the model's gain falls with the transistors'. The fourth, tests/faults/bias_clamp_wrong_gate.patch, acts only with en low, so it leaves the model's figures with en high as they are, and the off_current row catches it. signoff's run of a fault reruns only the bench of the row that catches it, so the model's figures under each fault come from `make model-faults`, which plants each fault in a copy of the project and runs the model bench there at every corner.

<!-- model:begin -->
Generated by tools/readme_table.py. The clean figures come from `signoff run signoff/diamble.toml` (signoff 1.6c, verdict SIGNOFF PASS), run on 2026-12-25 04:24 UTC on the sources of this commit, and those under each fault from `make model-faults` (`signoff sim signoff/diamble.toml model --corner NAME` in a patched copy), run on 2026-12-25 03:58 UTC.

| Corner | Figure | clean | under lo_polarity_swapped | moved | under quad_load_typo | moved | under if_inputs_copied | moved | under bias_clamp_wrong_gate | moved |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | transistor gain (dB) | 15.688 | 3.390 | -12.298 | -3.169 | -18.856 | 15.688 | +0.000 | 15.688 | +0.000 |
| tt | model gain (dB) | 15.734 | 4.299 | -11.436 | -3.115 | -18.850 | -71.146 | -86.881 | 15.734 | +0.000 |
| tt | gain error (dB) | 0.046 | 0.909 | +0.862 | 0.053 | +0.007 | 86.834 | +86.788 | 0.046 | +0.000 |
| tt | model IIP3 (dBm) | -1.031 | -4.869 | -3.838 | -1.009 | +0.022 | -1.030 | +0.000 | -1.029 | +0.002 |
| slow_cold | transistor gain (dB) | 14.814 | 3.588 | -11.226 | -4.146 | -18.960 | 14.814 | +0.000 | 14.814 | +0.000 |
| slow_cold | model gain (dB) | 14.876 | 4.360 | -10.516 | -4.077 | -18.953 | -72.951 | -87.827 | 14.876 | +0.000 |
| slow_cold | gain error (dB) | 0.062 | 0.772 | +0.710 | 0.069 | +0.007 | 87.765 | +87.703 | 0.062 | -0.000 |
| slow_cold | model IIP3 (dBm) | -1.582 | -5.604 | -4.022 | -1.556 | +0.026 | -1.583 | -0.001 | -1.581 | +0.001 |
| slow_hot | transistor gain (dB) | 16.606 | 4.912 | -11.694 | -2.002 | -18.608 | 16.606 | +0.000 | 16.606 | +0.000 |
| slow_hot | model gain (dB) | 16.648 | 5.400 | -11.248 | -1.953 | -18.602 | -68.654 | -85.303 | 16.648 | +0.000 |
| slow_hot | gain error (dB) | 0.043 | 0.488 | +0.446 | 0.049 | +0.006 | 85.260 | +85.217 | 0.043 | -0.000 |
| slow_hot | model IIP3 (dBm) | -0.758 | -4.370 | -3.612 | -0.702 | +0.056 | -0.759 | -0.001 | -0.759 | -0.001 |
| fast_cold | transistor gain (dB) | 14.040 | 0.371 | -13.668 | -4.887 | -18.927 | 14.040 | +0.000 | 14.040 | +0.000 |
| fast_cold | model gain (dB) | 14.091 | 2.497 | -11.594 | -4.821 | -18.912 | -74.992 | -89.083 | 14.091 | +0.000 |
| fast_cold | gain error (dB) | 0.051 | 2.126 | +2.075 | 0.065 | +0.014 | 89.032 | +88.981 | 0.051 | -0.000 |
| fast_cold | model IIP3 (dBm) | -1.538 | -5.509 | -3.970 | -1.537 | +0.001 | -1.540 | -0.002 | -1.540 | -0.001 |
| fast_hot | transistor gain (dB) | 15.870 | 2.552 | -13.318 | -2.908 | -18.778 | 15.870 | +0.000 | 15.870 | +0.000 |
| fast_hot | model gain (dB) | 15.906 | 3.704 | -12.201 | -2.860 | -18.765 | -70.178 | -86.083 | 15.906 | +0.000 |
| fast_hot | gain error (dB) | 0.036 | 1.152 | +1.116 | 0.048 | +0.012 | 86.048 | +86.012 | 0.036 | +0.000 |
| fast_hot | model IIP3 (dBm) | -0.485 | -4.059 | -3.574 | -0.469 | +0.017 | -0.486 | -0.001 | -0.486 | -0.000 |
<!-- model:end -->

### Model against the transistors on IIP3

`make model-check` runs the model's two-tone test on the whole mixer's transistors at every corner (model/check.toml adds that bench to the sign-off configuration, so CI does not run it, about 90 s of CPU a corner). The model fits each branch's compression from its fundamental, so its IM3 is only as good as a tanh's is for the real branch.

<!-- model_check:begin -->
Generated by tools/readme_table.py. The model's figures come from `signoff run signoff/diamble.toml` (signoff 1.6c, verdict SIGNOFF PASS), run on 2026-12-25 04:24 UTC on the sources of this commit, and the transistors' from `make model-check` (`signoff sim model/check.toml two_tone --corner NAME`), run on 2026-12-25 03:49 UTC.

| Corner | IIP3, model (dBm) | IIP3, transistors (dBm) | model over transistors (dB) |
|---|---|---|---|
| tt | -1.03 | 0.24 | -1.27 |
| slow_cold | -1.58 | 0.37 | -1.95 |
| slow_hot | -0.76 | 0.29 | -1.05 |
| fast_cold | -1.54 | 0.26 | -1.79 |
| fast_hot | -0.49 | 0.41 | -0.90 |
<!-- model_check:end -->

## Layout views

Four cells are drawn, each by a short script of its own (layout/core.py, layout/lo_buffer.py, layout/if_buffer.py and layout/bias.py) from the kit's KLayout PCells, and written to build/gds/NAME.gds by `make layout`, which is never committed. layout/diamble.py then places the four cells' GDS as instances in one macro and joins them with straight wires through the same helpers, every DC path between blocks rated by the current helper from the macro's entries of layout/currents.py (each block's own vcc and gnd currents, the tail, both sinks, ib_cb, ib_ce and iref); `make lef` writes its LEF abstract with Magic (layout/lef.tcl). Each script places devices and draws straight wires between them, through the placing, wiring, via, label and report helpers of layout/draw.py. Every port, and each inner net that a testbench reads, is a label on metal in the cell's top cell, and every N+ area outside a well lies within 20 um of a substrate tie (the kit's LU.b).

| Cell | Size (um) | Area (um2) | Row of its own configuration |
|---|---|---|---|
| core | 225.8 x 366.6 | 82,773 | s11 of the core with the LO running |
| lo_buffer | 14.7 x 130.1 | 1,912 | lo_swing, at least 0.30 V peak at lb_p, lb_n |
| if_buffer | 81.4 x 79.8 | 6,493 | if_gain, at least -1.0 dB from the quad collectors to the IF load |
| bias | 217.0 x 167.4 | 36,334 | bias_error, at most 5% on the five output currents |
| diamble, the macro | 238.5 x 628.7 | 149,954 | macro_gain, at least 6 dB conversion gain at -30 dBm on the macro's extraction (signoff/macro.toml) |

### Core

![Drawn core](img/core.png)

The quad sits on the vertical axis as a cross-coupled common-centroid array (Q1 and Q4 on one diagonal, Q2 and Q3 on the other). Its collectors are crossed by equal straps above and below the array, and both LO nets run as Metal3 tracks between its rows. tc_p and tc_n drop from the quad in mirror-image Metal4 risers to the CB collector (left) and the CE cells (right). The rsil loads stand above the quad between two shorted dummies, with the IF capacitors beside them. The transistor row below holds the CB replica, the CB, the two CE cells and the CE replica, with R_S, the two R_E units and the CE degeneration under their emitters. The bleed's two narrow units lie in a row between two dummies to the right of the quad. The coupling capacitor, the CB base bypass and the three units of the CE bypass fill two rows at the bottom, close to the devices that they serve. The CE replica's filter capacitors and its 123 um feed resistor sit beside the loads, because their nodes are slow. A ring of substrate ties surrounds the core, and further ties sit between the quad rows and in the transistor row.

Every wire and via stack of a DC path names the branch current that it carries, and layout/density.py checks it against the kit's current densities (IHP SG13G2 process specification, maximum current densities), so `make layout` stops on a wire or stack that is too small for its current. The currents are typed once, in layout/currents.py, as the largest step mean of each branch over the corners and up to the first step past compression, from the compress bench's `i_*_max_ma` figures and the op bench's replica currents. `make layout` prints the most loaded wires, and none runs above 69% of its rating. The ground track is 3 um of Metal3, the CE's ground end a 4 x 2 Via2 stack, and the thin Metal1 pins of R_S, xrds and the loads carry vias across their width under a Metal2 bar. Wiring on tc_p and tc_n is kept short rather than wide, because its capacitance sets the quad's dips and the largest VCE. Every port, and each inner net that a testbench reads, is a label on metal in the top cell.

The other three cells take their currents from the same table, each under its own name, from the DC figures that their own benches print (`lo_swing.i_*_ma`, `if_gain.i_*_ma` and `bias_error.i_*_ma`), at the worst of the five corners and rounded up. The followers' and sinks' currents are set by the mirror, so they hold at the compression input too. The most loaded line of the three cells is the bias's ground, 3.32 mA on 2 um of Metal2 (83% of its rating), which returns the LO tail, both IF sinks and the reference legs.

| Port | Layer | Connects to |
|---|---|---|
| rf | Metal1 | the 50 ohm input through a DC block |
| tc_p, tc_n | Metal2 | the quad emitters (probes and the model's block benches) |
| lb_p, lb_n | Metal3 | the LO buffer outputs |
| ifc_p, ifc_n | Metal3 | the IF buffer inputs |
| ib_cb, ib_ce | Metal3 | the PMOS mirror outputs of the bias |
| vcc, gnd | Metal3 | the supply; gnd also ties the substrate |

The planted layout fault (tests/faults/quad_collectors_uncrossed.patch) draws the quad's collector straps uncrossed, and signoff's LVS of the core's configuration catches it.

### LO buffer

![Drawn LO buffer](img/lo_buffer.png)

The LO buffer is a narrow column on one vertical axis. The two Nx = 1 pair devices stand as mirror images on either side of it, with their rppd loads mirrored above them, and the 100 ohm termination lies as two upright halves beneath them, its centre tap joined across the axis in Metal2. lo_p and lo_n come up from the lower edge in mirror-image Metal2 wires. The 103.6 um rsil leg of the level-shift string runs up the axis to the vcc rail at the top, with xrx to its left and xry to its right. The tail link runs up the axis in Metal3 and the centre-tap trunk in Metal4, so that neither crosses an output, and the extracted coupling of tail to lb_p and lb_n is 0.468 and 0.460 fF. lb_p and lb_n leave on Metal3 at the two side edges, the tail on Metal2 at both edges, and a ptap1 strip along the lower edge ties the substrate.

| Port | Layer | Connects to |
|---|---|---|
| lo_p, lo_n | Metal2 | the LO pins, lower edge |
| lb_p, lb_n | Metal3 | the quad bases, side edges |
| tail | Metal2 | the bias's NMOS tail, both side edges |
| vcc, gnd | Metal3, Metal1 | the supply rail at the top, the tie strip at the bottom |

### IF buffer

![Drawn IF buffer](img/if_buffer.png)

The two Nx = 4 followers sit in one row as mirror images about the vertical axis, with their 200 ohm sink feeds beside them, and the 6 pF collector capacitor (63.2 um square) is centred on the axis above them. Each 380 ohm rsil collector resistor is drawn as two 53.95 um halves in series beside the capacitor, mirrored about the axis, which keeps the cell square. The second pair of contact ends adds about 4.5 ohm to each resistor, so the followers' VCE is about 4.5 mV lower than on the schematic. Three substrate ties sit in the follower row, joined to gnd by a Metal4 track.

| Port | Layer | Connects to |
|---|---|---|
| ifc_p, ifc_n | Metal3 | the quad collectors, lower edge |
| if_p, if_n | Metal2 | the IF pins |
| sink_p, sink_n | Metal2 | the bias's NMOS sinks, lower edge |
| vcc, gnd | Metal3, Metal4 | the supply rail, the tie track |

### Bias

![Drawn bias](img/bias.png)

The NMOS mirror is one row of 33 two-finger units between two dummy fingers. The reference (Mref) sits in the middle with Mpd beside it, and the tail's units alternate with pairs of sink units whose order swaps about the reference, so the centroids of sink_p and sink_n both fall on the reference's and the tail's lies 0.09 unit from it. The PMOS mirror is one row of 17 units with Mpref's four in the middle, in one NWell tied to vcc by ntap1, between dummy fingers tied to vcc. A ptap1 strip runs the length of the NMOS row. The six 66.4 um MIM units of the two 20 pF gate filters lie in two rows beneath the transistor rows. LVS drops the shorted dummies, so the schematic holds none.

| Port | Layer | Connects to |
|---|---|---|
| iref | Metal4 | the reference current pin |
| tail | Metal2 | the LO buffer's tail |
| sink_p, sink_n | Metal2 | the IF buffer's sink feeds |
| ib_cb, ib_ce | Metal2 | the core's base replica feeds |
| vcc, gnd | Metal3, Metal2 | the supply |

### Views side by side

Each figure is set on four views side by side, at tt and at each figure's worst corner: the schematic, the mixer with the core alone extracted (the other cells as schematics), every cell extracted under the schematic top level (with no wiring between the cells), and the macro extracted, which signs the design off. `make views` runs the first three, and the second table gives the extracted wiring capacitance of four nets of the core and of the nets between the cells. Every bench finds its devices and nets by name, so it runs on both the hierarchical netlists and the macro's flat one (measure/netlist.py picks each block out of the flat subcircuit by its nets; tests/test_flat_macro.py).

<!-- views:begin -->
Generated by tools/readme_table.py. The figures on the macro extracted come from `signoff run signoff/diamble.toml` (signoff 1.6c, verdict SIGNOFF PASS), run on 2026-12-25 04:24 UTC on the sources of this commit, the others from `make views` (`signoff sim signoff/diamble.toml BENCH --corner NAME`, with --schematic, with -D macro=core for every cell extracted under the schematic top level, or with -D macro=core -D lo_buffer_gds= -D if_buffer_gds= -D bias_gds= for the core alone), run on 2026-12-25 02:58 UTC.

| Figure | tt, schematic | tt, core extracted | tt, every cell extracted | tt, macro extracted | worst corner | there, schematic | there, core extracted | there, every cell extracted | there, macro extracted |
|---|---|---|---|---|---|---|---|---|---|
| gain (dB) | 15.79 | 15.71 | 15.71 | 15.69 | fast_cold | 14.13 | 14.06 | 14.05 | 14.04 |
| NF, .noise estimate (dB) | 6.603 | 6.65 | 6.648 | 6.645 | slow_hot | 7.296 | 7.348 | 7.346 | 7.344 |
| S11 (dB) | -33.6 | -25.12 | -25.11 | -24.23 | fast_cold | -21.78 | -20.68 | -20.68 | -20.4 |
| P1dB (dBm) | -9.586 | -9.526 | -9.528 | -9.524 | fast_cold | -9.933 | -9.855 | -9.86 | -9.868 |
| LO power at rf, worst of 20 samples (dBm) | -74.77 | -75.75 | -74.71 | -75.86 | tt | -74.77 | -75.75 | -74.71 | -75.86 |
| largest VCE at 2.625 V (V) | 1.336 | 1.329 | 1.325 | 1.329 | fast_cold | 1.5 | 1.395 | 1.396 | 1.396 |
| smallest CE VCE, -30 dBm (V) | 0.6981 | 0.6955 | 0.6979 | 0.7223 | slow_hot | 0.427 | 0.4242 | 0.4297 | 0.4463 |
| highest RF step with the CE at 0.4 V (dBm) | -6 | -4 | -4 | -6 | slow_hot | -22 | -22 | -20 | -18 |
| supply current (mA) | 6.928 | 6.928 | 6.928 | 6.928 | tt | 6.928 | 6.928 | 6.928 | 6.928 |

| Net | Wiring in the core's extraction (fF) | Wiring in the macro's extraction (fF) | Wire load estimated before the macro (fF) |
|---|---|---|---|
| tc_p | 10.4 | 10.7 | none |
| tc_n | 15.6 | 16.1 | none |
| ifc_p | 21.5 | 35.6 | 10 |
| ifc_n | 22.2 | 34.8 | 10 |
| lb_p |  | 11.6 | 10 |
| lb_n |  | 13.4 | 10 |
| tail |  | 104.7 | 30 |
| sink_p |  | 146.0 | 30 |
| sink_n |  | 127.1 | 30 |
| ib_cb |  | 76.0 | 20 |
| ib_ce |  | 143.9 | 20 |
<!-- views:end -->

On the schematic the largest VCE at 2.625 V reads 1.500 V at fast_cold, on a CE cell, at the limit, and the branch table's margin -0.25% there; with the first drawn bias the schematic read 1.4975 V and -0.28% (`signoff sim -j 1 signoff/diamble.toml compress --corner fast_cold --schematic` on adb5cab, 2026-12-25). The schematic carries no capacitance on tc_n, which holds the CE's peak VCE down when its quad pair runs dry (review row 37), so every extracted view reads 1.396 V there. Only the macro extracted is signed off, and no row is judged on the schematic.

## The macro on a package

The macro's extraction holds capacitance only, and its three gnd pins are one net, so on it every gnd pin is one node and no strap or bond inductance can be told apart. The package benches therefore build a top level of their own from the leaf cells' extractions (the core, the LO buffer, the IF buffer and the bias), in which each block's vcc and gnd are nodes of their own. They reach the pins through the macro's drawn supply straps, each piece an inductor of 1 nH per mm of its drawn length in series with its sheet resistance (the kit's typical interconnect table), and each supply pin reaches the board through a bond of 0.5 nH and 0.05 ohm, which several down-bonds to an exposed pad give. The RF source, the LO source and the IF load are those of the match and convert benches, whose stimulus lines the package benches run unchanged, and the board's ground is node 0.

### Ground pins beside rf

Two gnd pins sit on the right edge, 6 um of TopMetal1 each, centred 7 um above and below the rf pin (Metal5), at y = 353.73 and 339.73 um from the macro's lower left corner against 346.73 um for rf (build/lef/diamble.lef, written by `make lef` on commit c405f25). The top-edge gnd pin stays at x = 67.00 um. The core's ground track leaves at its right end through one 6 x 4 stack to TopMetal1, from which a strap runs to each of the two pins, the upper one crossing rf on TopMetal1. A 4 um TopMetal1 bar runs from the same stack across the core to the foot of the top-edge gnd strap, so the three gnd pins are one net in metal and the LEF gives each as a port of gnd. The top-edge pin still serves the other blocks. The core's ground track is joined to the other blocks' straps only through that bar, so their returns never run along the track, which is rated for the core's current alone. The bonds set how every return splits among the three pins, so the two straps beside rf and the bar are each rated for all four blocks' returns together (gnd_beside_rf and gnd_across_core in layout/currents.py).

layout/diamble.py draws the macro with these pins, and draws it once more as first drawn (the top-edge pin alone, which every block's return climbed), and it prints each block's drawn path from its own vcc and gnd to each pin of the rail in both floorplans. `make straps` writes the same networks into spice/package_straps.sp, one subcircuit per floorplan and rail, and tests/test_straps.py fails when that file differs from what the drawing gives. A block's path starts where its strap meets the block (the point of its own strap farthest from the pins) and is measured along the wires' centre lines.

<!-- straps:begin -->
Generated by tools/package_report.py from spice/package_straps.sp, which `make straps` writes from the drawn macro.

| Floorplan | Block | to gnd_right1 (um) | to gnd_right2 (um) | to gnd_top (um) | to vcc_top (um) |
|---|---|---|---|---|---|
| gnd pins beside rf | core | 96.5 | 82.5 | 368.3 | 111.3 |
| gnd pins beside rf | lo_buffer | 244.7 | 230.7 | 272.1 | 119.4 |
| gnd pins beside rf | if_buffer | 423.0 | 409.0 | 103.8 | 98.6 |
| gnd pins beside rf | bias | 787.5 | 773.5 | 659.2 | 564.1 |
| top-edge gnd pin alone | core |  |  | 280.3 | 111.3 |
| top-edge gnd pin alone | lo_buffer |  |  | 272.1 | 119.4 |
| top-edge gnd pin alone | if_buffer |  |  | 103.8 | 98.6 |
| top-edge gnd pin alone | bias |  |  | 659.2 | 564.1 |
<!-- straps:end -->

The package model leaves out four things, each small against the bonds. The leaf extractions lack the wires between the blocks, so the package benches add to each of the macro's signal pins the capacitance that the macro's extraction holds on it beyond the blocks' own (15 fF on rf, with the gnd straps beside it), to the ground of the block that the pin reaches, but not that of the inner nets between the blocks (lb_p, lb_n, ifc_p, ifc_n, tail, sink_p, sink_n, ib_cb and ib_ce, 12 to 150 fF each). Via stacks and the mutual inductance of the straps are not modelled. Each block's own ground wiring is one node in its extraction, so the core's track, along which the CE bypass's return now runs 138 um to the stack against 49 um before, counts in neither floorplan. ngspice joins every node named gnd to node 0, inside a subcircuit too, so the benches rename each block's gnd before they place it on its own node.

### Figures on the package

package_match runs the match bench's three tones and prints the worst S11, and the row s11_package holds it at -10 dB or below at every corner. package_convert runs the convert bench and prints the gain, the purity and the LO line between the IF pins. Both run on the drawn floorplan (package_straps = "beside_rf" in the configuration's [vars]); `-D package_straps=top_edge` runs them with the straps as first drawn, and `-D package_vcc=ideal` puts every block on the board's vcc with no bond or strap. `make package` runs all four at every corner and writes the tables below. The tables below were run on the drawn bias with its enable, in the macro as it stands (the bias's own extraction with its 26 mirror fingers, and the straps that the macro script gives with that bias).

<!-- package:begin -->
Generated by tools/package_report.py from `make package` (`signoff sim signoff/diamble.toml BENCH --corner NAME -D package_straps=FLOORPLAN -D package_vcc=VCC`), run on 2026-12-25 02:17 UTC on commit c405f25.

| Figure | Floorplan | vcc | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|---|---|
| S11 (dB) | gnd pins beside rf | bonded | -38.13 | -34.06 | -25.3 | -21.81 | -28.68 |
| S11 (dB) | gnd pins beside rf | ideal | -36.91 | -34.17 | -25.37 | -21.71 | -28.44 |
| S11 (dB) | top-edge gnd pin alone | bonded | -16.47 | -16.1 | -16.75 | -14.8 | -16.45 |
| S11 (dB) | top-edge gnd pin alone | ideal | -17.02 | -16.75 | -17.38 | -15.11 | -16.88 |
| gain (dB) | gnd pins beside rf | bonded | 15.72 | 14.84 | 16.65 | 14.06 | 15.91 |
| gain (dB) | gnd pins beside rf | ideal | 15.73 | 14.85 | 16.66 | 14.07 | 15.92 |
| gain (dB) | top-edge gnd pin alone | bonded | 14.84 | 13.94 | 15.91 | 12.98 | 15.04 |
| gain (dB) | top-edge gnd pin alone | ideal | 15 | 14.12 | 16.06 | 13.16 | 15.19 |
| LO line between the IF pins (mV peak) | gnd pins beside rf | bonded | 7.594 | 4.493 | 10.79 | 3.53 | 11.27 |
| LO line between the IF pins (mV peak) | gnd pins beside rf | ideal | 7.634 | 4.526 | 10.85 | 3.493 | 11.29 |
| LO line between the IF pins (mV peak) | top-edge gnd pin alone | bonded | 7.113 | 4.619 | 9.977 | 5.287 | 10.5 |
| LO line between the IF pins (mV peak) | top-edge gnd pin alone | ideal | 8.003 | 5.32 | 10.72 | 5.315 | 11.45 |

| Figure | Floorplan | largest move by the vcc bond and straps (dB) | at |
|---|---|---|---|
| S11 (dB) | gnd pins beside rf | -1.22 | tt |
| S11 (dB) | top-edge gnd pin alone | +0.65 | slow_cold |
| gain (dB) | gnd pins beside rf | -0.01 | slow_cold |
| gain (dB) | top-edge gnd pin alone | -0.18 | fast_cold |
<!-- package:end -->

### Decoupling

On the drawn floorplan the vcc bond and straps move the gain by 0.01 dB at most, but S11 by up to 1.2 dB (at tt, where it reads -38.1 dB against -36.9 dB with an ideal vcc) and by 0.24 dB at fast_hot, so the rule for decoupling applies. Decoupling was tried on the package bench as a capacitor straight from the core's vcc landing to its gnd landing, with no strap of its own, which is the best place that the macro could give it (its free area, beside the IF buffer, holds about 10 pF). The capacitor closes a loop with the bonds and straps of both rails that resonates near the RF band, and with an ideal vcc it resonates with the ground bonds alone.

<!-- decoupling:begin -->
Generated by tools/package_report.py from `make package` (`signoff sim signoff/diamble.toml BENCH --corner tt -D package_vcc=VCC -D package_decap_pf=C`, gnd pins beside rf), run on 2026-12-25 02:17 UTC on commit c405f25.

| Decoupling at the core (pF) | S11, vcc bonded (dB) | S11, vcc ideal (dB) | gain, vcc bonded (dB) | gain, vcc ideal (dB) |
|---|---|---|---|---|
| 0 | -38.13 | -36.91 | 15.72 | 15.73 |
| 5 | -17.90 | -35.62 | 13.75 | 15.65 |
| 10 | -25.31 | -24.64 | 15.59 | 15.50 |
| 20 | -27.45 | -7.66 | 15.68 | 8.57 |
<!-- decoupling:end -->

At 5 pF the loop resonates in the band, S11 rises to -17.9 dB and the gain falls by 2.0 dB. At 10 pF the supply moves S11 by 0.7 dB, but S11 reads -25 dB instead of -38 dB and the gain is 0.13 dB lower with either supply. At 20 pF an ideal vcc, which a supply bonded with little inductance approaches, takes S11 to -7.7 dB, past the limit, and the gain to 8.6 dB. No decoupling is drawn, because every value that fits makes S11 and the gain worse than none does and can take S11 past its limit, while without it the supply moves S11 by 1.2 dB at most, at tt, where S11 lies 28 dB inside the limit, and by 0.24 dB at most at the other corners, where it lies 11.8 dB or more inside. Decouple vcc on the board, where the capacitor's resonance with its own connection can be kept clear of 2.3 to 2.5 GHz.

### Ground inductance

`make ground-sweep` runs package_match at every corner with the inductance of every gnd bond stepped from 0 to 1.5 nH (the vcc bond stays 0.5 nH), once with the drawn floorplan and once with the top-edge pin alone, and gives tt and the worst corner of each. The three gnd bonds change together, so the two beside rf act in parallel on the core.

<!-- ground_sweep:begin -->
Generated by tools/package_report.py from `make ground-sweep` (`signoff sim package/ground_sweep.toml ground_sweep --corner NAME -D package_straps=FLOORPLAN`, vcc bonded), run on 2026-12-25 02:23 UTC on commit c405f25.

| gnd bond (nH) | S11, gnd pins beside rf, tt (dB) | S11, gnd pins beside rf, fast_cold (dB) | S11, top-edge gnd pin alone, tt (dB) | S11, top-edge gnd pin alone, fast_cold (dB) |
|---|---|---|---|---|
| 0.000 | -25.72 | -21.05 | -38.78 | -23.63 |
| 0.125 | -27.88 | -21.49 | -27.40 | -21.42 |
| 0.250 | -30.52 | -21.77 | -22.29 | -18.94 |
| 0.375 | -33.99 | -21.88 | -18.96 | -16.72 |
| 0.500 | -38.13 | -21.81 | -16.47 | -14.80 |
| 0.625 | -38.15 | -21.56 | -14.49 | -13.14 |
| 0.750 | -33.93 | -21.17 | -12.83 | -11.70 |
| 0.875 | -30.36 | -20.66 | -11.43 | -10.45 |
| 1.000 | -27.67 | -20.06 | -10.21 | -9.34 |
| 1.125 | -25.54 | -19.41 | -9.15 | -8.37 |
| 1.250 | -23.80 | -18.74 | -8.22 | -7.51 |
| 1.375 | -22.32 | -18.06 | -7.40 | -6.76 |
| 1.500 | -21.03 | -17.38 | -6.68 | -6.10 |
| largest at -10 dB (nH) | more than 1.5 | more than 1.5 | 1.02 | 0.93 |

With the gnd pins beside rf, the largest inductance on each gnd bond that keeps S11 at -10 dB is more than 1.5 nH at tt and more than 1.5 nH at fast_cold.
With the top-edge gnd pin alone, the largest inductance on each gnd bond that keeps S11 at -10 dB is 1.02 nH at tt and 0.93 nH at fast_cold.
<!-- ground_sweep:end -->

## The bias with fewer fingers

The first drawn bias held 104 MOS fingers, each a PSP instance in its extraction, against eight devices in its schematic, and it made every bench of the mixer about 2.8 times slower than with the bias as a schematic. The bias is redrawn (layout/bias.py) with 26 mirror fingers of 20 to 55 um, a quarter as many: one NMOS row of 16 fingers and one PMOS row of 10, each row in islands of diffusion centred on the row's axis with a substrate or well tie in every gap, so that every finger sees the same surroundings. The reference fingers sit in the middle of each row and each output's fingers are mirrored about them, so every output shares the reference's centroid; the two IF sinks alternate (sp sn about the reference, then sn sp), so both stay on that centroid; and a dummy stands at each end of both rows. The six power-down switches (the inverter and four clamps, sg13_hv at 0.45 um) stand between the rows over the NMOS gate bar. Its extraction holds 32 MOS devices. bias_error (`signoff run signoff/bias.toml`), lo_leak and every other row stay met on the macro (the results table of the README).

The IF output's DC offset over the 20 mismatch samples of the leak bench at tt, which rests on the sinks' matching, read -9.1 mV at worst, with a mean of -0.1 mV and a standard deviation of 4.6 mV, on the first drawn bias (`signoff run signoff/diamble.toml` on fc7c64c, 2026-12-24 22:23 UTC). The offset block under the figures at the typical corner above gives the same figures on the redrawn bias, from the run that this page names there.

## Power-down

The bias alone switches. An inverter of sg13_hv devices drives four clamps: in power-down the NMOS mirror's gate (the iref node) and both replica feeds (ib_cb, ib_ce) are clamped to gnd, and the PMOS mirror's gate is pulled to vcc. The benches draw the reference current from vcc through a source that en scales, as the application switches its reference with en, so a supply figure counts it.

- off (benches/off.py) holds en low with the LO running and -30 dBm at rf, and reads the vcc current as the mean over the last 20 ns window of a 30 ns transient, the switched reference included (row off_current, at most 1 uA). It reads every npn13G2's VCE and VBE at 2.625 V over the same window, from a second transient where the corner runs lower, and for each device over 1.5 V the small-signal resistance from its base to its emitter, from an .ac with a test current between them. Leakage alone is a few nA, far below the row, so the row compares the figure as printed.
- turn_on (benches/turn_on.sp, with its post script) holds en low for a 20 ns window, then raises it over 3 ns through the driver's 100 ohm, and reads the IF line in 40 ns windows until it stays within 0.5 dB of its settled value (row turn_on, at most 1 us). The post script fails unless the IF line before en rises lies far below its settled value, so a mixer that was not powered down cannot pass. It fits a dead time and a first-order approach to the windows, which the datasheet gives.
- The planted slip tests/faults/bias_clamp_wrong_gate.patch puts the NMOS clamp's drain on the PMOS mirror's gate in the schematic and the drawn bias alike. With en low the clamp fights the PMOS pull-up and leaves the PMOS mirror on; on a patched copy the off bench read 710 uA at tt (`signoff sim -j 1 signoff/diamble.toml off --corner tt`, 2026-12-25), and the faults check of the whole run must see off_current fail.

The datasheet's power-down table gives the off current, the turn-on time and the VCE in power-down at every corner, from the whole run. In power-down the CB stage and both CE cells stand with 2 to 2.63 V of VCE, each with its base held to its emitter through its clamped feed (11.4 kohm at most, in the datasheet's power-down table), and every other npn13G2 well under 1.5 V.

### Turn-off

No bench of CI looks at the turn-off. A scratch copy of the off bench with en falling at 20 ns over 3 ns and a 400 ns transient at 2.625 V, run on the macro at tt, showed the CE cells conducting while their VCE passed 1.5 V: the quad's LO tail stops at once, so the quad emitters, which are the CE collectors, rise toward vcc, while the CE bases discharge through their 8 kohm feeds. The same scratch bench ran at every corner, each at 2.625 V (`signoff sim -j 1` of a scratch configuration that includes signoff/diamble.toml, 2026-12-25, on commit c405f25):

| Corner | CE cell's largest current while over 1.5 V (mA) | time over 1.5 V with more than 10 uA (ns) | CB's largest current while over 1.5 V (uA) | CB's largest VCE (V) | largest VCE of the other devices (V) |
|---|---|---|---|---|---|
| tt | 0.58 | 31.3 | 15 | 2.14 | 1.18 |
| slow_cold | 0.45 | 26.1 | 2 | 1.99 | 1.27 |
| slow_hot | 0.58 | 49.1 | 11 | 2.24 | 1.13 |
| fast_cold | 0.56 | 18.3 | 11 | 2.02 | 1.23 |
| fast_hot | 0.63 | 34.9 | 87 | 2.28 | 1.08 |

Both CE cells read alike. The scratch bench was not committed, and no row covers the turn-off; doc/failures.md gives the lever that was not tried.

## Operating point at typical

The plan's hand estimates stand beside the simulated values. Two departures from the plan were needed for headroom at the compression input, and doc/failures.md gives their reasons. The quad bases sit 0.16 V below the IF common mode instead of the planned 0.25 V. The CE carries 1.8 mA instead of 3.0 mA and the bleed 0.15 mA instead of 1.5 mA, so the CE-side quad pair carries 1.65 mA and the CB side 1.5 mA, and the CE emitters sit at 0.43 V instead of 0.08 V. The bleed was cut from 0.3 mA for the quad's headroom at the LO crossings (see the compression section). The IF followers carry 1.0 mA instead of 0.6 mA.

<!-- op:begin -->
Generated by tools/readme_table.py from `signoff sim signoff/diamble.toml op --corner tt`, run on 2026-12-25 04:31 UTC on the sources of this commit.

Operating point at tt, LO and RF at rest, the macro's flat netlist
| Node | Simulated (V) | Plan (V) |
|---|---|---|
| rf | 0.256 | 0.25 |
| xtc_cb_e | 0.309 | 0.30 |
| xtc_ce_s | 0.395 |  |
| tc_p | 1.112 | 1.00 |
| tc_n | 1.111 | 1.00 |
| lb_p | 1.946 | 1.85 |
| ifc_p | 2.079 | 2.10 |
| xtc_ce_e1 | 0.431 | 0.08 |
| if_p | 1.261 | 1.2 |
| xdut.tail | 0.928 |  |
| lo_p | 1.772 |  |

| npn13G2 | VCE (V) | IC (mA) | Plan IC (mA) |
|---|---|---|---|
| CB | 0.804 | 1.536 | 1.5 |
| CB replica | 0.790 | 0.099 |  |
| CE cell 1 | 0.680 | 0.890 | 1.0 |
| CE cell 2 | 0.680 | 0.890 |  |
| CE replica | 0.833 | 0.225 |  |
| quad 1 | 0.967 | 0.767 | 0.75 |
| quad 2 | 0.967 | 0.767 |  |
| quad 3 | 0.969 | 0.806 | 0.75 |
| quad 4 | 0.969 | 0.806 |  |
| LO pair p | 1.018 | 0.492 | 0.5 |
| LO pair n | 1.018 | 0.492 |  |
| IF follower p | 0.860 | 0.990 | 0.6 |
| IF follower n | 0.860 | 0.990 |  |
<!-- op:end -->

## CPU time

Each bench was run once at tt with `/usr/bin/time` around `signoff sim -j 1 CONFIG BENCH --corner tt` on 2026-12-25, on the sources before the bias was redrawn (a worktree of adb5cab, whose bias holds 104 MOS fingers and no enable) and on the redrawn bias (commit c405f25, 26 mirror fingers and six switches), each pair of runs side by side and four runs at a time on an 8-core machine of this project's kind, with up to two other simulations beside them for part of the time, so that both columns ran under the same load. CPU time is user plus system, with ngspice and the cells' extraction included. The benches of the whole mixer run on the macro extracted.

| Bench | Runs at tt | CPU time, 104 fingers (s) | CPU time, 26 fingers (s) | ratio |
|---|---|---|---|---|
| convert | 1 | 18.9 | 11.9 | 0.63 |
| noise | 1 (64 phases in one ngspice run) | 204.9 | 67.2 | 0.33 |
| match | 1 | 16.4 | 10.2 | 0.62 |
| compress | 2 (2.5 V, and 2.625 V for vce) | 434.2 | 182.5 | 0.42 |
| supply | 1 | 14.2 | 8.4 | 0.59 |
| leak | 20 mismatch samples | 229.4 | 106.3 | 0.46 |
| model | block benches, the model's two tones and the conversion test on transistors and model; on the redrawn bias also the power-down and turn-on block runs | 135.5 | 103.6 | 0.76 |
| op | 1 | 7.9 | 7.4 | 0.94 |
| package_match | 1 | no bench | 16.2 | |
| package_convert | 1 | no bench | 19.0 | |
| off | 1 (and a second transient at 2.625 V where the corner runs lower) | no bench | 19.9 | |
| turn_on | 1 | no bench | 53.0 | |
| match of the core alone (signoff/core.toml) | 1 | 5.4 | 5.3 | 0.98 |
| lo_swing of the LO buffer alone (signoff/lo_buffer.toml) | 1 | 5.8 | 6.7 | 1.16 |
| if_gain of the IF buffer alone (signoff/if_buffer.toml) | 1 | 1.6 | 1.5 | 0.94 |
| bias_error of the bias alone (signoff/bias.toml) | 1 | 3.2 | 2.9 | 0.91 |

The redrawn bias aimed at the convert bench at tt on the macro within 1.5 times the same run with the bias as a schematic (`-D macro=core -D bias_gds=`, which takes the core and the two buffers extracted and the bias as its schematic). Side by side in the table's runs, convert took 11.9 s on the macro and 10.2 s with the bias as a schematic, 1.17 times, against 18.9 and 8.1 s, 2.33 times, with 104 fingers. Run twice more one after the other with no other simulation running, on the redrawn bias, it took 11.2 and 10.1 s on the macro and 7.9 and 7.2 s with the bias as a schematic, 1.41 times. The bias as a schematic now holds the enable's six switches and the benches the switched reference, so that run too is slower than before.

The targets outside CI were not timed on these sources. `make model-faults` runs the model bench once per planted circuit fault and corner.

The whole CI run (`bash .ci/run` on a fresh clone of 5abd9ab with an empty HOME: the four cells, the macro and its LEF, the model, the 402 pytest cases, and the whole `signoff run` of the six configurations in signoff/ with their planted faults) took 839 s of wall time on 2026-12-25 on an 8-core machine of this project's kind, with nothing else running, against 1212 s on fc7c64c with the first drawn bias and fewer benches. The mixer's rows took 334 s against 659 s, and its faults check, now with four faults, 429 s against 458 s with three. An earlier run of the same CI on e8cae64, whose figures were the same, took 962 s.

## Make targets

| Command | What it does |
|---|---|
| `make` | installs the Python packages, draws the four cells, compiles the model, runs every bench of the mixer at the typical corner with `signoff sim` and prints signoff's table for each |
| `make test` | draws the four cells and the macro, writes the LEF, compiles the model, runs the pytest cases, then `signoff run` on every configuration in signoff/ |
| `make layout` | writes build/gds/NAME.gds with layout/NAME.py for the core, the LO buffer, the IF buffer, the bias and the macro (diamble), and stops when a DC wire or via stack is too small for its current |
| `make straps` | rewrites spice/package_straps.sp, the package benches' supply straps, from the drawn macro |
| `make lef` | writes build/lef/diamble.lef from the macro's GDS with Magic |
| `make model` | compiles model/diamble.va with OpenVAF into build/model/diamble.osdi |
| `make model-check` | runs the model's two-tone test on the whole mixer's transistors at every corner, outside CI |
| `make model-faults` | plants each circuit fault in a copy of the project and runs the model bench there at every corner, outside CI |
| `make picture` | renders doc/img/NAME.png from each drawn cell and the macro (with its pins named) with KLayout |
| `make views` | runs the benches at every corner on the schematic, with the core alone extracted and with every cell extracted under the schematic top level, for the layout views table |
| `make headroom` | runs the crossing bench at every corner and writes the capacitance on the quad emitters, the dip estimate and the clipping bound from the last whole run into this page |
| `make levers` | runs the headroom levers on edited copies of the last whole run's extracted netlists and writes their table into this page |
| `make crossings` | runs the mixer's short benches and each drawn cell's own bench at the range crossings and writes doc/crossings.md |
| `make package` | runs the package benches at every corner with both ground floorplans, each with vcc bonded and ideal, and with decoupling at the core at tt, and writes their tables into this page and the datasheet |
| `make ground-sweep` | sweeps the inductance of every gnd bond from 0 to 1.5 nH on the package bench at every corner with both ground floorplans, and writes the largest that keeps S11 at -10 dB into this page and the datasheet |
| `make noise-budget` | runs the noise bench at every corner and writes doc/noise_budget.md |
| `make noise-check` | runs the seeded source-noise transient at tt and adds it to doc/noise_budget.md |
| `make datasheet` | runs the S11 sweep at tt, renders the four cells and the macro and rewrites doc/datasheet.md and its plots from build/signoff/diamble |
| `make readme` | rewrites the generated tables of the README and of this page from the last whole run, `make views`, `make model-check` and `make model-faults` |

