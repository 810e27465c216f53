#!/usr/bin/env python3
"""core ac: band-pass centre and Q of the core alone at its centring code, and at codes 0 and 31.

Command bench of the drawn core's own configuration (signoff/core.toml), where the sign-off's netlist
holds the extracted core. Deck from benches/lib/coretb.py (core_deck): the core biased by the
project's bias block (schematic), the code as vdda-level DC on k and kb, the pins loaded by the next
stage. The centring code is the code whose centre is nearest 455 kHz, by the one search the filter
benches share (coretb.centring_code). Figures: q, f0_khz, code_centre, f0_c0_khz, q_c0, f0_c31_khz,
q_c31, each OTRA's levels against vmid.
"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "lib"))
import spicerun as sr  # noqa: E402
import coretb  # noqa: E402


def main():
    folder = sr.env("SIGNOFF_DIR")
    header, netlist = sr.env("SIGNOFF_HEADER"), sr.env("SIGNOFF_NETLIST")
    vdd = float(sr.env("SIGNOFF_VDD"))
    vddd = float(sr.env("SIGNOFF_VDDD"))
    code, table, levels = coretb.centring_code(header, netlist, folder, vddd, vdd=vdd)
    for n, v in levels.items():
        print(f"{n} = {v:.4f}")
    print(f"code_centre = {code}")
    print(f"f0_khz = {table[code][0] / 1e3:.3f}")
    print(f"q = {table[code][1]:.4f}")
    print(f"f0_c0_khz = {table[0][0] / 1e3:.3f}")
    print(f"q_c0 = {table[0][1]:.4f}")
    print(f"f0_c31_khz = {table[31][0] / 1e3:.3f}")
    print(f"q_c31 = {table[31][1]:.4f}")


if __name__ == "__main__":
    sr.main_guard(main)
