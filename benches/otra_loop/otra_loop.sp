otra_loop: return ratio of one OTRA at the load of OTRA3 in the filter core, code 0 (Tian's two injections)
* One OTRA (cells/otra.spice) placed as the core places OTRA3 (cells/core.spice, xo3: the non-inverting
* band-limited differentiator that drives the HP pin), biased by the project's bias block as
* benches/lib/coretb.py's core_deck biases the core. OTRA3 at code 0 was the closed filter's worst
* loop (doc/failures.md 71, before OTRA3's nulling resistor went to 8 kohm): the HP pin's load sits on
* its output besides R1 and R4. The OTRA's own loop is R1 from its output back to n; the filter's
* ring through OTRA1 and OTRA2 is left out (see the ties below), so this is the local loop that the
* Miller capacitor cc compensates.
* otra, carray: read from the cells' files, since the drawn core holds them and the sign-off supplies
* only its own cells; bias is one of those, supplied from cells/bias.spice.
* Figures (every one from a measure or a let of measures; a measure that fails voids the run):
*   o_p_mv, o_n_mv, o_o_mv  the OTRA's p, n and output against vmid at the operating point
*   pm_deg     phase margin, 180 + arg T at each downward unity crossing of |T|, the worst of them
*              (as benches/loop/margins.py finds it)
*   fu_mhz     the first unity crossing
*   gm_db      gain margin -|T| (dB) at the first fall of arg T through -180 degrees above fu;
*              where arg T stays above -180 degrees to the sweep's end (2 GHz) and |T| falls by
*              10 dB or more over the last decade, -|T| at the end as a lower bound (gm_bound = 1)
*   gm_bound   1 where gm_db is that bound, else 0
* No T > 0 at 1 kHz, no unity crossing, or no gain margin nor bound: an error line, which voids the run.
.include ../../cells/otra.spice
.include ../../cells/carray.spice
* ---- supplies and references, as core_deck: vdda {vdd}; iref 10 uA from its own quiet rail; vmid
*      from a 1.5 V source (vref, the mid-rail reference) through 1 kohm
vdd vdda 0 dc {vdd}
vrail rail 0 dc {vdd}
iref rail iref dc 10u
vm vref 0 dc 1.5
rvm vref vmid 1k
* ---- bias block: ib3 feeds the OTRA as in the core; vmidf is vmid, as in core_deck
xb iref ib1 ib2 ib3 vcasn vcasp bok vmid vdda 0 bias
* ib1, ib2 end in 4u/2u NMOS diodes, the bias diodes of OTRA1 and OTRA2 (cells/otra.spice xmbn), so
* that their cascoded copies run at 10 uA as in the filter, not pressed against vdda
xmd1 ib1 ib1 0 0 sg13_hv_nmos w=4u l=2u
xmd2 ib2 ib2 0 0 sg13_hv_nmos w=4u l=2u
* ---- the OTRA as xo3 in the core: cc 0.5 pF, nulling resistor 60u (8 kohm), the length the core
*      gives OTRA3 for the HP pin's load (doc/failures.md 71)
xo3 p3 n3 o vmid ib3 vcasn vcasp vdda 0 z3 otra cc=0.5p rzl=60u
* ---- Tian's probe at the OTRA's output, as benches/loop/run.py places it: vpr a 0 V source in series
*      from the driving output o to all that it drives (hp), ipr a current source into o; each
*      carries AC only in its own run
vpr o hp dc 0 ac 0
ipr 0 o dc 0 ac 0
* ---- R1: HP -> n3, R (3 units of rppd 2u x 48.5u, 18.9 kohm at tt), the OTRA's feedback
xr1a hp r1_a 0 rppd w=2u l=48.5u
xr1b r1_a r1_b 0 rppd w=2u l=48.5u
xr1c r1_b n3 0 rppd w=2u l=48.5u
* ---- R4: HP -> p1, R (3 units). p1 is OTRA1's p input, a virtual ground held at vmid by OTRA1, of
*      68-127 ohm at 455 kHz (README, the OTRA's figures) against R4's 18.9 kohm: tied to vref here,
*      so R4 is a load on the output and carries nothing back. That cuts the filter's ring (HP ->
*      OTRA1 -> OTRA2 -> C1 -> OTRA3), which the loop bench keeps
xr4a hp r4_a 0 rppd w=2u l=48.5u
xr4b r4_a r4_b 0 rppd w=2u l=48.5u
xr4c r4_b vref 0 rppd w=2u l=48.5u
* ---- C1's branch into p3: Rs (lrs 45u, about 5.8 kohm: R/3 less the switch and OTRA input
*      resistance) from bp to js1, then the C1 array (cn 14.4 pF as in the core) at code 0: 38 of its
*      69 units, 10.6 pF, with the fixed part's switches; nw on bot (p3) as in the core (code 0: OTRA3's
*      worst code in the filter, doc/failures.md 71). bp is OTRA2's output, a low-impedance node inside
*      OTRA2's own feedback (R2), at vmid: tied to vref, so that nothing of the ring comes in through
*      C1. The BP follower's input gate on js1 (20u/1u, a few tens of fF against 10.6 pF) is left
*      out. Code 0 as the level shifters hold it: k at vss, kb at vdda
xrs1 vref js1 0 rppd w=2u l=45u
xc1 js1 p3 p3 0 0 0 0 0 vdda vdda vdda vdda vdda vdda 0 carray cn=14.4p
* ---- HP pin load: the next IF stage, 10 kohm to the mid-rail reference and 2 pF (README, PIN_LOAD)
rl_hp hp vref 10k
cl_hp hp 0 2p
.control
op
let o_p_mv = 1000*(v(p3) - v(vmid))
let o_n_mv = 1000*(v(n3) - v(vmid))
let o_o_mv = 1000*(v(hp) - v(vmid))
print o_p_mv o_n_mv o_o_mv
* ---- Tian's two runs, the loop bench's sweep (40 points a decade, 1 kHz to 2 GHz)
alter vpr ac = 1
ac dec 40 1k 2g
let v1 = v(o)
let i1 = i(vpr)
set run1 = $curplot
alter vpr ac = 0
alter ipr ac = 1
ac dec 40 1k 2g
let v1 = {$run1}.v1
let i1 = {$run1}.i1
let v2 = v(o)
let i2 = i(vpr)
* T = -1/(1 - 1/(2 (i1 v2 - v1 i2) + v1 + i2)) (benches/loop/margins.py tian), T > 0 at low frequency
let t = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))
let tdb = db(t)
let tph = 180/pi*cph(t)
let n = length(tdb)
let t0_re = real(t[0])
let t0_ph = tph[0]
if t0_re le 0 or abs(t0_ph) gt 90
  echo "error: T is not positive at 1 kHz: not a negative-feedback loop"
