#!/usr/bin/env python3
"""loop: return ratio of each feedback amplifier in the filter: each OTRA inside the closed filter at
codes 0, centring and 31, and each output follower (LP, BP) with the pin load, at the centring code.

Command bench (decks in benches/lib/coretb.py: the analog top, the code through the kit's buffers
and the level shifters, the pins loaded by the next stage). Run 1 finds the centring code (coretb's
search). Run 2 takes copies of cells/core.spice and cells/tokbiq.spice into its run folder with a
probe at each OTRA output and in each follower's feedback wire (a 0 V source in series from the
driving output to what it drives and a current source into the driving output; both carry no signal
except in their own AC run), and runs Tian's two injections at each probe and code. Prints each
OTRA's levels against vmid, the centring code, pm_deg and gm_db (worst of the OTRAs), pm_follower_deg
and gm_follower_db (worst of the followers), and per loop i (1-3 the OTRAs, 4 the LP follower, 5 the
BP follower) and code tag (c0, cm, c31) pm_o<i>_<tag>, gm_o<i>_<tag>, fu_o<i>_<tag>_mhz and
gm_bound_o<i>_<tag> = 1 where arg T never reached 180 degrees below 2 GHz and the gain margin printed
is the lower bound -|T(2 GHz)| in dB.
"""
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "lib"))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spicerun as sr  # noqa: E402
import margins as mg  # noqa: E402
import coretb  # noqa: E402

OUTS = {1: "lp", 2: "bp", 3: "hp"}
FOLLOWERS = {"xbl": 4, "xbb": 5}   # the LP and BP output followers, probed as loops 4 and 5


def probed_core(text):
    """The core with probe sources at the three OTRA outputs and in the two output followers'
    feedback wires (o to fb), as subckt core_probe. Each probe is a 0 V source in series from the
    driving output to what it drives and a current source into the driving output; both carry no
    signal except in their own AC run."""
    out, seen = [], set()
    for line in text.splitlines():
        m = re.match(r"^(xo([123]))\s+(\S+)\s+(\S+)\s+(\S+)(\s.*)$", line)
        if m:
            i = int(m.group(2))
            node = m.group(5)
            if node != OUTS[i]:
                raise sr.BenchError(f"core: OTRA {i} drives {node}, expected {OUTS[i]}")
            out.append(f"{m.group(1)} {m.group(3)} {m.group(4)} {node}_x{m.group(6)}")
            out.append(f"vpr{i} {node}_x {node} dc 0 ac 0")
            out.append(f"ipr{i} 0 {node}_x dc 0 ac 0")
            seen.add(i)
            continue
        m = re.match(r"^(xb[lb])\s+(\S+)\s+(\S+)\s+(\S+)(\s.*\boutbuf\b.*)$", line)
        if m and m.group(1) in FOLLOWERS:
            i = FOLLOWERS[m.group(1)]
            o, fb = m.group(3), m.group(4)
            if o != fb:
                raise sr.BenchError(f"core: follower {m.group(1)} is not fed back from its output")
            out.append(f"{m.group(1)} {m.group(2)} {o} {o}_fb{m.group(5)}")
            out.append(f"vpr{i} {o} {o}_fb dc 0 ac 0")
            out.append(f"ipr{i} 0 {o} dc 0 ac 0")
            seen.add(i)
            continue
        out.append(re.sub(r"^\.subckt core\b", ".subckt core_probe", line))
    if seen != {1, 2, 3, 4, 5} or ".subckt core_probe" not in "\n".join(out):
        raise sr.BenchError(f"core: could not place the five probes (placed {sorted(seen)})")
    return "\n".join(out) + "\n"


def probed_top(text):
    """The analog top with core_probe in place of core, as subckt tokbiq_probe."""
    text, n1 = re.subn(r"^\.subckt tokbiq\b", ".subckt tokbiq_probe", text, flags=re.M)
    text, n2 = re.subn(r"^(xcore\s.*\s)core\s*$", r"\1core_probe", text, flags=re.M)
    if n1 != 1 or n2 != 1:
        raise sr.BenchError("tokbiq: could not put core_probe in place of core")
    return text


