# Design failures met, with cause and fix

Each entry names the run that showed it. Figures are from the schematic unless an entry says the
extraction of the drawn core.

## Filter core and OTRA

1. **High-frequency peak of the core near 8 MHz** (benches/blocks/core_ac.sp, tt; Cx 3 pF across R3,
   OTRA Miller capacitor 1 pF): BP +16.8 dB at 7.9 MHz, HP +23.8 dB, above the 455 kHz peak. Cause:
   the OTRA's Miller capacitor acts as a capacitor across each feedback resistor (a pole at
   1/(2 pi R Cc) = 8.4 MHz per OTRA), and the ring of three OTRAs with the differentiators' flat gain
   of 9 peaks there. Fix (first): Cx 5.5-6 pF; the peak went, the step response settled.
2. **Oscillation with a 0.4 pF Miller capacitor** (core_ac.sp, tt, Cx 6 pF): 0.25 V peak-to-peak
   after 10 us. Cause: found later (entry 4): OTRA1's own loop through Cx.
3. **Loop-bench attempt 1, phase margin 20 deg** (benches/loop, tt; Cx 5.5 pF across R3, cc 1 pF):
   OTRA1 34 deg, OTRA2 22 deg, OTRA3 20 deg, all crossing near 7.9 MHz: the ring of entry 1, still
   too fast. Transients settled, so the AC bench alone would not have shown it.
4. **Loop-bench attempt 2, larger Cx across R3** (11 pF and 15 pF): OTRA2 and OTRA3 rose to 46-55 deg
   but OTRA1 fell to 21-24 deg, crossing at 52 MHz. Cause: a capacitor from an OTRA's output to its
   own current input makes that OTRA's loop gain flat at Cx/cc above the R3 Cx corner, so it crosses
   unity among the OTRA's internal poles.
5. **Attempt 3, a resistor in series with Cx** (1 unit, 6.3 kohm): OTRA1 46-50 deg, but the summer's
   high-frequency gain (R3 || Rx)/R4 kept the ring above unity: OTRA2/3 22-28 deg.
6. **Attempt 4, a fixed Miller capacitor on OTRA1 larger than Cx** (16 pF with Cx 11 pF): 65 deg
   everywhere, but Q fell to 0.68, and with a capacitor that does not follow the code Q moved with
   the code (1.05 at code 0 to 1.41 at 31 with 8 pF) - the band-limit ratios were no longer like
   parts.
7. **Fix: Cx is an array on the code, placed as OTRA1's Miller capacitor** (between LP and OTRA1's
   high-impedance node z, through a 2 kohm nulling resistor; the OTRA got a port z). In the closed
   loop it is the same summer pole as across R3, but OTRA1's own loop gain now falls at 20 dB per
   decade. With cc 0.5 pF on every OTRA, Cx 13.8 pF and R5 cut from 5 to 2 units to restore Q:
   worst phase margin 47.5 deg at tt, gain margin 18.6 dB (loop bench), Q 2.03 (ac bench).
   Open: the architecture's 55 deg at tt is not reached; Q now rests on a larger negative damping
   (about 4% of Q per 1% of R5), which the corner runs must show.
8. **Virtual grounds 24 mV below vmid** (benches/blocks/otra_op.sp, tt). Cause: the replica flipped
   voltage follower that sets vb had a different finger width from the real input cells (8 um
   single finger against 10 um fingers), so its Vgs differed. Fix: the replica is one finger of each
   real device (a quarter): 3.4 mV.

## Calibration

9. **Replica too slow: code 15 chosen, f0 463 kHz** (cal bench, tt; lfine 43 um). The first bit's
   strobe saw vrep 9.2 mV below vth at code 16. Cause: lfine was set from a block bench whose reset
   lasted 2.5 us; in the search the reset is one clock, so the filtered vmid, drawn down by R_rep's
   current during reset, recovers during the window differently. Fix: lfine 21 um from the search's
   own strobe margins; the cal bench then chose code 17, f0 448.2 kHz (see entry 10).
10. **Decision 2 mV the wrong way at the last bit** (cal bench, tt): vrep - vth = -1.96 mV at the
    fifth strobe, yet the comparator kept the bit. Likely cause: the comparator's common-mode
    kickback (26 mV, entry 14) lands on vrep (C_rep about 9 pF) and vth (about 12 pF of decoupling)
    unequally. Open: equal capacitance on both inputs, or a smaller common-mode kick.
11. **bias_ok tripped at the wrong vdda** (benches/blocks/bias_op.sp): a 4/7 tap put vdda's trip at
    2.2 V against the intended 2.7 V. Fix: an 8-unit divider at one half: 2.52 V at tt, 2.67 V at
    ss_hot, 2.38 V at ff_cold.

## Benches and measurements

12. **Loop bench searched no code** (benches/loop): the centring-code search wrote the peak
    frequency into a plot where that vector did not yet exist; ngspice only warned, the search ran on
    an old value and reported code 0. Fix: the vector is created first, and the benches' error check
    now fails on ngspice's "not available" warnings.
13. **Ripple edge 0.5 ns off the decision instant** (tests/test_cal_measures.py): the ripple's
    start was placed from the clock source's start, the phase measured from the clock edge's centre.
    Fix: both from the edge's centre; the test checks it.
14. **Comparator** (benches/blocks/comparator.sp): differential kickback 7 mV with a plain pair
    (input devices in triode near the decision; fixed with cross-connected MOS capacitors, 0.55 mV);
    a two-finger equaliser gave unequal junctions and a few mV of offset (one finger); a tail
    switched hard to vdda kicked both inputs by 47 mV (a clocked bias leg: 26 mV, still open at
    system level, entry 10).
15. **Co-simulation**: vlnggen names its library after a *.v source and, with only *.sv sources,
    writes one called ".so" (mk/cosim.mk renames it); the transient stopped on "timestep too small"
    at a clock edge unless the largest step is set (tran ... 0 1n in the cal decks); Verilator's
    random start-up state cannot be seeded through vlnggen's shim, so unknown start-up state is
    tested in Icarus (reset_unknowns).
16. **The search ran before vdda at ss_cold** (first signoff run, cal bench at ss_cold): bias_ok
    read high at 0.68 us, before vdda started to rise, and the search began on a dead analog side
    (it still ended on code 8 by luck). Cause: the bench released rst_n at 0.5 us while vddd was
    still ramping (0.54 V); at -40 C in the slow corner the down-shifter's first inverter (sg13_hv,
    |Vtp| near vddd) cannot pull its node up, so its second inverter passes vddd to bias_ok. Fix: the
    cal benches release rst_n at 1.1 us, once vddd is up, which is the host's rule (logic in reset
    until its rail is valid); the rule is stated in cells/lvldown.spice. Open: a power-on reset
    for the logic rail is not part of this IP.
17. **Supply rejection 12.7 dB at ss_hot, 22 dB at ss_cold** (first signoff run, psrr bench; 36.9
    dB at tt). Cause: the input cell's follower M1 sits between vmid (its source) and vdda less
    M2's Vsg (its drain): at vdda = 3.0 V, slow devices, only 0.5-0.56 V was left, and M1 (10u/1u)
    left saturation, so the cell's loop gain and its rejection of vdda collapsed. Fix: M1 40u/1u,
    M2 and M3 80u/1u (lower overdrive and Vsg): 0.57-0.67 V across M1, psrr 37.5 dB (ss_hot) and
    37.7 dB (ss_cold) (sim psrr at those corners); at tt the loop's worst phase margin rose to 49.0
    deg and Q is 2.04.
18. **The search settles one code from the centre** (cal bench, tt: code 15 at 465.3 kHz, or 17 at
    448.2 kHz with the earlier OTRA, for a centre of 16). The strobe margins (strobe_dv) show the
    threshold crossing near code 16.0-16.5 with only about 4 mV per LSB, and the first bit judged
    about 7 mV differently from the later ones. Tried in scratch copies, not kept: (a) vth's
    decoupling array on the replica's code, so that the comparator's common-mode kick (25-42 mV)
    lands equally on both inputs: slope 19 mV per LSB, but the result still one code off; (b) a
    1.6 kohm vmid filter resistor in place of 6.3 kohm; (c) the divider fed from vmid instead of the
    filtered node. In (c) the later bits agreed with each other to 0.5 mV per LSB while the first bit
    sat 7-36 mV away. Open: the first bit's difference is not yet explained; the committed replica
    meets the +-4% rows at every corner and sample.
19. **cal_ripple at ss_cold timed out** (first clean-clone CI run): the quiet run and then the three
    rippled runs, each transient up to 6 minutes at ss_cold with the rest of the sign-off sharing the
    cores, passed the bench's 20-minute allowance. Fix: 45 minutes for cal_ripple, 30 for cal and
    cal_late_vmid. Noted in the same run, not yet acted on: the ac bench's operating point at one
    corner converged only through ngspice's transient fallback.
20. **LP and BP had almost no upper stopband** (review R1; ac bench over the corners: BP 16.8-18.3
    dB below its peak at 10 f0, LP 21.8-23.1 dB below its DC gain). Cause: each band-limit Rs puts
    a zero near 3 f0 into the differentiator's output (BP one, LP two), so above it the filter turns
    into a resistive network and the OTRA outputs stay nearly flat. Fix: the outputs are taken
    where the zeros cancel, through a new cell, cells/outbuf.spice: BP from the Rs-C1 junction
    (BP/(1+x/3)) through a wideband follower; LP from the Rs-C2 junction (LP/(1+x/3)) through a
    follower whose unity-gain frequency (ccl 9.4 pF) is the pole for the second zero. HP stays
    OTRA3's output. `signoff sim ... ac --corner tt` (schematic): BP 26.7 dB, LP 37.6 dB, Q 2.056,
    centring code 16 at 453.5 kHz. On the way, in scratch runs of benches/blocks/outbuf.sp at tt:
    the first follower (1 pF Miller) let vdda through at -34 dB at 455 kHz, because the Miller
    capacitor makes the PMOS second stage a diode from vdda; Cc to a PMOS cascode's source
    (indirect compensation) gave -45 dB, but at 10 uA the cascode's source is not a low impedance
    and the loop peaked 4.8 dB at 69 MHz; kept: plain Miller with 0.7 pF (-37 dB, 61 deg).
