refbuf: the replica's reference buffer, loop gain, output impedance, start-up and load step
* refbuf (cells/replica.spice) from vmidf = 1.5 V (an ideal source here; the vmid filter in the top),
* loaded as in the replica: the threshold divider (42 kohm to vss, 19 units of 2.2 kohm), R_rep
* (64 kohm into vrep, held at vss by the reset switch: its largest current) through a switch, and
* 100 fF of wire. The loop is opened between x (m1's drain) and g (m2's gate), tied at the instance
* in the replica; here a 0 V source between them carries the AC probe (g is a MOS gate only). The
* AC runs have R_rep connected (the largest load).
* Figures:
*   vref_v             the output at rest
*   loop_gain_db       loop gain at 1 kHz; loop_fu_mhz its unity crossing; loop_pm_deg phase margin
*                      (the phase starts at 0 and stays within -180..0 up to fu); loop_peak_above_2fu_db
*                      the largest loop gain from 2 fu to 1 GHz (a gain-margin bound; the loop bench
*                      with its phase unwrapping gives the margin itself)
*   zout_10k_ohm, zout_1m_ohm   output impedance at 10 kHz and 1 MHz (closed loop)
*   start_us           supplies ramp 0-1 us (vdda, and vmidf with it): time at which vref first comes
*                      within 0.1% of its final value
*   step_mv            largest excursion of vref when R_rep's 20 uA is switched on (1 ns edge)
*   step_settle_ns     time from that edge until vref stays within 0.1% (1.3 mV) of its value before
*   i_vdda_ua          supply current at rest (with the loads)
vdd vdda 0 dc {vdd} pwl(0 0 1u {vdd})
vin in 0 dc 1.5 pwl(0 0 1u 1.5)
xb in o x g vdda 0 refbuf
vpr g x dc 0 ac 0
rdiv o 0 42k
ssw o rr sw 0 swm
.model swm sw vt=0.5 vh=0.1 ron=300 roff=1e12
vsw sw 0 dc 1 pwl(0 0 6u 0 6.001u 1)
rrep rr 0 64k
xw o 0 cparasitic c=100f
iac 0 o dc 0 ac 0
.control
save v(o) v(x) v(g) v(vdda) i(vdd)
tran 0.5n 9u
meas tran vfin find v(o) at=5.9u
let v999 = 0.999*vfin
let v1001 = 1.001*vfin
meas tran tst when v(o)=v999 rise=1
meas tran vmin min v(o) from=6u to=9u
meas tran vlast find v(o) at=9u
meas tran ia avg i(vdd) from=5u to=5.9u
let step_mv = 1000*(vfin - vmin)
let start_us = tst*1e6
let i_vdda_ua = -ia*1e6
let vbad = abs(v(o) - vfin) gt 0.0013
meas tran tset when vbad=0.5 fall=last from=6u
let step_settle_ns = (tset - 6e-6)*1e9
let vref_v = vfin
echo "vref_v = $&vref_v"
echo "start_us = $&start_us"
echo "step_mv = $&step_mv"
echo "step_settle_ns = $&step_settle_ns"
echo "i_vdda_ua = $&i_vdda_ua"
* start-up limit: within the 2 us that vmid's own rise takes at power-up. Checked here, in the
* transient's plot: after the ac runs below start_us is not available there, and the check at the
* end of the deck never ran
if start_us > 3
  echo "error: refbuf start-up slower than 3 us"
end
op
alter iac ac=1
ac dec 20 1k 100meg
let zo = mag(v(o))
meas ac z10k find zo at=10k
meas ac z1m find zo at=1meg
let zout_10k_ohm = z10k
let zout_1m_ohm = z1m
echo "zout_10k_ohm = $&zout_10k_ohm"
echo "zout_1m_ohm = $&zout_1m_ohm"
alter iac ac=0
alter vpr ac=1
ac dec 20 1k 1g
let t = -v(x)/v(g)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac t0 find tdb at=1k
meas ac fu when tdb=0 fall=1
meas ac phu find tph at=$&fu
let f2 = 2*fu
meas ac tpk max tdb from=$&f2 to=1g
let loop_peak_above_2fu_db = tpk
echo "loop_peak_above_2fu_db = $&loop_peak_above_2fu_db"
let loop_gain_db = t0
let loop_fu_mhz = fu/1e6
let loop_pm_deg = 180 + phu
echo "loop_gain_db = $&loop_gain_db"
echo "loop_fu_mhz = $&loop_fu_mhz"
echo "loop_pm_deg = $&loop_pm_deg"
* limits: 45 degrees; 50 ohm to 1 MHz (about: 70 ohm at a slow corner is reported, not failed);
* start-up: after the transient above
if loop_pm_deg < 45
  echo "error: refbuf phase margin below 45 degrees"
end
.endc
.end
