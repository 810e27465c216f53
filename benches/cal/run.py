#!/usr/bin/env python3
"""cal: the whole circuit calibrates itself from power-up; then the filter's AC at the settled code.

Command bench (decks in benches/lib/caltb.py). Run 1: transient from a supply ramp, vddd first,
start at the earliest legal time, the search in d_cosim. TOKBIQ_RAIL_ORDER=vdda_first in the
environment brings vdda up first (review D7; `make rail-orders`): vddd then ramps from 2 to 3 us,
the logic leaves reset at 3.1 us and start rises at 3.2 us, and run 1 ends 0.5 us later (12 us), at
reltol 1e-4 (caltb.TRAN_RELTOL_STRICT).
Unset or vddd_first: the order above. The bench prints vdda_first = 1 or 0.
Run 2: the same analog netlist with DC supplies and the code forced through the same buffers; AC at
the settled code and at code 16 (the settled code's neighbours were tried as well: at ss_cold the
operating point at code 7 needed gmin and source stepping, and run 2 did not end within the bench's
30 minutes).
Run 3: the code load from 16 to the settled code on that netlist (runs 2 and 3 side by side, each on
KLU with the operating points' node shunt: caltb.AC_SOLVER, caltb.OP_SHUNT; run 1, from the supply
ramp, on KLU with the transients' 1 Tohm: caltb.TRAN_SOLVER, caltb.TRAN_SHUNT). Run 3 runs at the corners, not on
a mismatch sample (a header whose model sections end in _mismatch): the bench prints load_run = 1 or 0.
Figures: f0_khz (band-pass centre at the settled code), f0_mid_khz (at code 16, untrimmed), q,
code, done_cycles (from the later of the start edge and bias_ok to done),
start_to_done_cycles (from the start pin edge, waiting for bias_ok included), window_ns, range_err, bias_ok_us, done_us, ring_*_mv (peak-to-peak at lp, bp, hp
with the core held at code 16 during the search, from 2 us after bias_ok to done, which holds the
tail of the power-up transient; settle_*_mv the same over the last 1 us before done: a ring of the
three OTRAs would show here; the search's strobes, replica switches and bit changes go on in that
microsecond, so what they couple into the core is counted in it too; settle_o1_mv, settle_o2_mv
the same at OTRA1's and OTRA2's own outputs, which the lp and bp pins see filtered above 3 f0),
gate_k4_v (core MSB switch gate, both runs), drawn_rsh_run1/2 and drawn_rsh_core_run1/2 (the
sheet-resistance draw of one replica resistor and one core resistor, both runs: the same mismatch
sample in both, or the bench fails), each OTRA's levels against vmid, tran_s (wall time of run 1),
tran_cpu_s (the processor time of run 1's ngspice, user and system: the figure against the 4 minutes
of one core, which the wall time overstates when the sign-off's other runs share the cores),
strobe_dv<k>_mv (vrep - vth at the k-th strobe: the margin of each decision), strobe_vth_ratio<k>
(vth/vref at the k-th strobe) against rest_vth_ratio (at the end of run 1), strobe1_vth_err_pct and
strobe_vth_err_max_pct (the first strobe's ratio and the worst of the five against the rest value, in
percent: the decisions wait until vth has settled to 0.1%), strobe_vref1_v and
rest_vref_v (the reference at the first strobe and at rest), and after the code load at done, for lp,
bp, hp and OTRA1's and OTRA2's own outputs (o1, o2): load_settle_<out>_us (from the load to the last
excursion beyond 5 mV of the final value) and load_kick_<out>_mv (the largest excursion from it).
The load is run 3: the same netlist with DC supplies, from its operating point at code 16 (the
power-up code), the core code's buffer inputs stepped to the settled code at once, 9 us kept
after (run 1 ends at 11.5 us, about 1 us after done at the latest corner (10.4 us at ss_cold and
ss_hot), so that the search stays within its time).
The pins carry 10 kohm and 2 pF each (the next stage) in both runs.
"""
import concurrent.futures
import os
import sys
import time

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "lib"))
import spicerun as sr  # noqa: E402
import caltb  # noqa: E402


# run 1's end in each rail order: vdda first starts the search at 3.2 us, about 0.2 us after bias_ok
# rises in the other order, so that run keeps 0.5 us more
TSTOP = {"vddd_first": 11.5e-6, "vdda_first": 12.0e-6}


