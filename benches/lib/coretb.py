"""Decks of the filter benches (ac, psrr, thd, noise, loop) and the one centring-code search they share.

Every filter bench simulates the analog top (cells/tokbiq.spice: core, bias, replica, comparator and
the level shifters) with DC supplies. The trim code comes as the calibration logic gives it: DC
levels on vddd into the kit's sg13g2_buf_2 buffers, then through the level shifters to the switches
(no ideal source stands on a code line). The replica is held in reset (rep_rst high, rep_run low,
rep_code 16) and the strobe is low, as after a calibration.

Sources: vdda {vdd} (AC and a sine on it where the bench asks), vddd {vddd}; vmid from a 1.5 V
source through 1 kohm; iref 10 uA from the vdda rail; the input from a 50 ohm source referred to the
mid-rail source node vref, so that a bench that moves vref moves the input's reference with it.
Pin load (the next IF stage, README): 10 kohm to vref with 2 pF on each of lp, bp and hp. vref is
the stiff reference of the next stage, not the filter's vmid pin, which sits behind 1 kohm.

The centring code is the code whose band-pass centre is nearest 455 kHz: the centre and Q
(caltb.bp_measure, the cal bench's own measure) at codes 0 and 31 and along a bracketing search on
the centre (on the analog top bisect_codes, a run a code, each next code interpolated in 1/f0 between
the bounds; on the core alone a bisection in one deck), and nearest_code picks among the codes
measured (the search's last two bracket 455 kHz, so the nearest code is among them).
"""
import math
import os
import re

import caltb
import spicerun as sr

TARGET_HZ = 455e3
LOGIC_IN = (["rst", "run", "cclk"] + [f"rc{b}" for b in (4, 3, 2, 1, 0)] +
            [f"cc{b}" for b in (4, 3, 2, 1, 0)])

OBUF = """.subckt obuf a x vddd vss
xb x a vddd vss sg13g2_buf_2
xw x vss cparasitic c=10f
.ends
"""

PIN_LOAD = """* pin load: the next IF stage, 10 kohm to its reference and 2 pF
rl_lp lp vref 10k
cl_lp lp 0 2p
rl_bp bp vref 10k
cl_bp bp 0 2p
rl_hp hp vref 10k
cl_hp hp 0 2p
"""

TOP = "xt in lp bp hp vmid iref vdda vddd 0 cc4 cc3 cc2 cc1 cc0 rc4 rc3 rc2 rc1 rc0 rst run cclk cmp bok {top}\n"

# each OTRA's inputs and output against vmid, at the operating point (OTRA3's output is the hp pin)
def levels_lines(core="xt.xcore"):
    """ngspice lines that print each OTRA's inputs and output against vmid; CORE is the core's
    instance path (xt.xcore in the analog top, xc for the core alone)."""
    nodes = ((1, ("p1", "n1", "lp")), (2, ("p2", "n2", "bp")), (3, ("p3", "n3", None)))
    return "".join(f"let o{i}_{t}_mv = 1000*(v({core + '.' + n if n else 'hp'})-v(vmid))\n"
                   for i, ns in nodes for t, n in zip(("p", "n", "o"), ns)) + "print " + " ".join(
        f"o{i}_{t}_mv" for i in (1, 2, 3) for t in ("p", "n", "o")) + "\n"


LEVELS = levels_lines()
LEVEL_NAMES = [f"o{i}_{t}_mv" for i in (1, 2, 3) for t in ("p", "n", "o")]


netlist_has = sr.netlist_has

# The linear solver of the filter benches' runs on the analog top, one a run, with no second try on
# the other: KLU (TOP_SOLVER), which with the operating points' node shunt (caltb.OP_SHUNT) and
# caltb.start_nodeset's levels found every point tried, where Sparse lost ff_cold code 30 and ran for
# minutes at ss_cold (doc/failures.md 57), and takes the same points a third to a half faster
# (note 42). The noise run alone is on Sparse 1.3 (NOISE_SOLVER): KLU breaks .noise.
TOP_SOLVER = "klu"
NOISE_SOLVER = ""


