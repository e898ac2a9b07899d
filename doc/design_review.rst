Design review
=============

The plan was read for faults before any design work, by readers who had no part in it. Each reading looked for faults in ordinary operation, at the limits and against the budgets, with hand calculations and no simulation, and reported only the faults that it could show with a failing case. A second reading of the plan added two cases on the noise estimate, a reading of the layout and model plan added rows 17 to 21, and a reading of the parts changed with the model (the Nx=4 IF followers, the model and its bench and fault, the noise budget and its transient) added rows 22 to 27. That reading also ran four short simulations of its own. A reading of the drawn core and the model, with the stored raw files of a whole run and two short simulations, added rows 28 to 32. A reading of those repairs added rows 33 to 35 and a row on the current table, and a reading of the headroom and macro plan that followed added rows 36 to 40. A reading of the drawn blocks and the macro added rows 41 to 43, a reading of the plan for the package, power-down and the quadrature pair added rows 44 to 48 (row 47, on the quadrature pair's run time, comes with that pair), and the README's first command, tried on a fresh clone, row 50. The table keeps each finding, the fix taken into the design, and the test or run of this project that covers it. A run named here is ``signoff run signoff/diamble.toml``, whose figures the README's results table copies.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The LO pins were AC-coupled on chip, so every frozen-LO operating point was the same balanced quad, c1 was zero and the noise figure infinite at every corner.
     - high
     - The LO pins are DC-coupled through a centre-tapped 100 ohm termination, the testbenches use a floating LO source, and the noise code fails when the frozen gains keep one sign.
     - nf row at every corner; ``test_gains_without_sign_change_fail``
   * - 2
     - A CB stage at 2.5 mA with R_E = 120 ohm presents 15 ohm, so S11 was -5.6 dB at tt and -4.9 dB at fast_cold.
     - high
     - CB at 1.5 mA behind a 34 ohm rppd R_S and R_E = 167 ohm. The CE carries 1.8 mA, of which the bleed supplies 0.3 mA, so both quad pairs carry 1.5 mA (the plan's 3.0 and 1.5 mA were changed for headroom, see row 9).
     - s11 row at every corner (worst -21.8 dB at fast_cold)
   * - 3
     - Noise cancelling with R_E on the input needs gm_CE = 1/(50 ohm || R_E), not 1/50 ohm, so the plan left 2 dB of gain and 1.4 dB of noise figure unused.
     - medium
     - gm_CE = 26 mS from two degenerated CE cells.
     - the noise bench's cb_branch share after cancelling, printed at every corner
   * - 4
     - The DSB normalisation was ambiguous by 6 dB, and a static pad has c1 = 0, so the pad test could not run through the DSB path.
     - medium
     - c1 is the complex Fourier coefficient of the frozen gains, and a static two-port takes the single-sideband path.
     - ``test_static_pad_27c`` (6.11 dB) and ``test_commutated_pad`` (7.02 dB)
   * - 5
     - Sixteen uniform phases put two samples on the LO crossings, where the quad's noise peaks, and the estimate moved by 0.9 dB with the grid's offset.
     - medium
     - 64 phases uniform in time, offset by half a step.
     - the noise bench prints the 32-phase estimate beside the 64-phase one (6.80 and 6.79 dB at tt, within 0.01 dB at every corner)
   * - 6
     - A 20 ns window leaks the tones at 2.40 and 2.42 GHz into the IM3 bins at 130 and 190 MHz, so IIP3 read about 20 dB low.
     - medium
     - Two-tone records are read over whole 100 ns windows.
     - ``test_known_levels`` and ``test_window_not_whole_100ns_fails``; the model's two-tone bench comes with the model
   * - 7
     - The headroom table ignored the rsil spread and temperature coefficient and the -15 dBm input, so the CE, the quad and a follower came within 0.05 V of breakdown at the extreme corners.
     - medium
     - Quad bases at d + delta below vcc with d in rsil, the LO buffer's input bias from the same string, rsil collector resistors in the followers.
     - vce row at 2.625 V at every corner; the operating-point table of doc/verification.md at tt
   * - 8
     - A stress bench at -20 dBm, below the design's compression input, read the VCE 0.07 V low.
     - medium
     - The largest VCE is taken in the compress bench, in every step up to and including the first step past the 1 dB point.
     - vce row
   * - 9
     - At -15 dBm the CE-side quad pair kept only 0.18 mA at the RF trough and cut off before the compression target.
     - medium
     - Both quad pairs at 1.5 mA. The simulation showed that the twice-LO ripple at the quad emitters still brings the CE-side pair to zero near -14 dBm, after which the bleed's excess current lifted the CE collectors to 1.65 V. The CE now carries only 0.3 mA more than its pair, so the bleed has little excess once the CE runs dry, and the CE emitters are lifted to 0.43 V.
     - p1db and vce rows; the compress bench prints the smallest current of each quad pair at the compression step
   * - 10
     - The CI budget left out the leak samples and the faults' reruns, and a compress bench made of separate runs would take 20 minutes per corner.
     - medium
     - One stepped transient for compression, each bench timed at typical, and the planted fault aimed at the convert bench.
     - the CPU-time table in doc/verification.md; the whole run takes a few minutes on eight cores
   * - 11
     - The drawn core needs an analog configuration with a locked limits file of its own name, which the project cannot write.
     - high
     - The core's limits are locked before the layout work starts.
     - signoff's lock check on the core's configuration, when the core is drawn
   * - 12
     - A bleed node fed from a PMOS source closes a differential noise loop through both bleed resistors, a share of 0.2 instead of 0.06, and the bleed was scaled by the front end's ratio although it injects after the front end.
     - low
     - Bleed from vcc through four 17.1 kohm rppd units, not scaled.
     - the noise bench's bleed share (0.015 at tt), outside the front-end set
   * - 13
     - The R_E share was 0.51 at 120 ohm, not 0.45.
     - low
     - R_E = 167 ohm.
     - the noise bench's r_e share
   * - 14
     - ngspice evaluates the source resistor at the corner temperature, so a noise figure quoted against it reads 0.9 dB low at 85 C.
     - medium
     - The bench source is held at 290 K. In ngspice 45 ``temp=`` on a resistor does not set its noise temperature, so the source is offset with ``dtemp``.
     - ``test_static_pad_85c`` and ``test_source_given_instance_temp_is_caught``
   * - 15
     - The noise estimate scaled the front end's noise to 2.4 GHz but left g_k and c1 at 150 MHz, so a front end that passes 1 dB less at 2.4 GHz read 1 dB low. One ratio for every contributor also fails for internal noise: a 2 kohm bias feed behind 1 pF looks like 430 ohm at 150 MHz and 2 ohm at 2.4 GHz.
     - medium
     - Each frozen gain is scaled by the source's own ratio across the quad emitters, and each front-end device by its own ratio from .noise across tc_p and tc_n at both frequencies. The code checks that the source's noise ratio equals the square of its gain ratio.
     - ``test_front_end_loss_reads_one_db_worse``, ``test_each_contributor_takes_its_own_ratio`` and ``test_source_ratio_must_match_gain_ratio``; nf row at every corner
   * - 16
     - The plan's 85 C pad test expected 6.0 dB, which only code with the source at the simulation temperature reads. Correct code reads 6.7 dB (F = 1 + 2.98 x 358/290).
     - medium
     - The pad test expects 6.7 dB within 0.2 dB, with the pad at 85 C and only the source at 290 K.
     - ``test_static_pad_85c`` (6.70 dB)
   * - 17
     - The 20 pF bypass under the CE cells and the bias's two 20 pF gate filters were each one cap_cmim of 115 x 115 um, over the kit's 5,625 um2 per MIM device (MIM.g).
     - high
     - Each is three 66.4 x 66.4 um units in the schematic and the layout, with no m=.
     - drc of ``signoff run signoff/core.toml`` and of ``signoff run signoff/bias.toml``, where the bias's six 66.4 um units are drawn (zero errors in both)
   * - 18
     - Once the core is one flat extracted netlist, probes and noise groups by schematic path match nothing, so nf, p1db and vce become checks that can't run.
     - high
     - The benches reach the core only through its ports and the inner nets that the layout labels. compress and op name every npn13G2 by the nets that it touches, and the noise bench assigns each contributor to a block by its nets. Every bench ran once on the extracted core and once with ``--schematic`` before the swap.
     - every row of ``signoff run signoff/diamble.toml`` on the extracted core; ``tests/test_noise_blocks.py`` and ``tests/test_roles.py``; the layout views table of doc/verification.md
   * - 19
     - The model's block benches need the quad emitters of the drawn core, which sat inside it.
     - high
     - tc_p and tc_n are ports of the core and are labelled in its layout. A fault inside the core patches the schematic and the layout script together, as the LO polarity fault now does.
     - LVS of the core's configuration; the LO polarity fault of ``signoff/diamble.toml``, caught on the gain row with the core extracted; the model bench, whose block benches hold and feed tc_p and tc_n of the extracted core at every corner
   * - 20
     - A CE degeneration at half value moves the CE's IIP3 by less than the 10 dB margin, so it would not be caught as the model's fault.
     - medium
     - Withdrawn by row 30. The first model fault was a slip that the fitted blocks could not see (1 pF typed for 10 fF on both IF wire loads of the top level), so it moved no figure of the model.
     - replaced by the mistyped quad load of row 30
   * - 21
     - A 10% balance rule between tc_p and tc_n protects nothing measurable, because the devices alone load tc_n with about 36 fF against 5 fF on tc_p.
     - low
     - Dropped. The two nets are drawn short and mirror-image, and doc/verification.md gives their extracted wiring capacitance.
     - lo_leak and vce rows on the extracted core
   * - 22
     - The source-noise transient's standard error was 0.38 dB, so its "agree within twice the error" (0.76 dB) would also pass an estimate with no LO-harmonic folding (0.73 dB of the source's share at tt), and ``make noise-check`` never failed.
     - medium
     - Eight seeded records run side by side and their segments are pooled, and ``make noise-check`` fails when the transient and the estimate differ by more than 0.3 dB. The page gives the folding's share in units of the standard error.
     - ``make noise-check`` (doc/noise_budget.md)
   * - 23
     - The README said its tables came from a run "on the sources of this commit" without checking, and they still showed the run made before the IF followers changed.
     - medium
     - The README generator compares the run's input hashes with the tree and names every file that differs. The README and the datasheet are regenerated from the last whole CI run.
     - ``make readme``; the stamps of the README's generated blocks
   * - 24
     - The noise page labelled 20 log10(2 abs(c1)) as the conversion gain from the RF port. It is the gain from half the source EMF, which differs from the gain row by the port's mismatch (up to 0.7 dB at fast_cold).
     - low
     - Relabelled on the page and in the code.
     - doc/noise_budget.md
   * - 25
     - The model's branch bench held the quad emitters at their LO-off voltage, about 0.1 V below their mean in the running mixer, so the CE was fitted at a lower VCE than it works at.
     - low
     - The branches are held at the quad emitters' mean voltage with the LO running, read from the quad bench. The model's IIP3 at tt moved by 0.07 dB, because the branches compress by running out of current, not by VCE.
     - model bench at every corner; ``make model-check``
   * - 26
     - The two-tone sweep reached -18 dBm per tone, whose envelope peaks 2 dB under the P1dB, and nothing checked the free slopes, so the model's 1 dB of pessimism against the transistors held only on average over the sweep.
     - low
     - The sweep runs from -33 to -21 dBm per tone, and the model bench fails when a free slope departs from 1 or 3 by more than 0.15. ``make model-check`` runs the transistors' two-tone at every corner, and doc/verification.md sets both IIP3 figures side by side.
     - model bench at every corner; ``make model-check``
   * - 27
     - With Nx=4 followers the followers' smallest VCE at the compression input is 0.36 V at slow_hot, under the 0.4 V floor of the plan, and no bench printed it.
     - low
     - The compress bench prints the followers' smallest VCE and largest forward VBC. The VBC stays at 0.42 V, as with Nx=1, so the lower VCE is the larger device's lower VBE and not a deeper saturation. The 380 ohm collector resistors are kept, because cutting them would lift the followers' largest VCE to about 1.42 V at the slow-devices, fast-passives crossing. No row limits this floor.
     - compress bench (``vce_min_follower_v`` 0.363 V, ``vbc_max_follower_v`` 0.424 V at slow_hot, ``signoff sim signoff/diamble.toml compress --corner slow_hot`` on 2026-12-24)
   * - 28
     - The ground end of the CE's shared 222 ohm carried the whole CE current (about 1.9 mA mean at the compression input) through one 2 x 2 Via2 stack rated 1.6 mA and a 1.0 um Metal2 stub at 90% of its rating, and the ground track beside it ran near its limit.
     - high
     - Every wire and via stack of a DC path is drawn through one helper (layout/draw.py, with the check in layout/density.py) that takes its largest mean current by name from the branch table layout/currents.py and refuses a width or via count that the kit's current densities do not allow. The xrds end is 1.5 um with a 4 x 2 Via2 stack, and the ground track 3 um. The helper also found two thin resistor pins carrying current along themselves, which now have vias across their width.
     - ``tests/test_current_density.py`` (an undersized stack and wire refused, an adequate one accepted); ``make layout``, which stops on any refusal; the compress bench's ``i_*_max_ma`` figures, which the table copies
   * - 29
     - The CE-side quad pair ran dry 2 to 4 dB below the 1 dB point at every corner, so it, and not the transconductor, set the compression, and no figure showed it.
     - high
     - The compress bench prints each pair's smallest current as a share of its mean current at -30 dBm, at -20 dBm and at the measured 1 dB point, and the depth of each pair's dips at the LO crossings with the RF line taken out. The row quad_headroom holds the share at -20 dBm at 10% or more, and the stretch row quad_headroom_p1db at the 1 dB point. The documents say which device sets the 1 dB point. The stretch row is missed and stays pending, with shallower dips as the lever.
     - rows quad_headroom (met, 18% at worst, slow_cold) and quad_headroom_p1db (stretch, missed); the compression table of doc/verification.md
   * - 30
     - Neither circuit fault moved a figure of the model. The block benches typed their own copy of the top level, and kp and kn were fitted as magnitudes, so under the LO polarity fault the transistors read 3.62 dB and the model 15.78 dB at tt.
     - high
     - The block benches copy the top level's instances and wire loads from spice/diamble.sp through the netlist parser. kp and kn are fitted with their sign from the IF line's phase. The IF wire-load fault, which the model now follows and no row catches, gave way to the quad loads typed 11.4 um for 114 um, tried on a patched copy at every corner first.
     - the faults check of ``signoff run signoff/diamble.toml`` (both circuit faults caught by gain); ``make model-faults`` and its table in doc/verification.md, with each model figure clean and under each fault; ``tests/test_modelfit.py`` and ``tests/test_netlist.py``
   * - 31
     - At slow_hot and 2.375 V the CE cells' VCE fell to 0.313 V at -10 dBm (0.50 V of forward VBC) and 0.275 V at -8 dBm, under the plan's stated floor.
     - low
     - The plan, the README, the datasheet and doc/verification.md give the real floor and say that the model's branch fits hold up to about -14 dBm at slow_hot.
     - compress bench figures ``vce_min_ce_v`` and ``vce_min_ce_small_v`` at every corner, in the compression table of doc/verification.md; the range itself is now given by row 33
   * - 32
     - The core's own match bench drove the quad bases from an ideal tanh current pair in place of the LO buffer, which the specification allows for no block.
     - medium
     - The bench runs the LO buffer itself from the 100 ohm LO source, with its tail from a bench current source in place of the bias mirror.
     - s11 row of ``signoff run signoff/core.toml`` at every corner (worst -20.8 dB at fast_cold)
   * - 33
     - The documents said that the model's branch fits hold "up to about -14 dBm" at slow_hot, while the CE cells already fell under their 0.4 V floor near -19 dBm there.
     - medium
     - The compress bench prints ``vce_floor_dbm``, the highest RF step up to which every step keeps the CE cells at 0.4 V or more. The sentence on the model's range in the README, the datasheet and doc/verification.md is generated from it at every corner.
     - compress figure ``vce_floor_dbm`` at every corner (-18 dBm at slow_hot); the generated model range blocks of ``tools/readme_table.py`` and ``tools/datasheet.py``
   * - 34
     - The headroom, the dips and the branch currents were read from the quad's emitter currents, which also hold base current and the junctions' displacement current at each LO crossing, so the headroom read about 2 points high.
     - medium
     - The compress bench reads each pair's collector currents for the headroom and the dips, and the bleed from its own units. The documents say that a dip is measured from the pair's mean.
     - rows quad_headroom and quad_headroom_p1db on collector currents (the drawn design before the headroom work kept 15.9% at slow_cold, against 18.4% printed on emitters)
   * - 35
     - Nothing checked that a planted fault still moved the model, so a return of block benches that type their own top level would have left CI green.
     - high
     - A row of the project's own, model_conversion_gain, holds the model's conversion gain at -30 dBm at 6 dB or more at every corner. The planted slip tests/faults/if_inputs_copied.patch names ifc_p for both inputs of the IF buffer in spice/diamble.sp only. Before the macro, the model read -63.2 dB under it and the transistors -64.7 dB at tt (``signoff sim signoff/diamble.toml model --corner tt`` in a patched copy). Since the macro, the transistor benches run the macro's extraction, whose own diamble subcircuit comes first, so the transistors no longer see a slip in the top level (row 43): the model's rows see it, because the model's block benches read the top level's instance lines, and so does the macro's LVS, which compares the drawn macro with that file.
     - the faults check of ``signoff run signoff/diamble.toml``, where the slip must fail ``spec:model_conversion_gain``; the LVS check of ``signoff run signoff/macro.toml``, which on a patched copy failed with ifc_p and ifc_n unmatched (2026-12-25)
   * - 36
     - The stretch row asks for 10% of quad current at the measured 1 dB point, which a class-A branch that compresses by clipping cannot keep, and the bleed makes the CE-side pair run dry before the CE cells clip.
     - high
     - The stretch row stays printed and pending, with the clipping bound from the analysis in doc/verification.md as its reason. The margin work aimed at the share at -20 dBm, at least 25% at every corner on collector currents, and no change brought the 1 dB point lower.
     - the headroom analysis of doc/verification.md (``make headroom``); row quad_headroom, 26.8% at worst on the macro with the redrawn bias (slow_cold, CI run on e8cae64; 26.2% with the first drawn bias, 27.2% before the macro)
   * - 37
     - The levers for shallower dips were rated on the dip, noise and current only, although the capacitance on tc_n holds the CE's peak VCE down when the pair runs dry.
     - high
     - Every lever in the levers table of doc/verification.md (``make levers``) is rated on the largest VCE at fast_hot and 2.625 V as well. Removing tc_n's wiring there read 1.456 V, over the 1.45 V budget. The attempt that was kept ran the compress bench there first, where it read 1.271 V.
     - vce row at every corner (1.396 V at worst on the macro with the redrawn bias, on a CE cell at fast_cold and 2.625 V, in the CI run on e8cae64; 1.397 V on quad 3 at slow_hot with the first drawn bias; 1.394 V, fast_cold, before the macro)
   * - 38
     - Once the macro is listed with its layout, its extraction is one flat subcircuit, so the benches that looked up the core's instance would stop, and the model's block benches could fit only on schematic blocks, since a listed parent hides its children's layouts.
     - high
     - measure/netlist.py picks each block out of a flat top level by its nets, and the compress, noise, op, crossing and model benches run on both the hierarchical netlists and the macro's. The benches that need the leaf cells list all five cells, and signoff then supplies the macro's extraction and the four leaves' own; the model bench fits on the leaves and compares with the transistors on the macro, and prints the view of each in its log. No 'tool:' row was needed.
     - every row of ``signoff run signoff/diamble.toml`` on the macro; ``tests/test_flat_macro.py``; the model bench's log (``model: the block benches fit on core, extracted``)
   * - 39
     - Sizing the macro's vcc and gnd straps from each block's supply current would have left the bias's ground, which returns the LO tail, both IF sinks and its reference legs (about 3.3 mA), rated for its 0.43 mA of vcc current.
     - high
     - The current table has each block's own vcc and gnd current as a branch of the macro (vcc_core, gnd_core, vcc_bias, gnd_bias and the buffers', with the tail, both sinks, ib_cb, ib_ce and iref), and layout/diamble.py sizes each strap and stack from them. The compress bench reads them from the device terminals of each block, on the macro read as 3.63 and 3.92 mA for the core and 0.43 and 3.33 mA for the bias at their worst. The core's ground leaves at its gnd track beside its label, and its tie ring carries none. The buffers' grounds reach only their substrate ties.
     - row branch_table_margin; the current helper's refusal in ``make layout``
   * - 40
     - The first fix planned for row 35, a slip inside a block, could not catch the regression, because the model's block benches take each block from the extracted netlist whatever they do with the top level.
     - high
     - The guarding slip lies in the top level alone. A scratch copy of benches/model.py that read a typed copy of the clean top level showed the slip escaping the new row: under it the model read 15.695 dB at tt, well over 6 dB, while the transistors read -64.7 dB. The gain error row (80.4 dB there) would still have caught that copy, but only through the transistors.
     - the faults check on model_conversion_gain; the escape run (``signoff sim signoff/diamble.toml model --corner tt`` in a scratch copy, 2026-12-24)
   * - 41
     - The macro's only ground pin sat on its top edge, 281 um of TopMetal1 from the core's ground track, while rf entered on the right edge, and every bench tied gnd to the ideal node. With an inductance in series with gnd at tt, the worst S11 read -16.2 dB at 0.78 nH and -9.9 dB at 1.28 nH, and the datasheet said nothing of ground inductance.
     - high
     - Two gnd pins sit beside rf on its edge, joined to the core's ground track by straps of 83 and 97 um, and the top-edge pin serves the other blocks; the LEF gives each as a port of gnd. The package benches place the four leaf cells' extractions under a top level of their own, each block's vcc and gnd through its drawn straps (1 nH per mm) and a bond of 0.5 nH and 0.05 ohm per pin. A row of the project's own, s11_package, holds the worst S11 on it at -10 dB or below at every corner. The first floorplan, run on the same bench, reads -14.8 dB at its worst (fast_cold) against -21.8 dB. ``make ground-sweep`` steps the gnd bonds from 0 to 1.5 nH: the drawn floorplan keeps -10 dB over the whole sweep at tt and at fast_cold, the first floorplan up to 1.02 and 0.93 nH. The vcc bond and straps move S11 by 1.2 dB at tt; decoupling at the core resonated with the bonds and made S11 and the gain worse at every value tried, so none is drawn and the datasheet says why.
     - row s11_package at every corner; the package, decoupling and ground-sweep tables of doc/verification.md (``make package`` and ``make ground-sweep`` on commit c405f25); the datasheet's section On a package
   * - 42
     - The two-unit bleed doubled the LO line between the IF pins (7.04 mV peak against 3.37 mV with four units at tt), and no figure showed the LO feedthrough at the IF port, which sets the IF filter's stopband.
     - low
     - The convert bench prints ``lo_at_if_mv``, the 2.25 GHz line between the IF pins at -30 dBm RF, and the datasheet gives it at every corner from the whole run; the package bench prints it too.
     - the convert bench's figure in every run; the datasheet's table of the LO line at the IF pins
   * - 43
     - The top-level fault's patch kept a context line that the macro work had removed, so ``git apply --check`` failed, and its header and row 35 said that the transistors' gain falls under the slip, while the transistor benches run the macro's extraction, whose own diamble subcircuit comes first.
     - low
     - The patch was refreshed against the top level as it stands, and its header and row 35 say which checks see a slip in the top level: the model's rows and the macro's LVS.
     - ``git apply --check`` of every planted patch by signoff's faults check; the faults check on model_conversion_gain; the macro's LVS on a patched copy
   * - 44
     - In the quadrature pair's plan, two CB halves on one emitter and one base split the signal in their area ratio, which the kit draws with a 10% sigma per instance whatever its Nx, so the expected worst image rejection of 20 samples reads about 26 dB against its 30 dB row.
     - high
     - For the quadrature pair, which is the next piece of work and is not built here: each CB half gets its own series emitter resistor from rf, each half and each CE cell is built from repeated instances where the per-instance sigma would set the I/Q gain error, and the image rejection is predicted from the kit's sigma before the layout.
     - image_rejection over 20 samples, with the quadrature pair; pending until then
   * - 45
     - In the same plan the difference of the two CB halves' noise currents sees no degeneration, which would take each path's NF from about 8.5 to 9 dB to 10.5 to 10.8 dB at tt.
     - medium
     - For the quadrature pair: the separate emitter resistors of row 44 degenerate the difference mode too, and the noise budget gives it its own line.
     - iq_nf at every corner, with the quadrature pair; pending until then
   * - 46
     - The plan sank the reference current to gnd in power-down, while every bench fed iref from an ideal source returning through node 0, so the off current read leakage alone; in a microcontroller the reference comes from the same supply, and the sleeping mixer would cost 100 uA.
     - high
     - The reference is stopped, not sunk: the application switches its reference with en, and the iref pin is only clamped to gnd in power-down. Every bench draws the reference from vcc through a source that en scales, so the off current counts it, and the datasheet's power-up sequence says so. The planted slip tests/faults/bias_clamp_wrong_gate.patch, the NMOS clamp on the PMOS mirror's gate in the schematic and in the drawn bias, leaves the PMOS mirror on in power-down; on a patched copy the off current read 710 uA at tt.
     - row off_current at every corner; the faults check of ``signoff run signoff/diamble.toml``, where the slip must fail ``spec:off_current``
   * - 48
     - The extraction is capacitance-only and gnd is one net, so the pins beside rf and the top-edge pin would collapse into one node with the bench's package inductance behind it, and the S11 row could not fail if the new pins were left out or strapped badly.
     - medium
     - The package benches run on the leaf cells' extractions under a top level of their own, each block's gnd and vcc on nodes of their own reaching the pins through inductors from the macro's drawn strap lengths, which ``make straps`` writes into spice/package_straps.sp and tests/test_straps.py holds to the drawing. ngspice takes every node named gnd for node 0, inside a subcircuit too, so the benches rename each block's gnd first. Both floorplans run on the same bench, and the first one reads 7 dB worse at fast_cold and 22 dB worse at tt.
     - row s11_package; the package table of doc/verification.md with both floorplans; ``tests/test_straps.py`` and ``tests/test_package.py``
   * - 50
     - ``make`` on a fresh clone ran the op bench alone and exited 0: the benches' sim-% targets were declared phony, and make applies no pattern rule to a phony target, so every other bench printed "Nothing to be done".
     - medium
     - A static pattern rule gives every bench's target its recipe, and ``make`` runs every bench of the mixer at tt and stops when one stops.
     - ``make`` on a fresh clone: on 78d63af with an empty HOME it ran all twelve benches of the mixer at tt and exited 0 in 498 s (2026-12-25)
   * - 33 to 35, lesser
     - The current table of the layout had no margin over the compress figures and nothing compared the two, so a later rise in a current would not have stopped the drawing.
     - medium
     - The compress bench reads every branch of layout/currents.py, in all four cells, from device terminal currents in the whole mixer (npn13G2 terminals, PSP's ids with its direction from the rail, r3_cmc's body current) and prints ``branch_table_margin_pct``, the smallest margin of the table over those figures. A row of the project's own, branch_table_margin, holds it at zero or more at every corner.
     - row branch_table_margin; ``tests/test_terminals.py``
