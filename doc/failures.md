# Design failures

Each entry is a failure met while the mixer was designed and its core drawn, with its cause and fix. Block figures come from the block benches run in each designer's own run folder, at the kit's five corners. Whole-mixer figures name the `signoff` run that showed them.

## Transconductor

**CE current 2.89 mA instead of 3.0 mA.** The CE base current (4.3 uA) was drawn from the ib_ce pin and starved the replica. The ib_ce current was raised to 105 uA.

**CB current 1.40 mA instead of 1.5 mA.** The replica's emitter resistor was scaled too small. It was raised from 3.6 kohm to 3.8 kohm.

**gm_CE 24 mS and 1/Z_CB 13.2 mS, against 26 and 14 mS.** The hand estimate left out the loading of the bias feed and coupling capacitor and the bleed's shunt at the quad emitters. The degeneration went from 87 to 78 ohm per cell and R_S from 39 to 34 ohm.

**Front-end NF at 150 MHz was 5.26 dB.** The CE replica loop has about 70 MHz of bandwidth, so the noise of its 150 kohm base-current compensation resistor reached the feed above that (0.29 of the noise factor), and a 5 kohm feed behind 6 pF added 0.21. A 1 pF capacitor now shunts the compensation resistor, the feed is 8 kohm (compensation 240 kohm) and the coupling capacitor is 8 pF. The front-end NF at 150 MHz fell to 4.42 dB.

## Quad and LO buffer

**Quad VCE reached 1.40 V at tt and 1.48 V at slow_cold on the first cut**, against the design target of 1.35 V. The hand estimate of the headroom left out four effects at -15 dBm. The unequal CB and CE drive (0.8 and 1.4 mA peak) leaves 0.3 mA of common-mode RF, which puts 76 mV on both collectors and which a capacitor across the collectors cannot filter. The 4.65 GHz sum product left 38 mV. The IF swing was 0.18 V per collector at tt, not 0.15 V (0.24 V at slow_hot, where R_L is 359 ohm). The CE-side emitter fell 70 mV below its mean at the RF trough. The IF capacitor was split into 140 fF across the collectors and 280 fF from each collector to vcc, which keeps the differential pole near 1 GHz and cuts the common-mode RF to 45 mV. The LO buffer loads went from 360 to 320 ohm (s = 0.177 V at tt), and the 0.07 V rppd step of the level-shift string was removed, so the quad bases sit 0.16 V below the IF common mode. The largest quad VCE is now 1.346 V at slow_cold.

## IF buffer

**The operating point failed at fast_hot.** ngspice reported that the npn13G2 temperature limiting function received NaN, and gmin and source stepping both failed. The self-heating network diverges during the first Newton iterations from the all-zero start. Every bench now sets `.option rshunt=1e12`, which puts 1 Tohm from every node to ground and lets the operating point converge, with no visible effect on any figure.

**The IF followers took 0.36 of the noise factor at tt, against 0.1 planned.** The shares of the follower's noise terms were read from the raw file of `signoff sim signoff/diamble.toml noise --corner tt` and averaged over the 64 phases. Each Nx=1 follower took 0.178, of which its base resistance took 0.082 (intrinsic 0.054, extrinsic 0.028), the rbp entry 0.038, the emitter resistance 0.030, the collector shot noise 0.026 and the base shot noise 0.003. The collector resistors and the sink feeds took less than 0.001. The base resistance, about 108 ohm at Nx=1 and in series with the IF signal, is the largest term, and the rbp entry is an artefact of ngspice (see the noise bench below). Followers of Nx=2 and Nx=4 were simulated with the same bench at tt. The follower share fell to 0.21 and 0.125 and the NF to 6.68 and 6.60 dB, against 6.84 dB. The gain from half the source EMF rose by 0.15 and 0.24 dB, because the follower's output resistance into the 1 kohm half-load fell, and the share of the IF sinks fell from 0.047 to 0.018. Nx=4 was kept, at 0.25 mA per Nx. Its emitter sits 60 mV higher, so the follower VCE at tt fell from 0.90 to 0.84 V. The noise bench gave these NF figures at each corner, with the core extracted.

| Corner | NF, Nx=1 (dB) | NF, Nx=4 (dB) |
|---|---|---|
| tt | 6.838 | 6.597 |
| slow_cold | 6.367 | 6.039 |
| slow_hot | 7.489 | 7.267 |
| fast_cold | 6.126 | 5.837 |
| fast_hot | 7.287 | 7.086 |

