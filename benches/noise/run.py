#!/usr/bin/env python3
"""noise: band-pass output noise from 100 kHz to 1 MHz at the centring code, an estimate from .noise.

Command bench (decks in benches/lib/coretb.py: the analog top with the code through the kit's buffers
and the level shifters, the pins loaded by the next stage). Run 1 finds the centring code; run 2 is
.noise of v(bp) against the input source, integrated over 100 kHz to 1 MHz (ngspice's
onoise_total), and the spot density at 455 kHz, on Sparse 1.3 (coretb.NOISE_SOLVER: KLU breaks .noise). The calibration circuit is idle in operation (the
replica held in reset, no strobe); ngspice's devices make no noise in transient, so this is an
estimate of the filter's own noise. Figures: bp_noise_uvrms, bp_noise_455_nv (nV/rtHz),
code_centre, each OTRA's levels.
"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "lib"))
import spicerun as sr  # noqa: E402
import coretb  # noqa: E402

NOISE = """op
setplot new
set tab = $curplot
let tot = 0
let dens = 0
* each noise run makes two plots, the spectrum and then the integrated totals (the current one):
* noise1 and noise2, then noise3 and noise4
noise v(bp) vin dec 50 100k 1meg
let {$tab}.tot = onoise_total
setplot $tab
noise v(bp) vin lin 1 455k 455k
setplot noise3
let {$tab}.dens = onoise_spectrum
setplot $tab
let bp_noise_uvrms = tot*1e6
let bp_noise_455_nv = dens*1e9
print bp_noise_uvrms bp_noise_455_nv
"""


def main():
    folder = sr.env("SIGNOFF_DIR")
    header, netlist = sr.env("SIGNOFF_HEADER"), sr.env("SIGNOFF_NETLIST")
    vddd = float(sr.env("SIGNOFF_VDDD"))
    code, _, levels = coretb.centring_code(header, netlist, folder, vddd)
    log = sr.run(coretb.top_deck("noise: BP output noise at the centring code", header, netlist,
                                 vddd, code, NOISE, solver=coretb.NOISE_SOLVER), "noise", folder)
    f = sr.figures(log)
    for n, val in levels.items():
        print(f"{n} = {val:.4f}")
    print(f"code_centre = {code}")
    print(f"bp_noise_uvrms = {sr.need(f, 'bp_noise_uvrms'):.3f}")
    print(f"bp_noise_455_nv = {sr.need(f, 'bp_noise_455_nv'):.3f}")


if __name__ == "__main__":
    sr.main_guard(main)
