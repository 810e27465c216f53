* vdddsense: vddd-presence detector on vdda; holds the level shifters while vddd is down.
* .subckt vdddsense vddd dn up vdda vss
*   vddd   the logic rail (sensed only: it feeds gates, no current is taken from it)
*   dn     vdda level, high while vddd is down (below 0.09-0.45 V as vddd falls over 10 us, the
*          slowest at ss_cold; 0.71-0.89 V as it rises),
*          0 V once vddd is up; drives the gates of the 13 shifters' x holds (with their line,
*          about 70 fF)
*   up     its complement; drives the shifters' 26 footers (with their line, about 290 fF)
* Structure: n1 is pulled down by an NMOS whose gate is vddd and pulled up by a stack of two
* diode-connected PMOS and a PMOS whose gate is vddd. With vddd up the stack sees vdda - vddd
* (1.92-2.28 V) over three thresholds and carries only a subthreshold current, which the NMOS sinks:
* the detector's only static current. With vddd at 0 the stack pulls n1 up (the NMOS is off) past
* the first inverter's threshold, kept low (wide NMOS) so that the stack needs only about 1 V; a
* keeper then holds n1 at vdda, and the rising threshold (the NMOS against the keeper) sits above
* the falling one. Two inverters buffer n1 to dn, a third gives up. A capacitor from n1 to vdda
* carries n1 up with vdda when vdda comes first, and makes a glitch on vddd move 75 fF before dn
* moves. With vddd up every other path is CMOS with one device off.
* Schematic, trial deck while sizing (vdda ramped first, vddd up and down over 10 us each), tt /
* ss_cold / ss_hot / ff_cold / x_ff_hot: static current from vdda with vddd up 6.7 / 0.06 / 3.7 /
* 14.2 / 13.2 nA, with vddd at 0 under 0.15 nA; the figures of record are the shifter deck's
* (benches/blocks/lvlshift.sp).
.subckt vdddsense vddd dn up vdda vss
* ---- pull-up stack: 0.5u/10u each, so the subthreshold current with vddd up stays near 10 nA at
*      the fast corners. The upper devices' bodies on their own sources: no body effect, so that at
*      vdda 3.0 V and -40 C the stack still lifts n1 past the first inverter with vddd at 0
xp1 s1 s1 vdda vdda sg13_hv_pmos w=0.5u l=10u
xp2 s2 s2 s1 s1 sg13_hv_pmos w=0.5u l=10u
xp3 n1 vddd s2 s2 sg13_hv_pmos w=0.5u l=10u
* ---- pull-down: gate on vddd, much stronger than the stack and the keeper once vddd passes 0.9 V
xn1 n1 vddd vss vss sg13_hv_nmos w=1u l=0.45u
* ---- keeper: weak (0.5u/5u), on while n1 is high; loses to xn1 as vddd rises (the hysteresis)
xpk n1 n2 vdda vdda sg13_hv_pmos w=0.5u l=5u
* ---- n1 to vdda: cap_cmim 7u x 7u, about 75 fF; the stack then takes microseconds to lift n1
*      when vddd falls with vdda up (a power-down event; ss_cold, vddd falling over 10 us: dn rose
*      as vddd reached 0.09 V)
xcn1 n1 vdda cap_cmim w=7u l=7u
* ---- first inverter skewed low (NMOS 2u, PMOS 1u): trips with n1 near 1 V
xi1n n2 n1 vss vss sg13_hv_nmos w=2u l=0.45u
xi1p n2 n1 vdda vdda sg13_hv_pmos w=1u l=0.45u
* ---- output inverters (they move only at power-up and power-down): dn 1u/2.5u into 70 fF, up
*      2u/5u into 290 fF, a few ns each
xi2n dn n2 vss vss sg13_hv_nmos w=1u l=0.45u
xi2p dn n2 vdda vdda sg13_hv_pmos w=2.5u l=0.45u
xi3n up dn vss vss sg13_hv_nmos w=2u l=0.45u
xi3p up dn vdda vdda sg13_hv_pmos w=5u l=0.45u
.ends vdddsense