`signoff run signoff/diamble.toml` with Nx=4 (2026-12-24 03:17 UTC) ended in SIGNOFF OPEN, with only iip3 and model_gain open. Each row's worst figure is set beside that of the whole run of 2026-12-24 02:27 UTC, before the change.

| Row | Nx=1 | Nx=4 |
|---|---|---|
| function (dB) | 79.38 at slow_cold | 79.00 at slow_cold |
| gain (dB) | 13.85 at fast_cold | 14.03 at fast_cold |
| nf (dB) | 7.489 at slow_hot | 7.267 at slow_hot |
| s11 (dB) | -20.68 at fast_cold | -20.68 at fast_cold |
| p1db (dBm) | -10.32 at fast_cold | -10.34 at fast_cold |
| vce (V) | 1.391 at fast_hot | 1.391 at fast_hot |
| idd (mA) | 6.853 | 6.857 |
| lo_leak (dBm) | -76.04 | -76.04 |

## Noise bench

**Every npn13G2 showed an rbp noise entry about 1.3 times its re entry.** The VBIC noise code of ngspice 45 evaluates the thermal noise of the parasitic base resistance RBP between the nodes of the emitter resistance, with RBP's conductance, so it acts as a second emitter-resistance source of RE^2/RBP, which is 1.3 RE in the kit's model. A lone Nx=1 follower at 1 mA into 1 kohm was simulated with a copy of the kit's model whose RE was doubled, and its rbp entry grew 3.8 times while its re entry grew 1.9 times, as that reading predicts. In the model RBP lies in the base of the parasitic substrate PNP, not in the emitter. Read from the raw file of the noise bench at tt, with each front-end entry scaled by its own 2.4 GHz ratio as the bench scales the devices, the rbp entries of every npn13G2 add 0.31 to the noise factor (0.25 with Nx=4 followers), about 0.25 dB. The estimate and the budget still hold them, because the noise bench takes each device's total as ngspice gives it.

**The source resistor's noise was not at 290 K.** A resistor given `temp=16.85` in ngspice 45 takes its resistance at 16.85 C but its thermal noise at 290 K plus the nominal temperature in degrees (317 K at the default 27 C), so the pad test read 6.21 dB for 6.11 dB. The source is now offset from the corner temperature with `dtemp`, which the pad tests show to give exactly 290 K. The noise code checks the simulated source noise against 4kT0R|g|^2 and fails beyond 1%.

**The raw file reader refused the noise plots.** The kit's PSP MOS model writes its flicker entry twice under one name. The reader now keeps a repeated name but refuses to look it up, so no value is silently taken from either copy. The device totals that the noise figure uses are unique.

## Compression headroom

**The quad's comment gave a 2.9 mA compression peak where the simulation gives 4.3 mA.** The comment came from the plan's hand estimate, which took the pair's current as its DC share plus the RF peak and left out the dips at each LO crossing. In the compress bench at tt the CE-side on device peaks at 4.3 mA (2.2 mA per Nx) at -10 dBm and the CB-side at 3.1 mA. The comment now gives the simulated figures.

**The CE-side quad pair runs dry 2 to 4 dB below the 1 dB point at every corner.** At -30 dBm its current already swings from 0.84 to 2.03 mA at tt, and with the RF line taken out its dips at the LO crossings reach 0.41 mA below its mean (0.31 to 0.53 mA over the corners), while the CB side dips by 0.06 to 0.10 mA (`signoff sim signoff/diamble.toml compress --corner NAME` on the extracted core). The dips come from the capacitance on tc_n (the CE collectors, the bleed and their wiring), which follows the emitter node down at each crossing. That pair, and not the transconductor, sets the measured 1 dB point. At -20 dBm it keeps 18% (slow_cold) to 35% (fast_hot) of its current, so the quad_headroom row (at least 10%) is met, but at the 1 dB point its share is -2.7 to -1.4%, and the stretch row quad_headroom_p1db is missed. It stays on the pending list. No attempt was made here to reduce the dips, and less capacitance on tc_n or faster switching are the levers.

