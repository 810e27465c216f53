* comparator: clocked comparator, PMOS preamplifier with resistor loads into a StrongARM latch, SR hold latch and vddd-level output.
* .subckt comparator inp inn clk q vdda vddd vss
*   inp inn  inputs, common mode about 0.8-1.0 V (vrep on the replica's array, vth on its own array
*            behind the threshold divider)
*   clk      vdda level (from a lvlshift): low = reset, rising edge = decide
*   q        vddd level; 1 when inp > inn at the last rising edge of clk, held while clk is low
* Two stages, both on only while clk is high:
*  - Preamplifier: PMOS pair from a mirror tail, each drain on an rppd resistor to vss (a1, a2, about
*    0.5 V at tt). The pair stays in saturation: its drains move by millivolts, not by volts, so
*    only the small turn-on of its channel reaches the inputs. Gain a2 - a1 about 4.5 at tt, which
*    divides the latch's offset. It is switched off as soon as the latch has decided (xmsw, driven
*    by dn = nand(sn, rn)), so it draws its 0.2 mA only for the decision time.
*  - StrongARM latch, flipped for a low input common mode, on a1 a2: PMOS tail, PMOS pair, cross-
*    coupled PMOS (sources on the pair's drains p1 p2) over cross-coupled NMOS to vss. In reset four
*    NMOS switches hold p1 p2 outp outn at vss and both tails are off: only leakage flows. a1 is the
*    lower when inp > inn, so a1 drives the p2 side and outp wins high.
*  - Reset (clk low): every internal node sits on a rail through an on device, with no static
*    current. Besides p1 p2 outp outn, the four nodes that only off devices held before (review E1:
*    sub-fA when cold, so no operating point at ss_cold without a node shunt, and each decision's
*    charge carried into the next): tm and tail (below the off mirror xmt) and ltail (below the
*    off xmls) go to vss on clkb, ltm (between the off xmtl and xmls) to vdda on clk; and the SR
*    latch's NMOS stack nodes nq and nb to vss through the set and reset inputs, which reset holds
*    high (the lower device of each stack).
*    This latch's p nodes swing rail to rail; they reach the inputs only through a1 a2 (low
*    impedance, held together in reset by xmea) and the preamplifier pair's overlap capacitance.
* outp and outn each drive one inverter (equal loads on the latch); the inverters' outputs are the
* active-low set and reset of a NAND SR latch on vdda, which keeps q through the reset phase, when
* both latch outputs sit at vss. The vdda-level result is brought to vddd by two inverters on vddd
* (sg13_hv devices, thick gate oxide for the vdda-level input), the same circuit as lvldown.
*
* Offset (kit mismatch library): hv PMOS Vth 4.5 mV um per device, beta from L drawn with 3 nm
* sigma. Input pair 200u x 1u per side at about 100 uA each: sigma 0.45 mV (Vth) and about 0.3 mV
* (beta); the loads' and the latch's mismatch are divided by the preamplifier's gain, which the
* latch sees in full because it starts about 2 ns after the preamplifier (len). Monte Carlo at tt,
* 12 draws, mismatch on all devices (a sizing deck, not kept as a bench: input stepped 0.4 mV per
* strobe): sigma 0.92 mV, -1.4 to +1.8 mV.
* Kickback: the inputs sit on capacitor arrays behind unequal resistances (about 10 kohm on vrep
* in the comparator deck, 9.8 kohm on vth), so a common-mode kick on both turns into a differential one as it
* decays. A StrongARM with the input pair in it lifts both gates by about 130 mV (tt, code 0): after
* the decision its tail and p nodes rise to vdda with the pair in triode. Here the common-mode kick
* is under 13 mV at the four sign-off corners, and the reset edge of the latch is kept off a1 a2 (xmeqn, xmea).
* Symmetry: every device on p1 (a1) has a twin on p2 (a2) of the same finger count; the equalisers
* have one finger, so their drain and source junctions are equal.
.subckt comparator inp inn clk q vdda vddd vss
* ---- clock: clkb = not clk, drives the reset switches and the low-side equalisers
xmcn clkb clk vss vss sg13_hv_nmos w=2u l=0.45u
xmcp clkb clk vdda vdda sg13_hv_pmos w=6u l=0.45u ng=2
* ---- bias leg for both tails, conducts only while clk is high. The long NMOS (1u/16u, Vgs = vdda)
*      sets the leg current, about 20 uA at tt and ss_cold, 37 uA at ff_cold. xmbo pulls vb to
*      vdda while clk is low, so both tails are fully off in reset (not left at Vsg = Vth).
xmbd vb vb vdda vdda sg13_hv_pmos w=1u l=0.45u
xmbs vb clk vss vss sg13_hv_nmos w=1u l=16u
xmbo vb clk vdda vdda sg13_hv_pmos w=1u l=0.45u
* ---- preamplifier tail: mirror ratio 10 (about 0.2 mA at tt), through xmsw, which opens once the
*      latch has decided (dn high); 10u/0.45u keeps its drop to some 40 mV
xmt tm vb vdda vdda sg13_hv_pmos w=10u l=0.45u ng=2
xmsw tail dn tm vdda sg13_hv_pmos w=10u l=0.45u ng=2
* ---- tail reset: tm and tail to vss on clkb. With the pair's sources at vss the pair is off (its
*      gates sit at 0-0.9 V), xmt is off (vb at vdda) and xmsw has no voltage across it: no current.
*      Minimum size: each adds about 1 fF to a node that the 0.2 mA tail charges in a few ns.
xmrtm tm clkb vss vss sg13_hv_nmos w=1u l=0.45u
xmrt tail clkb vss vss sg13_hv_nmos w=1u l=0.45u
* ---- dn = nand(sn, rn): high once either latch output has crossed its inverter's threshold
xmdp1 dn sn vdda vdda sg13_hv_pmos w=1u l=0.45u
xmdp2 dn rn vdda vdda sg13_hv_pmos w=1u l=0.45u
xmdn1 dn sn nd vss sg13_hv_nmos w=1u l=0.45u
xmdn2 nd rn vss vss sg13_hv_nmos w=1u l=0.45u
* ---- input pair: 200u/1u each in 40 fingers (200 um2, offset above), separate instances, bulk on vdda
xmi1 a1 inp tail vdda sg13_hv_pmos w=200u l=1u ng=40
xmi2 a2 inn tail vdda sg13_hv_pmos w=200u l=1u ng=40
* ---- input load: MOS capacitors 80u/1u, gate on each input, channel and source on vss (no kick:
*      nothing under them moves). vrep's capacitance to vss is part of R_rep C_rep, and the
*      replica's target (lrep in cells/replica.spice) is set with 387 fF here (charge from 0 to
*      0.83 V with clk low, tt); the preamplifier's pair alone has 273 fF. vth gets the same.
xmc1 vss inp vss vdda sg13_hv_pmos w=80u l=1u ng=16
xmc2 vss inn vss vdda sg13_hv_pmos w=80u l=1u ng=16
* ---- loads: rppd 2u/40u (about 4.8 kohm, 80 um2 each for matching): a1 a2 about 0.5 V at tt,
*      which leaves the pair 1.5 V of drain-source voltage and the latch's PMOS pair a full Vsg
xra1 a1 vss vss rppd w=2u l=40u
xra2 a2 vss vss rppd w=2u l=40u
* ---- a1-a2 equaliser in reset: the latch's reset edge pushes a1 a2 down by about 1 V while the
*      preamplifier is off; on clkb, it keeps the difference of that push off the pair's drains
*      (without it 0.37 mV reached the inputs at tt, sizing runs)
xmea a1 clkb a2 vss sg13_hv_nmos w=4u l=0.45u
* ---- latch tail: mirror ratio 6 (about 0.12 mA until the latch settles; ratio 2 took 17 ns to
*      latch at ss_hot, ratio 6 12 ns, sizing runs), through xmls, enabled by len
xmtl ltm vb vdda vdda sg13_hv_pmos w=6u l=0.45u
xmls ltail len ltm vdda sg13_hv_pmos w=6u l=0.45u
* ---- latch tail reset: ltm to vdda on clk (xmtl has no voltage across it; xmls, gate len at vdda,
*      is off) and ltail to vss on clkb (the latch pair, drains held at vss, then has none either).
*      ltm at vdda gives the latch's start the charge of ltm as well as xmtl's current.
xmrlm ltm clk vdda vdda sg13_hv_pmos w=1u l=0.45u
xmrlt ltail clkb vss vss sg13_hv_nmos w=1u l=0.45u
* ---- len: clkb delayed on its falling edge only, so that the latch starts about 2 ns after the
*      preamplifier, once a1 a2 have settled (started together, the latch integrated a1 a2 while
*      they rose from vss, and its own mismatch reached the input almost undivided: offset sigma
*      1.3-1.4 mV against 0.9 mV, sizing runs), and stops at once on the reset edge. y rises
*      through a weak long PMOS into a 16 um2 MOS capacitor and falls through a strong NMOS.
xmyp y clkb vdda vdda sg13_hv_pmos w=1u l=4u
xmyn y clkb vss vss sg13_hv_nmos w=2u l=0.45u
xmyc vss y vss vss sg13_hv_nmos w=4u l=4u
xmlp len y vdda vdda sg13_hv_pmos w=2u l=0.45u
xmln len y vss vss sg13_hv_nmos w=1u l=0.45u
* ---- latch pair: 16u/1u (16 um2; its mismatch is divided by the preamplifier's gain)
xml1 p1 a2 ltail vdda sg13_hv_pmos w=16u l=1u ng=4
xml2 p2 a1 ltail vdda sg13_hv_pmos w=16u l=1u ng=4
* ---- neutralising MOS capacitors, 40% of the latch pair, gate on one of a1 a2 and channel on the
*      opposite p node: they cancel most of the latch pair's drain coupling onto a1 a2
xmd1 p2 a2 p2 vdda sg13_hv_pmos w=6.4u l=1u ng=2
xmd2 p1 a1 p1 vdda sg13_hv_pmos w=6.4u l=1u ng=2
* ---- p1-p2 equaliser for the reset edge, a PMOS on clk low (high side) and an NMOS on clkb (low
*      side, where the PMOS turns off): p2 carries the winning outp's charge and falls later
xmeq p1 clk p2 vdda sg13_hv_pmos w=16u l=0.45u
xmeqn p1 clkb p2 vss sg13_hv_nmos w=4u l=0.45u
* ---- cross-coupled PMOS: 16u/1u (16 um2), carry the latch pair's current into outn (from p1) and
*      outp (from p2)
xmp3 outn outp p1 vdda sg13_hv_pmos w=16u l=1u ng=4
xmp4 outp outn p2 vdda sg13_hv_pmos w=16u l=1u ng=4
* ---- cross-coupled NMOS: 4u/1u (longer than minimum for matching)
xmn5 outn outp vss vss sg13_hv_nmos w=4u l=1u
xmn6 outp outn vss vss sg13_hv_nmos w=4u l=1u
* ---- reset switches: hold p1 p2 outp outn at vss while clk is low (clkb high)
xmr1 p1 clkb vss vss sg13_hv_nmos w=1u l=0.45u
xmr2 p2 clkb vss vss sg13_hv_nmos w=1u l=0.45u
xmr3 outn clkb vss vss sg13_hv_nmos w=1u l=0.45u
xmr4 outp clkb vss vss sg13_hv_nmos w=1u l=0.45u
* ---- latch-output inverters: sn = not outp (active-low set), rn = not outn (active-low reset).
*      Weak NMOS, strong PMOS: they trip near 2/3 vdda, above the common-mode rise of outp and outn
*      before the latch separates them.
xmsn sn outp vss vss sg13_hv_nmos w=0.5u l=0.45u
xmsp sn outp vdda vdda sg13_hv_pmos w=2u l=0.45u
xmrn rn outn vss vss sg13_hv_nmos w=0.5u l=0.45u
xmrp rn outn vdda vdda sg13_hv_pmos w=2u l=0.45u
* ---- NAND SR latch on vdda: qa = nand(sn, qba), qba = nand(rn, qa). In each NMOS stack the set or
*      reset input (sn, rn: high through the whole reset phase) is the lower device, so the stack
*      node (nq, nb) sits on vss through it while q is held; with it on top, the node of the NAND
*      whose output is high sat at vdda - Vt behind a device in subthreshold, sub-pA when cold
*      (review E1; the operating point at tt moved nb by 54 mV between 1 and 10 Tohm node shunts)
xmq1p qa sn vdda vdda sg13_hv_pmos w=1u l=0.45u
xmq2p qa qba vdda vdda sg13_hv_pmos w=1u l=0.45u
xmq2n qa qba nq vss sg13_hv_nmos w=1u l=0.45u
xmq1n nq sn vss vss sg13_hv_nmos w=1u l=0.45u
xmb1p qba rn vdda vdda sg13_hv_pmos w=1u l=0.45u
xmb2p qba qa vdda vdda sg13_hv_pmos w=1u l=0.45u
xmb2n qba qa nb vss sg13_hv_nmos w=1u l=0.45u
xmb1n nb rn vss vss sg13_hv_nmos w=1u l=0.45u
* ---- down-shift to vddd: two inverters on vddd (as lvldown), q same polarity as qa
xmd1n qd qa vss vss sg13_hv_nmos w=1u l=0.45u
xmd1p qd qa vddd vddd sg13_hv_pmos w=2.5u l=0.45u
xmd2n q qd vss vss sg13_hv_nmos w=1u l=0.45u
xmd2p q qd vddd vddd sg13_hv_pmos w=3u l=0.45u
.ends comparator
