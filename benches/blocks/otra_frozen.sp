otra_frozen: one OTRA biased from the bias cell: input resistance, R0, virtual grounds, swing, current, supply gain
* The bias cell (cells/bias.spice) takes its 10 uA reference from a real source: 10 uA off a quiet
* 3.6 V bench rail with 10 Mohm and 1 pF across it (a reference pin is no ideal source); ib1 feeds copy A,
* ib2 copy C, ib3 a 4u/2u NMOS diode as a third OTRA's; vcasn and vcasp go to the OTRA.
* Copy A (closed): p fed from vin through 18.9 kohm, o fed back to n through 18.9 kohm (o - vmid =
*   vin - vmid), 6 kohm to vmid at o. Input resistance |v(p)/i(p)| and |v(n)/i(n)| at 455 kHz from
*   the current in each 18.9 kohm; virtual grounds against vmid; swing from a dc sweep of vin;
*   quiescent current of this OTRA alone (its own 0 V meter on vdda); vdda -> p, n at 455 kHz.
* Copy C (inverting, as OTRA2 in the core): n fed from vinc through 18.9 kohm, o back to n through
*   18.9 kohm, p open; input resistance |v(n)/i(n)| at 455 kHz with no current in p (rin_c_455).
* Copy B (open): the feedback resistor reaches n through 1 GH (a DC path, no AC loop); p takes a 1 A
*   AC current (in the R0 run only: the copies share the bias lines) with 18.9 kohm to vmid; R0 = |v(o)/i| at 10 Hz, into 6 kohm.
vdd vdda 0 dc {vdd} ac 0
vref vr36 0 3.6
iref vr36 iref dc 10u
rref vr36 iref 10meg
cref vr36 iref 1p
vmid vmid 0 dc 1.5
xb iref ib1 ib2 ib3 vcasn vcasp ok vmid vdda 0 bias
xl3 ib3 ib3 0 0 sg13_hv_nmos w=4u l=2u
* ---- copy A
vma vdda vdda_a 0
vin vin 0 dc 1.5 ac 1
rin vin p 18.9k
rf o n 18.9k
rl o vmid 6k
xo p n o vmid ib1 vcasn vcasp vdda_a 0 z otra
* ---- copy C
vmc vdda vdda_c 0
vinc vinc 0 dc 1.5 ac 0
rinc vinc nc 18.9k
rfc oc nc 18.9k
rlc oc vmid 6k
xoc pc nc oc vmid ib2 vcasn vcasp vdda_c 0 zc otra
* ---- copy B, biased by its own 10 uA into its own bias diode (an OTRA's ib port), same rails
iibb vdda ibb dc 10u
iac 0 pb dc 0 ac 0
rpb pb vmid 18.9k
rfb ob nfb 18.9k
lfb nfb nb 1g
rlb ob vmid 6k
xob pb nb ob vmid ibb vcasn vcasp vdda 0 zb otra
.control
op
let vp_mv = 1000*(v(p)-v(vmid))
let vn_mv = 1000*(v(n)-v(vmid))
let vo_mv = 1000*(v(o)-v(vmid))
let iq_ua = 1e6*i(vma)
let vcasn_v = v(vcasn)
let vcasp_v = v(vcasp)
let z_v = v(z)
print vp_mv vn_mv vo_mv iq_ua vcasn_v vcasp_v z_v
ac lin 1 100k 100k
let rin_p_100 = abs(v(p)/((v(vin)-v(p))/18900))
let rin_n_100 = abs(v(n)/((v(o)-v(n))/18900))
print rin_p_100 rin_n_100
ac lin 1 455k 455k
let rin_p_455 = abs(v(p)/((v(vin)-v(p))/18900))
let rin_n_455 = abs(v(n)/((v(o)-v(n))/18900))
print rin_p_455 rin_n_455
alter vin ac = 0
alter vinc ac = 1
ac lin 1 455k 455k
let rin_c_455 = abs(v(nc)/((v(vinc)-v(nc))/18900))
print rin_c_455
alter vinc ac = 0
alter iac ac = 1
ac lin 1 10 10
let r0_mohm = 1e-6*abs(v(ob))
print r0_mohm
alter iac ac = 0
alter vdd ac = 1
ac lin 1 455k 455k
let vdd_p_db = db(v(p))
let vdd_n_db = db(v(n))
let vdd_o_db = db(v(o))
let vdd_oc_db = db(v(oc))
print vdd_p_db vdd_n_db vdd_o_db vdd_oc_db
alter vdd ac = 0
dc vin 0.9 2.1 0.005
let err = 1000*(v(o)-v(vin))
meas dc o_hi find v(o) at=2.0
meas dc o_lo find v(o) at=1.0
meas dc err_hi_mv find err at=2.0
meas dc err_lo_mv find err at=1.0
let vgp = 1000*(v(p)-v(vmid))
meas dc vp_hi_mv find vgp at=2.0
meas dc vp_lo_mv find vgp at=1.0
.endc
.end
