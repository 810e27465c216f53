#!/usr/bin/env python3
"""loop: return ratio of each feedback amplifier in the filter: each OTRA inside the closed filter at
codes 0, centring and 31, each output follower (LP, BP) with the pin load at the centring code, and
the replica's reference buffer with its loads.

Command bench (decks in benches/lib/coretb.py: the analog top, the code through the kit's buffers
and the level shifters, the pins loaded by the next stage). Run 1 finds the centring code (coretb's
search, on the sign-off's block netlist: the core as the netlist holds it, drawn or schematic).
Run 2 (in the folder loop/, on KLU as every run on the analog top: coretb.TOP_SOLVER)
probes the loops on the schematic: it always builds its probed cells from the schematic files,
copied into its run folder (cells/core.spice, otra.spice, carray.spice, outbuf.spice, replica.spice,
refbuf.spice and tokbiq.spice, every subcircuit renamed so that none meets the netlist's own), since
an extracted, flat core has no OTRA or follower instance to probe. Its figures come from the
schematic, whatever the netlist holds. Probes: at each OTRA output and in each follower's feedback
wire, and between the reference buffer's x (m1's drain, its dominant node) and g (m2's gate), which
the replica ties: a 0 V source in series from the driving node to what it drives and a current
source into the driving node; both carry no signal except in their own AC run. Tian's two
injections at each probe and code. The reference buffer's loop is run last, with rep_run high as
well as rep_rst (as in benches/blocks/refbuf.sp): R_rep from vref into vrep held at vss (its largest
current) and the threshold divider on its output.
Prints each OTRA's levels against vmid, the centring code, pm_deg and gm_db (worst of the OTRAs),
pm_follower_deg and gm_follower_db (worst of the followers), pm_refbuf_deg and gm_refbuf_db (the
reference buffer, with fu_refbuf_mhz, gm_bound_refbuf, and at its operating point vref and the
drop across R_rep, refbuf_vref_v and refbuf_rrep_v), and per loop i (1-3 the OTRAs, 4 the LP
follower, 5 the BP follower) and code tag (c0, cm, c31) pm_o<i>_<tag>, gm_o<i>_<tag>,
fu_o<i>_<tag>_mhz and gm_bound_o<i>_<tag> = 1 where arg T never reached 180 degrees below 2 GHz and
the gain margin printed is the lower bound -|T(2 GHz)| in dB.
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
REFBUF = 6                         # the replica's reference buffer, probed as loop 6
# the schematic cells the probed copies use, each under its own name in the run folder
SCHEMATIC = {"otra": "otra_sch", "carray": "carray_sch", "outbuf": "outbuf_sch",
             "refbuf": "refbuf_sch"}


def rename_cells(text, names):
    """TEXT with each subcircuit of NAMES ({old: new}) renamed where it is defined (.subckt, .ends)
    and where it is instantiated (an x line's last token that is not a parameter)."""
    out = []
    for line in text.splitlines():
        tok = line.split()
        if tok and tok[0].lower() in (".subckt", ".ends") and len(tok) > 1 and tok[1] in names:
            line = re.sub(rf"^(\s*\S+\s+){re.escape(tok[1])}\b", rf"\g<1>{names[tok[1]]}", line)
        elif tok and tok[0][:1].lower() == "x":
            cells = [k for k, t in enumerate(tok) if "=" not in t and "{" not in t and "}" not in t]
            k = cells[-1] if len(cells) > 1 else None
            if k is not None and tok[k] in names:
                tok[k] = names[tok[k]]
                line = " ".join(tok)
        out.append(line)
    return "\n".join(out) + "\n"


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
        out.append(re.sub(r"^\.(subckt|ends) core\b", r".\1 core_probe", line))
    if seen != {1, 2, 3, 4, 5} or ".subckt core_probe" not in "\n".join(out):
        raise sr.BenchError(f"core: could not place the five probes (placed {sorted(seen)})")
    return rename_cells("\n".join(out), SCHEMATIC)


def probed_replica(text):
    """The replica with a probe between its reference buffer's x and g ports (tied at the instance),
    as subckt replica_probe: a 0 V source from x (m1's drain, the driving node) to g (m2's gate) and
    a current source into x."""
    out, seen = [], 0
    for line in text.splitlines():
        m = re.match(r"^(xbuf)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)(\s+\S+\s+\S+\s+refbuf\b.*)$", line)
        if m:
            x, g = m.group(4), m.group(5)
            if x != g:
                raise sr.BenchError("replica: the reference buffer's x and g are not tied")
            out.append(f"{m.group(1)} {m.group(2)} {m.group(3)} {x} {x}_g{m.group(6)}")
            out.append(f"vpr{REFBUF} {x} {x}_g dc 0 ac 0")
            out.append(f"ipr{REFBUF} 0 {x} dc 0 ac 0")
            seen += 1
            continue
        out.append(re.sub(r"^\.(subckt|ends) replica\b", r".\1 replica_probe", line))
    if seen != 1 or ".subckt replica_probe" not in "\n".join(out):
        raise sr.BenchError(f"replica: could not place the reference buffer's probe ({seen} placed)")
    return rename_cells("\n".join(out), SCHEMATIC)


def probed_top(text):
    """The analog top with core_probe and replica_probe in place of core and replica, as subckt
    tokbiq_probe."""
    text, n1 = re.subn(r"^\.subckt tokbiq\b", ".subckt tokbiq_probe", text, flags=re.M)
    text = re.sub(r"^\.ends tokbiq\b", ".ends tokbiq_probe", text, flags=re.M)
    text, n2 = re.subn(r"^(xcore\s.*\s)core\s*$", r"\1core_probe", text, flags=re.M)
    text, n3 = re.subn(r"^(xrep\s.*\s)replica\s*$", r"\1replica_probe", text, flags=re.M)
    if n1 != 1 or n2 != 1 or n3 != 1:
        raise sr.BenchError("tokbiq: could not put core_probe and replica_probe in place of core "
                            "and replica")
    return text


def probed_nodeset(code, vddd, netlist):
    """The analog top's start (caltb.start_nodeset at CODE) for the probed top: OTRA1's and OTRA2's
    outputs are lp_x and bp_x there, ahead of the probes, whose nodeset belongs on them. On the core's
    bp itself, which touches only the probe source and rppd terminals, KLU had no matrix element for
    the nodeset and the deck stopped at once ("doAnalyses: out of memory", tt and ss_hot, with no node
    shunt; doc/failures.md 57)."""
    out = coretb.caltb.start_nodeset(code, vddd, otra=coretb.caltb.core_otra_start(netlist))
    for node in ("lp", "bp"):
        old = f"v(xt.xcore.{node})="
        if out.count(old) != 1:
            raise sr.BenchError(f"loop: the nodeset has no single {old}")
        out = out.replace(old, f"v(xt.xcore.{node}_x)=")
    return out


def injections(tag, loops):
    """Tian's two injections for each loop in LOOPS: {i: (the probe's instance path, the probe's
    driving node, as the deck names it)}."""
    out = ""
    for i, (inst, node) in loops.items():
        out += f"""alter v.{inst}.vpr{i} ac = 1
ac dec 40 1k 2g
wrdata loop_{tag}_o{i}_v.txt v({node}) i(v.{inst}.vpr{i})
alter v.{inst}.vpr{i} ac = 0
alter i.{inst}.ipr{i} ac = 1
ac dec 40 1k 2g
wrdata loop_{tag}_o{i}_i.txt v({node}) i(v.{inst}.vpr{i})
alter i.{inst}.ipr{i} ac = 0
"""
    return out


def loop_margins(folder, tag, i):
    try:
        f, v1, i1 = mg.read_wrdata(os.path.join(folder, f"loop_{tag}_o{i}_v.txt"))
        f2, v2, i2 = mg.read_wrdata(os.path.join(folder, f"loop_{tag}_o{i}_i.txt"))
        if len(f2) != len(f) or (f2 != f).any():
            raise mg.MarginError("the two injection runs have different frequencies")
        return mg.margins(f, mg.tian(v1, i1, v2, i2))
    except mg.MarginError as exc:
        raise sr.BenchError(f"loop {i} at {tag}: {exc}") from exc


def main():
    folder = sr.env("SIGNOFF_DIR")
    header, netlist = sr.env("SIGNOFF_HEADER"), sr.env("SIGNOFF_NETLIST")
    vddd = float(sr.env("SIGNOFF_VDDD"))
    centre, _, levels = coretb.centring_code(header, netlist, folder, vddd)
    paths = []
    cells = os.path.join(sr.root(), "cells")
    copies = [(name, name + "_sch", lambda t: rename_cells(t, SCHEMATIC)) for name in SCHEMATIC]
    copies += [("core", "core_probe", probed_core), ("replica", "replica_probe", probed_replica),
               ("tokbiq", "tokbiq_probe", probed_top)]
    for name, copy, fn in copies:
        with open(os.path.join(cells, name + ".spice")) as fh:
            text = fn(fh.read())
        paths.append(os.path.join(folder, copy + ".spice"))
        with open(paths[-1], "w") as fh:
            fh.write(text)
    otras = {i: ("xt.xcore", f"xt.xcore.{OUTS[i]}_x") for i in (1, 2, 3)}
    # the followers drive the core's ports lpo and bpo, which are the top's pins lp and bp
    runs = (("c0", 0, otras), ("cm", centre, {**otras, 4: ("xt.xcore", "lp"), 5: ("xt.xcore", "bp")}),
            ("c31", 31, otras))
    control = "op\n"
    for tag, code, loops in runs:
        control += coretb.code_lines(code, vddd) + injections(tag, loops)
    # the reference buffer last, with R_rep connected (rep_run high; rep_rst holds vrep at vss)
    control += (f"alter vb_run dc = {vddd}\nop\nlet refbuf_vref_v = v(xt.xrep.vref)\n"
                "let refbuf_rrep_v = v(xt.xrep.ra) - v(xt.vrep)\nprint refbuf_vref_v refbuf_rrep_v\n"
                + injections("ref", {REFBUF: ("xt.xrep", "xt.xrep.bx")}))
    loop = coretb.top_deck("loop: return ratio at each OTRA output, in each output follower and "
                           "in the reference buffer", header, netlist, vddd, 16, control,
                           vin_src="dc 0 ac 0", top="tokbiq_probe", extra_includes=paths,
                           nodeset=probed_nodeset(16, vddd, netlist))
    out = os.path.join(folder, "loop")
    log = sr.run(loop, "loop", out)
    pms, gms, lines = [], [], []
    pms_f, gms_f = [], []
    for tag, code, loops in runs:
        for i in loops:
            pm, gm, fu, bound = loop_margins(out, tag, i)
            if i <= 3:
                pms.append(pm)
                gms.append(gm)
            lines += [f"pm_o{i}_{tag} = {pm:.3f}", f"gm_o{i}_{tag} = {gm:.3f}",
                      f"gm_bound_o{i}_{tag} = {int(bound)}",
                      f"fu_o{i}_{tag}_mhz = {fu / 1e6:.4f}"]
            if i > 3:
                pms_f.append(pm)
                gms_f.append(gm)
    pm_r, gm_r, fu_r, bound_r = loop_margins(out, "ref", REFBUF)
    ref = {n: float(v) for n, v in re.findall(rf"^\s*(refbuf_vref_v|refbuf_rrep_v)\s*=\s*({sr.NUM})\s*$",
                                                log, re.M)}
    if set(ref) != {"refbuf_vref_v", "refbuf_rrep_v"}:
        raise sr.BenchError("loop: the reference buffer's operating point was not printed")
    for n, v in levels.items():
        print(f"{n} = {v:.4f}")
    print(f"code_centre = {centre}")
    for line in lines:
        print(line)
    print(f"pm_deg = {mg.worst(pms):.3f}")
    print(f"gm_db = {mg.worst(gms):.3f}")
    print(f"pm_follower_deg = {mg.worst(pms_f):.3f}")
    print(f"gm_follower_db = {mg.worst(gms_f):.3f}")
    print(f"pm_refbuf_deg = {pm_r:.3f}")
    print(f"gm_refbuf_db = {gm_r:.3f}")
    print(f"gm_bound_refbuf = {int(bound_r)}")
    for n, v in ref.items():
        print(f"{n} = {v:.4f}")
    print(f"fu_refbuf_mhz = {fu_r / 1e6:.4f}")


if __name__ == "__main__":
    sr.main_guard(main)
