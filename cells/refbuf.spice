* refbuf: the replica's reference buffer, vref = vmidf + (Vsg(m1) - Vgs(m0)) (about 1.3 V at tt).
* .subckt refbuf in o x g vdda vss
*   in   high-impedance input (gate of m0); o the stiff output (13-44 ohm at 10 kHz, 20-108 ohm at
*        1 MHz over the four corners, benches/blocks/refbuf.sp); x m1's drain, g m2's gate: tied
*        together at the instance (x = g is the loop); the block deck opens the loop between them
* A flipped voltage follower: m1 (PMOS, its gate one NMOS Vgs below the input) carries a fixed
* 4 x 5 uA, so its source o sits one Vsg above its gate (91-148 uA in all over the corners, loads
* included; 117 uA at tt); m2 (NMOS, gate on m1's drain) sinks what the
* pull-up source (20 x 5 uA) leaves over from the loads (divider about 32 uA, R_rep up to 20 uA)
* and m1: at least 10.7 uA, at ss_cold with R_rep at its largest current (block runs).
* A rise of o raises m1's current, lifts x and makes m2 sink more: local feedback of gain about 50.
* The level shift (m0 follower then m1) leaves o near vmidf; its offset and drift cancel, since o
* feeds both R_rep and the threshold divider.
* Loop: dominant pole at x (0.5 pF with a 3.3 kohm nulling resistor, zero near the o pole).
.subckt refbuf in o x g vdda vss
* ---- bias: 10 units of 0.5u x 100u rppd (about 48 kohm each) from vdda into an NMOS diode, 5 uA at
*      tt (4-6 uA over 3.0-3.6 V and the corners: the follower needs no accurate current)
xrb1 vdda b1 vss rppd w=0.5u l=100u
xrb2 b1 b2 vss rppd w=0.5u l=100u
xrb3 b2 b3 vss rppd w=0.5u l=100u
xrb4 b3 b4 vss rppd w=0.5u l=100u
xrb5 b4 b5 vss rppd w=0.5u l=100u
xrb6 b5 b6 vss rppd w=0.5u l=100u
xrb7 b6 b7 vss rppd w=0.5u l=100u
xrb8 b7 b8 vss rppd w=0.5u l=100u
xrb9 b8 b9 vss rppd w=0.5u l=100u
xrb10 b9 nb vss rppd w=0.5u l=100u
xmbd nb nb vss vss sg13_hv_nmos w=4u l=2u
* ---- level shift: NMOS follower at 5 uA
xm0 vdda in a vss sg13_hv_nmos w=4u l=1u
xmb0 a nb vss vss sg13_hv_nmos w=4u l=2u
* ---- follower: m1 40u/0.5u (wide: gm of about 0.35 mS at 20 uA, which sets o's own pole), its
*      well on o; m1's sink 4 x 5 uA; m2 20u/0.5u
xm1 x a o o sg13_hv_pmos w=40u l=0.5u ng=4
xmb1 x nb vss vss sg13_hv_nmos w=16u l=2u ng=2
xm2 o g vss vss sg13_hv_nmos w=20u l=0.5u ng=2
* ---- pull-up: 20 x 5 uA from a PMOS mirror (l = 1u: less capacitance on o than l = 2u). The unit
*      is 3.9 uA at ss_cold, where the loads and m1 take 68 uA of the 78: m2 keeps 10 uA there
xmbp pb nb vss vss sg13_hv_nmos w=4u l=2u
xmpd pb pb vdda vdda sg13_hv_pmos w=4u l=1u
xmup o pb vdda vdda sg13_hv_pmos w=80u l=1u ng=8
* ---- compensation: 0.5 pF on x through 3.3 kohm: loop gain 46-52 dB, phase margin 86-106 deg over
*      the corners with R_rep and the divider on o (refbuf deck); in a sizing
*      run with 0.3 pF on o the resistor took the margin from 26-48 deg to 59-81 deg
xrz x xz vss rppd w=2u l=25u
xcc xz vss cap_cmim w=18.26u l=18.26u
.ends refbuf
