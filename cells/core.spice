* core: the Tokbiq filter core, drawn by layout/core.tcl (three OTRAs, resistors, three trim arrays).
* The input and filter resistors, the band-limit resistors Rs and the arrays C1, C2, Cx on one code.
* No estimated wire loads here or in its children: the drawn core's extraction carries the wiring.
*
* Network: differentiator-based signal-flow-graph biquad, topology of Fig. 8(a) of "A class of
* differentiator-based multifunction biquad filters using OTRAs" (Pandey et al., Advances in
* Electrical and Electronic Engineering, 2020), with the three changes of the architecture:
*   OTRA1 sums:  V1 = LP.  p1 <- Rin from in, p1 <- R4 from V3;  n1 <- R3 from V1, n1 <- R5 from V2;
*                Cx from V1 to OTRA1's Miller node (in the closed loop: Cx across R3)
*   OTRA2:       V2 = BP = -x/(1+x/3) V1: V1 -> Rs -> C2 -> n2, R2 from V2 to n2 (inverting differentiator)
*   OTRA3:       V3 = HP = +x/(1+x/3) V2: V2 -> Rs -> C1 -> p3, R1 from V3 to n3 (non-inverting)
*   with x = s R C. Ideal: D = (1+x/3)^2 (1 + (Cx/C) x) - (R/R5) x (1+x/3) + x^2.
* Rs (plus switch Ron plus OTRA input resistance, = R/3) flattens each differentiator above 3 f0 and
* its pole moves with the code exactly as w0 does; Cx (an array on the same code, in effect across R3)
* slows the summer so the ring of three OTRAs crosses unity at a few MHz, where each OTRA (its 0.5 pF
* Miller capacitor with an 18.9 kohm feedback resistor: a pole at 17 MHz) adds little phase; R5 into
* n1 (negative damping) offsets the damping that Rs and Cx add, and alone sets Q. Every ratio is of
* like parts, so the code moves f0 and leaves Q put.
* Outputs: HP is OTRA3's output. BP is taken at the Rs-C1 junction, where its band-limit's zero
* cancels, and LP at the end of an RC ladder on OTRA1's output whose two poles stand for LP's two
* zeros, each through a follower (cells/outbuf.spice): at the OTRA outputs LP and BP stay nearly flat
* above 3 f0 (BP 17 dB, LP 22 dB down at 10 f0; doc/failures.md 20, 22).
* Sizes at tt (schematic): Cn 14.4 pF puts the band-pass centre (at the BP output) at 453.2 kHz at
* code 16 (kappa about 0.81 of the RC corner 1/(2 pi R C(16)) = 560 kHz), Q 2.024 (1.934 and 2.070 at
* codes 0 and 31) (`signoff sim ... ac --corner tt`); BP 25.1 dB and LP 43.1 dB down at 10 f0.
*
* Resistors: the project's unit rppd w=2u l=48.5u (about 6.3 kohm at tt; 128.5 ohm/um plus ~64 ohm of
* ends, from an op deck at tt), every unit a separate instance so that each draws its own mismatch.
* R = 3 units = 18.9 kohm: 18.9 kohm keeps OTRA output current at 0.5 V / 6 kohm. (The architecture's
* macromodel put the BP peak at 0.95 of the RC corner with C(16) = 17.5 pF; with this OTRA and the
* larger Cx the measured ratio is lower, and Cn was scaled to 14.4 pF from the ac bench.)
* The OTRA p input of OTRA2 carries no branch: its virtual ground is held at vmid inside the OTRA.
*
* Ports: in lpo bpo hp vmid k4..k0 kb4..kb0 ib1 ib2 ib3 vcasn vcasp vdda vss
*   lpo, bpo = the buffered LP and BP outputs (inside, lp and bp are OTRA1's and OTRA2's outputs);
*   k = code bits (vdda level, from lvlshift), kb = their complements; clp = the capacitor of the
*   RC pole ahead of the LP follower.
.subckt core in lpo bpo hp vmid k4 k3 k2 k1 k0 kb4 kb3 kb2 kb1 kb0 ib1 ib2 ib3 vcasn vcasp vdda vss
+ lrs=45.0u lr5a=20u cxn=13.8p cc=0.5p cn=14.4p clp=5.6p
* --- the three OTRAs (o of OTRA1 is LP, of OTRA2 BP, of OTRA3 HP). Nulling resistors (rzl): OTRA3
*     drives the HP pin itself (2 pF and 10 kohm) besides R1 and R4, and its output pole sits near
*     the loops' crossover (about 10 MHz at tt). With cc 0.5 pF the left-half-plane zero
*     1/(2 pi rz cc) is about 160 MHz at 2 kohm, 80 MHz at 4 kohm and 40 MHz at 8 kohm: the lower
*     it is, the more phase it returns at the crossover. OTRA3 takes 8 kohm; OTRA2 keeps 2 kohm
*     (6 kohm there cost its gain margin, 13.2 dB); OTRA1 (79-82 deg at 2 kohm) 4 kohm, the
*     set of the three tried that gave the best worst margin (doc/failures.md 71). Loop bench, worst
*     OTRA over codes 0, centring and 31 (clean CI run at 6496ffa, schematic): 60.8 deg at tt, 58.9
*     at ff_cold, gain margin 17.7 dB at tt
xo1 p1 n1 lp vmid ib1 vcasn vcasp vdda vss z1 otra cc={cc} rzl=30u
xo2 p2 n2 bp vmid ib2 vcasn vcasp vdda vss z2 otra cc={cc} rzl=15u
xo3 p3 n3 hp vmid ib3 vcasn vcasp vdda vss z3 otra cc={cc} rzl=60u
* --- Rin: in -> p1, R (3 units): LP gain k = R3/Rin = 1
xrin1 in rin_a vss rppd w=2u l=48.5u
xrin2 rin_a rin_b vss rppd w=2u l=48.5u
xrin3 rin_b p1 vss rppd w=2u l=48.5u
* --- R4: HP -> p1, R (3 units)
xr4a hp r4_a vss rppd w=2u l=48.5u
xr4b r4_a r4_b vss rppd w=2u l=48.5u
xr4c r4_b p1 vss rppd w=2u l=48.5u
* --- R3: LP -> n1, R (3 units)
xr3a lp r3_a vss rppd w=2u l=48.5u
xr3b r3_a r3_b vss rppd w=2u l=48.5u
xr3c r3_b n1 vss rppd w=2u l=48.5u
* --- Cx: the summer's slow-down, an array on the same code (cxn 13.8 pF), placed as OTRA1's Miller
*     capacitor from LP to its z node (through a 2 kohm nulling resistor) rather than across R3 into n1.
*     In the closed loop both places give the summer the pole 1/(2 pi R3 Cx); across R3 it also made
*     OTRA1's own loop gain flat at Cx/cc above that pole, which crossed unity near 50 MHz with 21-24
*     degrees of margin (doc/failures.md). Between o and z it is a Miller capacitor and that loop
*     falls at 20 dB/decade.
xrzx cx1 z1 vss rppd w=2u l=15u
xcx lp cx1 lp k4 k3 k2 k1 k0 kb4 kb3 kb2 kb1 kb0 vdda vss carray cn={cxn}
* --- R5: BP -> n1, sets Q (2 units plus a trimmed end piece lr5a: about 15.2 kohm at tt with lr5a
*     20u). R5 feeds the negative damping that offsets the band-limits and Cx: Q moves about 4%
*     per 1% of R5.
xr5a bp r5_1 vss rppd w=2u l=48.5u
xr5b r5_1 r5_2 vss rppd w=2u l=48.5u
xr5z r5_2 n1 vss rppd w=2u l={lr5a}
* --- OTRA2: inverting band-limited differentiator. Rs (lrs: R/3 less the typical switch and OTRA
*     input resistance) then C2; R2 (3 units) feedback BP -> n2
xrs2 lp js2 vss rppd w=2u l={lrs}
xc2 js2 n2 n2 k4 k3 k2 k1 k0 kb4 kb3 kb2 kb1 kb0 vdda vss carray cn={cn}
xr2a bp r2_a vss rppd w=2u l=48.5u
xr2b r2_a r2_b vss rppd w=2u l=48.5u
xr2c r2_b n2 vss rppd w=2u l=48.5u
* --- OTRA3: non-inverting band-limited differentiator. Rs then C1 into p3; R1 (3 units) HP -> n3
xrs1 bp js1 vss rppd w=2u l={lrs}
xc1 js1 p3 p3 k4 k3 k2 k1 k0 kb4 kb3 kb2 kb1 kb0 vdda vss carray cn={cn}
xr1a hp r1_a vss rppd w=2u l=48.5u
xr1b r1_a r1_b vss rppd w=2u l=48.5u
xr1c r1_b n3 vss rppd w=2u l=48.5u
* --- output buffers. The OTRA outputs LP and BP carry the zeros of the band-limits near 3 f0 (LP two,
*     BP one) and stay nearly flat above it. BP is taken at the Rs-C1 junction js1, where Rs with C1
*     cancels its zero (js1 = BP/(1+x/3)), through a wideband follower. LP is OTRA1's output
*     through a two-section RC ladder (18.9 kohm into clp, then 56.7 kohm into clp/3: each section
*     has the time constant tau = 3 units x clp; the second at three times the impedance loads the
*     first less): 1/(1 + 7/3 s tau + (s tau)^2), poles at 0.57/tau and 1.77/tau (equal sections
*     would split them to 0.38/tau and 2.62/tau).
*     clp 5.6 pF puts 1/(2 pi tau) at 1.5 MHz, near the zeros' 3 f0, and a wideband follower drives
*     the pin. The poles do not move with the code as the zeros do, but their R and C are the
*     filter's own kinds. Nothing may load js2 (it feeds OTRA2's virtual ground: an RC there moved
*     Q from 2.06 to 1.78), and a follower that made the pole itself from gm/C (9.4 pF Miller)
*     left the LP pin a loop gain of about 3.6 at 455 kHz: vdda -> LP -15.1 dB (doc/failures.md
*     22). The ladder loads OTRA1 with 18.9 kohm at most, one more branch like R2. HP is OTRA3's
*     output itself.
xbb js1 bpo bpo ib2 vdda vss outbuf
* ladder section 1: 3 unit resistors into clp
xrla lp rl_a vss rppd w=2u l=48.5u
xrlb rl_a rl_b vss rppd w=2u l=48.5u
xrlc rl_b lpa vss rppd w=2u l=48.5u
* clp as 12 unit cells of clp/12 (17.64 um squares): the kit's MIM generator stops at 30 um a side
xcla1 lpa vss cap_cmim w={sqrt(clp/1.5e-3/12)} l={sqrt(clp/1.5e-3/12)}
xcla2 lpa vss cap_cmim w={sqrt(clp/1.5e-3/12)} l={sqrt(clp/1.5e-3/12)}
xcla3 lpa vss cap_cmim w={sqrt(clp/1.5e-3/12)} l={sqrt(clp/1.5e-3/12)}
xcla4 lpa vss cap_cmim w={sqrt(clp/1.5e-3/12)} l={sqrt(clp/1.5e-3/12)}
xcla5 lpa vss cap_cmim w={sqrt(clp/1.5e-3/12)} l={sqrt(clp/1.5e-3/12)}
xcla6 lpa vss cap_cmim w={sqrt(clp/1.5e-3/12)} l={sqrt(clp/1.5e-3/12)}
xcla7 lpa vss cap_cmim w={sqrt(clp/1.5e-3/12)} l={sqrt(clp/1.5e-3/12)}
xcla8 lpa vss cap_cmim w={sqrt(clp/1.5e-3/12)} l={sqrt(clp/1.5e-3/12)}
xcla9 lpa vss cap_cmim w={sqrt(clp/1.5e-3/12)} l={sqrt(clp/1.5e-3/12)}
xcla10 lpa vss cap_cmim w={sqrt(clp/1.5e-3/12)} l={sqrt(clp/1.5e-3/12)}
xcla11 lpa vss cap_cmim w={sqrt(clp/1.5e-3/12)} l={sqrt(clp/1.5e-3/12)}
xcla12 lpa vss cap_cmim w={sqrt(clp/1.5e-3/12)} l={sqrt(clp/1.5e-3/12)}
* ladder section 2: 9 unit resistors into clp/3
xrl1 lpa rl_1 vss rppd w=2u l=48.5u
xrl2 rl_1 rl_2 vss rppd w=2u l=48.5u
xrl3 rl_2 rl_3 vss rppd w=2u l=48.5u
xrl4 rl_3 rl_4 vss rppd w=2u l=48.5u
xrl5 rl_4 rl_5 vss rppd w=2u l=48.5u
xrl6 rl_5 rl_6 vss rppd w=2u l=48.5u
xrl7 rl_6 rl_7 vss rppd w=2u l=48.5u
xrl8 rl_7 rl_8 vss rppd w=2u l=48.5u
xrl9 rl_8 lpf vss rppd w=2u l=48.5u
* clp/3 as 4 of the same unit cells
xclb1 lpf vss cap_cmim w={sqrt(clp/1.5e-3/12)} l={sqrt(clp/1.5e-3/12)}
xclb2 lpf vss cap_cmim w={sqrt(clp/1.5e-3/12)} l={sqrt(clp/1.5e-3/12)}
xclb3 lpf vss cap_cmim w={sqrt(clp/1.5e-3/12)} l={sqrt(clp/1.5e-3/12)}
xclb4 lpf vss cap_cmim w={sqrt(clp/1.5e-3/12)} l={sqrt(clp/1.5e-3/12)}
xbl lpf lpo lpo ib1 vdda vss outbuf
.ends core
