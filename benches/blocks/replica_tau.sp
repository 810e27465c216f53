replica_tau: the replica's windows after a long reset, threshold settling, crossing times, tt
* rst, run and the code from ideal vdda-level sources with 1 ns edges (bench only), in the logic's
* sequence (11 cycles of 125 ns a bit: reset with run on, 8 charge, hold, strobe; the code changes at
* the start of the reset cycle). vdda ramps 0-1 us with vmid (1.5 V through 1 kohm); reset from the
* start (run off), so the first window follows 6 us of reset, as the first one after power-up. The
* comparator (clock low) loads vrep and vth as in the top.
* Run 1 (transient, windows): code 16 in windows 1-4, then 8 (bit 4 off, bit 3 on: 8 uncharged
* units join C_th) and 12. Figures at each strobe instant (10.4 cycles into the bit):
*   strobe<k>_vrep_minus_vth_mv   vrep - vth (no comparator here: the charge alone)
*   strobe<k>_vth_over_vref       the threshold's ratio, against ratio_rest (settled: after window 6,
*                                 in its hold and strobe cycles plus 0.25 us, before window 7)
*   first_window_shift_mv         window 1 against the mean of windows 2-4 (the same code)
*   vth_err_after_step_pct        window 5's ratio against the settled one, in percent
*   vref_v, vref_start_us         the buffer's level at rest, and when vref first reaches 99.9%
*                                 of it (start-up from the supply ramp)
* Windows 7 and 8 (crossing): code 15, then 16, each a reset cycle and 19 cycles with run on; time
* from the reset gate's fall to vrep = vth (t15_us, t16_us), and their interpolation t15p5_us: the target is 1.000 us at the
* code the search should find (x = centring code + 0.5; see cells/replica.spice, "Target").
vdd vdda 0 pwl(0 0 1u {vdd})
vm vm0 0 pwl(0 0 1u 1.5)
rvm vm0 vmid 1k
vrst rst 0 pwl(0.000n {vdd} 6125.000n {vdd} 6126.000n 0 7374.000n 0 7375.000n {vdd} 7500.000n {vdd} 7501.000n 0 8749.000n 0 8750.000n {vdd} 8875.000n {vdd} 8876.000n 0 10124.000n 0 10125.000n {vdd} 10250.000n {vdd} 10251.000n 0 11499.000n 0 11500.000n {vdd} 11625.000n {vdd} 11626.000n 0 12874.000n 0 12875.000n {vdd} 13000.000n {vdd} 13001.000n 0 14249.000n 0 14250.000n {vdd} 14375.000n {vdd} 14376.000n 0 16749.000n 0 16750.000n {vdd} 16875.000n {vdd} 16876.000n 0 19249.000n 0 19250.000n {vdd})
vrun run 0 pwl(0.000n 0 6000.000n 0 6001.000n {vdd} 7125.000n {vdd} 7126.000n 0 7375.000n 0 7376.000n {vdd} 8500.000n {vdd} 8501.000n 0 8750.000n 0 8751.000n {vdd} 9875.000n {vdd} 9876.000n 0 10125.000n 0 10126.000n {vdd} 11250.000n {vdd} 11251.000n 0 11500.000n 0 11501.000n {vdd} 12625.000n {vdd} 12626.000n 0 12875.000n 0 12876.000n {vdd} 14000.000n {vdd} 14001.000n 0 14250.000n 0 14251.000n {vdd} 16625.000n {vdd} 16626.000n 0 16750.000n 0 16751.000n {vdd} 19125.000n {vdd} 19126.000n 0)
vk0 k0 0 pwl(0.000n 0 14249.000n 0 14250.000n {vdd} 16749.000n {vdd} 16750.000n 0)
vkb0 kb0 0 pwl(0.000n {vdd} 14249.000n {vdd} 14250.000n 0 16749.000n 0 16750.000n {vdd})
vk1 k1 0 pwl(0.000n 0 14249.000n 0 14250.000n {vdd} 16749.000n {vdd} 16750.000n 0)
vkb1 kb1 0 pwl(0.000n {vdd} 14249.000n {vdd} 14250.000n 0 16749.000n 0 16750.000n {vdd})
vk2 k2 0 pwl(0.000n 0 12874.000n 0 12875.000n {vdd} 16749.000n {vdd} 16750.000n 0)
vkb2 kb2 0 pwl(0.000n {vdd} 12874.000n {vdd} 12875.000n 0 16749.000n 0 16750.000n {vdd})
vk3 k3 0 pwl(0.000n 0 11499.000n 0 11500.000n {vdd} 16749.000n {vdd} 16750.000n 0)
vkb3 kb3 0 pwl(0.000n {vdd} 11499.000n {vdd} 11500.000n 0 16749.000n 0 16750.000n {vdd})
vk4 k4 0 pwl(0.000n {vdd} 11499.000n {vdd} 11500.000n 0 16749.000n 0 16750.000n {vdd})
vkb4 kb4 0 pwl(0.000n 0 11499.000n 0 11500.000n {vdd} 16749.000n {vdd} 16750.000n 0)
xr vmid rst run k4 k3 k2 k1 k0 kb4 kb3 kb2 kb1 kb0 vrep vth vmidf vdda 0 replica
* the comparator on vrep and vth as in the top (its input pair's gates are part of both nodes'
* capacitance), clock held low (reset) as it is through every window
vdl vddd 0 pwl(0 0 1u {vddd})
vck ck 0 0
xc vrep vth ck q vdda vddd 0 comparator
.control
save v(vdda) v(vrep) v(vth) v(xr.vref) v(vmidf) v(xr.rstg) v(rst) v(run)
tran 1n 20250.0n
meas tran vr1 find v(vrep) at=7300.000n
meas tran vt1 find v(vth) at=7300.000n
meas tran vf1 find v(xr.vref) at=7300.000n
meas tran vr2 find v(vrep) at=8675.000n
meas tran vt2 find v(vth) at=8675.000n
meas tran vf2 find v(xr.vref) at=8675.000n
meas tran vr3 find v(vrep) at=10050.000n
meas tran vt3 find v(vth) at=10050.000n
meas tran vf3 find v(xr.vref) at=10050.000n
meas tran vr4 find v(vrep) at=11425.000n
meas tran vt4 find v(vth) at=11425.000n
meas tran vf4 find v(xr.vref) at=11425.000n
meas tran vr5 find v(vrep) at=12800.000n
meas tran vt5 find v(vth) at=12800.000n
meas tran vf5 find v(xr.vref) at=12800.000n
meas tran vr6 find v(vrep) at=14175.000n
meas tran vt6 find v(vth) at=14175.000n
meas tran vf6 find v(xr.vref) at=14175.000n
meas tran vtr find v(vth) at=14248.0n
meas tran vfr find v(xr.vref) at=14248.0n
let vr999 = 0.999*vfr
meas tran tst when v(xr.vref)=vr999 rise=1
let dv1_mv = 1000*(vr1-vt1)
let ratio1 = vt1/vf1
echo "strobe1_vrep_minus_vth_mv = $&dv1_mv"
echo "strobe1_vth_over_vref = $&ratio1"
let dv2_mv = 1000*(vr2-vt2)
let ratio2 = vt2/vf2
echo "strobe2_vrep_minus_vth_mv = $&dv2_mv"
echo "strobe2_vth_over_vref = $&ratio2"
let dv3_mv = 1000*(vr3-vt3)
let ratio3 = vt3/vf3
echo "strobe3_vrep_minus_vth_mv = $&dv3_mv"
echo "strobe3_vth_over_vref = $&ratio3"
let dv4_mv = 1000*(vr4-vt4)
let ratio4 = vt4/vf4
echo "strobe4_vrep_minus_vth_mv = $&dv4_mv"
echo "strobe4_vth_over_vref = $&ratio4"
let dv5_mv = 1000*(vr5-vt5)
let ratio5 = vt5/vf5
echo "strobe5_vrep_minus_vth_mv = $&dv5_mv"
echo "strobe5_vth_over_vref = $&ratio5"
let dv6_mv = 1000*(vr6-vt6)
let ratio6 = vt6/vf6
echo "strobe6_vrep_minus_vth_mv = $&dv6_mv"
echo "strobe6_vth_over_vref = $&ratio6"
let ratio_rest = vtr/vfr
let shift = dv1_mv - (dv2_mv + dv3_mv + dv4_mv)/3
let verr = 100*(ratio5/ratio_rest - 1)
let vref_v = vfr
let vref_start_us = tst*1e6
echo "ratio_rest = $&ratio_rest"
echo "first_window_shift_mv = $&shift"
echo "vth_err_after_step_pct = $&verr"
echo "vref_v = $&vref_v"
echo "vref_start_us = $&vref_start_us"
let hv = 0.5*vfr/vfr*v(vdda)[length(v(vdda))-1]
meas tran trf7 when v(xr.rstg)=$&hv fall=1 from=14250.0n
meas tran tx7 when v(vrep)=v(vth) rise=1 from=$&trf7
meas tran trf8 when v(xr.rstg)=$&hv fall=1 from=16750.0n
meas tran tx8 when v(vrep)=v(vth) rise=1 from=$&trf8
let t15_us = (tx7 - trf7)*1e6
let t16_us = (tx8 - trf8)*1e6
let t15p5_us = (t15_us + t16_us)/2
echo "t15_us = $&t15_us"
echo "t16_us = $&t16_us"
echo "t15p5_us = $&t15p5_us"
.endc
.end
