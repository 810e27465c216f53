* tokbiq: the analog top. Filter core, bias, calibration replica and comparator, with the level
* shifters through which the calibration logic reaches them (vddd -> vdda) and back (vdda -> vddd).
* .subckt tokbiq in lp bp hp vmid iref vdda vddd vss cc4 cc3 cc2 cc1 cc0 rc4 rc3 rc2 rc1 rc0
* +              rep_rst rep_run cmp_clk cmp_out bias_ok
*   in lp bp hp        filter input and outputs (about vmid)
*   vmid iref          the bench's mid-rail reference and 10 uA reference current
*   cc4..cc0           core_code (vddd logic levels), the filter's trim code, MSB first
*   rc4..rc0           rep_code, the replica's trial code during the search
*   rep_rst rep_run    replica reset and run (vddd), cmp_clk the comparator strobe (vddd)
*   cmp_out bias_ok    vddd-level results for the logic
* Logic enters only through lvlshift and leaves only through the comparator's own down-shifted
* output and lvldown. One ground, vss. The core code passes one retiming point in the vdda domain
* (coderetime, in this file: it is part of the top's code path and has no port of its own).
* coderetime: the core code's one retiming point in the vdda domain, and drivers scaled to the loads.
* .subckt coderetime y4 y3 y2 y1 y0 yb4 yb3 yb2 yb1 yb0 k4 k3 k2 k1 k0 kb4 kb3 kb2 kb1 kb0 vdda vss
*   y, yb   the core code and its complement from the level shifters (vdda level)
*   k, kb   to the three arrays' switches (bit i: 3 x 2^i NMOS and PMOS fingers of 1.5 um, one short
*           switch each, and about 100 fF of line)
* Self-timed, with no clock: a latch per bit (transparent while en is high) holds q; d_i = y_i xor
* q_i says bit i differs; any = or(d); en = any delayed by td (an inverter chain with 40 fF). A new
* code's first bit to arrive starts td; every bit that arrives within td of it passes its latch on
* the same en edge, so the switches see one edge per code load whatever the shifters' skew (which
* must stay below td). en falls td after the latches agree with the inputs. At power-up any
* difference loads the latches the same way; no static current.
* Drivers: two inverters per output, both scaled with the load (1x for bits 0-2, whose loads are
* mostly the 100 fF line; 1.5x bit 3; 2x bit 4, whose 48 PMOS or NMOS fingers add about 100 fF), so
* that every bit's edge at the switches has about the same delay and slope. Skew at the switches:
* 0.19 ns (k0 first, k4 last) against 1.4 ns at the shifters' outputs, for the 16 -> 15 load on the
* three arrays with 100 fF lines (a retiming sizing run at tt, schematic, with 40 fF on e1).
.subckt coderetime y4 y3 y2 y1 y0 yb4 yb3 yb2 yb1 yb0 k4 k3 k2 k1 k0 kb4 kb3 kb2 kb1 kb0 vdda vss
* ---- bit 4: latch (in through a TG while en is high, held through a TG while it is low), the
*      difference d4 = y4 xor q4 from two TGs, and the drivers
xti4n y4 en m4 vss sg13_hv_nmos w=1u l=0.45u
xti4p y4 enb m4 vdda sg13_hv_pmos w=2u l=0.45u
xl1_4n qb4 m4 vss vss sg13_hv_nmos w=1u l=0.45u
xl1_4p qb4 m4 vdda vdda sg13_hv_pmos w=2.5u l=0.45u
xl2_4n q4 qb4 vss vss sg13_hv_nmos w=1u l=0.45u
xl2_4p q4 qb4 vdda vdda sg13_hv_pmos w=2.5u l=0.45u
xtf4n q4 enb m4 vss sg13_hv_nmos w=1u l=0.45u
xtf4p q4 en m4 vdda sg13_hv_pmos w=2u l=0.45u
xxa4n qb4 y4 d4 vss sg13_hv_nmos w=1u l=0.45u
xxa4p qb4 yb4 d4 vdda sg13_hv_pmos w=2u l=0.45u
xxb4n q4 yb4 d4 vss sg13_hv_nmos w=1u l=0.45u
xxb4p q4 y4 d4 vdda sg13_hv_pmos w=2u l=0.45u
xda4n ka4 q4 vss vss sg13_hv_nmos w=4u l=0.45u
xda4p ka4 q4 vdda vdda sg13_hv_pmos w=10u l=0.45u
xdk4n k4 ka4 vss vss sg13_hv_nmos w=8u l=0.45u
xdk4p k4 ka4 vdda vdda sg13_hv_pmos w=20u l=0.45u
xdb4n kc4 qb4 vss vss sg13_hv_nmos w=4u l=0.45u
xdb4p kc4 qb4 vdda vdda sg13_hv_pmos w=10u l=0.45u
xdkb4n kb4 kc4 vss vss sg13_hv_nmos w=8u l=0.45u
xdkb4p kb4 kc4 vdda vdda sg13_hv_pmos w=20u l=0.45u
* ---- bit 3: latch (in through a TG while en is high, held through a TG while it is low), the
*      difference d3 = y3 xor q3 from two TGs, and the drivers
xti3n y3 en m3 vss sg13_hv_nmos w=1u l=0.45u
xti3p y3 enb m3 vdda sg13_hv_pmos w=2u l=0.45u
xl1_3n qb3 m3 vss vss sg13_hv_nmos w=1u l=0.45u
xl1_3p qb3 m3 vdda vdda sg13_hv_pmos w=2.5u l=0.45u
xl2_3n q3 qb3 vss vss sg13_hv_nmos w=1u l=0.45u
xl2_3p q3 qb3 vdda vdda sg13_hv_pmos w=2.5u l=0.45u
xtf3n q3 enb m3 vss sg13_hv_nmos w=1u l=0.45u
xtf3p q3 en m3 vdda sg13_hv_pmos w=2u l=0.45u
xxa3n qb3 y3 d3 vss sg13_hv_nmos w=1u l=0.45u
xxa3p qb3 yb3 d3 vdda sg13_hv_pmos w=2u l=0.45u
xxb3n q3 yb3 d3 vss sg13_hv_nmos w=1u l=0.45u
xxb3p q3 y3 d3 vdda sg13_hv_pmos w=2u l=0.45u
xda3n ka3 q3 vss vss sg13_hv_nmos w=3u l=0.45u
xda3p ka3 q3 vdda vdda sg13_hv_pmos w=7.5u l=0.45u
xdk3n k3 ka3 vss vss sg13_hv_nmos w=6u l=0.45u
xdk3p k3 ka3 vdda vdda sg13_hv_pmos w=15u l=0.45u
xdb3n kc3 qb3 vss vss sg13_hv_nmos w=3u l=0.45u
xdb3p kc3 qb3 vdda vdda sg13_hv_pmos w=7.5u l=0.45u
xdkb3n kb3 kc3 vss vss sg13_hv_nmos w=6u l=0.45u
xdkb3p kb3 kc3 vdda vdda sg13_hv_pmos w=15u l=0.45u
* ---- bit 2: latch (in through a TG while en is high, held through a TG while it is low), the
*      difference d2 = y2 xor q2 from two TGs, and the drivers
xti2n y2 en m2 vss sg13_hv_nmos w=1u l=0.45u
xti2p y2 enb m2 vdda sg13_hv_pmos w=2u l=0.45u
xl1_2n qb2 m2 vss vss sg13_hv_nmos w=1u l=0.45u
xl1_2p qb2 m2 vdda vdda sg13_hv_pmos w=2.5u l=0.45u
xl2_2n q2 qb2 vss vss sg13_hv_nmos w=1u l=0.45u
xl2_2p q2 qb2 vdda vdda sg13_hv_pmos w=2.5u l=0.45u
xtf2n q2 enb m2 vss sg13_hv_nmos w=1u l=0.45u
xtf2p q2 en m2 vdda sg13_hv_pmos w=2u l=0.45u
xxa2n qb2 y2 d2 vss sg13_hv_nmos w=1u l=0.45u
xxa2p qb2 yb2 d2 vdda sg13_hv_pmos w=2u l=0.45u
xxb2n q2 yb2 d2 vss sg13_hv_nmos w=1u l=0.45u
xxb2p q2 y2 d2 vdda sg13_hv_pmos w=2u l=0.45u
xda2n ka2 q2 vss vss sg13_hv_nmos w=2u l=0.45u
xda2p ka2 q2 vdda vdda sg13_hv_pmos w=5u l=0.45u
xdk2n k2 ka2 vss vss sg13_hv_nmos w=4u l=0.45u
xdk2p k2 ka2 vdda vdda sg13_hv_pmos w=10u l=0.45u
xdb2n kc2 qb2 vss vss sg13_hv_nmos w=2u l=0.45u
xdb2p kc2 qb2 vdda vdda sg13_hv_pmos w=5u l=0.45u
xdkb2n kb2 kc2 vss vss sg13_hv_nmos w=4u l=0.45u
xdkb2p kb2 kc2 vdda vdda sg13_hv_pmos w=10u l=0.45u
* ---- bit 1: latch (in through a TG while en is high, held through a TG while it is low), the
*      difference d1 = y1 xor q1 from two TGs, and the drivers
xti1n y1 en m1 vss sg13_hv_nmos w=1u l=0.45u
xti1p y1 enb m1 vdda sg13_hv_pmos w=2u l=0.45u
xl1_1n qb1 m1 vss vss sg13_hv_nmos w=1u l=0.45u
xl1_1p qb1 m1 vdda vdda sg13_hv_pmos w=2.5u l=0.45u
xl2_1n q1 qb1 vss vss sg13_hv_nmos w=1u l=0.45u
xl2_1p q1 qb1 vdda vdda sg13_hv_pmos w=2.5u l=0.45u
xtf1n q1 enb m1 vss sg13_hv_nmos w=1u l=0.45u
xtf1p q1 en m1 vdda sg13_hv_pmos w=2u l=0.45u
xxa1n qb1 y1 d1 vss sg13_hv_nmos w=1u l=0.45u
xxa1p qb1 yb1 d1 vdda sg13_hv_pmos w=2u l=0.45u
xxb1n q1 yb1 d1 vss sg13_hv_nmos w=1u l=0.45u
xxb1p q1 y1 d1 vdda sg13_hv_pmos w=2u l=0.45u
xda1n ka1 q1 vss vss sg13_hv_nmos w=2u l=0.45u
xda1p ka1 q1 vdda vdda sg13_hv_pmos w=5u l=0.45u
xdk1n k1 ka1 vss vss sg13_hv_nmos w=4u l=0.45u
xdk1p k1 ka1 vdda vdda sg13_hv_pmos w=10u l=0.45u
xdb1n kc1 qb1 vss vss sg13_hv_nmos w=2u l=0.45u
xdb1p kc1 qb1 vdda vdda sg13_hv_pmos w=5u l=0.45u
xdkb1n kb1 kc1 vss vss sg13_hv_nmos w=4u l=0.45u
xdkb1p kb1 kc1 vdda vdda sg13_hv_pmos w=10u l=0.45u
* ---- bit 0: latch (in through a TG while en is high, held through a TG while it is low), the
*      difference d0 = y0 xor q0 from two TGs, and the drivers
xti0n y0 en m0 vss sg13_hv_nmos w=1u l=0.45u
xti0p y0 enb m0 vdda sg13_hv_pmos w=2u l=0.45u
xl1_0n qb0 m0 vss vss sg13_hv_nmos w=1u l=0.45u
xl1_0p qb0 m0 vdda vdda sg13_hv_pmos w=2.5u l=0.45u
xl2_0n q0 qb0 vss vss sg13_hv_nmos w=1u l=0.45u
xl2_0p q0 qb0 vdda vdda sg13_hv_pmos w=2.5u l=0.45u
xtf0n q0 enb m0 vss sg13_hv_nmos w=1u l=0.45u
xtf0p q0 en m0 vdda sg13_hv_pmos w=2u l=0.45u
xxa0n qb0 y0 d0 vss sg13_hv_nmos w=1u l=0.45u
xxa0p qb0 yb0 d0 vdda sg13_hv_pmos w=2u l=0.45u
xxb0n q0 yb0 d0 vss sg13_hv_nmos w=1u l=0.45u
xxb0p q0 y0 d0 vdda sg13_hv_pmos w=2u l=0.45u
xda0n ka0 q0 vss vss sg13_hv_nmos w=2u l=0.45u
xda0p ka0 q0 vdda vdda sg13_hv_pmos w=5u l=0.45u
xdk0n k0 ka0 vss vss sg13_hv_nmos w=4u l=0.45u
xdk0p k0 ka0 vdda vdda sg13_hv_pmos w=10u l=0.45u
xdb0n kc0 qb0 vss vss sg13_hv_nmos w=2u l=0.45u
xdb0p kc0 qb0 vdda vdda sg13_hv_pmos w=5u l=0.45u
xdkb0n kb0 kc0 vss vss sg13_hv_nmos w=4u l=0.45u
xdkb0p kb0 kc0 vdda vdda sg13_hv_pmos w=10u l=0.45u
* ---- any = or(d4..d0): nor3, nor2, nand2
xo1p1 o1a d4 vdda vdda sg13_hv_pmos w=3u l=0.45u
xo1p2 o1b d3 o1a vdda sg13_hv_pmos w=3u l=0.45u
xo1p3 n1 d2 o1b vdda sg13_hv_pmos w=3u l=0.45u
xo1n1 n1 d4 vss vss sg13_hv_nmos w=1u l=0.45u
xo1n2 n1 d3 vss vss sg13_hv_nmos w=1u l=0.45u
xo1n3 n1 d2 vss vss sg13_hv_nmos w=1u l=0.45u
xo2p1 o2a d1 vdda vdda sg13_hv_pmos w=2u l=0.45u
xo2p2 n2 d0 o2a vdda sg13_hv_pmos w=2u l=0.45u
xo2n1 n2 d1 vss vss sg13_hv_nmos w=1u l=0.45u
xo2n2 n2 d0 vss vss sg13_hv_nmos w=1u l=0.45u
xo3p1 any n1 vdda vdda sg13_hv_pmos w=2u l=0.45u
xo3p2 any n2 vdda vdda sg13_hv_pmos w=2u l=0.45u
xo3n1 any n1 o3a vss sg13_hv_nmos w=2u l=0.45u
xo3n2 o3a n2 vss vss sg13_hv_nmos w=2u l=0.45u
* ---- td: any -> four inverters -> en (100 fF on the first one's output), enb from the third; en
*      drives ten TG gates. With 40 fF td was 1.5 ns at tt against a shifter skew of 1.4 ns (the
*      bits' shifted edges, from one logic edge; retiming deck run, tt): 100 fF gives about 3.5 ns
xe1n e1 any vss vss sg13_hv_nmos w=1u l=0.45u
xe1p e1 any vdda vdda sg13_hv_pmos w=2.5u l=0.45u
xce1 e1 vss cap_cmim w=8.16u l=8.16u
xe2n e2 e1 vss vss sg13_hv_nmos w=1u l=0.45u
xe2p e2 e1 vdda vdda sg13_hv_pmos w=2.5u l=0.45u
xe3n enb e2 vss vss sg13_hv_nmos w=2u l=0.45u
xe3p enb e2 vdda vdda sg13_hv_pmos w=5u l=0.45u
xe4n en enb vss vss sg13_hv_nmos w=2u l=0.45u
xe4p en enb vdda vdda sg13_hv_pmos w=5u l=0.45u
.ends coderetime
.subckt tokbiq in lp bp hp vmid iref vdda vddd vss cc4 cc3 cc2 cc1 cc0 rc4 rc3 rc2 rc1 rc0
+ rep_rst rep_run cmp_clk cmp_out bias_ok
xbias iref ib1 ib2 ib3 vcasn vcasp bias_ok_a vmidf vdda vss bias
xcore in lp bp hp vmid k4 k3 k2 k1 k0 kb4 kb3 kb2 kb1 kb0 ib1 ib2 ib3 vcasn vcasp vdda vss core
xrep vmid rst_a run_a r4 r3 r2 r1 r0 rb4 rb3 rb2 rb1 rb0 vrep vth vmidf vdda vss replica
xcmp vrep vth clk_a cmp_out vdda vddd vss comparator
* ---- shifters: core code, replica code, replica reset and run, comparator strobe
xlc4 cc4 c4 cb4 vddd vdda vss lvlshift
xlc3 cc3 c3 cb3 vddd vdda vss lvlshift
xlc2 cc2 c2 cb2 vddd vdda vss lvlshift
xlc1 cc1 c1 cb1 vddd vdda vss lvlshift
xlc0 cc0 c0 cb0 vddd vdda vss lvlshift
* ---- the core code's one retiming point and its drivers (coderetime, above)
xret c4 c3 c2 c1 c0 cb4 cb3 cb2 cb1 cb0 k4 k3 k2 k1 k0 kb4 kb3 kb2 kb1 kb0 vdda vss coderetime
xlr4 rc4 r4 rb4 vddd vdda vss lvlshift
xlr3 rc3 r3 rb3 vddd vdda vss lvlshift
xlr2 rc2 r2 rb2 vddd vdda vss lvlshift
xlr1 rc1 r1 rb1 vddd vdda vss lvlshift
xlr0 rc0 r0 rb0 vddd vdda vss lvlshift
* rst and run: identical shifters (their falling edges bound the charge window)
xlrst rep_rst rst_a rstb_a vddd vdda vss lvlshift
xlrun rep_run run_a runb_a vddd vdda vss lvlshift
xlclk cmp_clk clk_a clkb_a vddd vdda vss lvlshift
* ---- bias_ok back to the logic rail
xldn bias_ok_a bias_ok vddd vss lvldown
* ---- estimated wire loads: code lines run to three arrays across the core (about 1 mm: 100 fF);
*      replica and strobe lines are short (30 fF)
xwk4 k4 vss cparasitic c=100f
xwk3 k3 vss cparasitic c=100f
xwk2 k2 vss cparasitic c=100f
xwk1 k1 vss cparasitic c=100f
xwk0 k0 vss cparasitic c=100f
xwkb4 kb4 vss cparasitic c=100f
xwkb3 kb3 vss cparasitic c=100f
xwkb2 kb2 vss cparasitic c=100f
xwkb1 kb1 vss cparasitic c=100f
xwkb0 kb0 vss cparasitic c=100f
xwrst rst_a vss cparasitic c=30f
xwrun run_a vss cparasitic c=30f
xwclk clk_a vss cparasitic c=30f
* ---- bias lines from the bias block to the three OTRAs across the core (about 600 um at about
*      0.1 fF/um: 60 fF each): the cascode gates and the three bias currents' diode nodes
xwcn vcasn vss cparasitic c=60f
xwcp vcasp vss cparasitic c=60f
xwib1 ib1 vss cparasitic c=60f
xwib2 ib2 vss cparasitic c=60f
xwib3 ib3 vss cparasitic c=60f
* ---- logic-side outputs: bias_ok and cmp_out run to the calibration logic (about 200 um, 20 fF)
xwbok bias_ok vss cparasitic c=20f
xwcmp cmp_out vss cparasitic c=20f
.ends tokbiq