**The largest VCE at the compression input was 1.70 to 1.85 V against 1.5 V** in the first whole `signoff run` (every corner at 2.625 V). The 1 dB point was at -9.5 to -10 dBm, and the largest VCE is read at the first step past it (-8 dBm). Two devices set it. The CE cells carried 3.0 mA, of which the bleed took 1.5 mA. The quad emitters ride at twice the LO frequency, and the three Nx=10 CE devices put about 0.5 pF on tc_n, so the ripple swung the CE-side pair from 0.72 to 2.36 mA even at -30 dBm. That pair reached zero near -14 dBm, and for the rest of each RF trough the bleed's excess current pulled tc_n up towards vcc (1.67 V at -8 dBm). With the CE emitters at 0.08 V, all of that rise reached the CE's VCE (1.65 V). The IF followers reached 1.73 V, because their VCE carries the whole IF swing (0.34 V per side at -8 dBm) and the RF common mode and 4.65 GHz content left on the quad collectors, which the 465 ohm collector resistors turned into collector swing.

Four attempts were made, each simulated at tt with the compress bench and the worst corners after.

1. The followers were stiffened (1.0 mA each, 280 ohm rsil) and each collector resistor was bypassed with 3 pF to vcc. The followers fell from 1.73 to 1.67 V at -8 dBm. The CE cells were unchanged, so the row was still missed (1.76 V at tt).
2. Three Nx=4 CE cells replaced the three Nx=10 cells, a shared 83 ohm under the cells (bypassed by 20 pF) lifted the CE emitters by 0.25 V, the follower collector resistors went to 380 ohm with one 6 pF across the two collectors, and the quad's IF capacitance moved to 0.8 pF from each collector to vcc and 0.1 pF across (pole near 600 MHz). The followers fell to 1.42 V and the common-mode RF on the quad collectors from 0.105 to 0.039 V. The CE got worse (tc_n 1.94 V at -8 dBm), because with less capacitance on tc_n the node rose faster while the ripple in the pair current fell only from 0.56 to 0.39 mA peak. Failed at tt.
3. The CE was cut to 2.0 mA in two Nx=4 cells and the bleed to 0.5 mA, so both pairs still carry 1.5 mA but the bleed has less excess to lift tc_n with once the CE runs dry. Failed: 1.55 V at tt and 1.74 V at fast_cold, still set by the CE. fast_cold sits highest because its smaller rsil drop lifts the quad emitters.
4. The CE carries 1.8 mA in two Nx=4 cells at 0.225 mA per Nx, with 40 ohm per cell over a shared 222 ohm bypassed by 20 pF, which lifts the CE emitters to 0.43 V. The replica runs at the cells' density (1:8, 225 uA). The bleed is four 17.1 kohm units (0.3 mA). The largest VCE is 1.36 V at tt and 1.41 V at fast_hot (a CE cell), so the row is met. The 1 dB point moved from -8.8 to -9.9 dBm at tt, because the CE now reaches its own cut-off soon after the pair, the gain fell by 0.5 dB and the noise figure rose by 0.3 dB. The CE's smallest VCE at small signal is 0.43 V at slow_hot and 2.375 V, close to the 0.4 V floor of the model's fitted range, and it dips to 0.36 V at -14 dBm there.

A stale save line for the third CE emitter was left in the compress deck after attempt 3 and was removed.

**The headroom was read from the emitter currents.** The quad's emitter currents also carry base current and the base-emitter junctions' displacement current at each LO crossing, which never reach the loads, so the printed shares were about 2 points high at -20 dBm (18.4% where the collectors kept 15.9% at slow_cold) and below zero at the 1 dB point where the collectors stay at zero. The compress bench now reads the collectors, and the bleed from its own units.

**Attempts on the CE-side pair's headroom at the LO crossings.** The target was 25% at -20 dBm at every corner on collector currents, where the drawn design kept 15.9% (slow_cold) to 33.3% (fast_hot), with the largest VCE at or under 1.45 V and every other figure within its budget. Each lever was first tried on edited copies of the extracted netlists (the levers table of doc/verification.md).

