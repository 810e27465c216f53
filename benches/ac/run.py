#!/usr/bin/env python3
"""ac: the filter's band-pass centre and Q at its centring code and at codes 0 and 31.

Command bench (decks in benches/lib/coretb.py: the analog top, the code through the kit's buffers
and the level shifters, the pins loaded by the next stage). Run 1 (coretb.centring_code) measures the band-pass
centre and Q at codes 0 and 31 and along a bracketing search, a run a code, and takes the code whose
centre is nearest 455 kHz. Run 2, at that code, measures
the pass-band gains, the rejection at 10 f0 and the MOS share of the C2 branch's band-limit.
Figures: f0_khz, q, code_centre, f0_c0_khz, q_c0, f0_c31_khz, q_c31, bp_gain_db, lp_gain_db,
bp_rej_db (BP at 10 f0 below its peak), lp_rej_db (LP at 10 f0 below its gain at 100 kHz),
rs_mos_pct (switch and OTRA input resistance in the C2 branch, % of Rs, at f0), each OTRA's levels.
Run 1's table of centre and Q against code is left in the run folder as code_f0.csv.
"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "lib"))
import spicerun as sr  # noqa: E402
import coretb  # noqa: E402

DETAIL = """op
ac dec 400 100k 50meg
let gbp = db(v(bp))
let glp = db(v(lp))
meas ac pk max gbp from=150k to=3meg
let f10 = 10*{f0}
meas ac bp10 find gbp at=$&f10
meas ac lp10 find glp at=$&f10
meas ac lpdc find glp at=100k
let bp_gain_db = pk
let lp_gain_db = lpdc
let bp_rej_db = pk - bp10
let lp_rej_db = lpdc - lp10
let zr = real(v(xt.xcore.js2)/(v(xt.xcore.lp)-v(xt.xcore.js2)))
meas ac rsx find zr at={f0}
let rs_mos_pct = 100*rsx
print bp_gain_db lp_gain_db bp_rej_db lp_rej_db rs_mos_pct
"""


def main():
    folder = sr.env("SIGNOFF_DIR")
    header, netlist = sr.env("SIGNOFF_HEADER"), sr.env("SIGNOFF_NETLIST")
    vddd = float(sr.env("SIGNOFF_VDDD"))
    code, table, levels = coretb.centring_code(header, netlist, folder, vddd)
    f0, q = table[code]
    log = sr.run(coretb.top_deck("ac: gains and rejection at the centring code", header, netlist,
                                 vddd, code, DETAIL.format(f0=f"{f0:.6e}")),
                 "detail", folder)
    f = sr.figures(log)
    with open(os.path.join(folder, "code_f0.csv"), "w") as fh:
        fh.write("code,f0_hz,q\n")
        for c in sorted(table):
            fh.write(f"{c},{table[c][0]:.6e},{table[c][1]:.6f}\n")
    for n, v in levels.items():
        print(f"{n} = {v:.4f}")
    print(f"code_centre = {code}")
    print(f"f0_khz = {f0 / 1e3:.3f}")
    print(f"q = {q:.4f}")
    print(f"f0_c0_khz = {table[0][0] / 1e3:.3f}")
    print(f"q_c0 = {table[0][1]:.4f}")
    print(f"f0_c31_khz = {table[31][0] / 1e3:.3f}")
    print(f"q_c31 = {table[31][1]:.4f}")
    for n in ("bp_gain_db", "lp_gain_db", "bp_rej_db", "lp_rej_db", "rs_mos_pct"):
        print(f"{n} = {sr.need(f, n):.4f}")


if __name__ == "__main__":
    sr.main_guard(main)