21. **cal_ripple failed at tt and one other corner with "unknown model type psp103va"** (clean CI
    run after the output followers; earlier runs had passed). Cause: the three rippled runs ran at
    once in one folder, and each rewrote the folder's .spiceinit (which loads the kit's OSDI device
    models) as it started, so an ngspice starting at that moment read an empty file. Fix: each run
    that goes on beside others has its own folder (cal_ripple, cal_late_vmid), and .spiceinit is
    written whole and renamed into place; tests/test_spicerun.py runs four decks at once.
22. **The LP pin let the supply through at -15 dB** (review of the follower fix of 20; psrr bench at
    tt with vdda -> LP and HP added as reported figures: LP -15.1 dB, BP -42.6 dB, HP -31.1 dB at
    455 kHz). Cause: the LP follower made the pole for LP's second zero from its own gm/C (9.4 pF
    Miller), so at 455 kHz its loop gain was only about 3.6 and the rail, which reaches the output
    through the Miller capacitor, was barely suppressed. A first mend, an RC pole between the Rs-C2
    junction and a wideband follower, loaded that junction, which feeds OTRA2's virtual ground:
    Q fell from 2.06 to 1.78 (ac bench, tt). Fix: LP is taken from OTRA1's output through a
    two-section RC ladder of unit resistors and cap_cmim (poles at 0.57 and 1.77 times 1.5 MHz)
    into a wideband follower. `signoff sim ... psrr --corner tt` (schematic): vdda -> LP -34.2 dB;
    `... ac --corner tt`: LP 43.7 dB below its DC gain at 10 f0, Q 2.068, centring code 15 at
    458.2 kHz.
23. **The cal and cal_ripple AC runs found no operating point at ss_hot** (clean CI run after the LP
    ladder of 22: gmin stepping, source stepping and the transient fallback all failed, and every
    node went to NaN). Cause: the solver's own start; the circuit has an operating point (the same
    deck with starting guesses converges to vmid 1.494 V). Fix: run 2's deck (benches/lib/caltb.py)
    sets the filter's signal nodes to 1.5 V as a .nodeset. The decks of that CI run, rerun with the
    nodeset at tt, ss_cold and ff_cold, print the same f0 and Q to seven digits as without it.
24. **Dead branch and a hand copy in the output follower** (review of the diff). cells/outbuf.spice
    carried a PMOS reference diode (10 uA from vdda) whose gate fed nothing: 20 uA for the two
    followers. And its block deck opened the loop on a hand-written copy of the cell, which would
    have gone on printing the copy's margins after a change to the cell. Fix: the diode is gone
    (122 uA a follower, was 133; power 6.05 mW at tt, was 6.12, `signoff sim ... power --corner
    tt`), and the cell has a fed-back input fb, tied to o in the core, where the block deck opens
    the loop on the cell itself (same loop gain, margin and input range as the copy gave).

## The specified OTRA, the trim array's wells and the code's retiming

