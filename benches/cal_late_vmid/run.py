#!/usr/bin/env python3
"""cal_late_vmid: a mid-rail reference that comes up late must not be calibrated on.

Command bench (decks in benches/lib/caltb.py). Two transients in parallel from the same supply ramp,
start at the earliest legal time: one with vmid rising with vdda (1-3 us), one with vmid held at 0
until 5 us and rising to 1.5 V by 7 us. bias_ok includes the replica's filtered vmid (above about
1.3 V), so the search must wait for it and settle on the same code.
Figures: code_normal, code_late, code_shift_lsb (|late - normal|), bias_ok_us_late (when bias_ok
rose in the late run; after 5 us expected), done_cycles_late.
"""
import concurrent.futures
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "lib"))
import spicerun as sr  # noqa: E402
import caltb  # noqa: E402

VMID_LATE = 5e-6


def main():
    folder = sr.env("SIGNOFF_DIR")
    header, netlist = sr.env("SIGNOFF_HEADER"), sr.env("SIGNOFF_NETLIST")
    so = os.path.join(sr.root(), "build", "cosim", "tokbiq_cal.so")
    decks = {"normal": caltb.transient_deck(header, netlist, so, tstop=12.5e-6),
             "late": caltb.transient_deck(header, netlist, so, tstop=16e-6, vmid_delay=VMID_LATE)}
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        # one folder a run: each ngspice reads its own .spiceinit
        futs = {n: pool.submit(sr.run, d, "vmid_" + n, os.path.join(folder, n))
                for n, d in decks.items()}
        res = {n: caltb.parse_transient(f.result()) for n, f in futs.items()}
    print(f"code_normal = {res['normal']['code']}")
    print(f"code_late = {res['late']['code']}")
    print(f"code_shift_lsb = {abs(res['late']['code'] - res['normal']['code'])}")
    print(f"bias_ok_us_late = {res['late']['bias_ok_us']:.3f}")
    print(f"done_cycles_late = {res['late']['done_cycles']}")


if __name__ == "__main__":
    sr.main_guard(main)
