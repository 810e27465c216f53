* replica: the calibration's RC, a copy of the filter's time constant judged against a fixed window.
* .subckt replica vmid rst run k4 k3 k2 k1 k0 kb4 kb3 kb2 kb1 kb0 vrep vth vmidf vdda vss lrep=...
*   vmid     the bench's mid-rail reference (gates elsewhere; this block is its only DC load: none,
*            its filter feeds a gate)
*   rst      vdda-level, high = vrep shorted to vss (reset); its fall opens the charge window
*   run      vdda-level, high = R_rep connected to vref; its fall closes the window and freezes vrep
*   k, kb    the replica's own code (the search's trial), vdda level
*   vrep     replica capacitor node, to the comparator's inp
*   vth      threshold alpha vref, alpha = 12/19 = 0.632, to the comparator's inn
*   vmidf    RC-filtered vmid: the reference buffer's input, and tells the bias block vmid is up
*   lrep     THE REPLICA'S TARGET: length of R_rep's end piece (see "Target" below)
* With rst falling at t0 and run falling at t0 + 8 T, vrep = vref (1 - exp(-8T / R_rep C_rep)) and
* vrep > vth exactly when R_rep C_rep < 8 T: the comparator says "time constant too short", the search
* keeps the bit (more capacitance). Charge and threshold both come from vref, one node driven by a
* buffer from vmidf, so the decision is ratiometric: vdda, the level of vmid and the buffer's own
* offset drop out, and only R_rep C_rep against 8 T is judged.
* R_rep (rppd, the filter's own unit resistor) and C_rep (carray with cn = 14.4 pF, the core's
* parameter cn in cells/core.spice, so the same unit cell: 13.58 um a side, 279 fF) track the filter's
* R and C over the corners, so the code that gives R_rep C_rep = 8 T also puts the filter on 455 kHz.
* CN below must equal the core's cn: both arrays here take it from the one parameter cn of this cell.
* Threshold: vth sits on a second carray on the replica's own code (C_th = C_rep at every code), so a
* common-mode kick of the comparator moves both inputs alike; its divider is stiff enough (about
* 10 kohm Thevenin, 190 ns with C_th at code 31) that the dip when a trial connects uncharged units
* (up to 8 of 46) is gone to 0.1% before the next strobe, 10 cycles later.
* Target: R_rep C_rep(x) = 1 us at the code x the search should find. The search truncates, so
* x = (the AC centring point) + 0.5. R_rep = 9 units plus the end piece lrep (128.6 ohm/um, about
* 64 ohm of ends): about 66 kohm at tt with lrep = 71.6 um. Set on the drawn core's extraction,
* whose centring points lie 2 to 3 codes below the schematic's: centring codes (ac bench) tt 13,
* ss_cold 4, ss_hot 3, ff_cold 27. The cal bench lands on each: ss_cold and ff_cold at 71.6 um,
* tt and ss_hot at 72.3 um, where their last decisions kept 6.4 and 9.3 mV of margin (each
* decision moves about 0.5 mV per 0.1% of R_rep); doc/failures.md, "The replica's target", gives
* the three settings tried. The replica does not
* follow the core exactly over the corners: the last decision's margin is 0.7 mV at
* ss_cold (trial 5 rejected) and 0.6 mV at ff_cold (trial 27 kept), so the four corners leave a
* window of about 0.27% in R_rep, and lrep sits in it.
* To set it from a run: a settled f0 high by e% (the code on the centring code) wants R_rep lower by
* e%: lrep_new = lrep - 5.1 um x e (R_rep about 66 kohm: lrep moves 5.1 um per 1%). If lrep would
* leave 10-100 um, move a whole unit (6.3 kohm, 49 um) between the units and lrep.
.subckt replica vmid rst run k4 k3 k2 k1 k0 kb4 kb3 kb2 kb1 kb0 vrep vth vmidf vdda vss lrep=71.6u
+ cn=14.4p
* ---- vmid filter: one unit (6.3 kohm) and 30 pF, corner 0.84 MHz; 8 MHz on vmid is cut by 19 dB.
*      It feeds a gate only: no drop across it. The 30 pF (141 um x 141 um of plate at 1.5 fF/um2)
*      as 25 cells of 28.2 um a side, the same plate area: the kit's Magic cap_cmim generator stops
*      at 30 um a side, so the drawn capacitor is built from cells this size.
xrf vmid vmidf vss rppd w=2u l=48.5u
xcf1 vmidf vss cap_cmim w=28.2u l=28.2u
xcf2 vmidf vss cap_cmim w=28.2u l=28.2u
xcf3 vmidf vss cap_cmim w=28.2u l=28.2u
xcf4 vmidf vss cap_cmim w=28.2u l=28.2u
xcf5 vmidf vss cap_cmim w=28.2u l=28.2u
xcf6 vmidf vss cap_cmim w=28.2u l=28.2u
xcf7 vmidf vss cap_cmim w=28.2u l=28.2u
xcf8 vmidf vss cap_cmim w=28.2u l=28.2u
xcf9 vmidf vss cap_cmim w=28.2u l=28.2u
xcf10 vmidf vss cap_cmim w=28.2u l=28.2u
xcf11 vmidf vss cap_cmim w=28.2u l=28.2u
xcf12 vmidf vss cap_cmim w=28.2u l=28.2u
xcf13 vmidf vss cap_cmim w=28.2u l=28.2u
xcf14 vmidf vss cap_cmim w=28.2u l=28.2u
xcf15 vmidf vss cap_cmim w=28.2u l=28.2u
xcf16 vmidf vss cap_cmim w=28.2u l=28.2u
xcf17 vmidf vss cap_cmim w=28.2u l=28.2u
xcf18 vmidf vss cap_cmim w=28.2u l=28.2u
xcf19 vmidf vss cap_cmim w=28.2u l=28.2u
xcf20 vmidf vss cap_cmim w=28.2u l=28.2u
xcf21 vmidf vss cap_cmim w=28.2u l=28.2u
xcf22 vmidf vss cap_cmim w=28.2u l=28.2u
xcf23 vmidf vss cap_cmim w=28.2u l=28.2u
xcf24 vmidf vss cap_cmim w=28.2u l=28.2u
xcf25 vmidf vss cap_cmim w=28.2u l=28.2u
* ---- the one stiff node: vref feeds R_rep and the threshold divider
xbuf vmidf vref bx bx vdda vss refbuf
* ---- switch drivers: rst and run pass through identical inverter pairs into identical NMOS
*      switches (10u/0.45u), so the two falling edges that bound the window are delayed alike
xdr1p rstb rst vdda vdda sg13_hv_pmos w=2u l=0.45u
xdr1n rstb rst vss vss sg13_hv_nmos w=1u l=0.45u
xdr2p rstg rstb vdda vdda sg13_hv_pmos w=8u l=0.45u
xdr2n rstg rstb vss vss sg13_hv_nmos w=4u l=0.45u
xdu1p runb run vdda vdda sg13_hv_pmos w=2u l=0.45u
xdu1n runb run vss vss sg13_hv_nmos w=1u l=0.45u
xdu2p rung runb vdda vdda sg13_hv_pmos w=8u l=0.45u
xdu2n rung runb vss vss sg13_hv_nmos w=4u l=0.45u
* ---- run switch (NMOS, Vgs about 2 V at vref 1.3 V: about 300 ohm, 0.5% of R_rep) and R_rep:
*      9 units and the end piece lrep (the target)
xsrun vref rung ra vss sg13_hv_nmos w=10u l=0.45u
xrr1 ra r1 vss rppd w=2u l=48.5u
xrr2 r1 r2 vss rppd w=2u l=48.5u
xrr3 r2 r3 vss rppd w=2u l=48.5u
xrr4 r3 r4 vss rppd w=2u l=48.5u
xrr5 r4 r5 vss rppd w=2u l=48.5u
xrr6 r5 r6 vss rppd w=2u l=48.5u
xrr7 r6 r7 vss rppd w=2u l=48.5u
xrr8 r7 r8 vss rppd w=2u l=48.5u
xrr9 r8 r9 vss rppd w=2u l=48.5u
xrrf r9 vrep vss rppd w=2u l={lrep}
* ---- C_rep: carray with the core's cn, top on vrep, bot at vss (the NMOS of each gate conducts with
*      Vgs = vdda; off branches' units shorted to vrep)
xcrep vrep vss vrep k4 k3 k2 k1 k0 kb4 kb3 kb2 kb1 kb0 vdda vss carray cn={cn}
* ---- reset shunt (10u/0.45u, about 150 ohm): with run high during reset the R_rep current leaves
*      about 3 mV on vrep, and the switch's channel charge at its fall takes about as much back
xsrst vrep rstg vss vss sg13_hv_nmos w=10u l=0.45u
* ---- threshold: 7 over 12 units of rppd (4u x 34u, about 2.2 kohm each, 42 kohm in all, 31 uA at
*      1.3 V), ratio 12/19, every unit its own instance; Thevenin 9.8 kohm
xrt1 vref t1 vss rppd w=4u l=34u
xrt2 t1 t2 vss rppd w=4u l=34u
xrt3 t2 t3 vss rppd w=4u l=34u
xrt4 t3 t4 vss rppd w=4u l=34u
xrt5 t4 t5 vss rppd w=4u l=34u
xrt6 t5 t6 vss rppd w=4u l=34u
xrt7 t6 vth vss rppd w=4u l=34u
xrb1 vth b1 vss rppd w=4u l=34u
xrb2 b1 b2 vss rppd w=4u l=34u
xrb3 b2 b3 vss rppd w=4u l=34u
xrb4 b3 b4 vss rppd w=4u l=34u
xrb5 b4 b5 vss rppd w=4u l=34u
xrb6 b5 b6 vss rppd w=4u l=34u
xrb7 b6 b7 vss rppd w=4u l=34u
xrb8 b7 b8 vss rppd w=4u l=34u
xrb9 b8 b9 vss rppd w=4u l=34u
xrb10 b9 b10 vss rppd w=4u l=34u
xrb11 b10 b11 vss rppd w=4u l=34u
xrb12 b11 vss vss rppd w=4u l=34u
* ---- C_th: the same carray on the same code as C_rep, top on vth
xcth vth vss vth k4 k3 k2 k1 k0 kb4 kb3 kb2 kb1 kb0 vdda vss carray cn={cn}
* ---- estimated wire loads: 50 fF on vrep and vth (route to the comparator), 20 fF on ra, 100 fF on
*      vref (buffer to R_rep and the divider, and the divider's own poly over the substrate)
xwrep vrep vss cparasitic c=50f
xwth vth vss cparasitic c=50f
xwra ra vss cparasitic c=20f
xwref vref vss cparasitic c=100f
* ---- the arrays' own loads (the carray cell carries none: it is drawn in the core): on each array's
*      top, its 20 fF bus and its switch well on nw (= top here): 69 fingers at 0.82 fF and 3.9 fF of
*      well ends, about 60 fF, from the well's size at the kit's n-well-type junction densities (its
*      deep-n-well diode: 0.07 fF/um2 and 0.47 fF/um at 0 V, mj 0.39, vj 0.34, at 0.6 of zero bias);
*      each branch node's 5 fF of route is left out (under 0.1% of a branch's cells)
xwrept vrep vss cparasitic c={20f + 69*0.82f + 3.9f}
xwtht vth vss cparasitic c={20f + 69*0.82f + 3.9f}
.ends replica