25. **OTRA with the specified input stage, attempt 1: a plain current-differencing stage**
    (benches/blocks/otra_frozen.sp, the OTRA block deck whose figures were frozen on the
    flipped-follower cell first). Cross-coupled PMOS mirrors fed straight into the gain stage gave R0
    of 3.17 Mohm (at the architecture's 3 Mohm floor) and a virtual-ground offset of -33 mV against
    vmid. Cause: the mirrors' outputs were not cascoded, and nothing held the inputs' common mode at
    vmid. Fix: a common-mode loop that sets the quad's feed currents from p and n against vmid, and
    cascoded NMOS mirrors into z.
26. **Attempt 2: the common-mode loop dead, then a -58 mV output offset** (same deck). A cascoded
    PMOS pair in the common-mode amplifier had no headroom at 3.0 V and the loop did nothing; with an
    NMOS pair it worked. The class-AB output's translinear references, each from its own diode
    string, left a mismatch of -58 mV at the output. Fix: both translinear stacks from one common
    reference (xd1-xd4 sized as fractions of the output devices).
27. **Attempt 3: OTRA2's gain margin 7.7 dB at ss_hot** (loop bench). The common-mode loop's own
    pole sat near the filter's crossover. Fix: 2 pF on its high-impedance node with a 5 kohm zero.
    The cell kept (cells/otra.spice) then held the frozen figures except supply rejection with 346 uA
    against the flipped-follower cell's 503 uA (OTRA block deck and filter benches, tt, schematic,
    no pin load): input resistance 65-123 ohm over the corners (the flipped follower's about 25),
    R0 10.5-32 Mohm, loop-bench phase margin 56.3-61.8 deg, LP THD 0.034%, analog power 4.50 mW,
    but BP supply rejection 31.7-33.4 dB against the flipped follower's 44.5-46.8 dB.

    Both cells in the same block deck, `tools/simblock benches/blocks/otra_frozen.sp CORNER`
    (schematic; the flipped-follower cell and its bias block from commit 211b625 with the deck of
    c5b8fdb, the kept cell at commit a5749e9), tt / ss_cold / ss_hot / ff_cold:

    | figure | flipped-follower cell | cell kept |
    |---|---|---|
    | quiescent current, uA | 503 / 492 / 497 / 510 | 340 / 333 / 339 / 342 |
    | input resistance at p, 455 kHz, ohm | 75 / 55 / 95 / 59 | 94 / 87 / 127 / 68 |
    | input resistance at n, 455 kHz, ohm | 91 / 63 / 114 / 70 | 29 / 25 / 41 / 20 |
    | R0, Mohm | 13.2 / 13.0 / 10.9 / 16.1 | 15.0 / 25.7 / 9.5 / 23.0 |
    | virtual ground p against vmid, mV | -2.2 / -6.5 / -5.5 / +0.9 | +1.3 / +1.3 / +1.6 / +1.2 |
    | vdda -> p at 455 kHz, dB | -40.4 / -38.9 / -37.5 / -41.0 | -76.5 / -73.6 / -72.0 / -80.3 |
    | output at +-0.5 V into 6 kohm, error, mV | -0.4, -2.3 / -0.4, -2.3 / -0.5, -2.1 / -0.4, -2.4 | -2.4, -0.9 / -3.3, -2.4 / -2.0, +0.2 / -3.5, -2.5 |

    The kept cell holds the frozen figures with two thirds of the current, except the input
    resistance at p at ss_hot (127 against 95 ohm; the architecture's budget is 400 ohm, and its
    drift over the corners 59 ohm against 150) and the filter's supply rejection (entry 28).
28. **BP supply rejection down to 32 dB with the new OTRA** (psrr bench, tt, split-supply AC of each
    OTRA's share). Cause: OTRA1's floating pair (xmabn/xmabp) has zp riding on vdda while z stays,
    so the rail sits across both devices' Vds, and their output conductance moves the split of the
    40 uA feed, hence the PMOS output device's Vsg. Fix: the pair and its translinear halves at
    L = 1.5 um with W scaled (same W/L, same quiescent split): OTRA1's share -32.1 dB at L = 0.5 um,
    -38.2 dB at 1 um, -40.4 dB at 1.5 um; the added gate area on zp cost the loop bench about 1.6 deg
    at tt.
29. **A second operating point of the filter with the trim switches' wells on their branch nodes**
    (ac bench and the core's own ac deck, tt, schematic and extraction). With each switch PMOS in its
    own well tied to its branch node, ngspice's op found from a zero start a state with lp near
    0.12 V and bp near 3.0 V at codes with off branches, and a transient from rest was needed to
    reach the working point. Fix: one well for every switch PMOS of an array on a port nw, tied to
    the higher-lying of the array's two terminals (bot for C1 and C2, top for Cx and the replica's
    arrays); the op is then unique at every code tried.
30. **The code's retiming latches: a metastable DC point, then a latch that closed too late**
    (ac bench, tt; benches/blocks/coderetime.sp). The first retiming cell held its latches closed at
    rest and opened them for a delayed pulse after any bit changed. At DC the op found each latch at
    its trip point, where q and qb are equal and the drivers put k and kb both high (k4 = kb4 =
    3.23 V at code 16; the filter's outputs 0.6-1.6 V off vmid), and at code 23 found no operating
    point. Fix: latches transparent at rest, closed while any bit differs from its delayed copy, so
    every DC point has en high and one solution. Its first sizing (a fast inverter into 100 fF)
    delayed the data by only 0.6 ns, so the latches had reopened before bit 4 arrived 1.4 ns late:
    1.57 ns of skew at the switches. With an inverter of L = 2 um into 150 fF the data waits
    2.3 ns and the skew is 0.20 ns at tt and ss_cold, 0.15 ns at ff_cold.

## The drawn core

31. **Uneven code steps on the extraction** (`signoff sim signoff/core.toml ac`, tt, extraction).
    With the trim switches' gate contacts on top, each branch node went down to the channel below,
    along a side trunk and back up to its array, and neighbouring branch tracks ran side by side for
    hundreds of um; their coupling counts only when one branch is on and its neighbour off. The step
    from code 11 to 12 came out at 5.8 kHz and 12 to 13 at 9.3 kHz, with a dip of Q at code 12
    (1.948 against 1.994). Removing only those branch-to-branch capacitors from the extracted netlist
    evened the steps, which confirmed the cause. Fix: gate contacts below, drains and sources up into
    the channel under their own array: steps 8.3 and 7.5 kHz, Q rising steadily with the code.
    About 130-145 fF between each array's bit-4 and fixed-part tracks remains (the code-15-to-16
    step, where it would show, was not checked).
32. **DRC M2.b, 858 errors, on the first flipped switches** (signoff run signoff/core.toml). The via
    stack at each gate contact brought 0.3 um of Metal2 to within 0.165 um of the drain and source
    stripes; narrowing the Metal2 left a notch instead (1,716 errors). Fix: the via stack 0.395 um
    below the contact, abutting the generator's own gate Metal2.
33. **Tried and reverted: vss shield tracks between the branch tracks under the arrays** (core ac,
    tt and ss_hot, extraction). They cut the main coupling (C1 n4 to nf 185 to 99 fF) but added about
    0.3 pF to vss on the always-on branch, which sits on the OTRA input: Q fell (tt 1.994 to 1.921,
    ss_hot 1.883 to 1.849) and the steps stayed uneven, since that part came from the side trunks.


## The replica's target

34. **The search two codes above the centre on the drawn core** (cal bench on the extraction, tt,
    lrep 53.2 um, an earlier run at commit e01da72's circuit): code 15 at 437.6 kHz (-3.8%), where
    the ac bench's centring code on the extraction is 13 (451.3 kHz). Cause: the replica had been
    set on the schematic core (centring code 15 at tt), and the drawn core's wiring adds
    capacitance at the arrays and the OTRA inputs, so its centring codes lie 2 to 3 codes lower
    (tt 13, ss_cold 4, ss_hot 3, ff_cold 27, against 15, 7, 5, 29 on the schematic); the replica is
    not drawn and did not move. Three settings of R_rep's end piece, each with the cal bench on the
    extraction (`signoff sim signoff/tokbiq.toml cal --corner ... --samples 0`):
    - lrep 53.2 um (schematic target): tt code 15, 437.6 kHz (above).
    - lrep 72.3 um (R_rep +3.9%, from the centring points and C proportional to 38 + code; commit
      42d3a99): tt 13 (451.3 kHz, Q 1.981), ss_cold 4 (459.4 kHz), ss_hot 3 (451.6 kHz, Q 1.901),
      ff_cold 26 (461.5 kHz, +1.4%) for a centring code of 27: the last trial, 27, was rejected by
      0.09 mV.
    - Kept: lrep 71.6 um (R_rep 0.14% lower): ss_cold 4 (459.4 kHz; trial 5 rejected by 0.68 mV)
      and ff_cold 27 (455.3 kHz, Q 2.063; trial 27 kept by 0.58 mV). tt and ss_hot were not rerun
      at 71.6 um before this note: their last decisions at 72.3 um had 6.4 and 9.3 mV of margin,
      against about 0.7 mV of shift for this step.
    The replica follows the extracted core to within a window of about 0.27% of R_rep across the
    four corners; at ss_cold and ff_cold the last decision is decided by less than 1 mV, so the
    comparator's offset (3 sigma 3 mV) moves those corners by one code in some mismatch samples.

## The block decks at the crossings

35. **The reference buffer's start-up check never ran** (benches/blocks/refbuf.sp, every corner of
    `make crossings` at 42d3a99). The deck compared start_us with its 3 us limit at its end, after
    the ac runs, where the transient's vectors are not available: ngspice warned and skipped the
    check, and tools/simblock, which failed runs on error lines only, passed them. Fix: the check
    sits in the transient's plot, and simblock fails a run on ngspice's "is not available" warning,
    so that a check that cannot run fails. start_us is 0.999 us at all eight corners (vref within
    0.1% by the end of the 1 us supply ramp); a scratch copy with the limit at 0.5 us now fails.
36. **Comparator kickback after the decision above the deck's 0.5 mV at every corner**
    (benches/blocks/comparator.sp, `make crossings` at 0ad883b, schematic): kick_diff_mv 1.62 at tt,
    1.19-2.17 over the sign-off corners and 1.32-1.83 at the crossings; 0.68-1.22 mV at code 31.
    Before the decision the kick is 0.07-0.08 mV, and 0.04-0.47 mV is left at the next strobe
    (vd_err_*_mv). Cause (scratch copy of the tt run with 10.6 pF ideal capacitors in place of the
    code-0 arrays): the regeneration leaves 0.52 mV across the inputs and the reset edge adds
    0.3 mV (peak 0.82 mV: over the limit without the arrays too); with the arrays the reset edge's
    peak is 1.62 mV, a spike of under a nanosecond across their switch resistance, after which
    0.58-0.61 mV is held in both. Open: the cell's neutralising capacitors (40% of the pair) and
    p1-p2 equaliser were sized on plain 10 pF inputs at 0.95 V; a resizing for the arrays at 0.83 V
    needs the offset run, the decision time and the cal benches again.

## Calibration run time

37. **One calibration transient over 4 minutes on the drawn core's extraction** (`signoff sim
    signoff/tokbiq.toml cal --corner C --samples 0`, commit 42d3a99; core extracted, other blocks
    schematic). Run 1 took 264.9 s at tt (code 13, f0 451.287 kHz) and 249.0 s at ss_cold (code 4,
    459.436 kHz). A copy of run 1's deck with `rusage all` at every microsecond (tt) showed where:
    6.9k timepoints, 1.2k of them rejected on the truncation error, 23.6k Newton iterations (3.4 a
    point); 177 s in the device load (about 1100 PSP MOS, 440 MIM units, 106 rppd), 63 s in factor
    and 16 s in solve (Sparse 1.3). Of the 92 clock cycles, the 62 in which the logic changes no
    output take 26-34 points each, against 13 for the 10 ns largest step alone: the clock's edges are
    breakpoints, after which ngspice drops to first order and a tenth of the step. The 31 cycles
    around the five strobes and the code load take 115-267 points, at 10-50 ps steps while the
    bridges, buffers, level shifters and comparator switch; the power-up ramps (0-3 us) 1.1k points.
    Saving the output is not the cost (elapsed 174.3 s against 172.2 s of analysis, KLU run).
38. **Kept: the KLU solver for run 1** (`.option klu` in benches/lib/caltb.py). The same points and
    iterations; factor and solve 16 s and 4 s. `signoff sim ... cal`, extraction, commit 1a6b124:
    tt 174.8 s, ss_cold 163.2 s (load average 2-4 on 8 cores), code, f0 and every other figure as
    before to 1e-4 mV (strobe margins tt -21.45, 52.89, 15.34, -2.41, 6.42 mV; ss_cold -109.91,
    -33.23, 9.92, -12.20, -1.37 mV). Scratch copy of run 1's deck at ff_cold: 179 s against 233 s
    with Sparse, code 26 in both, fifth strobe margin -0.088 mV in both.
39. **Tried and reverted: looser step control** (scratch copies of run 1's deck with KLU, tt unless
    named; wall times move by 10% with the machine's load, points and iterations do not).
    reltol 5e-4: 6.0k points, 20.5k iterations, 158 s, margins within 0.015 mV, ring within 0.013 mV;
    ss_cold 161.5 s, margins within 0.026 mV; but ff_cold stopped on "timestep too small" at 1.38 us
    (node vmid): the deck's 3e-4 stands. xtrtol 10: 6.4k points, ring_lp_mv 103.40 to 106.24 mV.
    method=trap over the header's gear: 5.6k points, 130 s, ring_lp_mv 106.16 mV, margins up to
    0.05 mV off. chgtol 1e-13: "timestep too small" at 1.42 us (vmid). itl4 30 and minbreak 5 ps:
    the same points and iterations (no rejection was a Newton failure); abstol 1e-10: 1.5% fewer
    iterations. Not tried: interp (resamples the vectors the measures read, saves no solver time);
    saving fewer vectors (4 of 36 unused, output under 1%); a digital clock into the co-simulation,
    which would drop the quiet cycles' breakpoints (about a fifth of the points) but moves every
    logic edge by up to 0.5 ns and turns the measured t_clk0 into a constant, with ff_cold's fifth
    decision on 0.09 mV.

## Rail order

40. **The level shifters conduct through while vdda is up and vddd is down** (vdda-first cal deck
    of `make rail-orders`, scratch probe at reltol 1e-4, tt, drawn core's extraction): vdda drew
    4.78 mA at 3.3 V with vddd at 0, against 1.47 mA once vddd was up. Cause: with vddd at 0 both
    inputs of cells/lvlshift.spice are low, so both pull-downs are off; the latch settles with x high
    and xb floating (1.97 V in cc4's shifter), and xb's output inverter conducts through (13
    shifters). The code lines and replica switches are undefined in that state; the shifters take
    their right states as vddd rises and the calibration ends on the same code as with vddd first
    (doc/records.md, "Rail orders"). Tried in a scratch copy, not applied: a weak NMOS from x to vss
    (0.5u/10u, gate on vdda) sets x low and xb high with vddd down, and vdda drew 1.46 mA there; it
    costs a small static current while a is high and a slower rise of x, and would need the shifter
    deck and the cal benches at every corner again. Open (signoff/pending, lvlshift_vddd_down).

## The centring search

41. **The centring search lost operating points** (the ac bench at ss_cold on the extraction, commit
    c573e4b; the loop, thd and noise benches at tt, ss_cold and ff_cold on the schematic core in the
    clean CI run at bdaa3b4). The search ran in one ngspice, an operating point and an AC for each
    code of its bisection; when one operating point was lost (NaN in every node, then dynamic and
    true gmin stepping, source stepping and the transient op failed), the whole bench stopped.
    ngspice finds each operating point afresh (a latch test: after a transient had flipped it, the
    next op went back to its own start), so the codes before gave no help. Attempts:
    - KLU in place of Sparse 1.3 for the whole search (scratch copies at ss_cold, code 7, on the
      extraction: converged; itl1 1000 and a walk of bit 3's input in steps did not). In CI the
      schematic benches then lost code 23 at tt on KLU, where Sparse had found it.
    - Each failed search again on the other solver: at tt Sparse lost code 15 and KLU code 23.
    - A transient op with supply ramping (ngspice's optran, 6 us ramp, 12 us) found every point,
      but its end state was not settled (OTRA outputs 30 mV off vmid, against 2 mV) and the AC on
      it was wrong (a peak near 155 kHz): not used.
    - Kept: a run a code (spicerun.run_either: Sparse, then KLU after a numerical stop), with a
      10 Gohm shunt on every node in place of 1 Tohm in the search's decks. Scratch copies: Sparse
      then found code 15 and 23 at tt and code 7 at ss_cold in about 20 s each (the centre at code
      15 moved 0.003%); where Sparse still stops (code 19 at tt, code 15 at ff_cold, schematic),
      KLU finds the point, after up to 10 minutes of Sparse's fallbacks.
    In the clean CI run at 249fa79 the thd bench still lost code 17 at tt on both solvers (Sparse:
    the transient op stopped on "timestep too small"; KLU: an operating point whose AC had no
    band-pass peak). Then: where a bisection code is lost on both, a neighbour between the bounds is
    measured in its place, so that the bounds stay measured codes, and the bench prints each lost
    code and search_codes_lost (coretb.bisect_codes, with tests).
    At 4b0428e the thd bench at tt found its centring code that way (code 17 lost, 16 measured),
    but its own transient then stopped in its operating point ("Transient op failed, timestep too
    small"); a scratch copy of that deck with the 10 Gohm shunt ran to the end in 47 s. The thd,
    loop and noise benches' own runs take the shunt since (c481e54).
    At review: the node shunt is one setting, caltb.RSHUNT at 10 Gohm, in every AC and
    operating-point deck of the analog top (top_deck takes it by default; the cal bench's runs 2
    and 3 had 1 Tohm), and the search fails when the one code left between its bounds is lost,
    since that code could be the nearest (it had picked the nearer measured neighbour).

## Sign-off run time

42. **The clean CI run took 62 minutes on 8 cores** (clean CI at 249fa79: tokbiq's spec stage
    3209 s, its fault 691 s; the landed run at f783589 took 3724 s in all). From the run folders'
    times: the sign-off starts the benches in the order of the locked rows, eight at a time, so the
    twelve cal runs go first (535-651 s each: run 1 about 190 s, then runs 2 and 3 side by side on
    Sparse 1.3, 265 s and 330 s with eight runs sharing the cores), and cal_ripple (four transients
    two at a time after its quiet run, then an AC) took 1229-2199 s a corner behind them; the
    searches of ac and psrr (7 codes each, 60-100 s a code on the extraction) ran in its shadow.
    Changed (each with its tests in make test):
    - runs 2 and 3 of the cal bench and cal_ripple's AC on KLU first, Sparse after a numerical stop
      (caltb.dc_variants): the decks of the landed run's tt folder rerun alone took 63 s and 111 s on
      KLU; the operating point the same to the printed digit, the centres 0.002% apart, every
      settling figure of run 3 the same to 1e-6 mV. `signoff sim signoff/tokbiq.toml cal --corner tt`
      on the extraction then: 285 s in all (run 1 182.1 s), code 13, 451.276 kHz (451.286 on Sparse);
    - run 3 (the code load) at the corners only, not on a mismatch sample (load_run = 0);
    - cal_ripple's four rippled runs at once in place of two at a time;
    - the centring search's next code interpolated in 1/f0 between its bounds (coretb.bisect_codes;
      a midpoint after two moves of the same bound): `signoff sim ... ac --corner tt` on the
      extraction measured codes 0, 31, 13, 12 (four runs in place of seven) and gave code 13,
      451.29 kHz, Q 1.9806, as before, in 217 s;
    - .ci/run starts both configurations at once (the core's takes about five minutes);
    - the psrr, thd and loop benches' own AC and transient runs on KLU first, Sparse after a
      numerical stop (coretb.top_variants; never the noise run, which KLU breaks), psrr's AC and
      transient side by side: `signoff sim ... psrr --corner tt` (extraction) 275 s against 805 s
      in the CI run, codes 0, 31, 13, 12, bp_psrr_db 32.771 and bp_psrr_tran_db 32.761 dB;
      `... loop --corner tt` (schematic core) 255 s, pm_deg 53.123, gm_db 16.472 (both at a load
      of 6-7 from the other runs on the machine); `... thd --corner tt` 119 s, codes 0, 31, 15, 16,
      lp_thd_pct 0.0366.
    Not changed: the order of the benches (the locked rows'), the cal runs' own steps (notes 37-39).

58. **The clean CI run took 66 minutes on 8 cores** (clean CI at 0db9e0a, as measured there:
    tokbiq's spec stage 3066 s and its fault stage 840 s, with signoff/core.toml's 12 minutes
    beside them; 84 minutes at ffba0e1). The fault stage was the loop bench (its centring search,
    then three codes) rerun at the four corners for otra_cc_slip; cal_ripple took 1100-1344 s a
    corner (a quiet run, then four rippled runs at once); at ss_cold the thd, loop and noise benches
    took 751, 815 and 852 s (their searches' second and third tries), the stage's last 14 minutes.
    Changed, each keeping every row and its coverage:
    - otra_cc_slip aimed at a short deck: the project row otra_loop_pm on benches/otra_loop (one
      OTRA's own loop at OTRA3's load, code 0, a few seconds a corner): the fault stage 840 s -> 3 s
      (clean CI at 5bcae4b). The slip moves the row from 86.7-91.3 deg to 42.3-45.6 deg and fails it
      at tt, ss_cold and ff_cold (`signoff sim` on a patched copy, schematic); the filter's loop
      bench still holds otra_pm and otra_gm at every corner in the spec stage.
    - cal_ripple in CI: two rippled runs in place of four, the worst phases of the recorded sweep
      (doc/records.md, at 263daab the only runs that moved a code were fall_at_strobe and
      rise_at_runoff, ff_cold): a falling edge on the decision instant with the late start
      (fall_late) and a rising edge on the run switch's opening; the other phases in make
      ripple-phases. 1100-1344 s a corner -> 576-673 s (clean CI at 5bcae4b).
    - the searches on one solver with no second or third try (note 57): thd, loop and noise at
      ss_cold 751 / 815 / 852 s -> 193 / 394 / 150 s (clean CI at 5bcae4b).
    What that costs back: every operating-point deck of the top carries start_nodeset's levels and
    the 1 Gohm shunt, the rippled runs 1 Tohm (without it they took 38-42 minutes at ss_cold).
    Result: the clean CI run at 5bcae4b (empty HOME, 8 cores) took 1844 s in all: build and tests
    about 150 s, then the two configurations side by side, tokbiq's spec stage 1760 s and its fault
    stage 3 s, core's 601 s and 14 s. The longest benches were cal_ripple (576-673 s a corner) and
    the cal bench (471-524 s a run, the twelve runs first). The clean CI run at 8706446 (the power
    deck without the node shunt) took 2360 s with make cal-draws running three cal benches on the
    same cores for about its first 20 minutes; the same verdicts and figures.

## The code load's kick

43. **The outputs kick on the code load at done** (hp 0.93 V at tt on the extraction, 1.07 V at
    ff_cold; review R10). `signoff sim signoff/tokbiq.toml cal --corner tt --schematic` at b899484
    (run 3, 16 to 13): hp 732 mV, o2 330 mV, o1 148 mV, lp 110 mV, settled to 5 mV within 3.9-4.4 us.
    Its settle.txt shows the order: 10 ns after the buffers step (the shifters and the retiming in
    between), OTRA1's output o1 falls 134 mV within 5 ns; o2 follows (228 mV at 20 ns), hp peaks
    727 mV at 50 ns and is back to 36 mV at 100 ns, and the filter then rings down from o1's step.
    Cause (analysis): Cx is the only array with a DC voltage across it (lp at 1.5 V against OTRA1's
    Miller node at about 0.95 V). An off branch's plates are shorted (cells/carray.spice), so a
    branch that turns on must take C_branch x 0.55 V through the Miller loop: 11 units of 0.267 pF
    for 16 to 13 is 1.6 pC, which on Cx (51 units, 13.6 pF) is a step of about 0.12 V at o1, as
    seen. The edges' speed does not change it (the loop integrates the charge).
    Tried and reverted: Cx turned round (top on the Miller node cx1, bot and wells on lp, so that
    the charge comes from OTRA1's output): the same run gave hp 738 mV, o1 149 mV (the branch still
    takes the same charge through the same loop), and run 2 lost its operating point (no band-pass
    peak on KLU or Sparse).
    Open: an off unit of Cx that holds the on units' charge (its branch node kept at the Miller
    node's DC level through a path of high impedance at 455 kHz, or a stiff replica of that level)
    would remove the step; either adds a device per branch in the drawn array and a load on lp or on
    the Miller node that the loop bench must show harmless. Not done (signoff/pending code_load_kick).

## The comparator's kickback

50. **The kickback after the decision was a common-mode kick turned differential** (note 36;
    benches/blocks/comparator.sp through tools/simblock, schematic, at f783589; a copy of the tt
    run saving the comparator's inner nodes). In the StrongARM with the input pair in it, tail, p1
    and p2 rise to vdda after the decision with the 200u x 1u pair in triode: its channels and the
    neutralising MOS capacitors lift both inputs by 134 mV at tt, code 0 (kick_cm_mv 94-187 mV over
    the sign-off corners). The inputs decay through unequal resistances (10 kohm on inp, 9.8 kohm on
    inn in the deck; in the top vrep is a bare array and vth sits behind the divider), so the common
    mode writes about 12 uV/ns of difference: the 0.52 mV before the reset edge was that drift, not
    an unequal regeneration. The reset edge then dropped the common mode by 148 mV with p2 (tied to
    the winning outp) falling later than p1, which is the 1.62 mV spike. Resizing the neutralising
    capacitors could not mend it: they cancel the difference, and add to the common mode.
51. **Kept: a preamplifier ahead of the latch** (cells/comparator.spice at b0172b9). The 200u x 1u
    pair and its mirror tail now drive two rppd loads (2u/40u, about 4.8 kohm, a1 a2 near 0.5 V,
    gain about 4.5), and a smaller StrongARM (pair 16u/1u, tail ratio 6, neutralisers 40%) latches
    on a1 a2; the pair stays in saturation, so the inputs see only its turn-on. Sizing on a short
    copy of the deck (scratch, code 0 and 31, +1 mV held, six strobes, figures over the sixth
    period; it read 1.607 mV on the old cell, against the deck's 1.616 mV), tt unless named:
    - preamplifier on for the whole clk-high phase: 0.264 mV, 11.6 mV common mode, but its 0.2 mA
      flows for all 62.5 ns (226 uA for the deck's two comparators, against 111 uA): not kept;
    - its tail cut through a series PMOS once the latch decides (dn = nand(sn, rn)): 71 uA, but
      0.372 mV: at the reset edge the latch's p nodes push a1 a2 down by 1 V while the
      preamplifier is off, and p2 still falls after p1 (0.39 V against 0.54 V) below the point
      where the PMOS p1-p2 equaliser turns off;
    - an NMOS p1-p2 equaliser on clkb beside the PMOS one and an NMOS a1-a2 equaliser on clkb:
      0.041 mV (with an outp-outn equaliser as well; 0.109 mV with a1 a2 also reset to vss, not
      kept). Latch tail ratio 2: t_latch 17.1 ns at ss_hot; ratio 4 13.1 ns, ratio 6 11.7 ns (kept).
      Without the outp-outn equaliser 0.059 mV: dropped, since it is not needed and would lift
      outn towards mid-rail at every reset edge, near the latch-output inverter's threshold.
    The deck at b0172b9 (`tools/simblock benches/blocks/comparator.sp C`, schematic) passes at all
    four sign-off corners; tt / ss_cold / ss_hot / ff_cold, the old cell's figures (doc/crossings.md
    at f783589) in brackets:
    kick_diff_mv 0.069 / 0.062 / 0.050 / 0.087 (1.616 / 1.766 / 1.194 / 2.165); kick_diff_31_mv
    0.038 / 0.034 / 0.027 / 0.049 (0.994 / 1.044 / 0.684 / 1.182); kick_diff_pre_mv
    0.055 / 0.049 / 0.040 / 0.074 (0.080 / 0.073 / 0.070 / 0.082); kick_cm_mv 8.4 / 6.8 / 5.8 /
    12.8 (133.7 / 94.8 / 93.9 / 186.5); vd_err_pos/neg_mv within 0.005 (0.11-0.47), vd_err_31_mv
    0.005 / 0.008 / 0.008 / 0.003; decisions right and held at both codes, q_glitch 0.0006-0.0007
    of vddd; t_decide_ns 8.64 / 8.88 / 13.12 / 5.44 (10.03 / 10.39 / 14.29 / 6.89); i_vdda_avg_ua
    (the deck's two comparators) 60.7 / 53.4 / 47.1 / 84.4 (110.9 / 89.2 / 85.6 / 146.7);
    i_vdda_rest_na 3.1 / 1.9 / 5.3 / 1.3 (1.3 / 0.9 / 3.3 / 0.2; limit 100).
52. **The cal bench moved one code with the preamplifier** (`signoff sim signoff/tokbiq.toml cal
    --corner tt --samples 0`, drawn core's extraction, other blocks schematic, at b0172b9): code 14,
    444.53 kHz, under the 2% row's 445.9 kHz (f783589: code 13, 451.286 kHz); every strobe's
    vrep - vth was 3.4-4.0 mV higher (-17.38, 57.52, 19.69, 1.80, -6.83 mV against -20.8, 53.5,
    16.0, -1.75, 7.07), so the fourth decision turned. Cause: vrep's load. The neutralising
    capacitors had hung 80u x 1u of gate on each input; without them the comparator's input
    takes 273 fF instead of 386 fF (charge from 0 to 0.83 V with clk low, tt, scratch deck), and
    R_rep C_rep, on which the replica's target lrep was set, fell by about 0.9%. Fix (e610575):
    80u/1u MOS capacitors from each input to vss (387 fF; nothing under them moves, so no kick).
    Cal at tt then: code 13, 451.286 kHz, q 1.9806, strobe margins -20.85, 53.48, 15.94, -1.81,
    7.01 mV.
53. **The preamplifier's offset: the latch must start after it** (scratch Monte Carlo deck, tt,
    mos_tt_mismatch and res_typ_mismatch, seed 1: N comparators, each its own draw, on ideal inputs
    at 0.83 V stepped by 0.25 or 0.4 mV a strobe; offset = the step where q turns to 1).
    f783589: 30 draws, sigma 0.94 mV, -1.9 to +2.6 mV. e610575 (latch on the same clock as the
    preamplifier): 30 draws, sigma 1.37 mV over the 26 within +-3 mV, and four beyond it. Loads
    2u/60u (gain about 6.7): 20 draws, sigma 1.26 mV over 16, four at or beyond 3 mV. The same
    with a 32u/1u latch pair and 8u/1u cross-coupled NMOS: 20 draws, sigma 1.33 mV, up to 3.4 mV.
    More gain did not help: the latch's tail came on with the preamplifier's and integrated a1 a2
    while they rose from vss, before the gain was there. Kept: the latch tail through a PMOS
    enabled by len, clkb delayed about 2 ns on its falling edge only (a weak 1u/4u PMOS into a
    4u/4u MOS capacitor, then an inverter), loads back at 2u/40u: 12 draws, sigma 0.92 mV, -1.4 to
    +1.8 mV, all monotonic (12 draws only: the time left for this task).
    The deck at 7d17bca (`tools/simblock benches/blocks/comparator.sp C`, schematic) passes at the
    four sign-off corners; tt / ss_cold / ss_hot / ff_cold (f783589 in brackets): kick_diff_mv
    0.066 / 0.058 / 0.048 / 0.085 (1.616 / 1.766 / 1.194 / 2.165); kick_diff_31_mv 0.036 / 0.032 /
    0.026 / 0.047 (0.994 / 1.044 / 0.684 / 1.182); kick_diff_pre_mv 0.055 / 0.049 / 0.040 / 0.072;
    kick_cm_mv 8.3 / 6.7 / 5.7 / 12.6 (133.7 / 94.8 / 93.9 / 186.5); vd_err_pos/neg_mv within
    0.007 (0.11-0.47), vd_err_31_mv 0.005 / 0.008 / 0.008 / 0.003; decisions right and held at
    both codes, q_glitch under 0.0007 of vddd; t_decide_ns 10.28 / 10.19 / 15.23 / 6.87 (10.03 /
    10.39 / 14.29 / 6.89; limit 20: the delayed start costs about 1.6 ns); i_vdda_avg_ua (the
    deck's two comparators) 76.6 / 64.7 / 59.5 / 105.6 (110.9 / 89.2 / 85.6 / 146.7);
    i_vdda_rest_na 3.2 / 1.9 / 5.6 / 1.3 (limit 100); ss_hot again through tools/simblock at
    b564358, the same figures. Cal (extraction core) at 7d17bca, tt: code 13, 451.286 kHz, q
    1.9806, margins -20.85, 53.48, 15.93, -1.81, 7.01 mV, as at f783589 (-20.8, 53.5, 16.0, -1.75,
    7.07); at b564358, ff_cold: code 27, 455.308 kHz, q 2.0624, margins 81.95, 22.14, -6.83, 7.36,
    0.51 mV (f783589: code 27, 455.308 kHz). Not run: the crossings (doc/crossings.md still shows
    the old cell), the offset at other corners, a Monte Carlo of more than 12 draws.
54. **Reverted: the preamplifier comparator, in a tree whose rippled calibration runs outlast their time-out**
    (clean CI run at 6496ffa, the cell of notes 51-53 merged with the vddd detector of 60-63 and the
    changes of 70-71). cal_ripple hit its 45-minute time-out at all four corners: its four rippled
    runs (reltol 1e-4, 100 mV of 1 ns-edge ripple on vdda at 8 MHz) had not ended after about 10
    minutes of processor time each, against 15 minutes of wall time for such a run in the clean CI
    run at 249fa79. Scratch copies of that
    run's tt rise_at_strobe deck, side by side: with the preamplifier comparator 8.7 us of the
    12.5 us after 17 minutes of processor time; with the earlier comparator (the same netlist
    otherwise) 4.5 us after 3 minutes of wall time at a lower load. The preamplifier's nodes and the
    latch's delayed start follow every ripple edge. cells/comparator.spice and its deck are back at
    the earlier cell; the kickback row is open again (signoff/pending comparator_kickback).
    Not the whole cause: the copy with the earlier comparator ended (done at 10.27 us) after 35.8
    minutes of wall time and 19.8 minutes of processor time (load 12-20 on 8 cores, beside the clean
    CI run at 30e5c13), against 15 minutes for the same run (tt, rise_at_strobe) in the clean CI run
    at 249fa79 (load 13-16), before this stop's changes to the shifters (vddd detector, notes 60-63)
    and to the followers', reference buffer's and bias block's currents (note 70). A third copy with
    the vddd detector replaced by fixed levels (dn low, up high) was started to separate them and
    stopped at 5.4 us after 14 minutes (load 13-22), which separates nothing. A candidate, from
    reading the cells and not run: the vddd detector's pull-up stack (cells/vdddsense.spice: three
    0.5u/10u PMOS carrying a few nA) and its 75 fF from n1 to vdda put nodes on the rippled rail
    whose only restoring currents are nanoamps, so every 1 ns ripple edge leaves them a slow tail to
    integrate. Open: find which change slows the rippled runs before the preamplifier (or any cell)
    is merged again, and time the rippled runs with every cell change.
55. **The rippled runs' slowness: KLU's Newton iteration on the shifters' detector lines** (cause of
    54; scratch copies of cal_ripple's tt rise_at_strobe deck, each alone on a quiet machine,
    processor time and ngspice's rusage counts). To 6 us (3 us of ripple), KLU: the present tree 423
    s, 119k Newton iterations on 7.6k points; the tree at 249fa79 90 s, 25k on 5.9k; the vddd
    detector replaced by fixed levels 418 s; the present shifters and detector on 249fa79's bias,
    replica, reference buffer, core, OTRA and followers 419 s. So neither the detector nor the power
    changes: the shifter. To 3 us (no ripple yet), KLU: present 128 s (33.1k iterations on 2.0k
    points); 249fa79's shifter behind the present ports 30 s (8.1k); footers' and hold's gates on
    vdda and vss themselves 21 s (7.2k); without the hold 154 s; without the footers 206 s; the
    detector's lines on 1 pF each 99 s; the detector replaced by 1 ohm to vss and vdda 108 s (34.9k).
    The same circuit to within 1 ohm runs five times as many iterations when 26 gates hang on a line
    of their own: KLU keeps pivots that lose accuracy on that matrix and Newton iterates on the
    error. On Sparse the present tree's 3 us take 27 s (5.6k iterations), and the whole rippled run
    (12.5 us) 163 s, with the same code (13) and done instant (10.27 us) as on KLU; with the
    preamplifier comparator of 51-53 198 s. On the drawn core's extraction (the cal bench's tt run
    1, reltol 3e-4) both solvers take 23.9k iterations on 7.0k points, and KLU the less time (154 s
    against 211 s). Fix: cal_ripple's rippled runs on Sparse first, KLU second
    (caltb.TRAN_SOLVERS_RIPPLE); the quiet run stays on KLU first (on Sparse it stopped on
    "timestep too small" at 1.57 us, `signoff sim signoff/tokbiq.toml cal_ripple --corner tt`,
    where KLU ran it in 72 s). That run, whole: 6 minutes of wall time, code 13 in every rippled
    run, 59 cycles, shift 0 LSB. The preamplifier comparator is back (cells/comparator.spice as at
    b0172b9 and 51-53): with it the same command took 350 s of wall time (966 s of processor time,
    five ngspice runs) at tt and 501 s (1254 s) at ss_cold, shift 0 LSB and 59 cycles at both. The
    candidate cause named in 54 (the detector's nanoamp nodes) was not it.
56. **The centring search lost code 7 at ss_cold on the schematic core** (clean CI run at fa4f41a:
    the loop, thd and noise benches each stopped at ss_cold with "every code from 7 to 7 was lost",
    codes 6 and 8 measured at 462.5 and 443.4 kHz; the faults stage then had no otra_pm to compare).
    Sparse and KLU both failed the operating point at code 7 (dynamic and true gmin stepping, source
    stepping, the transient op). Scratch copies of that run's deck (op only): the same failure with
    the comparator of notes 51-53 replaced by the earlier cell, so not the comparator; with gmin and
    source steps raised to 50 and itl1 500, and with noopiter, still lost; with the node shunt at
    1 Gohm in place of 10 Gohm (caltb.RSHUNT) found, 452.85 kHz, Q 2.049. At code 8, found with both
    shunts, 1 Gohm gave 443.49 kHz and Q 2.055 against 443.37 kHz and 2.057 (+0.03%, -0.13%), after
    gmin stepping had failed with it: no better start in general. Fix: each code of the search on
    the analog top gets a third try, Sparse with 1 Gohm (caltb.RSHUNT_LAST), only after Sparse and
    KLU both stopped (coretb.centring_code; tests/test_centring.py SearchVariants). The first
    form of that change copied the shunt's choice into the core-alone deck (coretb.core_deck) as
    well, where there is no shunt parameter: the core's ac bench stopped on the unknown name at every
    corner in the clean CI run at b69dbb5; mended at ffba0e1, with tests of core_deck.
    Not covered: the noise bench's own .noise run (Sparse only: KLU breaks .noise) at the centring
    code; at ss_cold in the clean CI run at ffba0e1 it lost the operating point at code 7, which the
    search had found on its third try, and noise_bp has no ss_cold figure there (signoff/pending
    noise_stretch). The same third try for that run is the next step.

## The comparator's reset and the benches' stand-ins for it

57. **Four comparator nodes, and two of its SR latch's, held only by off devices in reset** (review
    E1). In reset (clk low) ltm (between xmtl and xmls), tm and tail (below the off mirror xmt; the
    preamplifier pair reaches them only below threshold while vrep is at 0) and ltail (below the off
    xmls) had no on device to a rail: sub-fA when cold, so the analog top's operating point at
    ss_cold, code 7, was found only with a shunt on every node, and each node kept the last
    decision's charge into the next. Fix (cells/comparator.spice): tm, tail and ltail to vss on
    clkb, ltm to vdda on clk, four minimum devices, no static current. The comparator deck
    (benches/blocks/comparator.sp, `tools/simblock`, schematic) and a new offset deck
    (benches/blocks/comparator_offset.sp: the trip points on a rising and a falling input ramp of
    0.125 mV a strobe, so the offset and the hysteresis, which shows a decision carried into the
    next), tt / ss_cold / ss_hot / ff_cold, before (the cell at 0db9e0a) and after:

    | figure | before | after |
    |---|---|---|
    | differential kickback, code 0, mV (limit 0.5) | 0.066 / 0.058 / 0.048 / 0.085 | 0.070 / 0.062 / 0.052 / 0.088 |
    | the same at code 31, mV | 0.036 / 0.032 / 0.026 / 0.047 | 0.037 / 0.033 / 0.027 / 0.048 |
    | common-mode kick, mV | 8.2 / 6.7 / 5.7 / 12.6 | 13.7 / 11.6 / 10.1 / 19.1 |
    | kickback left at the next strobe, +1 / -1 mV groups, uV | -1.9, -5.5 / -1.1, -4.2 / -1.3, -4.9 / -2.7, -6.3 | -15, -18 / -12, -14 / -11, -14 / -20, -23 |
    | decision time, ns (limit 20) | 10.29 / 10.20 / 15.23 / 6.86 | 10.59 / 10.70 / 15.84 / 7.01 |
    | vdda current at rest, nA | 3.19 / 1.93 / 5.57 / 1.31 | -0.05 / -0.09 / 0.59 / 0.02 |
    | offset (no mismatch), mV | -0.041 / -0.040 / -0.041 / +0.020 | +0.008 / -0.051 / -0.050 / +0.003 |
    | hysteresis, mV | +0.027 / +0.007 / +0.007 / -0.078 | -0.098 / +0.007 / +0.007 / -0.078 |

    The preamplifier pair's sources now rise from vss at each strobe, so the common-mode kick is
    about 5 mV larger; the differential part, what the decision sees, moved by 4 uV or less. The
    offset and hysteresis are within one ramp step (0.125 mV) at every corner, before and after:
    no decision is carried into the next at that resolution. Every figure of both decks passes at
    every corner. The cal bench settles on the same codes at every corner and sample (13 / 4 / 3 /
    27, the samples on 13), with the last decisions' margins moved by 0.3 mV or less (tt: -21.10 /
    53.19 / 15.67 / -2.06 / 6.75 mV, against -20.81 / 53.55 / 16.00 / -1.75 / 7.08 at a0a8a00),
    so the replica's target stands. The E1 case, the search on the analog top at ss_cold, code 7,
    schematic core, on Sparse with no node shunt: found, 452.72 kHz, Q 2.051 (452.85 kHz with the
    1 Gohm shunt of the search's third try) (`signoff sim ... noise --corner ss_cold` at 0db9e0a
    with the new cell).
    Then, to find any other node with no DC path, the analog top's operating point was solved with
    node shunts of 1 and 10 Tohm (tt, code 15) and every node compared: only the comparator's nb
    moved (54 mV), the stack node of the SR latch's NAND whose output is high, at vdda - Vt behind
    a device in subthreshold. Fix: in both NMOS stacks the set or reset input, high through the
    whole reset phase, is the lower device, so nq and nb sit on vss. At ss_cold, code 6, from the
    solved point as its start, the operating point with no shunt converges in 3 s and no node moves
    by more than 6.7 mV against the 1 Tohm solution (the vddd detector's s1 and s2, on its
    subthreshold stack): no node is left without a DC path.
    What stood in for the repair is gone: the sign-off's own 1 Tohm option, the 10 Gohm shunt of
    every AC and operating-point deck, the search's third try at 1 Gohm, every second try on the
    other linear solver (spicerun.run_either), and the neighbour measured in place of a lost code
    (coretb.bisect_codes): each run has one solver, and a run that fails fails its bench.
    Not reached: the operating points without any shunt. The sign-off's run of the whole
    configuration on that tree (no shunt anywhere, every operating point from gmin stepping,
    ngspice's noopiter) lost the searches at ss_cold code 7 and ff_cold code 29 (loop, thd, noise:
    gmin and source stepping and the transient op failed), cal_ripple's AC at ss_cold, the loop
    deck at tt and ss_hot and thd's transient at tt on KLU (KLU had no matrix element for a
    nodeset on the probed top's bp, then NaN), and cal_late_vmid's late run ("timestep too small"
    at vmid at done, reltol 3e-4); its rippled runs at ss_cold took 38 and 42 minutes. Attempts,
    scratch copies of the failing decks (schematic core): the plain Newton iteration first ran into
    NaN in every node ("DC solution failed", r3_cmc's vmax warnings on R2 and the bias block's
    xrr) and stopped; noopiter found ss_cold code 6 in 28 s and tt code 15 in 17 s, but lost others;
    a nodeset on the bias block's start (iref, nref, as its block deck has) alone did not help;
    with the logic nets' levels as well (code lines, shifter outputs, rst, run, strobe, the
    detector's dn and up) code 7 converged in 50 s, code 6 did not; seeding one block's internal
    nodes at a time from the solved point, only the OTRAs' made code 6 converge; with those too
    (caltb.start_nodeset, OTRA_START) the plain iteration still ran past five minutes at ss_cold and
    noopiter past two at ff_cold code 29; ngspice's transient op with supply ramping ran past four
    minutes. Then the same decks from those levels with a node shunt: on Sparse, 1 Tohm converged
    tt and ff_cold but ran past two minutes at ss_cold, 10 Gohm took 103-161 s there, 1 Gohm found
    all four points in 30-41 s but lost ff_cold code 30 in the thd bench's search (every fallback
    stopped, trouble with node vmid); on KLU, 1 Gohm found ss_cold codes 6 and 7, tt code 15 and
    ff_cold codes 29 and 30 in 24-45 s (eight runs at once), where KLU with no shunt lost three of
    the five. Kept: every deck with an operating point of the powered top on KLU, from
    start_nodeset's levels, with the 1 Gohm node shunt (caltb.OP_SHUNT, coretb.TOP_SOLVER,
    caltb.AC_SOLVER); the noise run alone on Sparse (KLU breaks .noise); the rippled runs (Sparse)
    with 1 Tohm (caltb.TRAN_SHUNT): without it those at ss_cold took 38 and 42 minutes of wall time,
    with it cal_ripple took 8-10 minutes a corner; the quiet supply-ramp transients (KLU) with none:
    with 1 Tohm there too two of the cal bench's eight samples at tt stopped on "timestep too small"
    at vmid at 1.57 us on the ramp (clean CI run at 0ffa3c8), the symptom that review E1 recorded,
    and sample 1 ran through without it; the late-vmid runs at reltol 1e-4. On KLU the 1 Gohm shunt
    moves the centre by -0.004% and Q by -0.02% (ss_cold code 7: 452.71 kHz, 2.0511). Both shunts
    stand on signoff/pending (node_shunt).

## Level shifters with vddd down, and the logic's start-up state

60. **A vddd-presence detector that never saw vddd fall at ss_cold** (first of the fixes for 40;
    trial deck of the detector alone in a scratch folder, schematic, vdda ramped first, vddd then
    ramped up and down over 10 us each). The shifters need one signal, high at vdda level while
    vddd is down and at 0 V once it is up, from a circuit whose current with vddd up is a few nA:
    an inverter on vdda with vddd on its input conducts through (its PMOS sees vdda - vddd, 1.9 V
    and more). Tried: node n1 pulled down by an NMOS whose gate is vddd and pulled up by two
    diode-connected PMOS and a PMOS whose gate is vddd (0.5u/5u each, bodies on vdda), a keeper,
    two inverters. With vddd up the stack carries only a subthreshold current (0.03 nA at tt).
    But at ss_cold (vdda 3.0 V, -40 C) n1 stopped at 0.57 V after vddd fell to 0 (s1 2.32 V, s2
    1.34 V: the body effect added about 0.3 V to the upper devices' thresholds), below the first
    inverter's threshold, so dn never rose. Fix (61): the upper devices' bodies on their own
    sources and the first inverter skewed low (NMOS 2u, PMOS 1u).

61. **A hold on x that fought the input while vddd ramped** (second fix for 40; cells/vdddsense.spice
    and cells/lvlshift.spice at 14ba1e6). With the fix of 60 the trial deck found dn at vdda with
    vddd at 0 at every corner and x_ff_hot, rising threshold 0.70-0.88 V, falling 0.38-0.52 V; at
    0.5u/5u the stack drew 14-30 nA with vddd up at tt, ff_cold and x_ff_hot, so its devices went
    to 0.5u/10u. One vdddsense for the 13 shifters; in each, dn drove an NMOS (1u/0.45u) from x to
    vss, with an off NMOS on xb for equal load. Shifter deck (benches/blocks/lvlshift.sp, new
    vdda-first case; tools/simblock, schematic) at tt / ss_cold / ss_hot / ff_cold: every check
    passed, delays within 1.3% of before, vdda 0.14-0.37 nA with vddd down (the old shifter alone
    in that case, scratch deck: 108.6 / 60.5 / 43.1 / 237.7 uA, xb at 2.16 / 1.90 / 2.03 / 2.30 V).
    vdda-first cal (`TOKBIQ_RAIL_ORDER=vdda_first signoff sim signoff/tokbiq.toml cal --corner tt
    --samples 0`, extraction core) at 14ba1e6, with the zero-start logic: code 13, 451.286 kHz,
    Q 1.9806, 59 cycles. But while vddd ramped from about 0.6 V to the trip (0.82 V at tt), each
    shifter with a high input had x held low by the hold and xb pulled low by its input: both
    outputs part-way up and about 0.1 mA through each (vdda 1.49 to 1.84 mA with three such
    shifters in the vdda-first deck). With the random-start logic of 62 the same cal run stopped
    on "Timestep too small" at 2.682 us, just before the detector's trip (n1 at 1.75 V), on both
    solvers, with seeds 1, 2 and 3 and with din cleared after the draw; scratch copies of run 1 to
    3.2 us passed that point with the zero-start logic and with main's shifters and the random-start
    logic. Fix (63).

62. **The co-simulated flops started at 0 whatever was set** (`make cosim`, the start-state deck of
    tests/test_cosim_start.py: the 16 outputs read before the first clock edge). Verilator 5.046
    keeps the random-reset mode and seed in each VerilatedContext (0 and 0 when it is made), and
    ngspice's shim makes its own context in Cosim_setup and passes it no arguments. Tried in
    scratch builds from the same objects: (1) a static initialiser setting Verilated::randReset(2)
    and randSeed(1): it sets the default context, not the shim's; start word 0x0000, also with
    the wrapper's fix below. (2) The
    model's constructor wrapped at link time (--wrap), setting mode and seed on the context it is
    given: the model's own dout was 0x6a81 after construction, yet every output still read 0. The
    wrapper tied each output port of tokbiq_cal to a part of dout; after inlining, Verilator held
    those flops in temporaries (__Vcellout) that its constructor sets to 0, not through the random
    reset. Fix: the wrapper's outputs pass through signals of their own (rtl/tokbiq_cal_wrap.sv);
    with (2) (rtl/tokbiq_cal_cosim_init.cpp, mk/cosim.mk, COSIM_SEED = 1) the outputs start at
    0x79e5, at 0x1965 with seed 2, and both read the reset word 0x0610 after the first clock edge
    with rst_n low (make cosim-start; cosim-smoke prints start_state 31205 and reset_state 1552).
    The smoke deck's done and strobe measures then start after reset: done started high and its
    first rise was at 0 ns.

63. **Kept: footers gated by up, and a capacitor on the detector's n1** (third fix for 40;
    cells/lvlshift.spice, cells/vdddsense.spice, cells/tokbiq.spice at f8c1478). Each pull-down of
    the shifter has a footer NMOS (12u/0.45u, gate on up, the detector's third inverter): while
    vddd is down both input paths are off whatever a and ab are, and the hold has nothing to
    fight; once vddd is up the footers add a small series resistance. With footers alone (scratch
    copy) the vdda-first run still stopped at 2.682 us, now with no through-current before it
    (vdda flat at 1.47-1.52 mA); with a cap_cmim of 7u x 7u from n1 to vdda as well (n1 rides up
    with a vdda-first ramp; a vddd glitch must move 75 fF) it ran to 3.2 us with seeds 1 and 2
    (scratch copies), and about 75 fF or 300 fF to vss passed too (not used: to vss it holds n1
    low while vdda ramps first). Shifter deck (tools/simblock, schematic, f8c1478), tt / ss_cold /
    ss_hot / ff_cold: delays y rise 0.881 / 1.261 / 1.607 / 0.534 ns, y fall 2.330 / 3.177 / 3.780
    / 1.541, yb fall 1.896 / 2.260 / 3.013 / 1.277, yb rise 1.272 / 2.142 / 2.318 / 0.764 (main:
    0.820 / 1.162 / 1.467 / 0.504, 2.253 / 3.061 / 3.610 / 1.500, 1.814 / 2.139 / 2.840 / 1.233,
    1.215 / 2.046 / 2.179 / 0.736: 5-9% slower, against the deck's 20 ns); shifter's own vdda
    current 0.004 / 0.00002 / 0.023 / 0.019 nA in both states as before; detector 6.7 / 0.22 /
    3.7 / 14.2 nA with vddd up; vdda-first case (shifter and detector, vddd at 0) 0.149 / 0.089 /
    0.217 / 0.146 nA, y and yb at the rails; the vddd figures hold a decaying charge current of the
    detector's stack (1.3-2.7 nA at 300-500 ns, 0.08-0.48 nA at 900-1100 ns), against 100 nA. The
    four crossings pass as well (detector 13.2 nA at x_ff_hot, 14.2 nA at x_ff_wcs). Detector
    alone (trial deck, vddd up and down over 10 us): rising trip 0.71-0.89 V, falling 0.09-0.45 V
    (0.09 V at ss_cold, the stack lifting 75 fF). Analog top, vdda first with vddd held at 0 until
    5 us and the logic in reset (scratch probe of the vdda-first cal deck: vdda's mean current 4-5
    us, tt, extraction core): 4.855 mA with main's shifters (f783589), 1.476 mA at f8c1478; 1.479
    and 1.470 mA 0.5-1 us after vddd is up. The core code lines read code 0 (k low, kb high) while
    vddd is down, where main's left k4 at vdda and kb4 at 0. Cal at tt on the extraction core with
    the random-start logic: vdda first (f8c1478) code 13, 451.286 kHz, Q 1.9806, 59 cycles, as
    main; vddd first: doc/records.md (Rail orders).
    The comparator deck's clock shifter takes dn and up from a vdddsense since 21e3d09 (at 14ba1e6
    to f8c1478 that deck still had the old port list and could not run): kick_diff 1.650 / 1.748 /
    1.193 / 2.166 mV, t_decide 10.04 / 10.40 / 14.31 / 6.89 ns at tt / ss_cold / ss_hot / ff_cold,
    against 1.616 / 1.766 / 1.194 / 2.165 mV and 10.03 / 10.39 / 14.29 / 6.89 ns in doc/crossings.md
    (0ad883b); the deck fails on its 0.5 mV kickback limit as before (signoff/pending
    comparator_kickback), on nothing else.

## Power and the OTRA's margin at tt

70. **Analog power 4.90 mW at tt against the architecture's 4.6 mW** (power bench, tt, schematic,
    `signoff sim signoff/tokbiq.toml power --corner tt --samples 0` at f783589: 1485.1 uA). Where it
    goes (a scratch copy of the power bench's deck with a 0 V source in the vdda pin of every
    instance of the analog top, the core and the replica, averaged over the same two bit cycles):
    OTRAs 333.7 / 332.4 / 332.7 uA, output followers 121.6 / 121.8 uA, reference buffer 137.2 uA,
    bias block 86.5 uA and iref's 10 uA, comparator 6.0 uA, shifters, retiming and switch drivers
    3.1 uA. Cause: the OTRAs take 999 uA of the 1200 the architecture gave them, but the two
    followers and the reference buffer (381 uA) stand outside its sum, and each was sized with
    more than its load needs: each follower's 100 uA sink for 6 kohm where the pin carries 10 kohm
    (50 uA at vmid - 0.5 V); the buffer's pull-up 24 x 5 uA where m2 kept 26-78 uA over the corners
    with R_rep at its largest current (benches/blocks/refbuf.sp); the bias block's vcasn and vcasp
    legs at 10 uA for gate lines and its bias_ok detectors at 24 uA for a power-up flag. Fix (one
    attempt, kept at 48f3e80):
    - followers (drawn; cells/outbuf.spice and layout/core.tcl): sink 28u/2u and PMOS 56u/1u,
      70 uA, 40% above the pin's 50 uA; the PMOS's lower gm took the block deck's margin to
      53.4-58.4 deg, so the nulling resistor went from 2 to 4 kohm (rppd l = 30u): 61.8-67.8 deg
      (was 58.3-62.9), vdda -> o -35.2 to -39.2 dB (was -35.1 to -39.1), 91 uA; the deck now also
      sweeps a copy into 10 kohm and fails when it cannot reach vmid - 0.5 V: down to 0.79-0.80 V
      (scratch runs of the deck at the four corners; 60 uA reached only 0.89 V and was not taken);
    - reference buffer: pull-up 20 units, 117 uA at tt (91-148 over the corners); m2 keeps 10.7 uA
      at ss_cold (was 26.5); output impedance at 1 MHz 20-108 ohm (was 15-64), R_rep's step settles
      in 5-19 ns (was 5-13), phase margin 86-106 deg. Cutting m1's sink to 3 units as well saved
      5 uA more and doubled the output impedance at the slow corners: not taken;
    - bias block: vcasn and vcasp legs at 5 uA with the diodes' W/L halved (vcasn diode 1u/5.5u,
      within 10 mV; vcasp within 15 mV), vr at 2.5 uA into a 1u/7.5u diode (within 10 mV of the old
      vr at each corner), the vdda divider on 200 um units (4.3 uA), comparator tails 2.5 uA:
      64.5 uA at tt (85.7); bias_ok's vdda trip 2.375-2.672 V as before except ss_cold, one 50 mV
      step of the deck's sweep higher (2.623 V), its vmidf trip 1.185-1.345 V (1.175-1.345 V)
      (bias_op deck); the OTRA cascode margins
      (otra_casc deck) moved by at most 16 mV, and the two smallest (ss_hot, o at vmid + 0.5 V)
      rose from -1.3 and -0.9 mV to +14.4 and +14.9 mV.
    Result: 4.560 mW, 1381.8 uA at tt (power bench, schematic, 48f3e80). The cal bench at tt on the
    drawn core's extraction (48f3e80): code 13, f0 451.274 kHz, Q 1.9803, strobe1_vth_err_pct
    -0.0049, strobe_vth_err_max_pct 0.0073 (f783589: 13, 451.286, 1.9806, -0.0057, 0.0065); psrr
    bench at tt (extraction, 48f3e80): BP 34.1 dB (32.8), LP -28.6 dB, HP -29.5 dB;
    signoff run signoff/core.toml: SIGNOFF PASS (DRC 0, LVS match). With 71 (51ce566): power
    4.560 mW at tt (1381.8 uA: OTRAs 333.6 / 332.3 / 332.6 uA, followers 90.7 / 90.9, reference
    buffer 117.0, bias 65.4 and iref's 10, comparator 6.0, the rest 2.8; the same scratch ammeter
    deck), THD 0.038% at tt and 0.030% at ss_cold (thd bench, schematic), psrr BP 33.5 / 31.5 dB
    at tt / ss_cold (32.8 / 31.0 at f783589), LP -27.5 / -27.0 dB, HP -28.7 / -27.2 dB
    (extraction), BP noise 413.0 uVrms at tt (413.5; schematic), cal at tt: code 13, f0
    451.142 kHz, Q 1.9852, strobe1_vth_err_pct -0.0048, strobe_vth_err_max_pct 0.0073 (extraction).
71. **Worst OTRA phase margin 53.1 deg at tt against the architecture's 55** (loop bench, schematic,
    `signoff sim signoff/tokbiq.toml loop --corner tt --samples 0` at f783589). It is OTRA3 at code
    0 at every corner (tt: OTRA3 53.1 / 56.6 / 58.5 deg at codes 0 / centring / 31, OTRA2 57.9 /
    61.0 / 62.8, OTRA1 79-82; ff_cold, a scratch copy of run 2 of the bench: OTRA3 50.3 and 55.4 at
    codes 0 and 31, OTRA2 55.8 and 60.6). Cause: OTRA3's output is the HP pin itself, loaded by the
    pin's 2 pF and 10 kohm besides R1 and R4; its return ratio crosses unity near 10 MHz at tt (12.7
    MHz at ff_cold) and falls at 20 dB per decade from 3 to 20 MHz at -121 to -132 deg, 35 to 40 deg
    beyond one pole, from its output pole. The 2 kohm nulling resistor left the Miller zero at 160
    MHz or beyond (0.5 pF), far above that pole. Scratch copies of run 2 of the loop bench (codes 0
    and 31, tt unless said; the nulling resistor's length per OTRA): every OTRA at 4 kohm 57.1 deg
    (OTRA3), ff_cold 54.3, gain margin 15.8 dB (OTRA2); every OTRA at 6 kohm 61.1 deg but OTRA2's
    gain margin 13.2 dB; OTRA3 alone at 4 kohm 56.1 deg; OTRA1 4 kohm, OTRA2 2 kohm, OTRA3 8 kohm
    60.9 deg (OTRA2), gain margin 17.7 dB, ff_cold 59.0 deg and 16.4 dB. Attempt 1, that last one
    (otra.spice takes the resistor's length rzl, the core sets it per OTRA; layout/core.tcl draws 30
    um and 60 um bars), on the loop bench (schematic): worst OTRA margin 60.8 / 63.9 / 62.5 / 58.9
    deg at tt / ss_cold / ss_hot / ff_cold (OTRA2 at code 0 at each), gain margin 17.7 / 18.0 / 18.8
    / 16.4 dB (was 16.5 / 17.9 / 15.5 / 16.2); with the power changes of 70 the followers 57.9 /
    64.1 / 61.9 / 53.7 deg (55.1 / 59.7 / 58.9 / 51.1), the reference buffer 83.7 / 91.3 / 88.4 /
    73.7 deg (75.3 / 82.0 / 83.2 / 66.2). The fault otra_cc_slip's patch was moved onto the new
    lines of cells/otra.spice.
72. **The calibration logic's first cut of the review's two hazards left two holes** (logic bench,
    benches/logic/tb_logic.sv, `signoff sim signoff/tokbiq.toml logic --samples 0`, uncommitted
    work before the commit that adds the bench; 11 failures). The first cut caught a start pulse of
    any width (a toggle flop clocked by the pin, review R20), aborted a search when the synchronised
    bias_ok fell (review R21) and kept the code on rst_n behind a power-on reset (review C5). Two
    cases failed. (a) bias_ok falling in bit 0's strobe cycle: the load one cycle after the last
    decision judged bias_ok through the two-flop synchroniser, which still showed it high, and the
    result was loaded as good (core_code 22 loaded, done high, 2 edges after the fall); with done set
    and no request kept, no search followed. (b) a start edge in busy's last cycle started a second
    calibration: the synchroniser shows an edge one to two cycles after the pin, when the search was
    already idle. Fix (rtl/tokbiq_cal.sv): a confirm cycle after the last decision, so that the
    level bias_s2 shows at the load is bias_ok at the last decision edge (done at the 60th rising
    edge from the start pin, was 59; the limit is 64), and a two-cycle blanking after a load in which
    a start edge counts as one that came while busy. A fall after the last decision edge leaves a
    result decided with the analog side up, and it is loaded; the bench's case at that point now
    expects that (it had expected an abort). After the fix: failures 0 over 344 cases and 351 runs,
    reset_unknowns 0. Without the blanking (a scratch copy) the two start-while-busy cases in the
    confirm and load cycles fail.
73. **The model bench's core run at ss_cold passed 12 minutes** (`signoff sim signoff/tokbiq.toml
    model --corner ss_cold`, uncommitted work, extraction of the drawn core). The core-alone deck
    (coretb.core_deck) starts its operating point from a few signal nodes only; ngspice finds each
    code's point afresh, and at ss_cold every code after an `alter` of the code went to dynamic gmin
    stepping, about a minute and a half each on the extraction, on Sparse and on KLU alike (scratch
    copies of the deck: eight codes and a DC sweep of the input to +-0.4 V, whose points from +0.18 V
    on also went to gmin stepping). Fix: the deck starts from the OTRAs' internal levels and the bias
    block's reference (caltb.OTRA_START under the core's instance, as the analog top's decks start),
    on KLU; six codes in place of eight (0, 4, 8, 16, 31 to fit, 13 to check: the core's bits 0 and
    1 are no longer weighed), and the DC sweep to +-0.2 V (the THD row's 200 mV peak).
74. **The linear code map of the model misses the core by 0.93% at code 13 at tt** (model bench,
    `signoff sim signoff/tokbiq.toml model --corner tt`, uncommitted work; extraction). tau(code) =
    tau_u (c0 + code), fitted on codes 0, 1, 2, 4, 8, 16 and 31, put the model's band-pass centre at
    455.33 kHz at code 13 against the transistors' 451.15 kHz (+0.93%, within the 2% row); over the
    fitting codes it misses by up to 0.64%. Cause: 1/f0 is not straight in the code: against a
    straight line through the seven codes the mid codes lie 0.4-0.66% above it and the ends 0.2-0.64%
    below, and code 13 (8 + 4 + 1) is not the sum of its bits' steps either (13.83 units against
    14.22 from the single-bit codes): kappa moves with the code (Q moves from 1.910 at code 0 to
    2.047 at code 31 on the same run), and each branch of the drawn arrays carries its own wiring.
    Kept: the model's map is the array's equation, and the row is met; a bend in kappa (a quadratic
    in the code, 0.53% at code 13 on the same data) was not taken into the model. The core's bit
    weights against that line (0.63 LSB at bit 3) are printed, not gated: they are not the array's
    DNL.
75. **The flow's written constraints held the clock groups twice** (flow bench, benches/flow,
    `signoff sim signoff/tokbiq.toml flow`, uncommitted work). The SDC is read before the clock tree
    and again after it (POST_CTS_TCL), and an unnamed set_clock_groups between clk and the start
    pin's clock made a second group each time (group1, group2). Fix: the group is named
    (clk_start_async), so the second reading replaces the first.
76. **The flow bench stopped on five unannotated drivers** (`signoff sim signoff/tokbiq.toml flow`
    after the logic's confirm cycle and start blanking, 72). The clock tree of the larger logic took
    five dummy loads (clkload0-4), whose outputs drive no net; OpenSTA counts them as unannotated
    drivers, and the report's reader failed on any. Fix: sta_corner.tcl lists every output pin that
    drives no net, and flowreport.py accepts an unannotated driver only where it is so listed (a
    partially annotated driver, or an unannotated one on a net, still fails;
    tests/test_flowreport.py). Then: 0 violations, setup 61.06 / 61.61 ns and hold 0.380 / 0.127 ns
    at slow / fast.
77. **A search began with no start edge in the co-simulation** (the clean CI run at 21d2222,
    cal_ripple: its fall_late run, whose start pin rises 1 us after bias_ok, was done 52 cycles
    after that edge at every corner, at the same instant as the quiet run started at 1.2 us). Cause:
    the start pin's toggle flop (rtl/tokbiq_cal.sv, 72) is clocked by the pin alone. Verilator
    starts every flop from a random draw and, as any event-driven simulator, applies an asynchronous
    reset on its falling edge; the benches hold the reset pin low from t = 0, where it has none.
    The flops clocked by clk took their reset at the first clk edge all the same (their block runs
    and sees the level); the toggle flop was drawn 1 and kept it, so the synchroniser saw an edge as
    the reset was released and a search began once bias_ok rose, with no start. Silicon, on the
    reset's level, holds the flop at 0: the RTL is right and the co-simulation was not. The cal
    benches' figures were not changed by it (their start comes before bias_ok), but the late start
    was not tested. Fix: the co-simulation's wrapper (rtl/tokbiq_cal_wrap.sv, not the product)
    holds the resets released until the first rising clk edge, so that a reset pin low from t = 0
    reaches the logic as a falling edge there; tests/test_cosim_start.py now fails a library whose
    busy rises before the start pin's first edge (the library at 21d2222 did; the Icarus benches
    already let their resets fall after t = 0).
