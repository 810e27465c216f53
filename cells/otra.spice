* otra: operational transresistance amplifier, o - vmid = Rm (Ip - In), inputs p, n held at vmid.
* .subckt otra p n o vmid ib vcasn vcasp vdda vss z cc=0.5p rzl=15u
*   p, n   low-impedance inputs; Ip, In the currents flowing in. Both sit at vmid (no input is tied
*          to a source)
*   ib     10 uA pushed in by the bias block into the 4u/2u NMOS diode xmbn (the cell's only current
*          reference; the output followers in the core share this diode as their bias gate)
*   vcasn  NMOS cascode gate, vcasp PMOS cascode gate, from the bias block
*   z      the high-impedance (Miller) node: the NMOS output gate, brought out so that a capacitor
*          that must follow the trim code (the summer's Cx array) can sit between o and z
*   cc     the internal Miller capacitor (o to z through the nulling resistor xrz)
*   rzl    the nulling resistor's length (rppd 2 um wide: 15u about 2 kohm, 30u 4 kohm, 60u 8 kohm)
* Input: current-differencing stage of cross-coupled PMOS mirrors. xq1 (diode, source p) and xq3
* (gate g1, source n) form one mirror, xq2 (diode, source n) and xq4 (gate g2, source p) the other;
* the diodes carry a fixed 40 uA each, so g1 = p - Vsg and g2 = n - Vsg, and xq3/xq4 carry 40 uA +-
* gm (vn - vp): between p and n the quad is a floating 1/gm, and both inputs sit at equal potential.
* The common mode is held at vmid by a loop: the DDA xpa..xlb compares p and n with vmid and sets the
* 80 uA sources xtp/xtn that feed p and n, so (Ip + In) leaves through those sources and vp, vn stay
* at vmid within a few mV (never a threshold-set level). The quad's wells sit on their own sources (p
* and n): no body effect, Vsg about 1 V, so g1, g2 sit near 0.5 V over the 40 uA NMOS sinks.
* Difference at z: xq3 pushes 40 uA + (In - Ip)/2 into z, xq4's current 40 uA + (Ip - In)/2 is turned
* round by the cascoded NMOS mirror xmnd/xmnm and pulled from z: the net is In - Ip.
* Output: class-AB common-source pair xmon (NMOS, gate z) and xmop (PMOS, gate zp), driven from z
* through the floating pair xmabn/xmabp (Monticelli), 40 uA fed into zp by xiab and taken from z by
* xsab. Translinear loops set the quiescent current: vabn = Vgs(xd1) + Vgs(xd2) from vss, vabp =
* vdda - Vsg(xd3) - Vsg(xd4) from vdda, so the PMOS side's control tracks vdda. One inverting stage
* from z to o: Cx from o to z stays a Miller capacitor (design review C4).
* Lengths: current sources 2 um (output resistance, matching); quad and CM pairs 1 um; floating pair
* and its translinear halves 1.5 um (below); cascodes and output devices 0.5 um (speed).
.subckt otra p n o vmid ib vcasn vcasp vdda vss z cc=0.5p rzl=15u
* ---- local bias: ib (10 uA) into the NMOS diode xmbn gives ib's gate level; xmbp mirrors 10 uA into
*      the PMOS diode xmpd, which gives vbp. Sources then scale by width at L = 2 um. xmbp and the two
*      stack feeds xsn, xsp are cascoded so that vbp, vabn, vabp follow the rail, not its ripple
xmbn ib ib vss vss sg13_hv_nmos w=4u l=2u
xmbp mbc ib vss vss sg13_hv_nmos w=4u l=2u
xmbpc vbp vcasn mbc vss sg13_hv_nmos w=4u l=0.5u
xmpd vbp vbp vdda vdda sg13_hv_pmos w=8u l=2u
* ---- input quad, 40u/1u PMOS in four fingers (moderate inversion for gm at 40 uA), wells on sources
xq1 g1 g1 p p sg13_hv_pmos w=40u l=1u ng=4
xq4 d4 g2 p p sg13_hv_pmos w=40u l=1u ng=4
xq2 g2 g2 n n sg13_hv_pmos w=40u l=1u ng=4
xq3 z g1 n n sg13_hv_pmos w=40u l=1u ng=4
* the diodes' 40 uA sinks (four times the bias diode); Vds = g1, g2, about 0.5 V
xs1 g1 ib vss vss sg13_hv_nmos w=16u l=2u ng=2
xs2 g2 ib vss vss sg13_hv_nmos w=16u l=2u ng=2
* ---- 80 uA sources into p and n, gates from the CM loop (vgt), cascoded on vcasp: the cascode keeps
*      vdda off the inputs (vdda -> p, n -70 to -85 dB at 455 kHz, otra_frozen block deck)
xtp tp vgt vdda vdda sg13_hv_pmos w=64u l=1u ng=8
xtpc p vcasp tp vdda sg13_hv_pmos w=64u l=0.5u ng=8
xtn tn vgt vdda vdda sg13_hv_pmos w=64u l=1u ng=8
xtnc n vcasp tn vdda sg13_hv_pmos w=64u l=0.5u ng=8
* ---- CM loop: differential difference pair, NMOS pairs (p, vmid) and (n, vmid), 10 uA tails; p and n
*      on the PMOS diode side (p up -> gd down -> vgt up -> less current into p). NMOS input: its PMOS
*      load sits at the same Vsg as xtp, so no device of the loop runs out of Vds (a PMOS input pair
*      would sit with its sources near 2.6 V and its output side in triode)
xta ta ib vss vss sg13_hv_nmos w=8u l=2u
xtb tb ib vss vss sg13_hv_nmos w=8u l=2u
xpa gd p ta vss sg13_hv_nmos w=10u l=1u
xpb gd n tb vss sg13_hv_nmos w=10u l=1u
xra vgt vmid ta vss sg13_hv_nmos w=10u l=1u
xrb vgt vmid tb vss sg13_hv_nmos w=10u l=1u
xla gd gd vdda vdda sg13_hv_pmos w=8u l=1u
xlb vgt gd vdda vdda sg13_hv_pmos w=8u l=1u
* the CM loop's dominant pole: 2 pF from vgt to vdda (the sources' Vsg stays quiet), with a 5 kohm
*   zero (xrg): the CM loop then adds no peak to an OTRA's return ratio near 50-100 MHz, where OTRA2
*   (p open) would otherwise lose its gain margin (loop bench: >= 15 dB at every corner)
* as four 18.25 um unit cells: the kit's MIM generator stops at 30 um a side
xcg1 vdda cg cap_cmim w=18.25u l=18.25u
xcg2 vdda cg cap_cmim w=18.25u l=18.25u
xcg3 vdda cg cap_cmim w=18.25u l=18.25u
xcg4 vdda cg cap_cmim w=18.25u l=18.25u
xrg cg vgt vss rppd w=2u l=38u
* ---- wide-swing cascode NMOS mirror (10u/1u at 40 uA), input d4 (xq4's drain), output z
xmndc d4 vcasn e vss sg13_hv_nmos w=10u l=0.5u
xmnd e d4 vss vss sg13_hv_nmos w=10u l=1u
xmnmc z vcasn f vss sg13_hv_nmos w=10u l=0.5u
xmnm f d4 vss vss sg13_hv_nmos w=10u l=1u
* ---- class-AB bias current through the floating pair: 40 uA into zp (xiab) and 40 uA out of z
*      (xsab), both cascoded; xsab's gate is a cascoded NMOS diode fed by a 10 uA copy of the same
*      PMOS reference as xiab, so the two match by construction: whatever of one is not taken by the
*      other flows into z, and a few uA there is tens of mV at o
xiab iab vbp vdda vdda sg13_hv_pmos w=32u l=2u ng=4
xiabc zp vcasp iab vdda sg13_hv_pmos w=20u l=0.5u ng=2
xpab pab vbp vdda vdda sg13_hv_pmos w=8u l=2u
xpabc dab vcasp pab vdda sg13_hv_pmos w=10u l=0.5u
xdabc dab vcasn sabr vss sg13_hv_nmos w=2.5u l=0.5u
xdab sabr dab vss vss sg13_hv_nmos w=4u l=2u
xsab sab dab vss vss sg13_hv_nmos w=16u l=2u ng=4
xsabc z vcasn sab vss sg13_hv_nmos w=10u l=0.5u
* ---- output pair: NMOS 20u/0.5u (5 fingers of 4u), PMOS 60u/0.5u (5 fingers of 12u); quiescent
*      60-70 uA each, several times that either way for +-0.5 V into 6 kohm plus the feedback branches
xmon o z vss vss sg13_hv_nmos w=20u l=0.5u ng=5
xmop o zp vdda vdda sg13_hv_pmos w=60u l=0.5u ng=5
* floating pair, 20 uA each at rest. zp rides on vdda while z stays put, so the rail sits across both
*   devices' Vds: their output conductance changes the split of xiab's 40 uA, hence Vsg of xmop, and
*   OTRA1's share of the band-pass supply gain came mainly from there (split-supply AC of the psrr
*   deck, tt, schematic: -32.1 dB at L = 0.5 um, -38.2 dB at 1 um, -40.4 dB at 1.5 um). L = 1.5 um with
*   W scaled keeps W/L, so the quiescent split and the pair's gm stay as at 0.5 um; the added gate
*   area sits on zp and costs the loop bench about 1.6 degrees at tt (worst 52.1, was 53.7)
xmabn zp vabn z vss sg13_hv_nmos w=24u l=1.5u ng=2
xmabp z vabp zp vdda sg13_hv_pmos w=48u l=1.5u ng=2
* translinear stacks at 10 uA: xd1 = one finger of xmon, xd2 half of xmabn; xd3 = one finger of xmop,
* xd4 half of xmabp. The PMOS stack hangs from vdda, so the PMOS gate level tracks the rail
xd1 vd1 vd1 vss vss sg13_hv_nmos w=4u l=0.5u
xd2 vabn vabn vd1 vss sg13_hv_nmos w=12u l=1.5u
xsn snc vbp vdda vdda sg13_hv_pmos w=8u l=2u
xsnc vabn vcasp snc vdda sg13_hv_pmos w=10u l=0.5u
xd3 vd3 vd3 vdda vdda sg13_hv_pmos w=12u l=0.5u
xd4 vabp vabp vd3 vdda sg13_hv_pmos w=24u l=1.5u
xsp spc ib vss vss sg13_hv_nmos w=4u l=2u
xspc vabp vcasn spc vss sg13_hv_nmos w=4u l=0.5u
* ---- Miller capacitor cc (0.5 pF: 18.3 um square at 1.5 fF/um2) and nulling resistor rzl: 2 kohm
*      (15u) puts the zero far out in the left half-plane; a longer one brings it down onto the
*      output pole of an OTRA that drives a heavy load (the core sets it per OTRA)
xcc o oc cap_cmim w={sqrt(cc/1.5e-3)} l={sqrt(cc/1.5e-3)}
xrz oc z vss rppd w=2u l={rzl}
.ends otra
