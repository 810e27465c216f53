comparator offset: trip points on a rising and a falling input ramp, offset and hysteresis
* Loaded as in comparator.sp: inp on a carray at code 0 through 10 kohm, inn on one through 9.8 kohm
* (the threshold divider's Thevenin), both at vcm = 0.83 V +- vd/2; clk from a vddd-level 8 MHz
* pulse through a sg13g2_buf_1 and a lvlshift, the shifter's dn and up from a vdddsense. The first
* strobe at 200 ns; 62 strobes.
* vd: -1.5 mV until 300 ns, then up at 0.1 mV a strobe to +1.5 mV (3.3 us), held to 4.1 us, then
* down at 0.1 mV a strobe to -1.5 mV (7.1 us), held to the end (7.95 us). The input lags the
* source by one input time constant (about 106 ns at 0.1 mV per 125 ns: 0.085 mV), so each trip
* point is read at the inputs themselves: v(inp) - v(inn) 1 ns before the strobe that first flips q and 1 ns before
* the strobe before it, and the trip point is their mean (within 0.05 mV of the true one).
* Figures:
*   trip_up_mv     input difference at which q first reads 1 on the rising ramp
*   trip_down_mv   input difference at which q first reads 0 on the falling ramp
*   offset_mv      (trip_up + trip_down)/2: the input-referred offset at this corner, no mismatch
*   hyst_mv        trip_up - trip_down: what a decision carries into the next one (a node that
*                  keeps its charge through reset shows here)
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option method=gear reltol=1e-4
.param vcm=0.83
vdd vdda 0 pwl(0 0 100n {vdd})
vdc vddac 0 pwl(0 0 100n {vdd})
vdl vddd 0 pwl(0 0 100n {vddd})
vdq vdddc 0 pwl(0 0 100n {vddd})
vp sp 0 pwl(0 {vcm-0.00075} 300n {vcm-0.00075} 3300n {vcm+0.00075} 4100n {vcm+0.00075} 7100n {vcm-0.00075})
vn sn 0 pwl(0 {vcm+0.00075} 300n {vcm+0.00075} 3300n {vcm-0.00075} 4100n {vcm-0.00075} 7100n {vcm+0.00075})
rp sp inp 10k
rn sn inn 9.8k
vk0 klo 0 0
vkb0 khi 0 {vdd}
xap inp 0 inp klo klo klo klo klo khi khi khi khi khi vdda 0 carray cn=14.4p
xan inn 0 inn klo klo klo klo klo khi khi khi khi khi vdda 0 carray cn=14.4p
vck ck0 0 pulse(0 {vddd} 200n 0.2n 0.2n 62.3n 125n 62)
xbuf ckd ck0 vddd 0 sg13g2_buf_1
xsn vddd dn up vdda 0 vdddsense
xls ckd clk clkb_unused dn up vddd vdda 0 lvlshift
xc inp inn clk q vddac vdddc 0 comparator
xqb qbuf q vddd 0 sg13g2_buf_1
.control
save v(inp) v(inn) v(clk) v(q) v(vdda) v(vddd)
tran 50p 7950n
let va = v(vdda)
let vl = v(vddd)
let ha = va[length(va)-1]/2
let hl = vl[length(vl)-1]/2
set hav = $&ha
set hlv = $&hl
let vdiff = v(inp) - v(inn)
* ---- rising ramp: q's first rise after 300 ns, the strobe that made it and the one before
meas tran tq_up when v(q)=$hlv rise=1 from=300n
set tqu = $&tq_up
meas tran tc_up when v(clk)=$hav rise=last from=300n to=$tqu
let tu1 = tc_up - 1n
let tu0 = tc_up - 126n
meas tran vu1 find vdiff at=$&tu1
meas tran vu0 find vdiff at=$&tu0
* ---- falling ramp: q's first fall after 4.1 us
meas tran tq_dn when v(q)=$hlv fall=1 from=4100n
set tqd = $&tq_dn
meas tran tc_dn when v(clk)=$hav rise=last from=4100n to=$tqd
let td1 = tc_dn - 1n
let td0 = tc_dn - 126n
meas tran vd1 find vdiff at=$&td1
meas tran vd0 find vdiff at=$&td0
* ---- q just before each ramp: it must read the held plateau's decision
meas tran q_before_up find v(q) at=290n
meas tran q_before_dn find v(q) at=4090n
let trip_up = 1000*(vu0 + vu1)/2
let trip_dn = 1000*(vd0 + vd1)/2
let step_up = 1000*(vu1 - vu0)
let step_dn = 1000*(vd0 - vd1)
let offset = (trip_up + trip_dn)/2
let hyst = trip_up - trip_dn
let qbu = q_before_up/vl[length(vl)-1]
let qbd = q_before_dn/vl[length(vl)-1]
echo "trip_up_mv = $&trip_up"
echo "trip_down_mv = $&trip_dn"
echo "offset_mv = $&offset"
echo "hyst_mv = $&hyst"
echo "step_up_mv = $&step_up"
echo "step_down_mv = $&step_dn"
* limits: the plateaus read right, each trip point found between two strobes 0.05-0.2 mV apart
* (the ramp's step), offset within 1 mV and hysteresis within 0.5 mV (the kickback's own limit)
if (qbu > 0.1) | (qbd < 0.9)
  echo "error: comparator plateau decisions wrong (q must be 0 before the rise, 1 before the fall)"
end
if (step_up < 0.05) | (step_up > 0.2) | (step_dn < 0.05) | (step_dn > 0.2)
  echo "error: comparator trip point not bracketed by two neighbouring strobes"
end
if abs(offset) > 1
  echo "error: comparator offset above 1 mV"
end
if abs(hyst) > 0.5
  echo "error: comparator hysteresis above 0.5 mV"
end
.endc
.end
