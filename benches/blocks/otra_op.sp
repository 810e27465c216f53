otra_op: one OTRA as a non-inverting transresistance amplifier, operating point and AC at tt
* p fed from vin through 18.9 kohm, o fed back to n through 18.9 kohm, output loaded by 6 kohm to vmid
vdd vdda 0 {vdd}
vmid vmid 0 dc 1.5
iib vdda ib dc 10u
vcn vcasn 0 dc 1.38
vcp vcasp 0 dc {vdd-1.48}
vin vin 0 dc 1.5 ac 1
rin vin p 18.9k
rf o n 18.9k
rl o vmid 6k
xo p n o vmid ib vcasn vcasp vdda 0 z otra
.control
op
print v(p)-v(vmid) v(n)-v(vmid) v(o)-v(vmid) v(z) v(xo.zp) v(xo.vgt)
print -i(vdd)
ac dec 20 1k 1g
let g = db(v(o))
meas ac g455 find g at=455k
meas ac f3 when g=-3 fall=1
meas ac gmax max g
let zp = db(1/i(vin))
.endc
.end