def includes(header, netlist, extra=()):
    """The corner header, the sign-off's block netlist, the project's cells that it does not define
    (sr.cell_files: the core among them unless it comes drawn and extracted), the analog top and the
    kit's standard cells."""
    root = sr.root()
    pdk = sr.env("PDK_ROOT")
    files = [header, netlist] + sr.cell_files(netlist)
    files += [f"{root}/cells/tokbiq.spice",
              f"{pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"] + list(extra)
    return "".join(f".include {f}\n" for f in files)


def code_lines(code, vddd, vdd=None):
    """alter lines that put CODE on the core: on its buffer inputs at vddd levels (the analog top),
    or, with VDD given, on the core's own k and kb inputs at vdda levels (the core alone)."""
    bits = zip((4, 3, 2, 1, 0), sr.code_bits(code))
    if vdd is None:
        return "".join(f"alter vb_cc{b} dc = {vddd if bit else 0}\n" for b, bit in bits)
    return "".join(f"alter vk{b} dc = {vdd if bit else 0}\nalter vkb{b} dc = {0 if bit else vdd}\n"
                   for b, bit in bits)


def top_deck(title, header, netlist, vddd, code, control, vdda_src="dc {vdd}", vref_src="dc 1.5",
             vin_src="dc 0 ac 1", top="tokbiq", extra_includes=(), extra="", vddd_src="{vddd}",
             iref_src="dc 10u", logic=None, nodeset=True, solver=TOP_SOLVER, shunt=True):
    """A deck of the analog top at CODE with the given control block (ngspice lines). vdda_src,
    vref_src, vin_src, vddd_src and iref_src are the sources' values after their nodes; vin is
    referred to vref. logic: {input: source value} in place of a DC level on that logic input's
    buffer (rst, run, cclk, rc4..rc0, cc4..cc0). nodeset: True for the operating point's start
    (caltb.start_nodeset: the signal nodes at mid-rail, the bias block's reference and the logic nets
    at the levels this code and these logic inputs give them), False for none, or .nodeset lines of
    the deck's own (the loop bench's probed top, whose OTRA outputs are other nodes).
    solver: the linear solver, "klu" (TOP_SOLVER) or "" (Sparse 1.3, NOISE_SOLVER). shunt: True for
    the 1 Gohm node shunt of the operating points of the powered top (caltb.OP_SHUNT, on
    signoff/pending); False for a deck that starts from a supply ramp (the power bench), whose
    operating point is the unpowered circuit's and which the shunt would only load (1.5-3.3 nA a
    node, a few uA from vdda in all)."""
    if set(logic or {}) - set(LOGIC_IN):
        raise sr.BenchError(f"no logic input {sorted(set(logic) - set(LOGIC_IN))}")
    rest = {"rst": vddd, "rc4": vddd}
    bits = dict(zip((4, 3, 2, 1, 0), sr.code_bits(code)))
    srcs = ""
    for n in LOGIC_IN:
        lvl = rest.get(n, 0)
        if n in ("cc4", "cc3", "cc2", "cc1", "cc0"):
            lvl = vddd if bits[int(n[2])] else 0
        srcs += f"vb_{n} b_{n} 0 {(logic or {}).get(n, f'dc {lvl}')}\n"
        srcs += f"xo_{n} b_{n} {n} vddd 0 obuf\n"
    if "\n" in title:
        raise sr.BenchError("a deck title is one line")
    solver_opt = sr.solver_line(solver)
    if nodeset is True:
        lv = {n: (None if n in (logic or {}) else n in rest) for n in ("rst", "run", "cclk")}
        nodeset = caltb.start_nodeset(code, vddd, rst=lv["rst"], run=lv["run"], clk=lv["cclk"],
                                      otra=caltb.core_otra_start(netlist))
    elif nodeset is False:
        nodeset = ""
    elif not (isinstance(nodeset, str) and nodeset.endswith("\n") and all(
            l.startswith(".nodeset ") for l in nodeset.splitlines())):
        raise sr.BenchError(f"nodeset {nodeset!r}: True, False or .nodeset lines")
    return f"""{title}
{includes(header, netlist, extra_includes)}vddd vddd 0 {vddd_src}
vdda vdda 0 {vdda_src}
vm vref 0 {vref_src}
rvm vref vmid 1k
iref vdda iref {iref_src}
vin vs vref {vin_src}
rsrc vs in 50
{PIN_LOAD}{OBUF}{srcs}{TOP.format(top=top)}{nodeset}{caltb.OP_SHUNT if shunt else ""}{solver_opt}{extra}.control
{control}.endc
.end
"""