1. Met. The bleed carries 0.15 mA through two rppd units of 0.5 um by 32.75 um (17.1 kohm each), with a dummy on each side, in place of 0.3 mA through four 1 um by 65.5 um units. Both the smaller bleed and its smaller area help, because the CE-side pair then carries 1.65 mA and the capacitance on tc_n falls from 73.5 to 58.4 fF at tt (the bleed's own share from 18.6 to 3.2 fF). The compress bench at fast_hot and 2.625 V gave 43.5% with the largest VCE at 1.271 V (on an IF follower, where it had been 1.393 V on a CE cell), then 27.2% at slow_cold, then 27.2% (slow_cold) to 43.5% (fast_hot) at every corner. The whole `signoff run signoff/diamble.toml` met every row of the specification at every corner (the branch table's own row was missed until the table followed, below): gain 14.05 dB, NF 7.34 dB (slow_hot, against 7.26), S11 -20.67 dB, P1dB -9.86 dBm (against -10.32), largest VCE 1.394 V (fast_cold at 2.625 V), Idd 6.856 mA, LO at the RF port -74.8 dBm. The pairs no longer carry the same current (1.5 and 1.65 mA), so about 0.08 dB more noise of the LO path reaches the output. No second attempt was needed.

**A lever that failed: the bleed into tc_p.** Feeding the bleed into the CB side's emitters gave the CE-side pair its whole 1.8 mA and 33.5% at slow_cold, but the pairs then carried 1.2 and 1.8 mA, and the noise of the LO buffer and source, which a balanced quad cancels, reached the output. The noise figure rose from 7.26 to 7.98 dB at slow_hot, past the 7.5 dB budget. Raising the CE to 2.1 mA failed the same way in part (7.37 dB, and 0.25 mA more supply current).

**The compress bench first read the bias's reference as zero.** PSP's ids is the channel current's size whichever end the netlist calls the drain, and the extractor turns some fingers round, so a finger with its drain on ground cancelled its twin. The bench now takes each finger's direction from the end that lies on its rail, and fails on a finger with neither end on a rail. The LO buffer's tail was also read into the buffer rather than out of it on the first run.

**The current table fell short of the whole mixer's figures.** The LO buffer's and the bias's entries came from their own benches, with the LO at rest or the RF silent, and the core's from the compress figures without any margin, so the first branch_table_margin figures were -0.3% (the tail, 1.108 against 1.104 mA) and, once the bleed changed, -6.9% (a quad collector at 0.887 mA against 0.833). Every entry is now the larger of its cell bench's figure and the compress bench's largest step mean over every corner at its own supply and at 2.625 V, rounded up. The drawn layouts did not change.

## Core layout

**The first drawn core failed DRC on TM1.b and LVS on a missing capacitor plate.** The TopMetal1 lead of the right-hand IF capacitor (ifc_n to vcc) was drawn 1 um short of its plate, because the script took the plate's near edge with the wrong sign for a capacitor on the right of its riser. The lead is now drawn 1 um into the plate on either side.

**Narrow via stacks failed M2.d and M3.d (minimum area 0.144 um2).** A one-column stack of the kit's via PCell leaves its inner metals at one via's size. Every stack now gets a 0.5 x 0.6 um pad on each inner metal.

**The quad's bases could not be swapped in the layout without a short.** The bases were first joined by Metal1 straps on either side of the quad, so a base drawn to the other strap crossed the other column's base bar. Both LO nets now run as Metal3 tracks between the two rows, and each base drops onto the track of its net. The planted LO polarity fault can then patch the schematic and the layout together and still pass LVS.

**The ground end of the CE's shared 222 ohm was drawn for less than its current.** Its 1.0 um Metal2 stub and 2 x 2 Via2 stack carried the whole CE current (1.92 mA mean at fast_hot up to the compression input) against 2 mA and 1.6 mA, and the 2 um Metal3 ground track carried 3.9 mA against 4 mA. Every stub, stack and track had been drawn at a fixed size chosen without its current. Every wire and via stack of a DC path is now drawn through one helper in layout/draw.py, which takes its current by name from layout/currents.py and stops `make layout` when the kit's current density is exceeded. The xrds end is now 1.5 um with a 4 x 2 Via2 stack, and the ground track 3 um.

**Two resistor pins carried their current along 0.3 um of Metal1 to a short via row.** The R_S and xrds pins carried 0.76 and 0.68 mA along themselves to a centred row of eight Via1, where the kit rates Metal1 of 0.16 to 0.36 um at 0.36 mA (IHP SG13G2 process specification, maximum current densities). Those pins now have vias across their whole width under a Metal2 bar as wide as the stub, and the rsil load ends got the same bar, because a centred row of seven put 93% of its rating on the row's 0.2 um Metal2.

