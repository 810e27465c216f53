lvlshift: delay into 0.5 pF and static current of both rails in both states, and with vddd down
* a comes from a vddd-level pulse through a sg13g2_buf_1 on vddd (real edge, real logic supply).
* Supplies ramp up over 100 ns with a low; rest low 300-500 ns, a rises at 600 ns, rest high
* 900-1100 ns, a falls at 1200 ns. Delays 50% to 50% (vddd/2 on a, vdda/2 on y and yb).
* Static currents are averages over the rest windows of the transient (no operating point).
* The shifter's dn and up come from a vdddsense on the same rails (the analog top has one for its
* 13 shifters); each block's vdda current through its own 0 V source: idd_vdda_* is the shifter's
* alone, idd_sense_* the detector's.
* vddd down: a second shifter and detector (rails vdda2, vddd2; a2 from a buffer whose input is
* vddd2, so a2 is high once vddd2 is up): vdda2 ramps over 0-100 ns, vddd2 stays at 0 until 800 ns
* and ramps to vddd by 900 ns. Rest with vddd down 500-700 ns: vdda2's current (shifter and
* detector) and y2, yb2 (low and high expected); rest with vddd up 1200-1400 ns: y2 high, yb2 low.
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option method=gear reltol=1e-4
vdd vdda 0 pwl(0 0 100n {vdd})
vdl vddd 0 pwl(0 0 100n {vddd})
vin in 0 pwl(0 0 600n 0 600.2n {vddd} 1200n {vddd} 1200.2n 0)
xbuf a in vddd 0 sg13g2_buf_1
vms vdda vdda_s 0
vmd vdda vdda_d 0
xls a y yb dn up vddd vdda_s 0 lvlshift
xsn vddd dn up vdda_d 0 vdddsense
cly y 0 0.5p
clb yb 0 0.5p
* the dn line's load in the top: 12 more shifters' hold gates (about 18 fF) and 0.5 mm of line (50 fF)
cld dn 0 70f
* up: 12 more shifters' two footers each (about 240 fF) and 0.5 mm of line (50 fF)
clu up 0 290f
* ---- vddd down, then up (vdda first)
vdd2 vdda2 0 pwl(0 0 100n {vdd})
vdl2 vddd2 0 pwl(0 0 800n 0 900n {vddd})
xbuf2 a2 vddd2 vddd2 0 sg13g2_buf_1
xls2 a2 y2 yb2 dn2 up2 vddd2 vdda2 0 lvlshift
xsn2 vddd2 dn2 up2 vdda2 0 vdddsense
cly2 y2 0 0.5p
clb2 yb2 0 0.5p
cld2 dn2 0 70f
clu2 up2 0 290f
.control
save v(a) v(y) v(yb) v(vdda) v(vddd) i(vdd) i(vdl) i(vms) i(vmd) v(y2) v(yb2) i(vdd2)
tran 20p 1500n
let va = v(vdda)
let vl = v(vddd)
let ha = va[length(va)-1]/2
let hl = vl[length(vl)-1]/2
set hav = $&ha
set hlv = $&hl
meas tran t_ar when v(a)=$hlv rise=1
meas tran t_af when v(a)=$hlv fall=1
meas tran t_yr when v(y)=$hav rise=1 from=500n
meas tran t_yf when v(y)=$hav fall=1 from=1100n
meas tran t_bf when v(yb)=$hav fall=1 from=500n
meas tran t_br when v(yb)=$hav rise=1 from=1100n
meas tran ia_lo avg i(vdd) from=300n to=500n
meas tran il_lo avg i(vdl) from=300n to=500n
meas tran ia_hi avg i(vdd) from=900n to=1100n
meas tran il_hi avg i(vdl) from=900n to=1100n
meas tran is_lo avg i(vms) from=300n to=500n
meas tran is_hi avg i(vms) from=900n to=1100n
meas tran id_lo avg i(vmd) from=300n to=500n
meas tran id_hi avg i(vmd) from=900n to=1100n
meas tran i2_dn avg i(vdd2) from=500n to=700n
meas tran i2_up avg i(vdd2) from=1200n to=1400n
meas tran y2_dn find v(y2) at=700n
meas tran yb2_dn find v(yb2) at=700n
meas tran y2_up find v(y2) at=1400n
meas tran yb2_up find v(yb2) at=1400n
meas tran y_lo find v(y) at=500n
meas tran yb_lo find v(yb) at=500n
meas tran y_hi find v(y) at=1100n
meas tran yb_hi find v(yb) at=1100n
let d_rise = (t_yr - t_ar)*1e9
let d_fall = (t_yf - t_af)*1e9
let db_rise = (t_bf - t_ar)*1e9
let db_fall = (t_br - t_af)*1e9
* supply sources deliver negative current: static currents in nA, positive out of the rail;
* the vddd figure includes the stimulus buffer's own leakage; the 0 V sources vms and vmd carry the
* shifter's and the detector's vdda current positive into the block
let ia_low = is_lo*1e9
let il_low = -il_lo*1e9
let ia_high = is_hi*1e9
let il_high = -il_hi*1e9
let isn_low = id_lo*1e9
let isn_high = id_hi*1e9
let ia_vddd_down = -i2_dn*1e9
let ia_vddd_up = -i2_up*1e9
let sw_down = 1000*(y2_dn + (va[length(va)-1] - yb2_dn))
let sw_up = 1000*((va[length(va)-1] - y2_up) + yb2_up)
let sw_lo = 1000*(y_lo + (va[length(va)-1] - yb_lo))
let sw_hi = 1000*((va[length(va)-1] - y_hi) + yb_hi)
echo "delay_y_rise_ns = $&d_rise"
echo "delay_y_fall_ns = $&d_fall"
echo "delay_yb_fall_ns = $&db_rise"
echo "delay_yb_rise_ns = $&db_fall"
echo "idd_vdda_a_low_na = $&ia_low"
echo "idd_vddd_a_low_na = $&il_low"
echo "idd_vdda_a_high_na = $&ia_high"
echo "idd_vddd_a_high_na = $&il_high"
echo "swing_loss_a_low_mv = $&sw_lo"
echo "swing_loss_a_high_mv = $&sw_hi"
echo "idd_sense_a_low_na = $&isn_low"
echo "idd_sense_a_high_na = $&isn_high"
echo "idd_vdda_vddd_down_na = $&ia_vddd_down"
echo "idd_vdda_vddd_up_na = $&ia_vddd_up"
echo "swing_loss_vddd_down_mv = $&sw_down"
echo "swing_loss_vddd_up_mv = $&sw_up"
* limits: 20 ns (ss_cold budget, kept at every corner); 100 nA leakage; outputs within 10 mV of rails
let worst = max(max(d_rise, d_fall), max(db_rise, db_fall))
if worst > 20
  echo "error: lvlshift delay $&worst ns above 20 ns"
end
let ist = max(max(abs(ia_low), abs(il_low)), max(abs(ia_high), abs(il_high)))
if ist > 100
  echo "error: lvlshift static current $&ist nA above 100 nA"
end
if max(sw_lo, sw_hi) > 10
  echo "error: lvlshift output not at the rails"
end
* the detector's own current and, with vddd down and again once it is up, the shifter and detector
* together: the same 100 nA and 10 mV
let isn = max(abs(isn_low), abs(isn_high))
if isn > 100
  echo "error: vdddsense static current $&isn nA above 100 nA"
end
let i2 = max(abs(ia_vddd_down), abs(ia_vddd_up))
if i2 > 100
  echo "error: lvlshift and vdddsense draw $&i2 nA from vdda (vddd down, then up) above 100 nA"
end
if max(sw_down, sw_up) > 10
  echo "error: lvlshift output not at the rails with vddd down or after it rose"
end
.endc
.end