BITS = """let b4 = floor(code/16)
let b3 = floor(code/8) - 2*floor(code/16)
let b2 = floor(code/4) - 2*floor(code/8)
let b1 = floor(code/2) - 2*floor(code/4)
let b0 = code - 2*floor(code/2)
"""


def set_code(vddd, vdd=None):
    """Control lines that put the control-language vector code on the core (drives as code_lines)."""
    if vdd is None:
        return BITS + "".join(f"let v{b} = b{b}*{vddd}\nalter vb_cc{b} dc = $&v{b}\n"
                              for b in (4, 3, 2, 1, 0))
    return BITS + "".join(f"let v{b} = b{b}*{vdd}\nlet w{b} = {vdd} - v{b}\n"
                          f"alter vk{b} dc = $&v{b}\nalter vkb{b} dc = $&w{b}\n" for b in (4, 3, 2, 1, 0))


def search_control(vddd, target=TARGET_HZ, vdd=None, core="xt.xcore"):
    """Control lines: the operating point's OTRA levels, then the band-pass centre and Q at codes 0
    and 31 and at the codes of a bisection on the centre (it falls as the code rises), each printed
    as search_code, f0_s and q_s in turn (caltb.bp_measure, the cal bench's measure). About seven
    AC runs in place of 32. The pick among the codes measured is nearest_code's, in Python."""
    measure = (set_code(vddd, vdd) + "let search_code = code\nprint search_code\n" +
               caltb.bp_measure("s") +
               "set acp = $curplot\nlet {$tab}.fm = f0_s\nsetplot $tab\ndestroy $acp\n")
    return ("op\n" + levels_lines(core) + "setplot new\nset tab = $curplot\nlet fm = 0\n"
            "let code = 0\n" + measure + "let code = 31\n" + measure +
            "let lo = 0\nlet hi = 31\nwhile hi - lo > 1\nlet code = floor((lo + hi)/2)\n" + measure +
            f"if fm gt {target:.6e}\nlet lo = code\nelse\nlet hi = code\nend\nend\n")


def parse_search(log):
    """{code: (f0_hz, q)} from a search's log: each search_code line followed by its f0_s and q_s.
    A code without both figures, a figure that is not a positive number, a code outside 0..31 or a
    log with no code is an error."""
    num = sr.NUM
    rows = re.findall(rf"^\s*(search_code|f0_s|q_s)\s*=\s*(\S+)\s*$", log, re.M)
    out, i = {}, 0
    while i < len(rows):
        names = [r[0] for r in rows[i:i + 3]]
        if names != ["search_code", "f0_s", "q_s"]:
            raise sr.BenchError(f"search: figures out of order at {rows[i:i + 3]}")
        vals = []
        for _, v in rows[i:i + 3]:
            if not re.fullmatch(num, v):
                raise sr.BenchError(f"search: {v!r} is not a number")
            vals.append(float(v))
        code = int(round(vals[0]))
        if code != vals[0]:
            raise sr.BenchError(f"search: code {vals[0]} is not an integer")
        sr.code_bits(code)
        if not (math.isfinite(vals[1]) and vals[1] > 0 and math.isfinite(vals[2]) and vals[2] > 0):
            raise sr.BenchError(f"search: code {code}: centre {vals[1]} Hz, Q {vals[2]}")
        out[code] = (vals[1], vals[2])
        i += 3
    if not out:
        raise sr.BenchError("search: no code measured")
    return out