**Two layout runs at once crashed in the kit's PCell library.** With both circuit faults patching the layout script, signoff built the two patched copies side by side, and one build stopped with a missing /tmp/bondpad_code_pre.py. The kit's library writes its preprocessed modules under fixed names in the temporary folder and deletes them after loading, so one run deleted the other's file. layout/draw.py now gives the library a temporary folder of its own run before loading it, and four runs at once draw the core.

## Leaf cell layouts

**The LO buffer's tail coupled unequally to its outputs.** In the first drawing the tail link from xry ran down the right side and crossed under lb_p's exit, so the extraction gave the tail 0.68 fF to lb_p and 0.42 fF to lb_n. The tail link now runs up the axis in Metal3, the centre-tap trunk in Metal4, and the tail leaves at both edges. The two couplings are 0.468 and 0.460 fF, and the two load currents agree within 3 nA.

**The LO buffer and the IF buffer were drawn larger than they need.** The LO buffer's termination lay flat and set its width (2,666 um2); both halves now stand upright under the pair (1,912 um2). The IF buffer's 107.9 um rsil collector resistors were taller than the 6 pF capacitor and the follower row (9,001 um2); each is now two 53.95 um halves in series beside the capacitor (6,493 um2). LVS adds the series lengths and still refuses a wrong one (50 um halves read 100 um against 107.9 um). The second pair of contact ends adds about 4.5 ohm to each 380 ohm resistor, so the followers' VCE falls by about 4.5 mV.

**The bias bench misread its errors.** ngspice has no two-argument max, and `compose ... values` read "-1.29 -0.76" as one subtraction, so slow_hot read 2.82% where the largest error was 1.30%. The bench now composes the magnitudes and takes vecmax. An ammeter on the bias's ground pin read zero, because ngspice takes gnd for node 0, so the ground current is the sum of the other pins' currents.

**The bias's junction areas assumed one unbroken device.** The schematic gave each mirror device the source and drain areas of one multi-finger transistor with end strips, but the drawn rows are two-finger units that share their source strips with their neighbours. Every device now has the areas of its units (3.8 um2 of area and 20.76 um of perimeter per unit, source and drain alike).

**The models configuration named the core's children as schematics.** With every cell drawn, `signoff sim` still named the transconductor, the quad and the bleed as simulated from their schematics, because the command benches listed them in their cells. A listed cell's schematic carries the subcircuits under it, so the benches now list only the four drawn cells, and the three children stay in the library for the core's LVS. A drawn cell that gives `parasitics` beside an empty layout also stops `signoff sim` ("has no layout"), so the leaf cells take the default and `make views` can take their layouts away with `-D NAME_gds=`.

**The noise bench ran out of memory with the bias drawn.** ngspice keeps every plot of a run to its end, and with the drawn bias's 104 MOS fingers each .noise plot holds many more contributors, so one noise run at slow_cold grew to 5.6 GB and the kernel stopped it when `make noise-budget` ran five corners at once (24 GB). The deck now destroys each phase's plots once they are written to the raw file, and a noise run stays near 0.2 GB with the same figures (6.5892 dB at tt).

## Benches on the extracted core

**The CE emitter nets of the extracted core had no names.** The two CE cells are alike, so LVS could not tell ce_e1 from ce_e2 and left both nets with the names of signoff's emitter labels, and the CE cells lost their schematic names. The noise bench's net rules then put the CE cells in no block. The layout now labels every inner net that a testbench reads (the CE and CB emitters, the bases and ce_s) with its schematic name.

**The noise bench put the loads' dummies in the bleed.** The shorted rsil dummies beside the loads touch only vcc, and the bleed's rule took every device on vcc. The bleed's rule now needs tc_n, and the shorted dummies of the bleed and the loads form a group of their own. Their share is zero.

**The core's match bench drove the quad bases from an ideal switch.** A tanh current pair switched the LO buffer's loads in place of the buffer, which the specification does not allow between the IP's blocks. The bench now runs the LO buffer itself from the 100 ohm LO source, with its tail from a 1.1 mA source, and the core's S11 moved by under 0.1 dB (-25.1 dB at tt, -20.8 dB at fast_cold, from `signoff sim signoff/core.toml match --corner NAME`).

## Verilog-A model

**The first model read 6.0 dB more gain than the transistors.** The loads were fitted from a floating differential test current, which sets the voltage across the collectors to the differential impedance times that current. The quad steers its current between the two collectors, which is a floating source of half of it, and the first model drove the load node with the whole current. The load now takes half of the commutated current, and the gain error fell from 6.04 dB to 0.02 dB at tt (`signoff sim signoff/diamble.toml model --corner tt`).

