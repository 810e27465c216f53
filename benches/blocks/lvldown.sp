lvldown: delay and rest current, vdda-level input to a vddd-level stdcell input
* a comes from a vdda-level pulse with 1 ns edges through 2 kohm (the output resistance of a small
* hv inverter); y drives one sg13g2_buf_1 input on vddd (its output unloaded) and 20 fF of route to
* the logic (as in cells/tokbiq.spice).
* Supplies ramp up over 100 ns with a low; rest low 300-500 ns, a rises at 600 ns, rest high
* 900-1100 ns, a falls at 1200 ns. Delays 50% to 50% (vdda/2 on a, vddd/2 on y). The first
* inverter trips near vddd/2, about 0.6 V, well before a rising input reaches vdda/2: the rising
* delay measured this way is near zero and can come out slightly negative (ff_cold).
* y_below_vss_mv, y_above_vddd_mv: the output's excursions outside the rails at both edges.
* Rest currents are averages over the rest windows of the transient (no operating point); the
* vddd figure is the shifter's alone (the buffer has its own source on the same voltage).
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option method=gear reltol=1e-4
vdd vdda 0 pwl(0 0 100n {vdd})
vdl vddd 0 pwl(0 0 100n {vddd})
vdb vdddb 0 pwl(0 0 100n {vddd})
vin in 0 pwl(0 0 600n 0 601n {vdd} 1200n {vdd} 1201n 0)
rin in a 2k
xld a y vddd 0 lvldown
xbuf q y vdddb 0 sg13g2_buf_1
xwy y 0 cparasitic c=20f
.control
save v(a) v(y) v(xld.ab) v(vdda) v(vddd) i(vdl)
tran 20p 1500n
let va = v(vdda)
let vl = v(vddd)
let ha = va[length(va)-1]/2
let hl = vl[length(vl)-1]/2
set hav = $&ha
set hlv = $&hl
meas tran t_ar when v(a)=$hav rise=1
meas tran t_af when v(a)=$hav fall=1
meas tran t_yr when v(y)=$hlv rise=1 from=500n
meas tran t_yf when v(y)=$hlv fall=1 from=1100n
meas tran il_lo avg i(vdl) from=300n to=500n
meas tran il_hi avg i(vdl) from=900n to=1100n
meas tran y_lo find v(y) at=500n
meas tran y_hi find v(y) at=1100n
meas tran y_min min v(y) from=500n to=1500n
meas tran y_max max v(y) from=500n to=1500n
meas tran ab_min min v(xld.ab) from=500n to=1500n
meas tran ab_max max v(xld.ab) from=500n to=1500n
let d_rise = (t_yr - t_ar)*1e9
let d_fall = (t_yf - t_af)*1e9
let il_low = -il_lo*1e9
let il_high = -il_hi*1e9
let sw_lo = 1000*y_lo
let sw_hi = 1000*(vl[length(vl)-1] - y_hi)
echo "delay_rise_ns = $&d_rise"
echo "delay_fall_ns = $&d_fall"
echo "idd_vddd_a_low_na = $&il_low"
echo "idd_vddd_a_high_na = $&il_high"
echo "swing_loss_a_low_mv = $&sw_lo"
echo "swing_loss_a_high_mv = $&sw_hi"
let y_under = -1000*y_min
let y_over = 1000*(y_max - vl[length(vl)-1])
let ab_under = -1000*ab_min
let ab_over = 1000*(ab_max - vl[length(vl)-1])
echo "y_below_vss_mv = $&y_under"
echo "y_above_vddd_mv = $&y_over"
echo "ab_below_vss_mv = $&ab_under"
echo "ab_above_vddd_mv = $&ab_over"
* limits: 5 ns; 100 nA leakage; output within 10 mV of the rails
if max(d_rise, d_fall) > 5
  echo "error: lvldown delay above 5 ns"
end
if max(abs(il_low), abs(il_high)) > 100
  echo "error: lvldown rest current above 100 nA"
end
if max(sw_lo, sw_hi) > 10
  echo "error: lvldown output not at the rails"
end
if max(y_under, y_over) > 100
  echo "error: lvldown output kicked more than 100 mV outside the rails"
end
.endc
.end
