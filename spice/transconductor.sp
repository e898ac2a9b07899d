* Diamble transconductor

.subckt transconductor rf tc_p tc_n ib_cb ib_ce vcc gnd

* terminate rf and build the common-base branch
xre1 rf gnd gnd rppd w=2u l=2.31u         ; two 334 ohm units make R_E 167 ohm, 0.37 mA/um at 1.5 mA
xre2 rf gnd gnd rppd w=2u l=2.31u
xrs rf cb_e gnd rppd w=8u l=0.78u         ; R_S 34 ohm sets Z_CB 71 ohm with the Nx=2 re (14 ohm) and 1/gm
xqcb tc_p cb_b cb_e gnd npn13G2 Nx=2      ; 0.75 mA per Nx at 1.5 mA, VCE 0.5 V at slow_hot

* bias the common-base device from its replica
xqcbr ib_cb ib_cb cbr_e gnd npn13G2 Nx=1  ; 1:15 of the CB current at 0.1 mA
xrcbr cbr_e gnd gnd rppd w=1u l=14.92u    ; 3.8 kohm holds the CB emitter near 0.30 V
xrcbf ib_cb cb_b gnd rppd w=1u l=3.8u     ; 1 kohm isolates the replica from the decoupled base
xccb cb_b gnd cap_cmim w=51.6u l=51.6u    ; 4 pF shorts the CB base at both 150 MHz and 2.4 GHz

* build the common-emitter branch from two Nx=4 cells
* Note that 1.8 mA leaves the CE only 0.15 mA above the pair's 1.65 mA, so the CE runs out of current soon after the pair cuts off and the bleed has little excess to lift tc_n with.
xcc rf ce_b cap_cmim w=73u l=73u          ; 8 pF coupling, bottom plate on ce_b to keep its parasitic off rf
xqce1 tc_n ce_b ce_e1 gnd npn13G2 Nx=4    ; 0.23 mA per Nx keeps the collector capacitance on tc_n low
xqce2 tc_n ce_b ce_e2 gnd npn13G2 Nx=4
xrd1 ce_e1 ce_s gnd rppd w=6u l=0.65u     ; 40 ohm per cell degenerates gm_CE to 26 mS
xrd2 ce_e2 ce_s gnd rppd w=6u l=0.65u

* lift the common-emitter emitters
* The shared 222 ohm raises both CE emitters by 0.40 V and takes the same off the CE's VCE.
* 20 pF holds ce_s below 3.3 ohm at 2.4 GHz, so the RF degeneration stays the 40 ohm cells.
* It is three units, because the kit allows at most 5,625 um2 per MIM device.
xrds ce_s gnd gnd rppd w=10u l=8.27u      ; 222 ohm at 1.8 mA, 0.18 mA/um
xcds1 ce_s gnd cap_cmim w=66.4u l=66.4u
xcds2 ce_s gnd cap_cmim w=66.4u l=66.4u
xcds3 ce_s gnd cap_cmim w=66.4u l=66.4u

* bias the common-emitter base from its replica
xqcer ib_ce cer_b cer_e gnd npn13G2 Nx=1  ; 1:8 of the CE current at 0.225 mA, the cells' density
xrcer cer_e gnd gnd rppd w=1u l=7.18u     ; 1.94 kohm, four times one cell's 40 ohm plus its 444 ohm share of ce_s
xrcex ib_ce cer_b gnd rppd w=0.5u l=122.8u ; 64 kohm is 8 times the feed, so both base-current drops cancel
* Note that the 64 kohm noise reaches the replica base unfiltered above the replica loop bandwidth, so the 3.6 pF across it shorts that noise to the diode node.
xccx ib_ce cer_b cap_cmim w=49u l=49u     ; 3.6 pF puts the filter corner near 0.7 MHz
xrcef ib_ce ce_b gnd rppd w=1u l=30.7u    ; 8 kohm feed, 2 ohm equivalent noise behind 8 pF at 150 MHz
xcdec ib_ce gnd cap_cmim w=36.5u l=36.5u  ; 2 pF keeps replica noise off the feed
.ends transconductor