def main():
    rails = caltb.rail_order(os.environ.get("TOKBIQ_RAIL_ORDER") or "vddd_first")
    folder = sr.env("SIGNOFF_DIR")
    header, netlist = sr.env("SIGNOFF_HEADER"), sr.env("SIGNOFF_NETLIST")
    so = os.path.join(sr.root(), "build", "cosim", "tokbiq_cal.so")
    t0 = time.time()
    c0 = sr.child_cpu_s()
    log1 = sr.run(caltb.transient_deck(header, netlist, so, tstop=TSTOP[rails], rails=rails),
                  "cal_tran", folder)
    tran_s = time.time() - t0
    tran_cpu_s = sr.child_cpu_s() - c0
    r1 = caltb.parse_transient(log1, rails)
    vddd = float(sr.env("SIGNOFF_VDDD"))
    # run 3 at the corners only: a mismatch sample moves the code load's kick and settling no more than
    # its code does, and the corners give those figures (a sample prints load_run = 0)
    with_load = not caltb.mismatch_sample(header)
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        # runs 2 and 3 side by side, a folder each (each ngspice reads its own .spiceinit)
        f2 = pool.submit(sr.run, caltb.ac_deck(header, netlist, [r1["code"], 16], vddd),
                         "cal_ac", os.path.join(folder, "ac"))
        load_folder = os.path.join(folder, "load")
        f3 = (pool.submit(sr.run, caltb.load_deck(header, netlist, 16, r1["code"], vddd), "cal_load",
                          load_folder) if with_load else None)
        log2 = f2.result()
        load = {}
        if f3 is not None:
            f3.result()
            load = caltb.settle_figures(load_folder, caltb.T_LOAD)
    (at_code, at_mid), lv2 = caltb.parse_ac(log2, 2)
    # both runs must be the same mismatch sample, or no figure of this bench stands
    caltb.same_draw(r1, lv2)
    print(f"vdda_first = {int(rails == 'vdda_first')}")
    print(f"load_run = {int(with_load)}")
    print(f"code = {r1['code']}")
    print(f"f0_khz = {at_code['f0'] / 1e3:.3f}")
    print(f"q = {at_code['q']:.4f}")
    print(f"f0_mid_khz = {at_mid['f0'] / 1e3:.3f}")
    print(f"q_mid = {at_mid['q']:.4f}")
    for n in ("strobe_dv1_mv", "strobe_dv2_mv", "strobe_dv3_mv", "strobe_dv4_mv", "strobe_dv5_mv",
              "done_cycles", "start_to_done_cycles", "range_err", "window_ns", "bias_ok_us", "done_us",
              "ring_lp_mv", "ring_bp_mv", "ring_hp_mv", "settle_lp_mv", "settle_bp_mv", "settle_hp_mv",
              "settle_o1_mv", "settle_o2_mv", "strobe_vth_ratio1", "strobe_vth_ratio2",
              "strobe_vth_ratio3", "strobe_vth_ratio4", "strobe_vth_ratio5", "rest_vth_ratio",
              "strobe_vref1_v", "rest_vref_v"):
        print(f"{n} = {r1[n]:g}")
    first, worst = caltb.vth_errors(r1)
    print(f"strobe1_vth_err_pct = {first:.4f}")
    print(f"strobe_vth_err_max_pct = {worst:.4f}")
    for n, v in load.items():
        print(f"{n} = {v:.3f}")
    print(f"gate_k4_v_run1 = {r1['gate_k4_v']:.4f}")
    print(f"gate_k4_v_run2 = {at_code['gate']:.4f}")
    print(f"drawn_rsh_run1 = {r1['drawn_rsh']:.6f}")
    print(f"drawn_rsh_run2 = {lv2['drawn_rsh']:.6f}")
    print(f"drawn_rsh_core_run1 = {r1['drawn_rsh_core']:.6f}")
    print(f"drawn_rsh_core_run2 = {lv2['drawn_rsh_core']:.6f}")
    for i in (1, 2, 3):
        for t in ("p", "n", "o"):
            print(f"o{i}_{t}_mv_run1 = {r1[f'o{i}_{t}_mv']:.3f}")
            print(f"o{i}_{t}_mv_run2 = {lv2[f'o{i}_{t}_mv']:.3f}")
    print(f"tran_s = {tran_s:.1f}")
    print(f"tran_cpu_s = {tran_cpu_s:.1f}")


if __name__ == "__main__":
    sr.main_guard(main)
