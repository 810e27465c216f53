* lvlshift: logic-rail to analog-rail level shifter, vddd (1.08-1.32 V) in, vdda (3.0-3.6 V) out.
* .subckt lvlshift a y yb dn up vddd vdda vss
*   a      vddd-level input (from a stdcell)
*   dn up  vdda level, complementary, from the one vdddsense of the analog top: dn high (up low)
*          while vddd is down, dn low (up high) once it is up
*   y      vdda-level output, same polarity as a;  yb its complement; each drives about 0.5 pF
*          (switch gates of the trim arrays, replica switches)
* Structure: a and its inverse ab (an inverter on vddd, sg13_hv devices) drive two NMOS pull-downs
* into a cross-coupled PMOS pair on vdda. The PMOS pair is long and narrow so that an NMOS whose
* gate sees only vddd (1.08 V at ss_cold, Vth about 0.67 V) still overpowers it. The internal nodes
* x (same polarity as a) and xb each drive one output inverter on vdda: y = not xb, yb = not x, so
* the latch sees equal loads on both sides. Every path is CMOS with one device off at rest: no
* static current from either rail.
* vddd down: up turns both pull-down paths off through their footers, whatever a and ab are, and
* dn turns on an NMOS from x to vss: x low, xb high, y low and yb high, with no path through either
* output inverter and nothing for the hold to fight while vddd ramps. Once vddd is up, dn is at
* 0 V and up at vdda: the hold is off (no static current) and each pull-down sees its footer as a
* small series resistance.
* Device data (dc sweep while sizing, sg13_hv W/L = 1u/0.45u): NMOS at Vgs 1.08 V, 30 uA at ss_cold -40 C,
* 36 uA at tt; PMOS at Vsg 1.08 V, 5.6 uA at ss_cold, 9 uA at tt.
.subckt lvlshift a y yb dn up vddd vdda vss
* ---- input inverter on vddd (thick-oxide devices, hv like the rest; only drives one pull-down gate).
*      PMOS 3x wider: it is about 5x weaker per um at Vsg = vddd.
xmia ab a vss vss sg13_hv_nmos w=1u l=0.45u
xmib ab a vddd vddd sg13_hv_pmos w=3u l=0.45u
* ---- pull-downs: 6 um each, about 180 uA at Vgs 1.08 V (ss_cold) against the PMOS below
xmn1 xb a f1 vss sg13_hv_nmos w=6u l=0.45u ng=2
xmn2 x ab f2 vss sg13_hv_nmos w=6u l=0.45u ng=2
* ---- footers, gate on up (vdda): 12 um, so that at Vgs = vdda their drop is small beside the
*      pull-down's at Vgs = vddd (y rises about 7% later than with none, 14% with 6 um)
xme1 f1 up vss vss sg13_hv_nmos w=12u l=0.45u ng=4
xme2 f2 up vss vss sg13_hv_nmos w=12u l=0.45u ng=4
* ---- vddd-down hold: 1u/0.45u with its gate at vdda beats xmp2 (1u/1u) many times over; the
*      matching device on xb is held off (gate on vss) and only balances the two nodes' capacitance
xmd x dn vss vss sg13_hv_nmos w=1u l=0.45u
xmdb xb vss vss vss sg13_hv_nmos w=1u l=0.45u
* ---- cross-coupled PMOS loads: 1u/1u, weak enough to lose to the pull-downs at every corner,
*      strong enough to pull the output-inverter gate up in a few ns
xmp1 xb x vdda vdda sg13_hv_pmos w=1u l=1u
xmp2 x xb vdda vdda sg13_hv_pmos w=1u l=1u
* ---- output inverters on vdda, sized for 0.5 pF: NMOS 4u, PMOS 10u (hv PMOS about 2.5x weaker)
xmyn y xb vss vss sg13_hv_nmos w=4u l=0.45u ng=2
xmyp y xb vdda vdda sg13_hv_pmos w=10u l=0.45u ng=2
xmbn yb x vss vss sg13_hv_nmos w=4u l=0.45u ng=2
xmbp yb x vdda vdda sg13_hv_pmos w=10u l=0.45u ng=2
.ends lvlshift