def nearest_code(centres, target=TARGET_HZ):
    """The code whose centre frequency is nearest TARGET. centres: {code: f0_hz} (or (f0, q)).
    An exact tie goes to the lower code. Fewer than two codes, a code outside 0..31 or a centre that
    is not a positive number is an error."""
    if len(centres) < 2:
        raise sr.BenchError("nearest code: fewer than two codes measured")
    best = None
    for code in sorted(centres):
        f0 = centres[code][0] if isinstance(centres[code], tuple) else centres[code]
        sr.code_bits(code)
        if not isinstance(f0, (int, float)) or not math.isfinite(f0) or f0 <= 0:
            raise sr.BenchError(f"nearest code: centre of code {code} is {f0!r}")
        if best is None or abs(f0 - target) < best[1]:
            best = (code, abs(f0 - target))
    return best[0]


def core_deck(title, header, netlist, vdd, code, control, vin_src="dc 0 ac 1", extra=""):
    """A deck of the core alone (the drawn core's own configuration): the core biased by the
    project's bias block (cells/bias.spice, a schematic cell of this deck, unless the netlist holds
    it), iref 10 uA from its own quiet rail, vmid a quiet 1.5 V source through 1 kohm, the input from
    50 ohm referred to that source, the code as vdda-level DC on k and kb (as the level shifters hold
    them at rest), the pins loaded by the next stage."""
    if "\n" in title:
        raise sr.BenchError("a deck title is one line")
    files = [header, netlist] + sr.cell_files(netlist)
    bits = dict(zip((4, 3, 2, 1, 0), sr.code_bits(code)))
    srcs = "".join(f"vk{b} k{b} 0 dc {vdd if bits[b] else 0}\nvkb{b} kb{b} 0 dc {0 if bits[b] else vdd}\n"
                   for b in (4, 3, 2, 1, 0))
    inc = "".join(f".include {f}\n" for f in files)
    return f"""{title}
{inc}vdd vdda 0 dc {{vdd}}
vrail rail 0 dc {{vdd}}
iref rail iref dc 10u
vm vref 0 dc 1.5
rvm vref vmid 1k
vin vs vref {vin_src}
rsrc vs in 50
{PIN_LOAD}{srcs}xb iref ib1 ib2 ib3 vcasn vcasp bok vmid vdda 0 bias
xc in lp bp hp vmid k4 k3 k2 k1 k0 kb4 kb3 kb2 kb1 kb0 ib1 ib2 ib3 vcasn vcasp vdda 0 core
.nodeset v(vmid)=1.5 v(in)=1.5 v(lp)=1.5 v(bp)=1.5 v(hp)=1.5 v(xc.lp)=1.5 v(xc.bp)=1.5
{extra}.control
{control}.endc
.end
"""


# On the analog top each code of the search is its own ngspice run, an operating point and an AC at
# that code, on KLU (TOP_SOLVER). ngspice finds each operating point afresh, whatever came
# before (its junction initialisation), so a search in one run gained nothing from the codes before.
# Operating points at single codes were lost while the comparator left four nodes with no DC path in
# reset (review E1; code 7 at ss_cold, codes 15, 17 and 23 at tt, doc/failures.md 41 and 56), and
# node shunts up to 1 Gohm, a second solver and a neighbour measured in place of a lost code stood in
# for the circuit's repair. With those nodes reset to a rail each code has one run, from
# caltb.start_nodeset's levels with the one node shunt left (caltb.OP_SHUNT, on signoff/pending); a
# run that fails fails the bench (doc/failures.md 57).


