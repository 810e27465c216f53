* coderetime: the core code's one retiming point in the vdda domain, with drivers scaled to the loads.
* .subckt coderetime y4 y3 y2 y1 y0 yb4 yb3 yb2 yb1 yb0 k4 k3 k2 k1 k0 kb4 kb3 kb2 kb1 kb0 vdda vss
*   y, yb   the core code and its complement from the level shifters (vdda level)
*   k, kb   to the three arrays' switches (bit i: 3 x 2^i NMOS and PMOS fingers of 1.5 um, one short
*           switch each, and about 100 fF of line)
* Self-timed, no clock. Each bit's data reaches its latch through a delay td (an inverter of
* L = 2 um into 150 fF, then a fast one); x_i = y_i xor yd_i is high while bit i is on its way.
* en = not or(x): the latches are transparent at rest and close soon after the first bit that
* changes, before its delayed copy arrives; they open again once the last bit's delayed copy is in,
* and then every bit passes on the same en edge. The switches see one edge per code load whatever
* the shifters' skew, as long as it stays below the time en stays closed.
* coderetime deck (ideal inputs, bit 4 1.4 ns after bits 3..0), tt / ss_cold / ff_cold, schematic:
* en closes 0.49 / 0.54 / 0.37 ns after the first edge, bit 3's delayed copy arrives at 2.32 / 2.31 /
* 1.35 ns, en opens at 5.16 / 5.53 / 3.92 ns; skew at the switches 0.20 / 0.20 / 0.15 ns for 16 -> 15
* (1.57 ns with the latch closing too late, the first sizing) and 0.08 / 0.09 / 0.06 ns for 15 -> 16.
* At any DC point en is high and each latch only passes its input: the DC state is unique (a latch
* held closed at rest had a metastable DC point, k and kb both high, that ngspice's op found from a
* zero start; failure notes). No static current.
* Drivers: two inverters per output, scaled with the load (1x for bits 0-2, whose loads are mostly the
* 100 fF line; 1.5x bit 3; 2x bit 4, whose 48 fingers add about 100 fF), so that every bit's edge at
* the switches has about the same delay and slope.
.subckt coderetime y4 y3 y2 y1 y0 yb4 yb3 yb2 yb1 yb0 k4 k3 k2 k1 k0 kb4 kb3 kb2 kb1 kb0 vdda vss
* ---- bit 4: delay (a4 carries the 150 fF), xor, latch (in on en, held on enb), drivers (2x)
xa4n a4 y4 vss vss sg13_hv_nmos w=1u l=2u
xa4p a4 y4 vdda vdda sg13_hv_pmos w=2.5u l=2u
xca4 a4 vss cap_cmim w=10u l=10u
xd4n yd4 a4 vss vss sg13_hv_nmos w=1u l=0.45u
xd4p yd4 a4 vdda vdda sg13_hv_pmos w=2.5u l=0.45u
xe4n ydb4 yd4 vss vss sg13_hv_nmos w=1u l=0.45u
xe4p ydb4 yd4 vdda vdda sg13_hv_pmos w=2.5u l=0.45u
xxa4n ydb4 y4 x4 vss sg13_hv_nmos w=1u l=0.45u
xxa4p ydb4 yb4 x4 vdda sg13_hv_pmos w=2u l=0.45u
xxb4n yd4 yb4 x4 vss sg13_hv_nmos w=1u l=0.45u
xxb4p yd4 y4 x4 vdda sg13_hv_pmos w=2u l=0.45u
xti4n yd4 en m4 vss sg13_hv_nmos w=1u l=0.45u
xti4p yd4 enb m4 vdda sg13_hv_pmos w=2u l=0.45u
xl4an qb4 m4 vss vss sg13_hv_nmos w=1u l=0.45u
xl4ap qb4 m4 vdda vdda sg13_hv_pmos w=2.5u l=0.45u
xl4bn q4 qb4 vss vss sg13_hv_nmos w=1u l=0.45u
xl4bp q4 qb4 vdda vdda sg13_hv_pmos w=2.5u l=0.45u
xtf4n q4 enb m4 vss sg13_hv_nmos w=1u l=0.45u
xtf4p q4 en m4 vdda sg13_hv_pmos w=2u l=0.45u
xda4n ka4 q4 vss vss sg13_hv_nmos w=4u l=0.45u
xda4p ka4 q4 vdda vdda sg13_hv_pmos w=10u l=0.45u
xdk4n k4 ka4 vss vss sg13_hv_nmos w=8u l=0.45u
xdk4p k4 ka4 vdda vdda sg13_hv_pmos w=20u l=0.45u
xdb4n kc4 qb4 vss vss sg13_hv_nmos w=4u l=0.45u
xdb4p kc4 qb4 vdda vdda sg13_hv_pmos w=10u l=0.45u
xdkb4n kb4 kc4 vss vss sg13_hv_nmos w=8u l=0.45u
xdkb4p kb4 kc4 vdda vdda sg13_hv_pmos w=20u l=0.45u
* ---- bit 3: delay (a3 carries the 150 fF), xor, latch (in on en, held on enb), drivers (1.5x)
xa3n a3 y3 vss vss sg13_hv_nmos w=1u l=2u
xa3p a3 y3 vdda vdda sg13_hv_pmos w=2.5u l=2u
xca3 a3 vss cap_cmim w=10u l=10u
xd3n yd3 a3 vss vss sg13_hv_nmos w=1u l=0.45u
xd3p yd3 a3 vdda vdda sg13_hv_pmos w=2.5u l=0.45u
xe3n ydb3 yd3 vss vss sg13_hv_nmos w=1u l=0.45u
xe3p ydb3 yd3 vdda vdda sg13_hv_pmos w=2.5u l=0.45u
xxa3n ydb3 y3 x3 vss sg13_hv_nmos w=1u l=0.45u
xxa3p ydb3 yb3 x3 vdda sg13_hv_pmos w=2u l=0.45u
xxb3n yd3 yb3 x3 vss sg13_hv_nmos w=1u l=0.45u
xxb3p yd3 y3 x3 vdda sg13_hv_pmos w=2u l=0.45u
xti3n yd3 en m3 vss sg13_hv_nmos w=1u l=0.45u
xti3p yd3 enb m3 vdda sg13_hv_pmos w=2u l=0.45u
xl3an qb3 m3 vss vss sg13_hv_nmos w=1u l=0.45u
xl3ap qb3 m3 vdda vdda sg13_hv_pmos w=2.5u l=0.45u
xl3bn q3 qb3 vss vss sg13_hv_nmos w=1u l=0.45u
xl3bp q3 qb3 vdda vdda sg13_hv_pmos w=2.5u l=0.45u
xtf3n q3 enb m3 vss sg13_hv_nmos w=1u l=0.45u
xtf3p q3 en m3 vdda sg13_hv_pmos w=2u l=0.45u
xda3n ka3 q3 vss vss sg13_hv_nmos w=3u l=0.45u
xda3p ka3 q3 vdda vdda sg13_hv_pmos w=7.5u l=0.45u
xdk3n k3 ka3 vss vss sg13_hv_nmos w=6u l=0.45u
xdk3p k3 ka3 vdda vdda sg13_hv_pmos w=15u l=0.45u
xdb3n kc3 qb3 vss vss sg13_hv_nmos w=3u l=0.45u
xdb3p kc3 qb3 vdda vdda sg13_hv_pmos w=7.5u l=0.45u
xdkb3n kb3 kc3 vss vss sg13_hv_nmos w=6u l=0.45u
xdkb3p kb3 kc3 vdda vdda sg13_hv_pmos w=15u l=0.45u
* ---- bit 2: delay (a2 carries the 150 fF), xor, latch (in on en, held on enb), drivers (1x)
xa2n a2 y2 vss vss sg13_hv_nmos w=1u l=2u
xa2p a2 y2 vdda vdda sg13_hv_pmos w=2.5u l=2u
xca2 a2 vss cap_cmim w=10u l=10u
xd2n yd2 a2 vss vss sg13_hv_nmos w=1u l=0.45u
xd2p yd2 a2 vdda vdda sg13_hv_pmos w=2.5u l=0.45u
xe2n ydb2 yd2 vss vss sg13_hv_nmos w=1u l=0.45u
xe2p ydb2 yd2 vdda vdda sg13_hv_pmos w=2.5u l=0.45u
xxa2n ydb2 y2 x2 vss sg13_hv_nmos w=1u l=0.45u
xxa2p ydb2 yb2 x2 vdda sg13_hv_pmos w=2u l=0.45u
xxb2n yd2 yb2 x2 vss sg13_hv_nmos w=1u l=0.45u
xxb2p yd2 y2 x2 vdda sg13_hv_pmos w=2u l=0.45u
xti2n yd2 en m2 vss sg13_hv_nmos w=1u l=0.45u
xti2p yd2 enb m2 vdda sg13_hv_pmos w=2u l=0.45u
xl2an qb2 m2 vss vss sg13_hv_nmos w=1u l=0.45u
xl2ap qb2 m2 vdda vdda sg13_hv_pmos w=2.5u l=0.45u
xl2bn q2 qb2 vss vss sg13_hv_nmos w=1u l=0.45u
xl2bp q2 qb2 vdda vdda sg13_hv_pmos w=2.5u l=0.45u
xtf2n q2 enb m2 vss sg13_hv_nmos w=1u l=0.45u
xtf2p q2 en m2 vdda sg13_hv_pmos w=2u l=0.45u
xda2n ka2 q2 vss vss sg13_hv_nmos w=2u l=0.45u
xda2p ka2 q2 vdda vdda sg13_hv_pmos w=5u l=0.45u
xdk2n k2 ka2 vss vss sg13_hv_nmos w=4u l=0.45u
xdk2p k2 ka2 vdda vdda sg13_hv_pmos w=10u l=0.45u
xdb2n kc2 qb2 vss vss sg13_hv_nmos w=2u l=0.45u
xdb2p kc2 qb2 vdda vdda sg13_hv_pmos w=5u l=0.45u
xdkb2n kb2 kc2 vss vss sg13_hv_nmos w=4u l=0.45u
xdkb2p kb2 kc2 vdda vdda sg13_hv_pmos w=10u l=0.45u
* ---- bit 1: delay (a1 carries the 150 fF), xor, latch (in on en, held on enb), drivers (1x)
xa1n a1 y1 vss vss sg13_hv_nmos w=1u l=2u
xa1p a1 y1 vdda vdda sg13_hv_pmos w=2.5u l=2u
xca1 a1 vss cap_cmim w=10u l=10u
xd1n yd1 a1 vss vss sg13_hv_nmos w=1u l=0.45u
xd1p yd1 a1 vdda vdda sg13_hv_pmos w=2.5u l=0.45u
xe1n ydb1 yd1 vss vss sg13_hv_nmos w=1u l=0.45u
xe1p ydb1 yd1 vdda vdda sg13_hv_pmos w=2.5u l=0.45u
xxa1n ydb1 y1 x1 vss sg13_hv_nmos w=1u l=0.45u
xxa1p ydb1 yb1 x1 vdda sg13_hv_pmos w=2u l=0.45u
xxb1n yd1 yb1 x1 vss sg13_hv_nmos w=1u l=0.45u
xxb1p yd1 y1 x1 vdda sg13_hv_pmos w=2u l=0.45u
xti1n yd1 en m1 vss sg13_hv_nmos w=1u l=0.45u
xti1p yd1 enb m1 vdda sg13_hv_pmos w=2u l=0.45u
xl1an qb1 m1 vss vss sg13_hv_nmos w=1u l=0.45u
xl1ap qb1 m1 vdda vdda sg13_hv_pmos w=2.5u l=0.45u
xl1bn q1 qb1 vss vss sg13_hv_nmos w=1u l=0.45u
xl1bp q1 qb1 vdda vdda sg13_hv_pmos w=2.5u l=0.45u
xtf1n q1 enb m1 vss sg13_hv_nmos w=1u l=0.45u
xtf1p q1 en m1 vdda sg13_hv_pmos w=2u l=0.45u
xda1n ka1 q1 vss vss sg13_hv_nmos w=2u l=0.45u
xda1p ka1 q1 vdda vdda sg13_hv_pmos w=5u l=0.45u
xdk1n k1 ka1 vss vss sg13_hv_nmos w=4u l=0.45u
xdk1p k1 ka1 vdda vdda sg13_hv_pmos w=10u l=0.45u
xdb1n kc1 qb1 vss vss sg13_hv_nmos w=2u l=0.45u
xdb1p kc1 qb1 vdda vdda sg13_hv_pmos w=5u l=0.45u
xdkb1n kb1 kc1 vss vss sg13_hv_nmos w=4u l=0.45u
xdkb1p kb1 kc1 vdda vdda sg13_hv_pmos w=10u l=0.45u
* ---- bit 0: delay (a0 carries the 150 fF), xor, latch (in on en, held on enb), drivers (1x)
xa0n a0 y0 vss vss sg13_hv_nmos w=1u l=2u
xa0p a0 y0 vdda vdda sg13_hv_pmos w=2.5u l=2u
xca0 a0 vss cap_cmim w=10u l=10u
xd0n yd0 a0 vss vss sg13_hv_nmos w=1u l=0.45u
xd0p yd0 a0 vdda vdda sg13_hv_pmos w=2.5u l=0.45u
xe0n ydb0 yd0 vss vss sg13_hv_nmos w=1u l=0.45u
xe0p ydb0 yd0 vdda vdda sg13_hv_pmos w=2.5u l=0.45u
xxa0n ydb0 y0 x0 vss sg13_hv_nmos w=1u l=0.45u
xxa0p ydb0 yb0 x0 vdda sg13_hv_pmos w=2u l=0.45u
xxb0n yd0 yb0 x0 vss sg13_hv_nmos w=1u l=0.45u
xxb0p yd0 y0 x0 vdda sg13_hv_pmos w=2u l=0.45u
xti0n yd0 en m0 vss sg13_hv_nmos w=1u l=0.45u
xti0p yd0 enb m0 vdda sg13_hv_pmos w=2u l=0.45u
xl0an qb0 m0 vss vss sg13_hv_nmos w=1u l=0.45u
xl0ap qb0 m0 vdda vdda sg13_hv_pmos w=2.5u l=0.45u
xl0bn q0 qb0 vss vss sg13_hv_nmos w=1u l=0.45u
xl0bp q0 qb0 vdda vdda sg13_hv_pmos w=2.5u l=0.45u
xtf0n q0 enb m0 vss sg13_hv_nmos w=1u l=0.45u
xtf0p q0 en m0 vdda sg13_hv_pmos w=2u l=0.45u
xda0n ka0 q0 vss vss sg13_hv_nmos w=2u l=0.45u
xda0p ka0 q0 vdda vdda sg13_hv_pmos w=5u l=0.45u
xdk0n k0 ka0 vss vss sg13_hv_nmos w=4u l=0.45u
xdk0p k0 ka0 vdda vdda sg13_hv_pmos w=10u l=0.45u
xdb0n kc0 qb0 vss vss sg13_hv_nmos w=2u l=0.45u
xdb0p kc0 qb0 vdda vdda sg13_hv_pmos w=5u l=0.45u
xdkb0n kb0 kc0 vss vss sg13_hv_nmos w=4u l=0.45u
xdkb0p kb0 kc0 vdda vdda sg13_hv_pmos w=10u l=0.45u
* ---- any = or(x4..x0): nor3, nor2, nand2; parallel NMOS in the nors, so a rising x closes fast
xo1p1 o1a x4 vdda vdda sg13_hv_pmos w=3u l=0.45u
xo1p2 o1b x3 o1a vdda sg13_hv_pmos w=3u l=0.45u
xo1p3 n1 x2 o1b vdda sg13_hv_pmos w=3u l=0.45u
xo1n1 n1 x4 vss vss sg13_hv_nmos w=1u l=0.45u
xo1n2 n1 x3 vss vss sg13_hv_nmos w=1u l=0.45u
xo1n3 n1 x2 vss vss sg13_hv_nmos w=1u l=0.45u
xo2p1 o2a x1 vdda vdda sg13_hv_pmos w=2u l=0.45u
xo2p2 n2 x0 o2a vdda sg13_hv_pmos w=2u l=0.45u
xo2n1 n2 x1 vss vss sg13_hv_nmos w=1u l=0.45u
xo2n2 n2 x0 vss vss sg13_hv_nmos w=1u l=0.45u
xo3p1 any n1 vdda vdda sg13_hv_pmos w=2u l=0.45u
xo3p2 any n2 vdda vdda sg13_hv_pmos w=2u l=0.45u
xo3n1 any n1 o3a vss sg13_hv_nmos w=2u l=0.45u
xo3n2 o3a n2 vss vss sg13_hv_nmos w=2u l=0.45u
* ---- enb = any through two inverters, en its complement; each drives ten TG gates (about 30 fF)
xg1n e1 any vss vss sg13_hv_nmos w=1u l=0.45u
xg1p e1 any vdda vdda sg13_hv_pmos w=2.5u l=0.45u
xg2n enb e1 vss vss sg13_hv_nmos w=2u l=0.45u
xg2p enb e1 vdda vdda sg13_hv_pmos w=5u l=0.45u
xg3n en enb vss vss sg13_hv_nmos w=2u l=0.45u
xg3p en enb vdda vdda sg13_hv_pmos w=5u l=0.45u
.ends coderetime
