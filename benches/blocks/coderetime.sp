coderetime: one edge per code load at the switches, with the bits arriving skewed
* The code's true and complement inputs come from ideal vdda-level sources with 0.3 ns edges. Load
* 16 -> 15 at 200 ns with bit 4 arriving 1.4 ns after bits 3..0 (without retiming the switches
* would see code 31 for that long), and 15 -> 16 at 400 ns with bit 4 arriving 1.4 ns first (code
* 0 for that long). Loads: each k and kb carries its 100 fF line plus 3 x 2^i switch fingers of
* 1.5 um (about 6.75 fF each: 1.5 fF/um of gate). Figures: skew_a_ns and skew_b_ns (latest minus
* earliest crossing of vdda/2 among k4..k0 in each load), delay_a_ns (first input edge to the first k
* edge), and the operating point at code 23 (k and kb complementary: kb_sum_v = sum of k + kb over the
* bits, 5 vdda when it is right).
.option method=gear reltol=1e-4
vdd vdda 0 {vdd}
.param ts = 0.3n
* bit 4: high to 201.4 ns, then low; high again from 400 ns
vy4 y4 0 pwl(0 {vdd} 201.4n {vdd} '201.4n+ts' 0 400n 0 '400n+ts' {vdd})
vyb4 yb4 0 pwl(0 0 201.4n 0 '201.4n+ts' {vdd} 400n {vdd} '400n+ts' 0)
* bits 3..0: low, high from 200 ns, low again from 401.4 ns
vy3 y3 0 pwl(0 0 200n 0 '200n+ts' {vdd} 401.4n {vdd} '401.4n+ts' 0)
vyb3 yb3 0 pwl(0 {vdd} 200n {vdd} '200n+ts' 0 401.4n 0 '401.4n+ts' {vdd})
vy2 y2 0 pwl(0 0 200n 0 '200n+ts' {vdd} 401.4n {vdd} '401.4n+ts' 0)
vyb2 yb2 0 pwl(0 {vdd} 200n {vdd} '200n+ts' 0 401.4n 0 '401.4n+ts' {vdd})
vy1 y1 0 pwl(0 0 200n 0 '200n+ts' {vdd} 401.4n {vdd} '401.4n+ts' 0)
vyb1 yb1 0 pwl(0 {vdd} 200n {vdd} '200n+ts' 0 401.4n 0 '401.4n+ts' {vdd})
vy0 y0 0 pwl(0 0 200n 0 '200n+ts' {vdd} 401.4n {vdd} '401.4n+ts' 0)
vyb0 yb0 0 pwl(0 {vdd} 200n {vdd} '200n+ts' 0 401.4n 0 '401.4n+ts' {vdd})
xr y4 y3 y2 y1 y0 yb4 yb3 yb2 yb1 yb0 k4 k3 k2 k1 k0 kb4 kb3 kb2 kb1 kb0 vdda 0 coderetime
ck4 k4 0 208f
ckb4 kb4 0 208f
ck3 k3 0 154f
ckb3 kb3 0 154f
ck2 k2 0 127f
ckb2 kb2 0 127f
ck1 k1 0 113.5f
ckb1 kb1 0 113.5f
ck0 k0 0 106.75f
ckb0 kb0 0 106.75f
* a second copy held at code 23 (10111) for the operating point
xr23 vdda 0 vdda vdda vdda 0 vdda 0 0 0 j4 j3 j2 j1 j0 jb4 jb3 jb2 jb1 jb0 vdda 0 coderetime
.control
op
let kb_sum_v = v(j4)+v(jb4)+v(j3)+v(jb3)+v(j2)+v(jb2)+v(j1)+v(jb1)+v(j0)+v(jb0)
let code23 = 16*(v(j4) gt v(vdda)/2) + 8*(v(j3) gt v(vdda)/2) + 4*(v(j2) gt v(vdda)/2) + 2*(v(j1) gt v(vdda)/2) + (v(j0) gt v(vdda)/2)
print kb_sum_v code23
tran 20p 600n
let h = v(vdda)[0]/2
set hv = $&h
meas tran a4 when v(k4)=$hv fall=1 from=150n
meas tran a3 when v(k3)=$hv rise=1 from=150n
meas tran a2 when v(k2)=$hv rise=1 from=150n
meas tran a1 when v(k1)=$hv rise=1 from=150n
meas tran a0 when v(k0)=$hv rise=1 from=150n
meas tran b4 when v(k4)=$hv rise=1 from=350n
meas tran b3 when v(k3)=$hv fall=1 from=350n
meas tran b2 when v(k2)=$hv fall=1 from=350n
meas tran b1 when v(k1)=$hv fall=1 from=350n
meas tran b0 when v(k0)=$hv fall=1 from=350n
let ta = vector(5)
let ta[0] = a4
let ta[1] = a3
let ta[2] = a2
let ta[3] = a1
let ta[4] = a0
let tb = vector(5)
let tb[0] = b4
let tb[1] = b3
let tb[2] = b2
let tb[3] = b1
let tb[4] = b0
let skew_a_ns = (maximum(ta) - minimum(ta))*1e9
let skew_b_ns = (maximum(tb) - minimum(tb))*1e9
let delay_a_ns = (minimum(ta) - 200.15n)*1e9
print skew_a_ns skew_b_ns delay_a_ns
* the latches' own timing in the first load: en closes (td_close_ns after the first input edge)
* before bit 3's delayed copy arrives (td_data_ns), and opens after bit 4's (td_open_ns)
meas tran ten when v(xr.en)=$hv fall=1 from=150n
meas tran tenr when v(xr.en)=$hv rise=1 from=150n
meas tran tyd3 when v(xr.yd3)=$hv rise=1 from=150n
let td_close_ns = (ten - 200.15n)*1e9
let td_data_ns = (tyd3 - 200.15n)*1e9
let td_open_ns = (tenr - 200.15n)*1e9
print td_close_ns td_data_ns td_open_ns
.endc
.end