**The model did not follow a slip in the top level.** The block benches typed their own copy of the top level's blocks and wire loads, so a slip in spice/diamble.sp moved the transistors but never the fitted model, and the IF wire-load fault was caught only because the copy stayed clean. The benches now copy the body of the diamble subcircuit through the netlist parser and rename only the nets that they hold.

**The quad's shares were fitted as magnitudes.** Under the LO polarity fault the transistors read 3.62 dB at tt and the model 15.78 dB. kp and kn are now fitted with their sign, from the phase of the IF line at the collectors against the test current and the LO at the bases, and a residual phase within 30 degrees of 90 stops the bench. Under the same fault the model reads 4.19 dB at tt (`signoff sim signoff/diamble.toml model --corner tt` in a patched copy). Its gain error there is 0.57 dB, because the faulted gain is the difference of the two branches, which magnifies each branch's small error about 3.7 times. No change was made for it, because the 0.5 dB row holds the clean circuit.

**The IF wire-load fault was no longer caught.** Once the benches read the top level, that slip moved the model with the transistors (gain error 0.014 dB at tt) and its 14.95 dB gain met the gain limit, so no row caught it. It was replaced by the mistyped quad load (11.4 um typed for 114 um), which the gain row catches at every corner with more than 8 dB to spare and which the model follows within 0.05 dB.

**The test current read 0.05% low.** Its phasor was taken from the 5 ps record, where linear interpolation loses that much at 2.4 GHz. It is now read on its own 0.25 ps grid.

**The transistors' two-tone test stopped at slow_cold.** After the core's DC paths were resized, `make model-check` read an IM3 slope of 3.151 at slow_cold, just outside the 3 +/- 0.15 that the bench takes as weakly nonlinear, so it gave no IIP3 there (the other four corners read -0.11 to +0.21 dBm). The top tone pair at -21 dBm each peaks about 5 dB under the 1 dB point, where the CE-side quad pair at slow_cold already dips furthest. The earlier run's slope at this corner was not kept, so the change that crossed the tolerance is not known. The sweep and its tolerance were kept, because they are the model's own test, and the corner stands as a listed miss in doc/verification.md.


## The macro

**The CE emitter nets lost their names again in the macro.** The core's own extraction named them from the labels in its top cell, but the macro's top cell labels only its pins (Magic's `port makeall` turns every top-cell label into a LEF pin), so the match, which cannot tell the two mirror-image CE cells apart, left both nets as `emitter` and `emitter_` and both devices unnamed. The operating-point bench, which printed xtc_ce_e1 by name, and the noise bench's net rule for the CE branch stopped on the macro. Both now take the CE cells' emitter nets from the devices that the roles find by their collector, base and emitter nets (`ROLE_NODES` in benches/op.py; the CE branch's own nets in benches/noise.py).

**Every bench stopped on the flat netlist.** The compress, noise, op and crossing benches looked a block up by its instance, and the macro's extraction is one subcircuit with no instance in it (finding 38). measure/netlist.py now picks each block out of the flat subcircuit by its nets: the nets that the extraction names with the block's prefix (xcore_), the top-level nets that only one block touches, and unnamed nets joined to them through a device. tests/test_flat_macro.py writes the schematic top level as a flat extraction and checks that every block has the same devices on the same nets, and the same roles, on both views.