end
* ---- phase margin: 180 + arg T at each downward crossing of |T| = 1, taken into [-180, 180) (the
*      angle from -1, whatever turns arg T made on the way), the worst of them. up is 1 where
*      |T| >= 1; falls counts its steps from 1 to 0
let up = tdb ge 0
let steps = up[0,n-2] - up[1,n-1]
let falls = mean(steps gt 0)*(n-1)
if falls lt 1
  echo "error: |T| never falls through 1 in the sweep: no phase margin"
end
meas ac fu when tdb=0 fall=1
meas ac ph_fu find tph at=$&fu
let fu_mhz = fu/1e6
let pm_deg = ph_fu + 180 - 360*floor((ph_fu + 360)/360)
let k = 2
while k le falls
  meas ac fu_k when tdb=0 fall=$&k
  meas ac ph_k find tph at=$&fu_k
  let pm_k = ph_k + 180 - 360*floor((ph_k + 360)/360)
  if pm_k lt pm_deg
    let pm_deg = pm_k
  end
  let k = k + 1
end
print fu_mhz pm_deg
* ---- gain margin at the first fall of arg T through -180 degrees above fu. Where arg T has passed
*      -180 degrees already at fu (pm_deg below 0), the crossing below fu: gm_db is then negative
let fu_2 = fu*1.0001
meas ac ph_min min tph from=$&fu_2 to=2g
if ph_fu le -180
  meas ac f180 when tph=-180 fall=1
  meas ac t180 find tdb at=$&f180
  let gm_db = -t180
  let gm_bound = 0
else
  if ph_min le -180
    meas ac f180 when tph=-180 fall=1 from=$&fu_2
    meas ac t180 find tdb at=$&f180
    let gm_db = -t180
    let gm_bound = 0
  else
* the last decade is the last 40 points: |T| must fall at each, and by 10 dB or more in all
    let t_dec = tdb[n-41]
    let t_end = tdb[n-1]
    let rises = vecmax(tdb[n-40,n-1] - tdb[n-41,n-2])
    if t_end ge 0 or t_dec - t_end lt 10 or rises ge 0
      echo "error: arg T stays above -180 degrees and |T| is not falling at 2 GHz: no gain margin"
    end
    let gm_db = -t_end
    let gm_bound = 1
  end
end
print gm_db gm_bound
.endc
.end
