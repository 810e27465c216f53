cosim_smoke: tokbiq_cal in d_cosim (Verilator) behind sg13g2 buffers on vddd, one calibration to a known code
* The calibration logic, built by `make build/cosim/tokbiq_cal.so` (mk/cosim.mk), runs in d_cosim.
* Its inputs come from ideal stimuli through 100 ohm and 1 ns edges into adc_bridges (threshold
* vddd/2); each of its 16 outputs passes a dac_bridge (0 to vddd, 0.2 ns edges) and then the kit's
* transistor buffer sg13g2_buf_2 on vddd, loaded by an estimated 10 fF wire (the kit's cparasitic),
* so the edges seen on the analog side are real ones.
* Timing: 8 MHz clock, rst_n released at 0.5 us, bias_ok high from 1 us, start rises at 1.2 us and
* stays high (one run only). The comparator is a bench stand-in (a B-source on the buffered bits,
* not part of the IP): it reads 0 while cmp_clk is low, and while cmp_clk is high reads
* (rep_code <= target), through a 1 ns RC, so the search must end on code = target.
* Prints: code (core_code decoded from the buffered bits at the end), code_before (core_code half a
* clock before done rises: 16 expected), done_cycles (rising clk edges from the start pin edge to
* done), window_ns (rep_rst fall to rep_run fall in the first bit, 8 T = 1000 ns expected),
* strobes (clock cycles with cmp_clk high, from its integral: 5 expected), start_state and
* reset_state (the 16 outputs as one word, MSB first as d_cosim lists them, at 10 ns and at 100 ns).
* A check that misses prints a line with "failed", which fails the run.
* Path of the library: from the runner's folder build/blocks/cosim_smoke/CORNER, four levels up is the
* repository root. The Verilated flops start in a random state drawn from the library's fixed seed
* (mk/cosim.mk, COSIM_SEED) and take their reset values at the first clk edge, 20 ns in, with rst_n
* low: start_state must not be 0, and reset_state must be the reset word 1552 (rep_rst 1, rep_code
* 16, core_code 16, the rest 0).

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param target = 21       $ known code: 10101, unequal neighbouring bits
.param tclk = 125n
.param tstop = 9.6u
.csparam target = {target}
.csparam tclk = {tclk}
.csparam tstop = {tstop}

vdddsrc vddd 0 {vddd}

* ---- stimuli, each through a 100 ohm source impedance with 1 ns edges
vclk clk_s 0 pulse(0 {vddd} 20n 1n 1n {tclk/2-1n} {tclk})
rclk clk_s clk 100
vrst rstn_s 0 pwl(0 0 0.5u 0 {0.5u+1n} {vddd})
rrst rstn_s rstn 100
vbias bias_s 0 pwl(0 0 1u 0 {1u+1n} {vddd})
rbias bias_s bias 100
vstart start_s 0 pwl(0 0 1.2u 0 {1.2u+1n} {vddd})
rstart start_s start 100

* ---- bench comparator on the buffered code and strobe (stand-in for the analog side)
bcmp cmp_i 0 v = {vddd} * u(v(cclk) - {vddd}/2) * u({target} + 0.5 - (16*u(v(rc4)-{vddd}/2) + 8*u(v(rc3)-{vddd}/2) + 4*u(v(rc2)-{vddd}/2) + 2*u(v(rc1)-{vddd}/2) + u(v(rc0)-{vddd}/2)))
rcmp cmp_i cmp 10k
ccmp cmp 0 100f

* ---- logic: input bridges, d_cosim, output bridges
* adc_bridge: threshold at vddd/2; 50 ps stands for a CMOS input stage at 1.2 V
.model a2d adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=50p fall_delay=50p
ain [cmp bias start rstn clk] [d_cmp d_bias d_start d_rstn d_clk] a2d
* d_cosim: outputs 0.25 ns after the clock edge (clock-to-q of a kit flip-flop, estimate)
.model cal d_cosim simulation="../../../../build/cosim/tokbiq_cal.so" delay=250p
acal [d_cmp d_bias d_start d_rstn d_clk]
+ [d_re d_done d_busy d_cclk d_run d_rst d_rc4 d_rc3 d_rc2 d_rc1 d_rc0 d_cc4 d_cc3 d_cc2 d_cc1 d_cc0] cal
.model d2a dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=0.2n t_fall=0.2n
aout [d_re d_done d_busy d_cclk d_run d_rst d_rc4 d_rc3 d_rc2 d_rc1 d_rc0 d_cc4 d_cc3 d_cc2 d_cc1 d_cc0]
+ [b_re b_done b_busy b_cclk b_run b_rst b_rc4 b_rc3 b_rc2 b_rc1 b_rc0 b_cc4 b_cc3 b_cc2 b_cc1 b_cc0] d2a

* ---- kit buffers on vddd (X A VDD VSS), each with an estimated 10 fF wire load
.subckt obuf a x vddd vss
xb x a vddd vss sg13g2_buf_2
xw x vss cparasitic c=10f
.ends
xo_re   b_re   re   vddd 0 obuf
xo_done b_done done vddd 0 obuf
xo_busy b_busy busy vddd 0 obuf
xo_cclk b_cclk cclk vddd 0 obuf
xo_run  b_run  run  vddd 0 obuf
xo_rst  b_rst  rst  vddd 0 obuf
xo_rc4  b_rc4  rc4  vddd 0 obuf
xo_rc3  b_rc3  rc3  vddd 0 obuf
xo_rc2  b_rc2  rc2  vddd 0 obuf
xo_rc1  b_rc1  rc1  vddd 0 obuf
xo_rc0  b_rc0  rc0  vddd 0 obuf
xo_cc4  b_cc4  cc4  vddd 0 obuf
xo_cc3  b_cc3  cc3  vddd 0 obuf
xo_cc2  b_cc2  cc2  vddd 0 obuf
xo_cc1  b_cc1  cc1  vddd 0 obuf
xo_cc0  b_cc0  cc0  vddd 0 obuf

.control
save clk start done busy re cclk run rst cc4 cc3 cc2 cc1 cc0 rc4 rc3 rc2 rc1 rc0 vddd
* tmax 0.5 ns: with the default (the 0.2 ns step) the run stopped on 'timestep too small' at a clock
* edge near 3.9 us, in every variant tried (comparator, bridge edges, d_cosim delay changed)
tran 0.5n $&tstop 0 0.5n
let vh = v(vddd)[0] / 2
* edges: first clock edge, start pin, done
meas tran t_clk0 when v(clk) = $&vh rise = 1
meas tran t_start when v(start) = $&vh rise = 1
* done from the start pin edge on: done may start high (random start state) and rise at 0
meas tran t_done when v(done) = $&vh rise = 1 from = $&t_start
* the first bit's charge window: rep_rst falls (window opens), rep_run falls (hold)
meas tran t_rst_fall when v(rst) = $&vh fall = 1 from = 1.2u
meas tran t_run_fall when v(run) = $&vh fall = 1 from = 1.2u
let tper = $&tclk
* rising clk edges after the start pin edge, up to and including the one that raises done
let done_cycles = floor((t_done - t_clk0) / tper) - floor((t_start - t_clk0) / tper)
let window_ns = (t_run_fall - t_rst_fall) * 1e9
* core code at the end and just before done
let tend = $&tstop - 10n
meas tran v4 find v(cc4) at = $&tend
meas tran v3 find v(cc3) at = $&tend
meas tran v2 find v(cc2) at = $&tend
meas tran v1 find v(cc1) at = $&tend
meas tran v0 find v(cc0) at = $&tend
meas tran verr find v(re) at = $&tend
let code = 16*(v4 gt vh) + 8*(v3 gt vh) + 4*(v2 gt vh) + 2*(v1 gt vh) + (v0 gt vh)
let range_err = verr gt vh
let tb = t_done - tper / 2
meas tran w4 find v(cc4) at = $&tb
meas tran w3 find v(cc3) at = $&tb
meas tran w2 find v(cc2) at = $&tb
meas tran w1 find v(cc1) at = $&tb
meas tran w0 find v(cc0) at = $&tb
let code_before = 16*(w4 gt vh) + 8*(w3 gt vh) + 4*(w2 gt vh) + 2*(w1 gt vh) + (w0 gt vh)
* strobes: cycles with cmp_clk high, from its time integral (5 bits, one cycle each), from 100 ns
* (after the reset edge: cmp_clk may start high)
meas tran cclk_int integ v(cclk) from = 100n to = $&tend
let strobes = floor(cclk_int / (2 * vh * tper) + 0.5)
* start state (before the first clk edge) and the state after it, rst_n low
let start_state = 0
let reset_state = 0
foreach n re done busy cclk run rst rc4 rc3 rc2 rc1 rc0 cc4 cc3 cc2 cc1 cc0
  meas tran s_$n find v($n) at = 10n
  meas tran r_$n find v($n) at = 100n
  let start_state = 2*start_state + (s_$n gt vh)
  let reset_state = 2*reset_state + (r_$n gt vh)
end
echo "start_state = $&start_state"
echo "reset_state = $&reset_state"
if start_state eq 0
  echo "cosim_smoke check failed: every output flop starts at 0"
end
if reset_state ne 1552
  echo "cosim_smoke check failed: state $&reset_state after the first clk edge in reset, 1552 expected"
end
echo "code = $&code"
echo "code_before = $&code_before"
echo "range_err = $&range_err"
echo "done_cycles = $&done_cycles"
echo "window_ns = $&window_ns"
echo "strobes = $&strobes"
let tgt = $&target
if code ne tgt
  echo "cosim_smoke check failed: code $&code, target $&tgt"
end
if code_before ne 16
  echo "cosim_smoke check failed: core_code $&code_before before done, 16 expected"
end
if done_cycles gt 64
  echo "cosim_smoke check failed: done after $&done_cycles cycles (limit 64)"
end
if abs(window_ns - 1000) gt 2
  echo "cosim_smoke check failed: window $&window_ns ns (1000 +- 2 expected)"
end
if strobes ne 5
  echo "cosim_smoke check failed: $&strobes strobes"
end
.endc
.end
