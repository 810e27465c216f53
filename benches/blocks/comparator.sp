comparator: decisions at +-1 mV, decision time, kickback, supply current, hold with clk low
* Loaded as used: inp (vrep) on the replica's C_rep and inn (vth) on its C_th, each a carray with the
* core's cn (14.4 pF, cells/core.spice) on the same code, inn behind the threshold divider's Thevenin 9.8 kohm. inp
* comes through 10 kohm here (in use R_rep is off during the strobe; 10 kohm x 10.6-19.2 pF is
* 106-192 ns, so the decision, about 10 ns, sees a bare capacitor either way). Sources at vcm =
* 0.83 V (alpha vref at tt) +- vd/2. xc at code 0 (10.6 pF, the largest kick in volts); xc31, a
* second comparator on the same clock at code 31 (19.2 pF), gives the kickback figures *_31. clk: a vddd-level 8 MHz pulse (0.2 ns edges) through a sg13g2_buf_1 on vddd
* into a lvlshift on vdda, high 62.5 ns (decide), low 62.5 ns (reset); 28 strobes, the first at
* 200 ns, the last at 3575 ns, then clk stays low.
* vd: -1 mV to 1150 ns, +1 mV to 2350 ns, -1 mV after (1 ns steps; 12 input time constants per
* group, so the last strobe of each group sees a settled input).
* Figures:
*   q_neg_first    q (vddd level, as a fraction of vddd) just before the strobe that follows the last
*                  one of the first -1 mV group, i.e. held through the reset phase; must be 0
*   q_pos, q_neg   the same after the +1 mV group and after the second -1 mV group: must be 1 then 0
*   q_hold         q 1 us after the clock has stopped (clk low), must stay 0
*   q_glitch       largest excursion of q from its held value (fraction of vddd) over the strobes
*                  that repeat the held decision (1500-2340 ns at 1, 2700-4600 ns at 0): the common-
*                  mode rise of outp and outn before the latch separates them must not reach q
*   t_latch        clk at vdda/2 to |outp - outn| = vdda/2 inside the cell, at the settled strobes
*   t_out          latch separation to q at vddd/2 (SR latch and down-shift), at the strobe that flips q
*   t_decide       worst t_latch plus worst t_out
*   kick_diff      largest change of v(inp) - v(inn) from its value just before the strobe, over the
*                  whole period that follows (decision, regeneration, reset edge), at a settled
*                  strobe of each sign (2200 ns, 3450 ns); kick_diff_pre the same from the strobe
*                  to the decision (|outp - outn| = vdda/10); kick_cm, kick_cm_pre for the common mode
*   vd_err         v(inp) - v(inn) just before the last strobe of each group minus the applied vd:
*                  what is left of earlier strobes' kickback when the next one decides
*   i_vdda_avg     comparator's vdda current averaged over 8 settled periods; i_vdda_rest with clk
*                  low, 0.8-1 us after the clock stops (inputs settled again); i_vddd_rest the same
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option method=gear reltol=1e-4
.param vcm=0.83
vdd vdda 0 pwl(0 0 100n {vdd})
vdc vddac 0 pwl(0 0 100n {vdd})
vdl vddd 0 pwl(0 0 100n {vddd})
vdq vdddc 0 pwl(0 0 100n {vddd})
* inputs (vd in the sources' pwl), 10 kohm and 10 pF each
vp sp 0 pwl(0 {vcm-0.0005} 1150n {vcm-0.0005} 1151n {vcm+0.0005} 2350n {vcm+0.0005} 2351n {vcm-0.0005})
vn sn 0 pwl(0 {vcm+0.0005} 1150n {vcm+0.0005} 1151n {vcm-0.0005} 2350n {vcm-0.0005} 2351n {vcm+0.0005})
rp sp inp 10k
rn sn inn 9.8k
vk0 klo 0 0
vkb0 khi 0 {vdd}
xap inp 0 inp klo klo klo klo klo khi khi khi khi khi vdda 0 carray cn=14.4p
xan inn 0 inn klo klo klo klo klo khi khi khi khi khi vdda 0 carray cn=14.4p
rp31 sp inp31 10k
rn31 sn inn31 9.8k
xap31 inp31 0 inp31 khi khi khi khi khi klo klo klo klo klo vdda 0 carray cn=14.4p
xan31 inn31 0 inn31 khi khi khi khi khi klo klo klo klo klo vdda 0 carray cn=14.4p
xc31 inp31 inn31 clk q31 vddac vdddc 0 comparator
xqb31 qbuf31 q31 vddd 0 sg13g2_buf_1
* clock chain: pulse -> stdcell buffer (vddd) -> lvlshift -> comparator clk; the shifter's dn and
* up from a vdddsense on the same rails, as in the analog top
vck ck0 0 pulse(0 {vddd} 200n 0.2n 0.2n 62.3n 125n 28)
xbuf ckd ck0 vddd 0 sg13g2_buf_1
xsn vddd dn up vdda 0 vdddsense
xls ckd clk clkb_unused dn up vddd vdda 0 lvlshift
xc inp inn clk q vddac vdddc 0 comparator
* q drives one stdcell input, as in the top
xqb qbuf q vddd 0 sg13g2_buf_1
.control
save v(inp) v(inn) v(inp31) v(inn31) v(clk) v(q) v(q31) v(xc.outp) v(xc.outn) v(vdda) v(vddd) i(vdc) i(vdq)
tran 20p 4600n
let va = v(vdda)
let vl = v(vddd)
let ha = va[length(va)-1]/2
let hl = vl[length(vl)-1]/2
set hav = $&ha
set hlv = $&hl
let vdiff = v(inp) - v(inn)
let vcmi = (v(inp) + v(inn))/2
let lat = v(xc.outp) - v(xc.outn)
* ---- q held through the reset phase and after the clock stops
meas tran q_neg0 find v(q) at=1195n
meas tran q_pos find v(q) at=2445n
meas tran q_neg find v(q) at=3695n
meas tran q_hold find v(q) at=4600n
meas tran q_min1 min v(q) from=1500n to=2340n
meas tran q_max0 max v(q) from=2700n to=4600n
* ---- settled strobes: 2325 ns (+1 mV), 3575 ns (-1 mV)
meas tran tc_p when v(clk)=$hav rise=1 from=2320n
meas tran tl_p when lat=$hav rise=1 from=2320n
meas tran tc_n when v(clk)=$hav rise=1 from=3570n
meas tran tl_n when lat=-$hav fall=1 from=3570n
* ---- strobes that flip q: first rise of q after 1150 ns, first fall after 2350 ns
meas tran tlf_p when lat=$hav rise=1 from=1150n
meas tran tq_p when v(q)=$hlv rise=1 from=1150n
meas tran tlf_n when lat=-$hav fall=1 from=2350n
meas tran tq_n when v(q)=$hlv fall=1 from=2350n
* ---- kickback at settled strobes: 2200 ns (+1 mV), 3450 ns (-1 mV), over the full period
meas tran vd0_p find vdiff at=2199n
meas tran vdmax_p max vdiff from=2200n to=2324n
meas tran vdmin_p min vdiff from=2200n to=2324n
meas tran vc0_p find vcmi at=2199n
meas tran vcmax_p max vcmi from=2200n to=2324n
meas tran vcmin_p min vcmi from=2200n to=2324n
meas tran vd0_n find vdiff at=3449n
meas tran vdmax_n max vdiff from=3450n to=3574n
meas tran vdmin_n min vdiff from=3450n to=3574n
meas tran vc0_n find vcmi at=3449n
meas tran vcmax_n max vcmi from=3450n to=3574n
meas tran vcmin_n min vcmi from=3450n to=3574n
* ---- the same from the strobe to the decision (|outp - outn| = vdda/10)
let hd = va[length(va)-1]/10
set hdv = $&hd
meas tran td_p when lat=$hdv rise=1 from=2199n
meas tran td_n when lat=-$hdv fall=1 from=3449n
set tdp = $&td_p
set tdn = $&td_n
meas tran pdmax_p max vdiff from=2200n to=$tdp
meas tran pdmin_p min vdiff from=2200n to=$tdp
meas tran pcmax_p max vcmi from=2200n to=$tdp
meas tran pcmin_p min vcmi from=2200n to=$tdp
meas tran pdmax_n max vdiff from=3450n to=$tdn
meas tran pdmin_n min vdiff from=3450n to=$tdn
meas tran pcmax_n max vcmi from=3450n to=$tdn
meas tran pcmin_n min vcmi from=3450n to=$tdn
* ---- the same at code 31 (xc31), over the full period
let vdiff31 = v(inp31) - v(inn31)
let vcmi31 = (v(inp31) + v(inn31))/2
meas tran wd0_p find vdiff31 at=2199n
meas tran wdmax_p max vdiff31 from=2200n to=2324n
meas tran wdmin_p min vdiff31 from=2200n to=2324n
meas tran wd0_n find vdiff31 at=3449n
meas tran wdmax_n max vdiff31 from=3450n to=3574n
meas tran wdmin_n min vdiff31 from=3450n to=3574n
meas tran wc0_p find vcmi31 at=2199n
meas tran wcmax_p max vcmi31 from=2200n to=2324n
meas tran wcmin_p min vcmi31 from=2200n to=2324n
meas tran wde_p find vdiff31 at=2324n
meas tran wde_n find vdiff31 at=3574n
meas tran q31_pos find v(q31) at=2445n
meas tran q31_neg find v(q31) at=3695n
* ---- residual before the last strobe of each group
meas tran vde_p find vdiff at=2324n
meas tran vde_n find vdiff at=3574n
* ---- supply currents
meas tran ia_avg avg i(vdc) from=1325n to=2325n
meas tran ia_rest avg i(vdc) from=4400n to=4600n
meas tran il_rest avg i(vdq) from=4400n to=4600n
let t_latch_pos = (tl_p - tc_p)*1e9
let t_latch_neg = (tl_n - tc_n)*1e9
let t_out_rise = (tq_p - tlf_p)*1e9
let t_out_fall = (tq_n - tlf_n)*1e9
let t_decide = max(t_latch_pos, t_latch_neg) + max(t_out_rise, t_out_fall)
let kd_p = 1000*max(vdmax_p - vd0_p, vd0_p - vdmin_p)
let kd_n = 1000*max(vdmax_n - vd0_n, vd0_n - vdmin_n)
let kick_diff = max(kd_p, kd_n)
let kc_p = 1000*max(vcmax_p - vc0_p, vc0_p - vcmin_p)
let kc_n = 1000*max(vcmax_n - vc0_n, vc0_n - vcmin_n)
let kick_cm = max(kc_p, kc_n)
let pd_p = 1000*max(pdmax_p - vd0_p, vd0_p - pdmin_p)
let pd_n = 1000*max(pdmax_n - vd0_n, vd0_n - pdmin_n)
let kick_diff_pre = max(pd_p, pd_n)
let pc_p = 1000*max(pcmax_p - vc0_p, vc0_p - pcmin_p)
let pc_n = 1000*max(pcmax_n - vc0_n, vc0_n - pcmin_n)
let kick_cm_pre = max(pc_p, pc_n)
let kd31_p = 1000*max(wdmax_p - wd0_p, wd0_p - wdmin_p)
let kd31_n = 1000*max(wdmax_n - wd0_n, wd0_n - wdmin_n)
let kick_diff_31 = max(kd31_p, kd31_n)
let kick_cm_31 = 1000*max(wcmax_p - wc0_p, wc0_p - wcmin_p)
let vd_err_31 = 1000*max(abs(wde_p - 0.001), abs(wde_n + 0.001))
let q31p = q31_pos/vl[length(vl)-1]
let q31n = q31_neg/vl[length(vl)-1]
let vd_err_pos = 1000*vde_p - 1
let vd_err_neg = 1000*vde_n + 1
let i_vdda_avg = -ia_avg*1e6
let i_vdda_rest = -ia_rest*1e9
let i_vddd_rest = -il_rest*1e9
let qn0 = q_neg0/vl[length(vl)-1]
let qp = q_pos/vl[length(vl)-1]
let qn = q_neg/vl[length(vl)-1]
let qh = q_hold/vl[length(vl)-1]
let qg = max(1 - q_min1/vl[length(vl)-1], q_max0/vl[length(vl)-1])
echo "q_neg_first = $&qn0"
echo "q_pos = $&qp"
echo "q_neg = $&qn"
echo "q_hold = $&qh"
echo "q_glitch = $&qg"
echo "t_latch_pos_ns = $&t_latch_pos"
echo "t_latch_neg_ns = $&t_latch_neg"
echo "t_out_rise_ns = $&t_out_rise"
echo "t_out_fall_ns = $&t_out_fall"
echo "t_decide_ns = $&t_decide"
echo "kick_diff_mv = $&kick_diff"
echo "kick_diff_pre_mv = $&kick_diff_pre"
echo "kick_cm_mv = $&kick_cm"
echo "kick_cm_pre_mv = $&kick_cm_pre"
echo "kick_diff_31_mv = $&kick_diff_31"
echo "kick_cm_31_mv = $&kick_cm_31"
echo "vd_err_31_mv = $&vd_err_31"
echo "q31_pos = $&q31p"
echo "q31_neg = $&q31n"
echo "vd_err_pos_mv = $&vd_err_pos"
echo "vd_err_neg_mv = $&vd_err_neg"
echo "i_vdda_avg_ua = $&i_vdda_avg"
echo "i_vdda_rest_na = $&i_vdda_rest"
echo "i_vddd_rest_na = $&i_vddd_rest"
* limits: decisions right and held; 20 ns decision; 0.5 mV differential kickback; 100 nA at rest
if (qp < 0.9) | (qn > 0.1) | (qh > 0.1) | (qn0 > 0.1)
  echo "error: comparator decisions wrong (q must be 0, 1, 0 and held)"
end
if qg > 0.1
  echo "error: comparator q glitches on repeated decisions"
end
if t_decide > 20
  echo "error: comparator decision time above 20 ns"
end
if max(kick_diff, kick_diff_31) > 0.5
  echo "error: comparator differential kickback above 0.5 mV"
end
if max(abs(vd_err_31), 0) > 0.5
  echo "error: comparator kickback residual above 0.5 mV at code 31"
end
if (q31p < 0.9) | (q31n > 0.1)
  echo "error: comparator decisions wrong at code 31"
end
if max(abs(vd_err_pos), abs(vd_err_neg)) > 0.5
  echo "error: comparator kickback residual above 0.5 mV"
end
if max(abs(i_vdda_rest), abs(i_vddd_rest)) > 100
  echo "error: comparator rest current above 100 nA"
end
.endc
.end
