outbuf: output buffer as a follower into 6 kohm and 2 pF, and into the pin load: operating point, input range, loop gain, follower AC, supply gain, step
* nb from a bench 10 uA into a 4u/2u NMOS diode (as an OTRA's bias diode); input at 1.5 V. The loop is
* broken at the fed-back gate by 1 GH / 1 F for the loop gain (a DC path, an open AC loop).
vdd vdda 0 dc {vdd} ac 0
vmid vmid 0 dc 1.5
iib vdda nb dc 10u
xmd nb nb 0 0 sg13_hv_nmos w=4u l=2u
vin in 0 dc 1.5 ac 1 pulse(1.3 1.7 1u 2n 2n 2u 4u)
xb in o o nb vdda 0 outbuf
rl o vmid 6k
xcl o 0 cparasitic c=2p
* open-loop copy: the same cell with its fed-back input fb held by 1 GH from o2, AC from vt through 1 F
vin2 in2 0 dc 1.5 ac 0
xb2 in2 o2 fb2 nb vdda 0 outbuf
vt vt 0 dc 0 ac 1
lb o2 fb2 1g
cb vt fb2 1
rl2 o2 vmid 6k
xcl2 o2 0 cparasitic c=2p
* a third copy into the pin load (10 kohm to vmid and 2 pF) for the low end of its range
vin3 in3 0 dc 1.5
xb3 in3 o3 o3 nb vdda 0 outbuf
rl3 o3 vmid 10k
xcl3 o3 0 cparasitic c=2p
.control
op
let off_mv = 1000*(v(o)-v(in))
* vdd feeds the three copies (and the bench's 10 uA): i_ua is one copy's share
let i_ua = -1e6*(i(vdd) + 10e-6)/3
let vt_v = v(xb.t)
let vgs_pair_v = v(in) - v(xb.t)
let gm_o_us = 1e6*@n.xb.xmo.nsg13_hv_pmos[gm]
let inv_gm_o_kohm = 1e-3/@n.xb.xmo.nsg13_hv_pmos[gm]
print off_mv i_ua vt_v vgs_pair_v gm_o_us inv_gm_o_kohm
* ---- input range: the follower swept from 0.3 V to 3.6 V into 6 kohm to vmid; the range is where
*      |o - in| stays below 10 mV (the pair's tail or the output stage leaving saturation)
dc vin 0.3 3.6 0.01
let err_mv = 1000*abs(v(o) - v(in))
meas dc in_lo when err_mv=10 fall=1
meas dc in_hi when err_mv=10 rise=1 from=1.5
let i_load_lo_ua = 1e6*(1.5 - in_lo)/6e3
let i_load_hi_ua = 1e6*(in_hi - 1.5)/6e3
print in_lo in_hi i_load_lo_ua i_load_hi_ua
* the pin load: the low end of the range into 10 kohm must reach vmid - 0.5 V (the datasheet's swing)
dc vin3 0.3 1.5 0.01
let err3_mv = 1000*abs(v(o3) - v(in3))
meas dc in_lo_10k when err3_mv=10 fall=1
print in_lo_10k
if in_lo_10k > 1.0
  echo "error: the follower does not reach vmid - 0.5 V into 10 kohm"
end
ac dec 50 1k 1g
let tl = -v(o2)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
meas ac a0 find tdb at=1k
meas ac fu when tdb=0 fall=1
meas ac phu find tph at=$&fu
let pm = 180 + phu
let g = db(v(o))
meas ac gpk max g
meas ac f3 when g=-3 fall=1
print a0 fu pm gpk f3
alter vin ac = 0
alter vdd ac = 1
ac lin 1 455k 455k
let sgdb = db(v(o))
print sgdb
tran 2n 5u
meas tran omax max v(o) from=1u to=3u
meas tran omin min v(o) from=3u to=5u
.endc
.end