def interpolated_code(lo, hi, f_lo, f_hi, target=TARGET_HZ):
    """The search's next code strictly between the bounds LO < HI (measured centres F_LO, F_HI in Hz):
    where 1/f0, linear in the code as the trim array's capacitance is ((38 + code) units on C1 and C2),
    reaches 1/TARGET, rounded, and kept within lo + 1 .. hi - 1 (a target beyond a bound's centre
    gives the code next to that bound). Bounds less than two codes apart or a centre that is not a
    positive number is an error."""
    if hi - lo < 2:
        raise sr.BenchError(f"search: no code between {lo} and {hi}")
    for f in (f_lo, f_hi):
        if not isinstance(f, (int, float)) or not math.isfinite(f) or f <= 0:
            raise sr.BenchError(f"search: centre {f!r} between {lo} and {hi}")
    if f_lo == f_hi:
        x = (lo + hi) / 2
    else:
        x = lo + (hi - lo) * (1 / target - 1 / f_lo) / (1 / f_hi - 1 / f_lo)
    return min(hi - 1, max(lo + 1, int(math.floor(x + 0.5))))


def bisect_codes(measure, target=TARGET_HZ):
    """The search's order: codes 0 and 31, then a bracketing search on the centre, which falls as the
    code rises (a centre above TARGET moves the lower bound up), until the bounds are neighbours.
    Each next code is interpolated between the bounds (interpolated_code: about two runs after 0 and
    31 where the bisection took five); after two moves of the same bound in a row the next is the
    bounds' midpoint, so that a curve far from the interpolation's costs at most about twice the
    bisection's runs. measure(code) gives the centre in Hz; a run that fails (BenchError) stops the
    search. Returns {code: centre} of every code measured."""
    table = {0: measure(0), 31: measure(31)}
    lo, hi = 0, 31
    moves = []
    while hi - lo > 1:
        if len(moves) >= 2 and moves[-1] == moves[-2]:
            code = (lo + hi) // 2
            moves.append("mid")
        else:
            code = interpolated_code(lo, hi, table[lo], table[hi], target)
        table[code] = measure(code)
        if table[code] > target:
            lo = code
            moves.append("lo")
        else:
            hi = code
            moves.append("hi")
    return table


def centring_code(header, netlist, folder, vddd, name="search", vdd=None):
    """Runs the search in FOLDER; returns (centring code, {code: (f0, q)} of the codes measured, which
    always hold 0 and 31, and the OTRA levels: at code 16 on the core alone, at the centring code on
    the analog top). With VDD given, on the core alone (core_deck, one run), else on the analog top
    (top_deck, a run a code in FOLDER/NAME_<code>)."""
    title = f"{name}: band-pass centre and Q, bracketing search on the code"
    if vdd is not None:
        deck = core_deck(title, header, netlist, vdd, 16, search_control(vddd, vdd=vdd, core="xc"))
        log = sr.run(deck, name, folder)
        table = parse_search(log)
        for c in (0, 31):
            if c not in table:
                raise sr.BenchError(f"search: code {c} was not measured")
        f = sr.figures(log)
        levels = {n: sr.need(f, n) for n in LEVEL_NAMES}
        return nearest_code(table), table, levels
    rows, logs = {}, {}

    def measure(code):
        control = (f"op\n{levels_lines()}let search_code = {code}\nprint search_code\n"
                   + caltb.bp_measure("s"))
        title = f"{name} at code {code}: band-pass centre and Q"
        log = sr.run(top_deck(title, header, netlist, vddd, code, control), f"{name}_{code}",
                     os.path.join(folder, f"{name}_{code}"))
        got = parse_search(log)
        if list(got) != [code]:
            raise sr.BenchError(f"search: the run at code {code} measured codes {sorted(got)}")
        rows[code], logs[code] = got[code], log
        return got[code][0]

    bisect_codes(measure)
    centre = nearest_code(rows)
    f = sr.figures(logs[centre])
    levels = {n: sr.need(f, n) for n in LEVEL_NAMES}
    return centre, rows, levels
