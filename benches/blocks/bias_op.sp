bias_op: bias block, OTRA bias currents and bias_ok against vdda, vmidf and iref, tt
* ib1..3 load: NMOS diodes 4u/2u as in the OTRA. iref from a 10 uA source off a 3.6 V bench rail.
vdd vdda 0 {vdd}
vref vr36 0 3.6
iref vr36 iref dc 10u
vmf vmidf 0 1.5
xb iref ib1 ib2 ib3 vcasn vcasp ok vmidf vdda 0 bias
xl1 ib1 ib1 0 0 sg13_hv_nmos w=4u l=2u
xl2 ib2 ib2 0 0 sg13_hv_nmos w=4u l=2u
vm3 ib3 ib3m 0
xl3 ib3m ib3m 0 0 sg13_hv_nmos w=4u l=2u
* start the operating points from the reference's own levels (tt op): without them the op at ss_hot
* and 3.0 V returned v(iref) = -5.5e16 V and no current anywhere, a numerical point and no state of
* the circuit (the vdda sweep from 2 V finds the block working there)
.nodeset v(iref)=1.33 v(xb.nref)=0.93
.control
op
print i(vm3) v(vcasn) v(vcasp) v(ok) v(xb.vr) v(xb.vds)
print -i(vdd)
dc vdd 2.0 3.6 0.05
meas dc vtrip when v(ok)=1.2 rise=1
meas dc i30 find i(vm3) at=3.0
meas dc i36 find i(vm3) at=3.55
let dib = 100*(i36-i30)/i30
print dib
alter vdd dc=3.3
dc vmf 0.8 1.8 0.01
meas dc mtrip when v(ok)=1.65 rise=1
* iref nearly absent: swept down from its working point to 50 nA (0.5%: every node of the reference
* chain floats at 0, where the op needed ngspice's gmin and source stepping); ok_iref_50n is bias_ok
* there
dc iref 10u 0.05u -0.05u
meas dc ok_iref_50n find v(ok) at=0.05u
.endc
.end
