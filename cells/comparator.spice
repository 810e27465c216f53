* comparator: clocked StrongARM comparator with PMOS input pair, SR hold latch and vddd-level output.
* .subckt comparator inp inn clk q vdda vddd vss
*   inp inn  inputs, common mode about 0.8-1.0 V (replica voltage and threshold, each decoupled by
*            about 10 pF)
*   clk      vdda level (from a lvlshift): low = reset (precharge), rising edge = decide
*   q        vddd level; 1 when inp > inn at the last rising edge of clk, held while clk is low
* StrongARM, flipped for a low input common mode: PMOS tail from vdda (on while clk is high), PMOS
* input pair, cross-coupled PMOS (sources on the pair's drains p1 p2) over a cross-coupled NMOS to
* vss. In reset (clk low) four NMOS switches hold p1 p2 outp outn at vss and the tail is off: no
* path from vdda, so only leakage flows. On the rising edge the tail charges p1 p2 through the pair;
* the side whose gate is lower (inn lower when inp > inn) charges faster and outp wins high.
* outp and outn each drive one inverter (equal loads on the latch); the inverters' outputs are the
* active-low set and reset of a NAND SR latch on vdda, which keeps q through the reset phase, when
* both latch outputs sit at vss. The vdda-level result is brought to vddd by two inverters on vddd
* (sg13_hv devices, thick gate oxide for the vdda-level input), the same circuit as lvldown.
*
* Offset (kit mismatch library): hv PMOS Vth 4.5 mV um per device, and L drawn with 3 nm sigma, so
* the pair's beta mismatch is 0.42% at L = 1 um and adds (Vov/2) x 0.42%, which falls with current
* density, not with L at a given area. 200u x 1u per side at about 90 uA each: sigma 0.45 mV (Vth)
* and about 0.3 mV (beta). Monte Carlo at tt, 60 draws, mismatch on all devices (a sizing deck,
* not kept as a bench: input ramped in 0.2 mV steps per strobe): sigma 0.77 mV, 3 sigma 2.3 mV,
* mean -0.13 mV; a 120 um2 pair at twice the current, with 8u/0.6u cross-coupled PMOS, gave sigma
* 1.32 mV (30 draws).
* Kickback, on inputs held by 10 kohm and 10 pF (sizing runs, tt):
*  - Near the decision p1 and p2 rise close to the tail and the input devices go into triode, where
*    each gate sees half its channel towards its drain; regeneration then moves p1 and p2 apart and
*    writes their difference onto the inputs: 7 mV peak with a plain 40u x 3u pair. Two
*    cross-connected MOS capacitors (gate on inp, channel on p2; gate on inn, channel on p1), 40% of
*    the input area, cancel most of it. What is left comes after the decision; before it the
*    differential disturbance stays under 0.1 mV.
*  - At the reset edge p2 (tied to the winning outp through the on cross-coupled PMOS) discharges
*    faster than p1; a PMOS between p1 and p2, on while clk is low, keeps them together.
*  - Common mode: turning the pair on pulls both gates up. A tail switched hard to vdda lifts the
*    tail about 1.1 V in half a nanosecond (47 mV before the decision with the 40u x 3u pair); here
*    the tail is a mirror of a bias leg enabled by clk, so the tail rises only to the pair's Vsg at
*    about 180 uA, and the wide short pair needs little overdrive. The comparator bench prints both
*    parts at each corner.
* Symmetry: every device on p1 has a twin on p2 of the same finger count; the p1-p2 PMOS has one
* finger, so its drain and source junctions are equal (with two fingers the drain is the smaller
* one, and 10 um of it put enough capacitance imbalance on p1/p2 to flip a 1 mV decision).
.subckt comparator inp inn clk q vdda vddd vss
* ---- clock: clkb = not clk, drives the four reset switches
xmcn clkb clk vss vss sg13_hv_nmos w=2u l=0.45u
xmcp clkb clk vdda vdda sg13_hv_pmos w=6u l=0.45u ng=2
* ---- tail: PMOS mirror, ratio 10, of a bias leg that conducts only while clk is high. The long
*      NMOS (1u/16u, Vgs = vdda) sets the leg current: 20 uA at tt, 19 uA at ss_cold, 37 uA at
*      ff_cold, and the tail 184, 171, 333 uA at 2.2 V (operating point). xmbo pulls vb to vdda while
*      clk is low, so the tail is fully off in reset (not left at Vsg = Vth).
xmbd vb vb vdda vdda sg13_hv_pmos w=1u l=0.45u
xmbs vb clk vss vss sg13_hv_nmos w=1u l=16u
xmbo vb clk vdda vdda sg13_hv_pmos w=1u l=0.45u
xmt tail vb vdda vdda sg13_hv_pmos w=10u l=0.45u ng=2
* ---- input pair: 200u/1u each in 40 fingers (200 um2, offset above), separate instances, bulk on vdda
xmi1 p1 inp tail vdda sg13_hv_pmos w=200u l=1u ng=40
xmi2 p2 inn tail vdda sg13_hv_pmos w=200u l=1u ng=40
* ---- kickback neutralisation: MOS capacitors, 80u/1u (40% of the pair), gate on one input and
*      channel (source and drain) on the opposite side's p node. 35% left 0.55 mV at the
*      regeneration, 45% 0.57 mV at the reset edge (sizing runs, tt).
xmd1 p2 inp p2 vdda sg13_hv_pmos w=80u l=1u ng=16
xmd2 p1 inn p1 vdda sg13_hv_pmos w=80u l=1u ng=16
* ---- p1-p2 equaliser for the reset edge: on while clk is low, one finger (symmetric junctions);
*      4u left 0.50 mV at the reset edge, 10u 0.40 mV, 16u 0.31 mV (sizing runs, tt)
xmeq p1 clk p2 vdda sg13_hv_pmos w=16u l=0.45u
* ---- cross-coupled PMOS: 16u/1u (16 um2: their mismatch was 0.3 mV rms of the offset at 8u/0.6u),
*      carry the pair's current into outn (from p1) and outp (from p2)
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
* ---- NAND SR latch on vdda: qa = nand(sn, qba), qba = nand(rn, qa)
xmq1p qa sn vdda vdda sg13_hv_pmos w=1u l=0.45u
xmq2p qa qba vdda vdda sg13_hv_pmos w=1u l=0.45u
xmq1n qa sn nq vss sg13_hv_nmos w=1u l=0.45u
xmq2n nq qba vss vss sg13_hv_nmos w=1u l=0.45u
xmb1p qba rn vdda vdda sg13_hv_pmos w=1u l=0.45u
xmb2p qba qa vdda vdda sg13_hv_pmos w=1u l=0.45u
xmb1n qba rn nb vss sg13_hv_nmos w=1u l=0.45u
xmb2n nb qa vss vss sg13_hv_nmos w=1u l=0.45u
* ---- down-shift to vddd: two inverters on vddd (as lvldown), q same polarity as qa
xmd1n qd qa vss vss sg13_hv_nmos w=1u l=0.45u
xmd1p qd qa vddd vddd sg13_hv_pmos w=2.5u l=0.45u
xmd2n q qd vss vss sg13_hv_nmos w=1u l=0.45u
xmd2p q qd vddd vddd sg13_hv_pmos w=3u l=0.45u
.ends comparator
