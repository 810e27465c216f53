* lvldown: analog-rail to logic-rail level shifter, vdda-level (0 to 3.0-3.6 V) in, vddd-level out.
* .subckt lvldown a y vddd vss
*   a      vdda-level input (bias_ok from the bias block)
*   y      vddd-level output, same polarity as a; drives a stdcell input and its route (about 20 fF)
* Two CMOS inverters on vddd made of sg13_hv devices: the thick gate oxide of the first takes the
* full vdda swing (its PMOS gate sits up to 2.5 V above its source and is then only harder off).
* No path from vddd at rest in either state. The input carries a weak pull-down (xmk, gate on vddd),
* so it draws 0.35-1.5 uA from its driver while high (op at ss_cold and ff_cold, vdda 3.0/3.6 V).
* y is valid only once vddd is above about 0.9 V (below it, at ss_cold, the first inverter's hv PMOS
* cannot pull ab up and y follows vddd): the logic that reads y is held in reset until vddd is up.
* Edges kept inside the rails: with a plain first inverter (NMOS gate at vdda) ab fell in about
* 0.2 ns and the second inverter's gate-drain capacitance kicked y 208 mV below vss at a's rise and
* 172 mV above vddd at its fall (benches/blocks/lvldown.sp, tt, schematic; -0.44 V on bias_ok in
* the tt cal transient). The kick on y goes as the slope of ab times the holding device's Ron, so ab
* is slowed (25 fF on it) and shielded from a's 3.3 V edge (an NMOS cascode with its gate on vddd:
* the pull-down is then a vddd-level inverter's, and a's gate-drain charge lands on m1, not on ab).
.subckt lvldown a y vddd vss
* ---- first inverter: pull-down of two 1u/0.45u NMOS, the upper gate on vddd (cascode, current
*      limited to a vddd-driven device's); PMOS 4u (about 3-5x weaker per um at Vsg = vddd)
xm1c ab vddd m1 vss sg13_hv_nmos w=1u l=0.45u
xm1n m1 a vss vss sg13_hv_nmos w=1u l=0.45u
xm1p ab a vddd vddd sg13_hv_pmos w=4u l=0.45u ng=2
* ---- input pull-down: while vdda is still down the bias block's output inverter is off and a
*      floats, and vddd's rise coupled it up through xm1p's gate: in the cal transient at ss_cold a
*      sat at 0.42-0.58 V from 0.8 to 1.7 us, ab halfway, and y (bias_ok) read high from 0.83 us,
*      so the logic took its start at 1.2 us on a dead analog side. A long NMOS from a to vss, its
*      gate on vddd, holds a low once vddd is up (bias_ok below 0.28 V from 0.8 us on, the same run
*      to 3.5 us); its 0.35-1.5 uA is taken from the bias block's output while bias_ok is high.
xmk a vddd vss vss sg13_hv_nmos w=0.5u l=10u
* ---- 25 fF on ab: its edges about 5x slower than the bare node's (kick on y 20-64 mV at tt,
*      ss_cold, ff_cold against 145-178 mV without; delays 0.6-2.9 ns, lvldown deck)
xcab ab vss cap_cmim w=4.08u l=4.08u
* ---- second inverter: restores the edge and drives the stdcell input and its route
xm2n y ab vss vss sg13_hv_nmos w=2u l=0.45u
xm2p y ab vddd vddd sg13_hv_pmos w=6u l=0.45u ng=2
.ends lvldown
