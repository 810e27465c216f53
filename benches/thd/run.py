#!/usr/bin/env python3
"""thd: low-pass THD for a 200 mV peak, 50 kHz input at the centring code.

Command bench (decks in benches/lib/coretb.py: the analog top with the code through the kit's
buffers and the level shifters, the pins loaded by the next stage, the input from 50 ohm). Run 1
finds the centring code; run 2 is a transient of five periods (100 us); the LP pin, linearised to a
10 ns step, goes to thd_lp.txt, and thd.py's Fourier sum over the last two periods gives the THD.
Run 2 on KLU, as every run on the analog top (coretb.TOP_SOLVER).
Figures: lp_thd_pct, lp_fund_mv, lpmax_mv and lpmin_mv (the LP swing against vmid), code_centre,
each OTRA's levels.
"""
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "lib"))
sys.path.insert(0, HERE)
import spicerun as sr  # noqa: E402
import coretb  # noqa: E402
import thd as fourier  # noqa: E402

TRAN = """tran 10n 100u 0 20n
let lpmax_mv = 1000*(vecmax(v(lp)) - v(vmid)[0])
let lpmin_mv = 1000*(vecmin(v(lp)) - v(vmid)[0])
print lpmax_mv lpmin_mv
linearize v(lp)
wrdata thd_lp.txt v(lp)
"""


def main():
    folder = sr.env("SIGNOFF_DIR")
    header, netlist = sr.env("SIGNOFF_HEADER"), sr.env("SIGNOFF_NETLIST")
    vddd = float(sr.env("SIGNOFF_VDDD"))
    code, _, levels = coretb.centring_code(header, netlist, folder, vddd)
    tran = coretb.top_deck("thd: 200 mV 50 kHz into the filter, LP spectrum", header, netlist,
                           vddd, code, TRAN, vin_src=f"dc 0 sin(0 0.2 {fourier.F0:.0f})")
    tran_folder = os.path.join(folder, "tran")
    log = sr.run(tran, "thd", tran_folder)
    f = sr.figures(log)
    try:
        t, v = fourier.read_record(os.path.join(tran_folder, "thd_lp.txt"))
        pct, a1 = fourier.thd(t, v)
    except fourier.ThdError as exc:
        raise sr.BenchError(f"thd: {exc}") from exc
    for n, val in levels.items():
        print(f"{n} = {val:.4f}")
    print(f"code_centre = {code}")
    print(f"lpmax_mv = {sr.need(f, 'lpmax_mv'):.3f}")
    print(f"lpmin_mv = {sr.need(f, 'lpmin_mv'):.3f}")
    print(f"lp_thd_pct = {pct:.5f}")
    print(f"lp_fund_mv = {1000 * a1:.3f}")


if __name__ == "__main__":
    sr.main_guard(main)
