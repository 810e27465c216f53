#!/usr/bin/env python3
"""psrr: supply rejection of the band-pass output at 455 kHz, at the centring code, vmid quiet.

Command bench (decks in benches/lib/coretb.py: the analog top, the code through the kit's buffers
and the level shifters, so a high code bit carries the rail as the shifter's output PMOS does; the
pins loaded by the next stage). Run 1 finds the centring code. Run 2 (AC, small signal, linear at
50 mV): in-band gain = the BP peak from the input; vdda -> BP, LP, HP at 455 kHz with vmid quiet;
then the same with the mid-rail source following vdda/2, the input referred to it moving with it and
BP taken against it (as the next stage, referred to the same mid-rail, sees BP).
Run 3 (transient): a 50 mV, 455 kHz sine on vdda, input quiet; the BP tone is taken by a Fourier sum
over the last ten whole periods (benches/thd/thd.py's), after 13 us for the start to decay.
Runs 2 and 3 go side by side, each on KLU, as every run on the analog top (coretb.TOP_SOLVER).
Figures: bp_psrr_db (in-band gain less vdda -> BP, AC; the row), bp_psrr_tran_db (the same from
the transient's 50 mV tone), bp_supply_gain_db, bp_psrr_track_db (vmid following vdda/2),
lp_supply_gain_db, hp_supply_gain_db, bp_tone_uv (BP tone amplitude in the transient), code_centre,
each OTRA's levels.
"""
import concurrent.futures
import math
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "lib"))
sys.path.insert(0, os.path.join(HERE, "..", "thd"))
import spicerun as sr  # noqa: E402
import coretb  # noqa: E402
import thd as fourier  # noqa: E402

TONE_V = 0.05
TONE_HZ = 455e3
NPER = 10
T_STOP = 13e-6 + NPER / TONE_HZ + 0.2e-6

AC = """op
ac dec 200 100k 3meg
let gbp = db(v(bp))
meas ac pk max gbp from=150k to=2.5meg
let bp_gain_db = pk
print bp_gain_db
alter vin ac = 0
alter vdda ac = 1
ac lin 1 455k 455k
let bp_supply_gain_db = db(v(bp))
let lp_supply_gain_db = db(v(lp))
let hp_supply_gain_db = db(v(hp))
print bp_supply_gain_db lp_supply_gain_db hp_supply_gain_db
alter vm ac = 0.5
ac lin 1 455k 455k
let bp_track_gain_db = db(v(bp)-v(vref))
print bp_track_gain_db
"""

TRAN = f"""tran 2n {T_STOP:.4e} 0 10n
linearize v(bp)
wrdata psrr_bp.txt v(bp)
"""


def main():
    folder = sr.env("SIGNOFF_DIR")
    header, netlist = sr.env("SIGNOFF_HEADER"), sr.env("SIGNOFF_NETLIST")
    vddd = float(sr.env("SIGNOFF_VDDD"))
    code, _, levels = coretb.centring_code(header, netlist, folder, vddd)
    ac = coretb.top_deck("psrr: in-band gain and supply gains, AC", header, netlist, vddd, code, AC,
                         vdda_src="dc {vdd} ac 0", vref_src="dc 1.5 ac 0")
    tran = coretb.top_deck("psrr: 50 mV 455 kHz on vdda, transient", header, netlist, vddd, code,
                           TRAN, vdda_src=f"dc {{vdd}} sin({{vdd}} {TONE_V} {TONE_HZ:.0f})",
                           vin_src="dc 0")
    tran_folder = os.path.join(folder, "tran")
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        # runs 2 and 3 side by side, a folder each (each ngspice reads its own .spiceinit)
        f2 = pool.submit(sr.run, ac, "psrr_ac", os.path.join(folder, "ac"))
        f3 = pool.submit(sr.run, tran, "psrr_tran", tran_folder)
        log = f2.result()
        f3.result()
    f = sr.figures(log)
    gain = sr.need(f, "bp_gain_db")
    sg = sr.need(f, "bp_supply_gain_db")
    track = sr.need(f, "bp_track_gain_db")
    try:
        t, v = fourier.read_record(os.path.join(tran_folder, "psrr_bp.txt"))
        _, tone = fourier.thd(t, v, f0=TONE_HZ, nper=NPER, kmax=3)
    except fourier.ThdError as exc:
        raise sr.BenchError(f"psrr transient: {exc}") from exc
    for n, val in levels.items():
        print(f"{n} = {val:.4f}")
    print(f"code_centre = {code}")
    print(f"bp_gain_db = {gain:.4f}")
    print(f"bp_supply_gain_db = {sg:.4f}")
    print(f"bp_psrr_db = {gain - sg:.4f}")
    print(f"bp_psrr_track_db = {gain - track:.4f}")
    print(f"lp_supply_gain_db = {sr.need(f, 'lp_supply_gain_db'):.4f}")
    print(f"hp_supply_gain_db = {sr.need(f, 'hp_supply_gain_db'):.4f}")
    print(f"bp_tone_uv = {tone * 1e6:.3f}")
    print(f"bp_psrr_tran_db = {gain - 20 * math.log10(tone / TONE_V):.4f}")


if __name__ == "__main__":
    sr.main_guard(main)