def injections(tag, loops):
    """Tian's two injections for each loop in LOOPS: {i: the probe's driving node, as the deck names it}."""
    out = ""
    for i, node in loops.items():
        out += f"""alter v.xt.xcore.vpr{i} ac = 1
ac dec 40 1k 2g
wrdata loop_{tag}_o{i}_v.txt v({node}) i(v.xt.xcore.vpr{i})
alter v.xt.xcore.vpr{i} ac = 0
alter i.xt.xcore.ipr{i} ac = 1
ac dec 40 1k 2g
wrdata loop_{tag}_o{i}_i.txt v({node}) i(v.xt.xcore.vpr{i})
alter i.xt.xcore.ipr{i} ac = 0
"""
    return out


def main():
    folder = sr.env("SIGNOFF_DIR")
    header, netlist = sr.env("SIGNOFF_HEADER"), sr.env("SIGNOFF_NETLIST")
    vddd = float(sr.env("SIGNOFF_VDDD"))
    centre, _, levels = coretb.centring_code(header, netlist, folder, vddd)
    paths = []
    for name, fn in (("core", probed_core), ("tokbiq", probed_top)):
        with open(os.path.join(sr.root(), "cells", name + ".spice")) as fh:
            text = fn(fh.read())
        paths.append(os.path.join(folder, name + "_probe.spice"))
        with open(paths[-1], "w") as fh:
            fh.write(text)
    otras = {i: f"xt.xcore.{OUTS[i]}_x" for i in (1, 2, 3)}
    # the followers drive the core's ports lpo and bpo, which are the top's pins lp and bp
    runs = (("c0", 0, otras), ("cm", centre, {**otras, 4: "lp", 5: "bp"}), ("c31", 31, otras))
    control = "op\n"
    for tag, code, loops in runs:
        control += coretb.code_lines(code, vddd) + injections(tag, loops)
    sr.run(coretb.top_deck("loop: return ratio at each OTRA output and in each output follower",
                           header, netlist, vddd, 16, control, vin_src="dc 0 ac 0", top="tokbiq_probe",
                           extra_includes=paths), "loop", folder)
    pms, gms, lines = [], [], []
    pms_f, gms_f = [], []
    for tag, code, loops in runs:
        for i in loops:
            try:
                f, v1, i1 = mg.read_wrdata(os.path.join(folder, f"loop_{tag}_o{i}_v.txt"))
                f2, v2, i2 = mg.read_wrdata(os.path.join(folder, f"loop_{tag}_o{i}_i.txt"))
                if len(f2) != len(f) or (f2 != f).any():
                    raise mg.MarginError("the two injection runs have different frequencies")
                pm, gm, fu, bound = mg.margins(f, mg.tian(v1, i1, v2, i2))
            except mg.MarginError as exc:
                raise sr.BenchError(f"loop {i} at {tag}: {exc}") from exc
            if i <= 3:
                pms.append(pm)
                gms.append(gm)
            lines += [f"pm_o{i}_{tag} = {pm:.3f}", f"gm_o{i}_{tag} = {gm:.3f}",
                      f"gm_bound_o{i}_{tag} = {int(bound)}",
                      f"fu_o{i}_{tag}_mhz = {fu / 1e6:.4f}"]
            if i > 3:
                pms_f.append(pm)
                gms_f.append(gm)
    for n, v in levels.items():
        print(f"{n} = {v:.4f}")
    print(f"code_centre = {centre}")
    for line in lines:
        print(line)
    print(f"pm_deg = {mg.worst(pms):.3f}")
    print(f"gm_db = {mg.worst(gms):.3f}")
    print(f"pm_follower_deg = {mg.worst(pms_f):.3f}")
    print(f"gm_follower_db = {mg.worst(gms_f):.3f}")


if __name__ == "__main__":
    sr.main_guard(main)