**The loads went to the IF buffer.** The first rule for a device on shared nets only (vcc and ifc_p) gave it to the first block that held devices of its model on nets of its own. The core's rsil loads touch no net of the core's own, while the IF buffer's rsil touch its collector nets, so the noise bench put the loads' noise in the IF buffer (share 0.658 against 0.126, and the quad's 0.298 against 0.829 at tt). The rule now looks for a device of that model on the same ports in each block's own definition, which puts the loads in the core and the bias's shorted dummies in the bias; the shares then agree with the leaf view within 0.001.

**Floating metal stopped the block picker.** Signoff ties each floating net of an extraction to ground through 1e15 ohm (Rfloat0 and on), and the macro has such nets that no block's device reaches. A net that no device joins to a block is now wiring, which only a plain resistor or capacitor may touch, and the terminal-current code takes the floating ties as carrying none.

**The rf pin stopped 0.1 um short of the LEF's edge.** Magic grows the core's implant 0.1 um past the layout's edge, so the abstract was 238.13 um wide while the rf pin ended at 238.03 um, and a router would not have reached it. The macro's right edge now lies 0.47 um past the core, where the rf pin ends.

**The load branch outgrew its entry on the macro.** With the wiring between the cells extracted, one load read 1.74002 mA at fast_cold against 1.740 mA in the current table, and branch_table_margin read -0.0012%. The entry is now 1.741 mA; the drawn wires did not change.

## The macro on a package

**The first package bench saw no ground inductance.** With each block on a ground node of its own behind its straps and bonds, S11 read -24.2 dB at tt with the pins beside rf and with the top-edge pin alone, and again with an ideal vcc, where the macro with 0.78 nH in series with its one gnd node had read -16.2 dB. ngspice takes every node named gnd for node 0, inside a subcircuit too, so every device on a block's gnd port sat on the ideal ground whatever node the instance gave it. The package benches now rename gnd inside each subcircuit of the supplied netlist before they place the blocks, and fail if the new name is taken. The top-edge pin alone then read -16.9 dB at tt and the pins beside rf -37.9 dB, with the bias as its schematic (-D bias_gds=) before it was redrawn.

**Decoupling at the core made S11 and the gain worse.** The vcc bond and straps moved S11 by 1.0 dB at tt (with the bias as its schematic; 1.2 dB on the drawn bias), so a capacitor from vcc to gnd was tried at the core. With the bonds and straps of both rails it resonates near the RF band: 5 pF took S11 to -17.4 dB and the gain down by 2.3 dB, and 20 pF with an ideal vcc took S11 to -7.6 dB. No decoupling is drawn (doc/verification.md, the macro on a package).

## Power-down

**The plan sank the reference and no bench would have seen it.** The plan clamped iref to gnd in power-down, and every bench fed iref from an ideal source returning through node 0, so the off current would have read leakage alone while a reference made from the same supply went on drawing 100 uA through the clamp. The reference is stopped instead: the application switches it with en, every bench draws it from vcc through a source that en scales, and the off current counts it (design review, row 46).

**A 25 ps step stopped the turn-on transient at slow_hot.** ngspice stopped on a time step too small, and 30 ps misread windows on the rise. The turn-on bench runs at 20 ps, which reads the IF line within 0.02 dB of a 2.5 ps step at tt and of a 5 ps step at slow_hot and fast_cold, in every window above half the settled level (the comment in benches/turn_on.sp).

**The model bench stopped under the planted faults.** The model's turn-on time constant was first fitted on the IF pins' line of a 1 us turn-on transient on the blocks, with a first-order fit of its rise. Under the copied IF inputs the line at the IF pins cancels, so no window lay on the rise, and under the swapped LO polarity the CB and CE branches partly cancel, so the small line that is left overshot or had not settled within 0.05 dB by 1 us (four corners of five). `make model-faults` found the bench stopping in 9 of its 20 runs, with no model figure printed, so those faults were caught only by the bench's stop. The model now takes only the turn-on time, read between the quad collectors on a 2 us record with no fit, which gives the same 0.621 us at tt on the clean design. On patched copies at tt the copied IF inputs then read a model conversion gain of -71.1 dB and the swapped LO polarity 4.30 dB, both under their row's 6 dB, with the figures printed (`signoff sim -j 1 signoff/diamble.toml model --corner tt`, 2026-12-25).

**The CE cells conduct with more than 1.5 V across them while en falls; not fixed.** When en falls, the NMOS mirror's gate is clamped at once and the LO tail stops, so the quad emitters, which are the CE collectors, rise toward vcc within nanoseconds, while each CE base discharges through its 8 kohm feed. A scratch copy of the off bench with en falling, run on the macro at 2.625 V at every corner, read each CE cell carrying 0.45 to 0.63 mA at most while its VCE was over 1.5 V, with more than 10 uA for 18 to 49 ns (the turn-off table of doc/verification.md). The stable state is safe (the power-down table of the datasheet), and the excursion lasts tens of nanoseconds per turn-off, but it lies past BVCEO with current flowing. A lever, not tried, is the order of the clamps: stop the CE bases before the tail, for instance by clamping the NMOS gate through a filter of a few hundred nanoseconds while the replica feeds are clamped at once. No row covers the turn-off, and the datasheet says so.
