* carray: 5-bit binary cap_cmim trim array with switches on the virtual-ground side.
* .subckt carray top bot nw k4 k3 k2 k1 k0 kb4 kb3 kb2 kb1 kb0 vdda vss cn=17.5p
*   top     array top plate (cap_cmim PLUS) of every unit cell
*   bot     switch side (in the core an OTRA input at vmid ~1.5 V or OTRA1's Miller node; in the
*           replica vss)
*   k<i>    vdda-level bit i, high = branch of 2^i units connected; kb<i> its complement
*   cn      nominal capacitance; Cu = 0.6 cn/31, C(code) = (38 + code) Cu, 0.735 cn .. 1.335 cn
* Each branch has one CMOS transmission gate (NMOS gate k, PMOS gate kb) between the cells' MINUS
* plates (the branch node) and bot; the fixed 38 units get an always-on gate of the same kind. Switch
* width is one 1.5 um finger per unit cell, so Ron*C is the same in every branch and the array is one
* capacitor with one series resistance, Ron(code) = tau_sw / C(code).
* Off branches: an NMOS from the branch node to top, on with kb, shorts the off units' plates: they
* hold no charge and load neither top nor bot, and the branch node has a defined level (top) instead
* of floating on its units and the switches' junctions.
*   nw      the n-well of every switch PMOS (one well for the array): the higher-lying of top and
*           bot at DC. C1 and C2 (top on the input resistor's far end, bot on the OTRA input, both
*           near vmid): bot. Cx (top on OTRA1's output at 1.5 V, bot on its Miller node at about
*           0.95 V): top. The replica's arrays (bot on vss): top.
* PMOS bulk on nw, not vdda: with the switch at 1.5 V a vdda bulk costs 20% more Ron (tt: 241 vs
* 285 ohm for 10u/10u) and puts the p+ junctions of the signal path on vdda, a supply path into the
* OTRA input. Not on each branch node: with every well on its own branch node the operating point
* of the filter at codes with off branches had a second solution (lp near 0.12 V, bp near 3.0 V),
* which ngspice's op found from a zero start on the schematic and on the extraction (failure
* notes); with nw on one node of fixed level the op is unique. In Cx a well on bot would
* forward-bias the p+ drain on top (131 uA at tt with top at 2.0 V): hence top there.
* No wire loads in this cell: it is drawn in the core, whose extraction carries them; the replica adds
* its own estimate around its arrays (cells/replica.spice).
* Every unit cell is its own instance (its own mismatch draw, one cell in the common centroid).
.subckt carray top bot nw k4 k3 k2 k1 k0 kb4 kb3 kb2 kb1 kb0 vdda vss cn=17.5p
* unit cell side from Cu = 1.5 fF/um2 * s^2 + 40 aF/um * 4 s (the kit's nominal cmim_core area and
* fringe; nominal constants on purpose, so the drawn size does not follow the corner), 5 nm grid
.param cu = {cn*0.6/31}
.param su = {(-1.6e-16 + sqrt(2.56e-32 + 6e-15*cu))/3e-15}
.param sg = {floor(su/0.005 + 0.5)*0.005*1e-6}
.param wf = 1.5u
* ---- fixed part: 38 unit cells, always-on gate of 38 fingers
xcf1 top nf cap_cmim w={sg} l={sg}
xcf2 top nf cap_cmim w={sg} l={sg}
xcf3 top nf cap_cmim w={sg} l={sg}
xcf4 top nf cap_cmim w={sg} l={sg}
xcf5 top nf cap_cmim w={sg} l={sg}
xcf6 top nf cap_cmim w={sg} l={sg}
xcf7 top nf cap_cmim w={sg} l={sg}
xcf8 top nf cap_cmim w={sg} l={sg}
xcf9 top nf cap_cmim w={sg} l={sg}
xcf10 top nf cap_cmim w={sg} l={sg}
xcf11 top nf cap_cmim w={sg} l={sg}
xcf12 top nf cap_cmim w={sg} l={sg}
xcf13 top nf cap_cmim w={sg} l={sg}
xcf14 top nf cap_cmim w={sg} l={sg}
xcf15 top nf cap_cmim w={sg} l={sg}
xcf16 top nf cap_cmim w={sg} l={sg}
xcf17 top nf cap_cmim w={sg} l={sg}
xcf18 top nf cap_cmim w={sg} l={sg}
xcf19 top nf cap_cmim w={sg} l={sg}
xcf20 top nf cap_cmim w={sg} l={sg}
xcf21 top nf cap_cmim w={sg} l={sg}
xcf22 top nf cap_cmim w={sg} l={sg}
xcf23 top nf cap_cmim w={sg} l={sg}
xcf24 top nf cap_cmim w={sg} l={sg}
xcf25 top nf cap_cmim w={sg} l={sg}
xcf26 top nf cap_cmim w={sg} l={sg}
xcf27 top nf cap_cmim w={sg} l={sg}
xcf28 top nf cap_cmim w={sg} l={sg}
xcf29 top nf cap_cmim w={sg} l={sg}
xcf30 top nf cap_cmim w={sg} l={sg}
xcf31 top nf cap_cmim w={sg} l={sg}
xcf32 top nf cap_cmim w={sg} l={sg}
xcf33 top nf cap_cmim w={sg} l={sg}
xcf34 top nf cap_cmim w={sg} l={sg}
xcf35 top nf cap_cmim w={sg} l={sg}
xcf36 top nf cap_cmim w={sg} l={sg}
xcf37 top nf cap_cmim w={sg} l={sg}
xcf38 top nf cap_cmim w={sg} l={sg}
* 38 fingers of 1.5 um: Ron 42 ohm at tt for the fixed part alone (carray_cap deck, code 0)
xmnf nf vdda bot vss sg13_hv_nmos w={38*wf} l=0.45u ng=38
xmpf nf vss bot nw sg13_hv_pmos w={38*wf} l=0.45u ng=38
* ---- bit 4: 16 units
xc4_1 top n4 cap_cmim w={sg} l={sg}
xc4_2 top n4 cap_cmim w={sg} l={sg}
xc4_3 top n4 cap_cmim w={sg} l={sg}
xc4_4 top n4 cap_cmim w={sg} l={sg}
xc4_5 top n4 cap_cmim w={sg} l={sg}
xc4_6 top n4 cap_cmim w={sg} l={sg}
xc4_7 top n4 cap_cmim w={sg} l={sg}
xc4_8 top n4 cap_cmim w={sg} l={sg}
xc4_9 top n4 cap_cmim w={sg} l={sg}
xc4_10 top n4 cap_cmim w={sg} l={sg}
xc4_11 top n4 cap_cmim w={sg} l={sg}
xc4_12 top n4 cap_cmim w={sg} l={sg}
xc4_13 top n4 cap_cmim w={sg} l={sg}
xc4_14 top n4 cap_cmim w={sg} l={sg}
xc4_15 top n4 cap_cmim w={sg} l={sg}
xc4_16 top n4 cap_cmim w={sg} l={sg}
* 16 fingers: same Ron*C as every branch; xms<i>: the off-state short (1u/0.45u in every branch: it
* carries no current once the branch node has followed top, only the node's few fF of junctions)
xmn4 n4 k4 bot vss sg13_hv_nmos w={16*wf} l=0.45u ng=16
xmp4 n4 kb4 bot nw sg13_hv_pmos w={16*wf} l=0.45u ng=16
xms4 n4 kb4 top vss sg13_hv_nmos w=1u l=0.45u
* ---- bit 3: 8 units
xc3_1 top n3 cap_cmim w={sg} l={sg}
xc3_2 top n3 cap_cmim w={sg} l={sg}
xc3_3 top n3 cap_cmim w={sg} l={sg}
xc3_4 top n3 cap_cmim w={sg} l={sg}
xc3_5 top n3 cap_cmim w={sg} l={sg}
xc3_6 top n3 cap_cmim w={sg} l={sg}
xc3_7 top n3 cap_cmim w={sg} l={sg}
xc3_8 top n3 cap_cmim w={sg} l={sg}
* 8 fingers
xmn3 n3 k3 bot vss sg13_hv_nmos w={8*wf} l=0.45u ng=8
xmp3 n3 kb3 bot nw sg13_hv_pmos w={8*wf} l=0.45u ng=8
xms3 n3 kb3 top vss sg13_hv_nmos w=1u l=0.45u
* ---- bit 2: 4 units
xc2_1 top n2 cap_cmim w={sg} l={sg}
xc2_2 top n2 cap_cmim w={sg} l={sg}
xc2_3 top n2 cap_cmim w={sg} l={sg}
xc2_4 top n2 cap_cmim w={sg} l={sg}
* 4 fingers
xmn2 n2 k2 bot vss sg13_hv_nmos w={4*wf} l=0.45u ng=4
xmp2 n2 kb2 bot nw sg13_hv_pmos w={4*wf} l=0.45u ng=4
xms2 n2 kb2 top vss sg13_hv_nmos w=1u l=0.45u
* ---- bit 1: 2 units
xc1_1 top n1 cap_cmim w={sg} l={sg}
xc1_2 top n1 cap_cmim w={sg} l={sg}
* 2 fingers
xmn1 n1 k1 bot vss sg13_hv_nmos w={2*wf} l=0.45u ng=2
xmp1 n1 kb1 bot nw sg13_hv_pmos w={2*wf} l=0.45u ng=2
xms1 n1 kb1 top vss sg13_hv_nmos w=1u l=0.45u
* ---- bit 0: 1 unit
xc0_1 top n0 cap_cmim w={sg} l={sg}
* 1 finger of 1.5 um (the kit's hv minimum length 0.45 um everywhere: least gate charge per ohm)
xmn0 n0 k0 bot vss sg13_hv_nmos w={wf} l=0.45u ng=1
xmp0 n0 kb0 bot nw sg13_hv_pmos w={wf} l=0.45u ng=1
xms0 n0 kb0 top vss sg13_hv_nmos w=1u l=0.45u
.ends carray
