#!/usr/bin/env python3
"""power: analog power of the whole analog top at code 16, the calibration's bit cycle running, tt.

Command bench (deck from benches/lib/coretb.py: the analog top, its logic inputs through the kit's
sg13g2_buf_2 on vddd, the pins loaded by the next stage). Supplies ramp as at power-up (vddd 0-1 us,
vdda, vmid and iref 1-3 us). From 3.5 us the logic inputs repeat the search's bit cycle every 11
clocks of 125 ns: rep_rst high for 1 clock, rep_run high for 9, cmp_clk high for the 11th; core and
replica codes held at 16. vdda power is averaged over two bit cycles (5.5 us to 8.25 us). The deck
carries no node shunt: it starts from the supply ramp, and a shunt would add its own current to the
figure.
Figures: p_analog_mw, i_vdda_ua, bias_ok_v, each OTRA's levels at the end of the run.
"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "lib"))
import spicerun as sr  # noqa: E402
import coretb  # noqa: E402

TRAN = """save vdda i(vdda) lp bp hp vmid xt.xcore.lp xt.xcore.bp xt.xcore.p1 xt.xcore.n1 xt.xcore.p2 xt.xcore.n2 xt.xcore.p3 xt.xcore.n3 bok
tran 1n 8.25u 0 1n
let pa = -v(vdda)*i(vdda)
meas tran pavg avg pa from=5.5u to=8.25u
meas tran iavg avg i(vdda) from=5.5u to=8.25u
let p_analog_mw = pavg*1000
let i_vdda_ua = -iavg*1e6
let nend = length(v(vdda)) - 1
let bias_ok_v = v(bok)[nend]
print p_analog_mw i_vdda_ua bias_ok_v
""" + "".join(
    f"let o{i}_{t}_mv = 1000*(v({n})[nend]-v(vmid)[nend])\n"
    for i, nodes in ((1, ("xt.xcore.p1", "xt.xcore.n1", "xt.xcore.lp")),
                     (2, ("xt.xcore.p2", "xt.xcore.n2", "xt.xcore.bp")),
                     (3, ("xt.xcore.p3", "xt.xcore.n3", "hp")))
    for t, n in zip(("p", "n", "o"), nodes)) + "print " + " ".join(coretb.LEVEL_NAMES) + "\n"


def main():
    folder = sr.env("SIGNOFF_DIR")
    header, netlist = sr.env("SIGNOFF_HEADER"), sr.env("SIGNOFF_NETLIST")
    vddd = float(sr.env("SIGNOFF_VDDD"))
    cycle = "1375n"
    logic = {"rst": f"pulse(0 {vddd} 3.5u 1n 1n 124n {cycle})",
             "run": f"pulse(0 {vddd} 3.5u 1n 1n 1124n {cycle})",
             "cclk": f"pulse(0 {vddd} 4.75u 1n 1n 124n {cycle})"}
    log = sr.run(coretb.top_deck("power: analog top from a supply ramp, bit cycle running", header,
                                 netlist, vddd, 16, TRAN, vdda_src="pwl(0 0 1u 0 3u {vdd})",
                                 vref_src="pwl(0 0 1u 0 3u 1.5)", vin_src="dc 0",
                                 vddd_src="pwl(0 0 1u {vddd})", iref_src="pwl(0 0 1u 0 3u 10u)",
                                 logic=logic, nodeset=False, shunt=False), "power", folder)
    f = sr.figures(log)
    for n in ["p_analog_mw", "i_vdda_ua", "bias_ok_v"] + coretb.LEVEL_NAMES:
        print(f"{n} = {sr.need(f, n):.4f}")


if __name__ == "__main__":
    sr.main_guard(main)
