"""Decks of the calibration benches (cal, cal_ripple): the whole circuit from a supply ramp with the
search co-simulated, and the same analog netlist with DC supplies and a forced code for AC.

Transient (run 1): the analog top (cells/tokbiq.spice) with the calibration logic in d_cosim
(build/cosim/tokbiq_cal.so, Verilator) behind adc/dac bridges and the kit's transistor buffers
sg13g2_buf_2 on vddd. vddd ramps first (0 to 1 us), then vdda (1 to 3 us); vmid and iref rise with
vdda (a reference cannot lead its rail) unless a late vmid is asked for. The 8 MHz clock runs from
the start; rst_n is released at 1.1 us, once vddd is up (the logic is held in reset until its rail
is valid: below about 0.9 V the down-shifter's first inverter cannot hold bias_ok low), and start
rises at 1.2 us, the earliest legal time (the logic remembers it until bias_ok). Optional ripple: a 8 MHz square of 100 mV with 1 ns edges on vdda.
The other rail order (rails="vdda_first", review D7): vdda, vmid and iref ramp first (0 to 2 us),
then vddd (2 to 3 us); rst_n is released at 3.1 us, once vddd is up, and start rises at 3.2 us.
There bias_ok may already be high as the logic leaves reset (vdda is up): that is legal, and the
search starts at the start edge.

Pins: lp, bp and hp each carry the next stage, 10 kohm to the mid-rail source (vm0, ahead of vmid's
1 kohm, so the load current does not move vmid) and 2 pF, in both runs.

AC (run 2): the same analog top and buffers with DC supplies; the code comes from DC levels into the
same sg13g2_buf_2 buffers (in place of the bridges), so the level shifters and switches are driven
as in run 1. A gate level of the core's MSB switch is printed with the code, and in both runs two drawn
device parameters: nsmm_rsh (the sheet-resistance draw, in standard deviations) of the replica's first
R_rep unit and of the core's first R5 unit, which must agree between the runs (the same mismatch
sample; same_draw() fails the bench otherwise).

Both devices are found by what they connect, in the netlist that the decks include (drawn_probes):
R_rep's first unit is the rppd from ra to r1 in the replica, R5's first unit the rppd from bp to r5_1
in the core. A drawn and extracted cell keeps the schematic's net names but not its instance names
(Magic's flat netlist), so the instance's name is read from there. A core with no such unit falls
back to its first rppd (a core device all the same); a core or replica with no rppd at all fails.
The core comes from the sign-off's netlist when it holds the core (drawn and extracted), else from
cells/core.spice, as in the filter benches (coretb.includes).
"""
import re
import math
import os

import spicerun as sr

TCLK = 125e-9
T_RSTN = 1.1e-6
T_START = 1.2e-6
T_CLK0 = 20e-9

# The rail orders of run 1 (review D7): the supply ramps and, once vddd is up, the reset release and
# the earliest start. vddd_first is the default of every bench.
RAIL_ORDERS = ("vddd_first", "vdda_first")
RAIL_TIMES = {"vddd_first": {"t_rstn": T_RSTN, "t_start": T_START},
              "vdda_first": {"t_rstn": 3.1e-6, "t_start": 3.2e-6}}


def rail_order(name):
    """NAME checked against RAIL_ORDERS (an unknown order is an error)."""
    if name not in RAIL_ORDERS:
        raise sr.BenchError(f"rail order {name!r}: not one of {', '.join(RAIL_ORDERS)}")
    return name


def _bits(prefix):
    return " ".join(f"{prefix}{b}" for b in (4, 3, 2, 1, 0))


OBUF = """.subckt obuf a x vddd vss
xb x a vddd vss sg13g2_buf_2
xw x vss cparasitic c=10f
.ends
"""

PIN_LOAD = """rl_lp lp vm0 10k
cl_lp lp 0 2p
rl_bp bp vm0 10k
cl_bp bp 0 2p
rl_hp hp vm0 10k
cl_hp hp 0 2p
"""

# the outputs whose settling after a code load is printed: the three pins and OTRA1's and OTRA2's own
# outputs (the lp and bp pins see them filtered above 3 f0)
SETTLE_NODES = (("lp", "v(lp)"), ("bp", "v(bp)"), ("hp", "v(hp)"), ("o1", "v(xt.xcore.lp)"),
                ("o2", "v(xt.xcore.bp)"))
SETTLE_FILE = "settle.txt"
SETTLE_TOL = 5e-3

TOP = "xt in lp bp hp vmid iref vdda vddd 0 cc4 cc3 cc2 cc1 cc0 rc4 rc3 rc2 rc1 rc0 rst run cclk cmp bok tokbiq\n"

LEVELS = """let o1_p_mv = 1000*(v(xt.xcore.p1)-v(vmid))
let o1_n_mv = 1000*(v(xt.xcore.n1)-v(vmid))
let o1_o_mv = 1000*(v(xt.xcore.lp)-v(vmid))
let o2_p_mv = 1000*(v(xt.xcore.p2)-v(vmid))
let o2_n_mv = 1000*(v(xt.xcore.n2)-v(vmid))
let o2_o_mv = 1000*(v(xt.xcore.bp)-v(vmid))
let o3_p_mv = 1000*(v(xt.xcore.p3)-v(vmid))
let o3_n_mv = 1000*(v(xt.xcore.n3)-v(vmid))
let o3_o_mv = 1000*(v(hp)-v(vmid))
"""


OUT_NAMES = (["re", "done", "busy", "cclk", "run", "rst"] + [f"rc{b}" for b in (4, 3, 2, 1, 0)] +
             [f"cc{b}" for b in (4, 3, 2, 1, 0)])


def outbufs():
    """The 16 logic outputs' kit buffers, the same instances in the same order in both runs, so that
    both runs draw the same mismatch sample (ngspice draws in netlist order)."""
    return "".join(f"xo_{n} b_{n} {n} vddd 0 obuf\n" for n in OUT_NAMES)


def read_netlist(netlist):
    try:
        with open(netlist) as fh:
            return fh.read()
    except OSError as exc:
        raise sr.BenchError(f"cannot read the block netlist {netlist}: {exc}") from exc


def subckt_lines(text, name):
    """The instance lines of subcircuit NAME in a SPICE text (continuations joined, comments dropped),
    or None when the text does not define it."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    body, inside = None, False
    for line in lines:
        low = line.lower().split()
        if low[0] == ".subckt" and len(low) > 1 and low[1] == name.lower():
            body, inside = [], True
        elif inside and low[0] == ".ends":
            inside = False
        elif inside:
            body.append(line)
    return body


def rppd_units(lines):
    """[(instance name, [nodes])] of the rppd instances among subcircuit lines (x-lines whose model,
    the last word that is no parameter, is rppd). Parameter expressions in braces are one word."""
    out = []
    for line in lines:
        flat = re.sub(r"\{[^}]*\}", "{}", line)
        flat = re.sub(r"\s*=\s*", "=", flat)
        words = flat.split()
        if not words[0].lower().startswith("x"):
            continue
        plain = [i for i, w in enumerate(words) if "=" not in w]
        model = plain[-1]
        if model > 1 and words[model].lower() == "rppd":
            out.append((words[0].lower(), [w.lower() for w in words[1:model]]))
    return out


def find_unit(lines, ends, cell, fallback):
    """The instance name of the rppd unit of CELL's subcircuit LINES whose two ends are ENDS (either
    order); with FALLBACK, the first rppd of the cell if none is; else an error."""
    if lines is None:
        raise sr.BenchError(f"no subcircuit {cell} in the netlists the decks include")
    units = rppd_units(lines)
    want = {e.lower() for e in ends}
    for name, nodes in units:
        if len(nodes) >= 2 and set(nodes[:2]) == want:
            return name
    if fallback and units:
        return units[0][0]
    raise sr.BenchError(f"{cell}: no rppd unit between {' and '.join(ends)}"
                        + (" and no rppd at all" if fallback else ""))


def core_otra_start(netlist):
    """otra_start for the core that the decks include with NETLIST: the drawn core's extraction when
    the netlist holds it, else the schematic (its internal nodes read from cells/otra.spice)."""
    cf = core_file(netlist)
    if cf == netlist:
        return otra_start("\n".join(subckt_lines(read_netlist(netlist), "core") or []), True)
    otra = os.path.join(sr.root(), "cells", "otra.spice")
    return otra_start("\n".join(subckt_lines(read_netlist(otra), "otra") or []), False)


def core_file(netlist):
    """The file that defines the core: the sign-off's netlist when it holds it (drawn and extracted),
    else the schematic cells/core.spice."""
    if subckt_lines(read_netlist(netlist), "core") is not None:
        return netlist
    return os.path.join(sr.root(), "cells", "core.spice")


def drawn_probes(netlist):
    """{figure: ngspice probe} of the two drawn parameters both runs print: the replica's first R_rep
    unit (ra to r1) and the core's first R5 unit (bp to r5_1; the core's first rppd if it has no such
    unit). Read from the netlists the decks include; either device missing is an error."""
    text = read_netlist(netlist)
    rep = find_unit(subckt_lines(text, "replica"), ("ra", "r1"), "replica", fallback=False)
    cf = core_file(netlist)
    core = find_unit(subckt_lines(text if cf == netlist else read_netlist(cf), "core"),
                     ("bp", "r5_1"), "core", fallback=True)
    return {"drawn_rsh": f"@n.xt.xrep.{rep}.nr1[nsmm_rsh]",
            "drawn_rsh_core": f"@n.xt.xcore.{core}.nr1[nsmm_rsh]"}


def probe_lines(netlist):
    """ngspice let lines of the drawn parameters (drawn_probes)."""
    return "".join(f"let {n} = {p}\n" for n, p in drawn_probes(netlist).items())


def mismatch_sample(header):
    """True when the corner header (a file) draws mismatch: one of its .lib sections ends in
    _mismatch, as the sign-off's header of a sample does (mos_tt_mismatch ...), False when none does.
    A header that cannot be read or holds no .lib line is an error."""
    try:
        with open(header) as fh:
            text = fh.read()
    except OSError as exc:
        raise sr.BenchError(f"corner header {header}: {exc}") from None
    sections = re.findall(r"^\s*\.lib\s+\S+\s+(\S+)\s*$", text, re.M | re.I)
    if not sections:
        raise sr.BenchError(f"corner header {header}: no .lib line")
    return any(s.lower().endswith("_mismatch") for s in sections)


def includes(header, netlist):
    """The corner header, the sign-off's block netlist, and when that does not hold the core (benches
    that list only the leaf blocks: cal_ripple, cal_late_vmid) the project's cell files it does not
    define (sr.cell_files: the core's schematic and its children, otra and outbuf), then the analog
    top and the kit's standard cells. With the core drawn, its schematic is a list of files: the
    core's file alone left its children undefined."""
    root = sr.root()
    pdk = sr.env("PDK_ROOT")
    files = [header, netlist]
    if core_file(netlist) != netlist:
        files += sr.cell_files(netlist)
    files += [f"{root}/cells/tokbiq.spice",
              f"{pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"]
    return "".join(f".include {f}\n" for f in files)


# Run 1's step control. ngspice lowers trtol from 7 to 1 whenever XSPICE 'A' devices are present (the
# bridges and d_cosim here), which held every step to a seventh of what the analog truncation error
# allows: xtrtol sets the default 7 back. The largest step is 10 ns (it was 1 ns; with none at all the
# run stopped on "timestep too small" at a clock edge, doc/failures.md 15). reltol 3e-4 in place of
# the header's 1e-4 (at 1e-3 the run stopped on "timestep too small" at 1.57 us, tt). Scratch runs of
# this deck (schematic; wall times with other runs on the machine), tt: 1 ns and trtol 1 (as before)
# 373 s; xtrtol 7 with 1 ns 17.4k points, 292 s; 5 ns 8.4k, 194 s; 10 ns 7.4k, 157 s; 20 ns 7.1k,
# 168 s; 10 ns and reltol 3e-4 5.9k, 115 s. ss_cold: 10 ns 324 s, with reltol 3e-4 218 s; ff_cold
# 309 s and 244 s. Every variant settled on the same code with the same five strobe margins to
# 0.03 mV (tt: -3.22, 71.0, 33.6, 15.9, 7.28 mV) and the same ring and settle figures.
# The solver is KLU: on the drawn core's extraction (about 1100 MOS, 440 MIM units, 3700 wire
# capacitors) Sparse 1.3 spent a third of run 1 in factor and solve (tt: 63 s and 16 s of 267 s, 23.6k
# Newton iterations on 6.9k points). KLU takes the same points and iterations, factor and solve 16 s
# and 4 s; run 1 174.8 s against 264.9 s at tt, 163.2 s against 249.0 s at ss_cold, every figure
# the same to 1e-4 mV (doc/failures.md 37-39). KLU is for the transient only: it breaks .noise.
TRAN_TMAX = 10e-9
TRAN_RELTOL = 3e-4
XTRTOL = 7
TRAN_SOLVER = "klu"
# With vdda first, reltol 3e-4 stopped on "timestep too small" (trouble with node vmid) at 0.63 us,
# vdda about 1.0 V and vddd still 0, where every analog device is near threshold (tt, drawn core's
# extraction); the same deck passed that point with the largest step at 1 ns, and ran to the end at the
# header's reltol 1e-4 (code 13, as with vddd first; 340 s against 276 s). That order runs at 1e-4.
# So do the rippled runs: at 3e-4 two of cal_ripple's four (rise_at_strobe, late_start) stopped on
# "timestep too small" (trouble with node vmid) at done, when the code loads into the core (make
# ripple-phases, tt, schematic core); at 1e-4 both ran to the end on the quiet run's code (13), in
# 212 and 248 s (scratch runs of the same decks, two at a time). So does the late-vmid run: at 3e-4
# it stopped the same way at done (tt, 14.28 us, trouble with node vmid) once the global 1 Tohm node
# shunt was cut (doc/failures.md 57). The quiet vddd-first run from the usual start, which reltol
# 3e-4 was chosen on, keeps it.
TRAN_RELTOL_STRICT = 1e-4


# The solver of cal_ripple's rippled runs (schematic core, reltol 1e-4): Sparse 1.3. Since the
# shifters' footers and hold took their gates from the vddd detector's lines, KLU's Newton iteration
# there needs 4-6 times Sparse's iterations a point (tt, the first 3 us of the rippled deck: KLU
# 33.1k iterations on 2.0k points, 128 s; Sparse 5.6k on 1.6k, 27 s; the same deck with the footers'
# gates on vdda itself in place of the detector's line through 1 ohm, KLU 7.2k, 21 s: the same
# circuit, other pivots). The whole rippled run (tt, rise_at_strobe, 12.5 us): Sparse 163 s against
# about 20 minutes on KLU, the same code (13) and done instant (10.27 us) (doc/failures.md 55). The
# other transients take KLU (TRAN_SOLVER): on the drawn core's extraction both solvers take the same
# 23.9k iterations on 7.0k points and KLU factors faster (the cal bench's tt run 1, 154 s against
# 211 s). Each run has its one solver, with no second try on another (doc/failures.md 57).
TRAN_SOLVER_RIPPLE = ""
# The node shunt of the rippled runs (Sparse, reltol 1e-4): 1 Tohm from every node to ground (1.5 pA
# at mid-rail), the sign-off's own option until it was cut (doc/failures.md 57). Without it
# cal_ripple's two rippled runs at ss_cold took 38 and 42 minutes of wall time, with it the whole
# bench 8-10 minutes a corner (the sign-off's runs of the whole configuration, eight benches at
# once). It stands on signoff/pending (node_shunt) with the operating points' shunt (OP_SHUNT). The
# quiet runs from a supply ramp (KLU) carry none: with it two of the cal bench's eight mismatch
# samples at tt stopped on "timestep too small" at vmid at 1.57 us on the ramp, and ran through
# without it (sample 1: code 13, done at 10.27 us).
TRAN_SHUNT = ".option rshunt=1e12\n"


def transient_deck(header, netlist, so_path, tstop=15.5e-6, ripple=None, vmid_delay=None, t_start=None,
                    settle=False, rails="vddd_first", solver=TRAN_SOLVER):
    """Run 1. ripple: None, or the phase in ns (from the first clock edge, modulo 125 ns) at which a
    rising edge of the 8 MHz, 100 mV, 1 ns-edge ripple square on vdda is centred.
    vmid_delay: None (vmid rises with vdda) or a time in s at which vmid starts to rise (late vmid).
    t_start: the start pin's rising edge (None: the rail order's earliest, RAIL_TIMES). settle: write
    the outputs after done to SETTLE_FILE (for settle_after). rails: the rail order (RAIL_ORDERS).
    solver: the linear solver's .option word (TRAN_SOLVER, or "" for ngspice's default)."""
    sr.solver_line(solver)
    if not os.path.exists(so_path):
        raise sr.BenchError(f"co-simulation library {so_path} is missing (make cosim)")
    t_rstn = RAIL_TIMES[rail_order(rails)]["t_rstn"]
    plain = rails == "vddd_first" and ripple is None and vmid_delay is None and t_start is None
    reltol = TRAN_RELTOL if plain else TRAN_RELTOL_STRICT
    if t_start is None:
        t_start = RAIL_TIMES[rails]["t_start"]
    # vdda, vmid and iref ramp together: from 1 to 3 us after vddd, or from 0 to 2 us before it
    ramp = "0 0 1u 0 3u" if rails == "vddd_first" else "0 0 2u"
    vddd = "pwl(0 0 1u {vddd})" if rails == "vddd_first" else "pwl(0 0 2u 0 3u {vddd})"
    if ripple is None:
        vdda = f"vdda vdda 0 pwl({ramp} {{vdd}})\n"
    else:
        # ramp plus a series square source: 100 mV, 1 ns edges, 8 MHz, from 3 us
        vdda = (f"vramp va0 0 pwl({ramp} {{vdd}})\n"
                f"vrip vdda va0 pulse(0 0.1 {ripple_delay(ripple):.5e} 1n 1n 61.5n 125n)\n")
    if vmid_delay is None:
        vmid = f"vm vm0 0 pwl({ramp} 1.5)\n"
    else:
        vmid = f"vm vm0 0 pwl(0 0 {vmid_delay:.4e} 0 {vmid_delay + 2e-6:.4e} 1.5)\n"
    rc = " ".join(f"d_rc{b}" for b in (4, 3, 2, 1, 0))
    cc = " ".join(f"d_cc{b}" for b in (4, 3, 2, 1, 0))
    bufs = outbufs()
    return f"""cal run 1: whole circuit from a supply ramp, search in d_cosim
{includes(header, netlist)}
vddd vddd 0 {vddd}
{vdda}{vmid}rvm vm0 vmid 1k
iref vdda iref pwl({ramp} 10u)
vin vs vmid 0
rsrc vs in 50
vclk clk_s 0 pulse(0 {{vddd}} {T_CLK0:.4e} 1n 1n {TCLK / 2 - 1e-9:.4e} {TCLK:.4e})
rclk clk_s clk 100
vrst rstn_s 0 pwl(0 0 {t_rstn:.4e} 0 {t_rstn + 1e-9:.4e} {{vddd}})
rrst rstn_s rstn 100
vstart start_s 0 pwl(0 0 {t_start:.4e} 0 {t_start + 1e-9:.4e} {{vddd}})
rstart start_s start 100
.model a2d adc_bridge in_low={{vddd/2}} in_high={{vddd/2}} rise_delay=50p fall_delay=50p
ain [cmp bok start rstn clk] [d_cmp d_bias d_start d_rstn d_clk] a2d
.model cal d_cosim simulation="{so_path}" delay=250p
acal [d_cmp d_bias d_start d_rstn d_clk]
+ [d_re d_done d_busy d_cclk d_run d_rst {rc} {cc}] cal
.model d2a dac_bridge out_low=0 out_high={{vddd}} out_undef={{vddd/2}} t_rise=0.2n t_fall=0.2n
aout [d_re d_done d_busy d_cclk d_run d_rst {rc} {cc}]
+ [b_re b_done b_busy b_cclk b_run b_rst {rc.replace('d_', 'b_')} {cc.replace('d_', 'b_')}] d2a
{OBUF}{bufs}{TOP}{PIN_LOAD}{TRAN_SHUNT if ripple is not None else ""}.option xtrtol={XTRTOL} reltol={reltol:g} {solver}
.control
save clk start done re cclk run rst bok cmp xt.vrep xt.clk_a cc4 cc3 cc2 cc1 cc0 lp bp hp vmid xt.xcore.lp xt.xcore.bp vdda vddd xt.xrep.rstg xt.xrep.rung xt.vth xt.vmidf xt.xrep.vref xt.xcore.p1 xt.xcore.n1 xt.xcore.p2 xt.xcore.n2 xt.xcore.p3 xt.xcore.n3 xt.k4
tran 1n {tstop:.4e} 0 {TRAN_TMAX:.4e}
let vh = v(vddd)[length(v(vddd))-1] / 2
meas tran t_clk0 when v(clk) = $&vh rise = 1
meas tran t_start when v(start) = $&vh rise = 1
meas tran t_done when v(done) = $&vh rise = 1 from = $&t_start
{bok_meas(rails, t_rstn)}meas tran bok_rstn find v(bok) at = {t_rstn:.4e}
print vh
meas tran t_rf when v(xt.xrep.rstg) = 1.5 fall = 1 from = $&t_bok
meas tran t_nf when v(xt.xrep.rung) = 1.5 fall = 1 from = $&t_bok
let tend = {tstop - 10e-9:.4e}
let vah = v(vdda)[length(v(vdda))-1] / 2
meas tran t_ca when v(xt.clk_a) = $&vah rise = 1 from = $&t_start
meas tran t_rn when v(xt.xrep.rung) = $&vah fall = 1 from = $&t_bok
let strobe_phase_ns = (t_ca - t_clk0)*1e9
let runoff_phase_ns = (t_rn - t_clk0)*1e9
print strobe_phase_ns runoff_phase_ns
meas tran v4 find v(cc4) at = $&tend
meas tran v3 find v(cc3) at = $&tend
meas tran v2 find v(cc2) at = $&tend
meas tran v1 find v(cc1) at = $&tend
meas tran v0 find v(cc0) at = $&tend
meas tran verr find v(re) at = $&tend
let tq = t_bok + 2u
let dvr = v(xt.vrep)-v(xt.vth)
meas tran ts1 when v(cclk) = $&vh rise = 1 from = $&t_start
meas tran ts2 when v(cclk) = $&vh rise = 2 from = $&t_start
meas tran ts3 when v(cclk) = $&vh rise = 3 from = $&t_start
meas tran ts4 when v(cclk) = $&vh rise = 4 from = $&t_start
meas tran ts5 when v(cclk) = $&vh rise = 5 from = $&t_start
meas tran dv1 find dvr at = $&ts1
meas tran dv2 find dvr at = $&ts2
meas tran dv3 find dvr at = $&ts3
meas tran dv4 find dvr at = $&ts4
meas tran dv5 find dvr at = $&ts5
let vthr = v(xt.vth)/(v(xt.xrep.vref) + 1e-9)
meas tran ra1 find vthr at = $&ts1
meas tran ra2 find vthr at = $&ts2
meas tran ra3 find vthr at = $&ts3
meas tran ra4 find vthr at = $&ts4
meas tran ra5 find vthr at = $&ts5
meas tran rar find vthr at = $&tend
meas tran vref1 find v(xt.xrep.vref) at = $&ts1
meas tran vrefr find v(xt.xrep.vref) at = $&tend
let strobe_vth_ratio1 = ra1
let strobe_vth_ratio2 = ra2
let strobe_vth_ratio3 = ra3
let strobe_vth_ratio4 = ra4
let strobe_vth_ratio5 = ra5
let rest_vth_ratio = rar
let strobe_vref1_v = vref1
let rest_vref_v = vrefr
print strobe_vth_ratio1 strobe_vth_ratio2 strobe_vth_ratio3 strobe_vth_ratio4 strobe_vth_ratio5 rest_vth_ratio strobe_vref1_v rest_vref_v
let strobe_dv1_mv = dv1*1000
let strobe_dv2_mv = dv2*1000
let strobe_dv3_mv = dv3*1000
let strobe_dv4_mv = dv4*1000
let strobe_dv5_mv = dv5*1000
print strobe_dv1_mv strobe_dv2_mv strobe_dv3_mv strobe_dv4_mv strobe_dv5_mv
meas tran lp_pp pp v(lp) from = $&tq to = $&t_done
meas tran bp_pp pp v(bp) from = $&tq to = $&t_done
meas tran hp_pp pp v(hp) from = $&tq to = $&t_done
* the last microsecond before done: what is left of the power-up transient once it has decayed, with
* whatever the search's clocked parts (strobes, replica switches, bit changes) couple into the core then
let tl = t_done - 1u
meas tran lp_pl pp v(lp) from = $&tl to = $&t_done
meas tran bp_pl pp v(bp) from = $&tl to = $&t_done
meas tran hp_pl pp v(hp) from = $&tl to = $&t_done
* the same at OTRA1's and OTRA2's own outputs: the lp and bp pins are filtered above 3 f0 (the LP
* ladder, the Rs-C1 pole), so a ring of the OTRAs at a few MHz shows in full only here and on hp
meas tran o1_pl pp v(xt.xcore.lp) from = $&tl to = $&t_done
meas tran o2_pl pp v(xt.xcore.bp) from = $&tl to = $&t_done
let bit4 = v4 gt vh
let bit3 = v3 gt vh
let bit2 = v2 gt vh
let bit1 = v1 gt vh
let bit0 = v0 gt vh
let range_err = verr gt vh
let window_ns = (t_nf - t_rf)*1e9
let bias_ok_us = t_bok*1e6
let done_us = t_done*1e6
let ring_lp_mv = lp_pp*1000
let ring_bp_mv = bp_pp*1000
let ring_hp_mv = hp_pp*1000
let settle_lp_mv = lp_pl*1000
let settle_bp_mv = bp_pl*1000
let settle_hp_mv = hp_pl*1000
let settle_o1_mv = o1_pl*1000
let settle_o2_mv = o2_pl*1000
print t_clk0 t_start t_done bit4 bit3 bit2 bit1 bit0 range_err window_ns bias_ok_us done_us ring_lp_mv ring_bp_mv ring_hp_mv settle_lp_mv settle_bp_mv settle_hp_mv settle_o1_mv settle_o2_mv
let nend = length(v(vdda)) - 1
let o1_p_mv = 1000*(v(xt.xcore.p1)[nend]-v(vmid)[nend])
let o1_n_mv = 1000*(v(xt.xcore.n1)[nend]-v(vmid)[nend])
let o1_o_mv = 1000*(v(xt.xcore.lp)[nend]-v(vmid)[nend])
let o2_p_mv = 1000*(v(xt.xcore.p2)[nend]-v(vmid)[nend])
let o2_n_mv = 1000*(v(xt.xcore.n2)[nend]-v(vmid)[nend])
let o2_o_mv = 1000*(v(xt.xcore.bp)[nend]-v(vmid)[nend])
let o3_p_mv = 1000*(v(xt.xcore.p3)[nend]-v(vmid)[nend])
let o3_n_mv = 1000*(v(xt.xcore.n3)[nend]-v(vmid)[nend])
let o3_o_mv = 1000*(v(hp)[nend]-v(vmid)[nend])
{probe_lines(netlist)}let gate_k4_v = v(xt.k4)[nend]
print o1_p_mv o1_n_mv o1_o_mv o2_p_mv o2_n_mv o2_o_mv o3_p_mv o3_n_mv o3_o_mv drawn_rsh drawn_rsh_core gate_k4_v
{settle_lines(settle)}.endc
.end
"""


def bok_meas(rails, t_rstn):
    """ngspice lines measuring t_bok, bias_ok's rise, in either rail order."""
    if rails == "vddd_first":
        return f"""* bias_ok's first rise after the logic's reset is released: while vddd is still low (below about
* 0.9 V at ss_cold) the down-shifter can pass a false high, which the logic, still in reset, ignores
meas tran t_bok when v(bok) = $&vh rise = 1 from = {t_rstn:.4e}
* bias_ok as the logic leaves reset: it must read low there (vdda is not up yet), or the logic takes
* the start at once and bias_ok's first rise after reset, above, comes later than the search
"""
    return """* vdda first: bias_ok rises with vddd's ramp once vdda and the filtered vmid are up, and may be high
* as the logic leaves reset; its last rise is the one that counts (a false high passed by the
* down-shifter while vddd is low, and dropped again, comes before it)
meas tran t_bok when v(bok) = $&vh rise = last
"""


def settle_lines(settle):
    """ngspice lines that write the outputs of SETTLE_NODES to SETTLE_FILE (time and value pairs)."""
    if not settle:
        return ""
    return f"wrdata {SETTLE_FILE} " + " ".join(v for _, v in SETTLE_NODES) + "\n"


def read_settle(path):
    """SETTLE_FILE as (t, {name: values}); wrdata writes a time column before every vector."""
    if not os.path.exists(path):
        raise sr.BenchError(f"settling data {path} is missing")
    rows = []
    with open(path) as fh:
        for line in fh:
            parts = line.split()
            if not parts:
                continue
            try:
                rows.append([float(x) for x in parts])
            except ValueError:
                raise sr.BenchError(f"garbled line in {path}: {line.strip()[:60]}")
    n = 2 * len(SETTLE_NODES)
    if not rows or any(len(r) != n for r in rows):
        raise sr.BenchError(f"{path}: expected {n} columns in every row")
    t = [r[0] for r in rows]
    return t, {name: [r[2 * i + 1] for r in rows] for i, (name, _) in enumerate(SETTLE_NODES)}


def settle_after(t, v, t_load, tol=SETTLE_TOL, t_final=200e-9, t_quiet=1e-6):
    """Settling of one output after a code load at t_load.

    The final value is the mean over the last t_final of the record. Returns (t_settle, kick):
    t_settle the time from t_load to the last sample that lies more than tol from the final value
    (0 if none does), kick the largest |v - final| after t_load. The record must go on for t_quiet
    (longer than half a period at f0) after the last such excursion, or the output has not settled
    in the run: an error."""
    if len(t) != len(v) or len(t) < 3:
        raise sr.BenchError("settling record too short or unequal columns")
    if any(b < a for a, b in zip(t, t[1:])):
        raise sr.BenchError("settling record: time not increasing")
    t_end = t[-1]
    if not t[0] <= t_load < t_end - t_quiet:
        raise sr.BenchError(f"code load at {t_load:g} s outside the record ({t[0]:g} to {t_end:g} s)")
    tail = [x for tt, x in zip(t, v) if tt >= t_end - t_final]
    final = sum(tail) / len(tail)
    kick = 0.0
    t_last = None
    for tt, x in zip(t, v):
        if tt < t_load:
            continue
        d = abs(x - final)
        kick = max(kick, d)
        if d > tol:
            t_last = tt
    if t_last is not None and t_last > t_end - t_quiet:
        raise sr.BenchError(f"output not settled to {tol * 1e3:g} mV by the end of the run")
    return (0.0 if t_last is None else t_last - t_load), kick


def settle_figures(folder, t_done):
    """settle_<out>_us and kick_<out>_mv after the code load at done, for every SETTLE_NODES output."""
    t, vals = read_settle(os.path.join(folder, SETTLE_FILE))
    out = {}
    for name, _ in SETTLE_NODES:
        ts, kick = settle_after(t, vals[name], t_done)
        out[f"load_settle_{name}_us"] = ts * 1e6
        out[f"load_kick_{name}_mv"] = kick * 1e3
    return out


def same_draw(run1, run2, names=("drawn_rsh", "drawn_rsh_core"), tol=1e-9):
    """Both runs must simulate the same mismatch sample: each drawn parameter equal in both. Returns
    the names compared; raises BenchError on a difference or a missing figure."""
    for n in names:
        if n not in run1 or n not in run2:
            raise sr.BenchError(f"drawn parameter {n} missing from a run")
        if not math.isfinite(run1[n]) or not math.isfinite(run2[n]) or abs(run1[n] - run2[n]) > tol:
            raise sr.BenchError(f"the runs drew different samples: {n} {run1[n]!r} against {run2[n]!r}")
    return list(names)


def vth_errors(run1):
    """The threshold's ratio at each strobe against its rest value, in percent: (first, worst), the
    first strobe's signed error and the largest magnitude over the five strobes (signed). A missing,
    non-finite or non-positive ratio is an error."""
    names = [f"strobe_vth_ratio{k}" for k in range(1, 6)] + ["rest_vth_ratio"]
    for n in names:
        v = run1.get(n)
        if not isinstance(v, (int, float)) or not math.isfinite(v) or v <= 0:
            raise sr.BenchError(f"threshold ratio {n} is {v!r}")
    rest = run1["rest_vth_ratio"]
    errs = [100 * (run1[n] / rest - 1) for n in names[:5]]
    return errs[0], max(errs, key=abs)


def ripple_delay(phase_ns):
    """Start time of the ripple square (from 3 us on) whose rising edge is centred at
    t_clk0 + phase_ns modulo the clock period (edges are 1 ns: centred 0.5 ns after the start)."""
    period = TCLK * 1e9
    clk_edge_ns = T_CLK0 * 1e9 + 0.5          # the first clock edge's centre (t_clk0 as measured)
    d = (clk_edge_ns + phase_ns - 0.5 - 3000.0) % period
    return (3000.0 + d) * 1e-9


def parse_transient(log, rails="vddd_first"):
    """Code, cycles and window from run 1's log; any missing figure is an error. rails: the rail
    order of the run (with vdda first, bias_ok may be high as the logic leaves reset)."""
    f = sr.figures(log)
    bits = [sr.need(f, f"bit{b}") for b in (4, 3, 2, 1, 0)]
    for b in bits:
        if b not in (0.0, 1.0):
            raise sr.BenchError(f"code bit {b} is not 0 or 1")
    code = int(sum(int(b) << (4 - i) for i, b in enumerate(bits)))
    t_clk0, t_start, t_done = (sr.need(f, n) for n in ("t_clk0", "t_start", "t_done"))
    if not t_clk0 < t_start < t_done:
        raise sr.BenchError(f"edges out of order: clk {t_clk0}, start {t_start}, done {t_done}")
    t_bok = sr.need(f, "bias_ok_us") * 1e-6
    # the logic must leave reset with bias_ok low and make its first decision after bias_ok's rise
    if rail_order(rails) == "vddd_first" and sr.need(f, "bok_rstn") > sr.need(f, "vh"):
        raise sr.BenchError(f"bias_ok high ({f['bok_rstn']:.3f} V) as the logic leaves reset")
    if sr.need(f, "ts1") <= t_bok:
        raise sr.BenchError(f"first strobe at {f['ts1'] * 1e6:.3f} us, before bias_ok rose at "
                            f"{t_bok * 1e6:.3f} us")
    # the calibration starts at the later of the start edge and bias_ok (a start edge that comes
    # first is remembered until bias_ok rises): cycles are counted from there
    cycles = done_cycles(t_clk0, max(t_start, t_bok), t_done, TCLK)
    out_wait = done_cycles(t_clk0, t_start, t_done, TCLK)
    out = {"code": code, "done_cycles": cycles, "start_to_done_cycles": out_wait}
    for n in ("strobe_phase_ns", "runoff_phase_ns", "strobe_dv1_mv", "strobe_dv2_mv", "strobe_dv3_mv", "strobe_dv4_mv", "strobe_dv5_mv",
              "range_err", "window_ns", "bias_ok_us", "done_us", "ring_lp_mv", "ring_bp_mv",
              "ring_hp_mv", "settle_lp_mv", "settle_bp_mv", "settle_hp_mv", "settle_o1_mv",
              "settle_o2_mv", "drawn_rsh", "drawn_rsh_core", "gate_k4_v", "strobe_vth_ratio1",
              "strobe_vth_ratio2", "strobe_vth_ratio3", "strobe_vth_ratio4", "strobe_vth_ratio5",
              "rest_vth_ratio", "strobe_vref1_v", "rest_vref_v") + tuple(
                  f"o{i}_{t}_mv" for i in (1, 2, 3) for t in ("p", "n", "o")):
        out[n] = sr.need(f, n)
    return out


def done_cycles(t_clk0, t_start, t_done, tclk):
    """Rising clock edges after the start pin's edge up to and including the one that raised done.
    Edges at t_clk0 + k tclk."""
    if tclk <= 0 or t_done <= t_start:
        raise sr.BenchError("done before start, or no clock period")
    import math
    k_start = math.floor((t_start - t_clk0) / tclk)
    k_done = math.floor((t_done - t_clk0) / tclk)
    return k_done - k_start


def bp_measure(j):
    """ngspice lines: an AC run and the band-pass centre and Q of v(bp), printed as f0_<j> (Hz) and
    q_<j>. The peak is where the slope of |BP| in dB falls through zero above 150 kHz; f1 and f2 are
    the -3 dB points either side of it; f0 = sqrt(f1 f2), Q = f0/(f2 - f1), exact for a biquad
    band-pass. A failed measure leaves f1 or f2 undefined and the run fails."""
    return "ac dec 200 100k 3meg\n" + bp_measure_lines(j)


def bp_measure_lines(j):
    """bp_measure's lines after its AC run, for a deck that runs a wider AC of its own (the model
    bench's core run, which reads LP at 10 kHz and HP at 3 MHz from the same sweep): the same
    centre and Q, as f0_<j> and q_<j>, and the peak as pk."""
    return f"""let gbp = db(v(bp))
meas ac pk max gbp from=150k to=2.5meg
let dg = deriv(gbp)
meas ac fpk when dg=0 fall=1 from=150k
let g3 = pk - 3
meas ac f1 when gbp=g3 rise=last to=$&fpk
meas ac f2 when gbp=g3 fall=1 from=$&fpk
let f0_{j} = sqrt(f1*f2)
let q_{j} = sqrt(f1*f2)/(f2-f1)
print f0_{j} q_{j}
"""


# Starting guesses for run 2's operating point: the filter's signal nodes at mid-rail. Without them,
# at ss_hot, the solver found no operating point (gmin and source stepping and the transient fallback
# all failed; doc/failures.md 23). A nodeset only starts the solution; it is not a source.
# The replica's reference buffer (a flipped follower: a local loop of high gain) gets its levels too:
# without them the operating point at code 15 at tt was not found (gmin and source stepping and the
# transient fallback failed), while codes 1, 7, 8, 16 and 31 converged.
NODESET = (".nodeset v(vmid)=1.5 v(in)=1.5 v(lp)=1.5 v(bp)=1.5 v(hp)=1.5 v(xt.xcore.lp)=1.5 "
           "v(xt.xcore.bp)=1.5 v(xt.vmidf)=1.5 v(xt.xrep.vref)=1.3 v(xt.xrep.xbuf.a)=0.6 "
           "v(xt.xrep.bx)=0.7 v(xt.vth)=0.82 v(xt.vrep)=0\n")


# Each OTRA's internal levels (cells/otra.spice), the start of its operating point: the quad's gates,
# the mirror and cascode nodes, the class-AB references and the Miller node, read off the operating
# points at tt (3.3 V) and ss_cold (3.0 V) and written between them, those near vdda as offsets from
# it (they follow it from corner to corner). Without them the plain iteration on the analog top ran
# into NaN at single codes at ss_cold and ff_cold (doc/failures.md 57); with only the logic's levels
# and the bias start it still took minutes there.
OTRA_START = {"g1": "0.55", "g2": "0.55", "ta": "0.57", "tb": "0.57", "e": "0.44", "f": "0.43",
              "mbc": "0.5", "d4": "0.94", "dab": "0.95", "sab": "0.43", "sabr": "0.48",
              "spc": "0.49", "oc": "0.78", "vd1": "0.79", "vabn": "1.78",
              "cg": "{vdd-0.97}", "vgt": "{vdd-0.97}", "gd": "{vdd-1.08}", "iab": "{vdd-0.41}",
              "pab": "{vdd-0.47}", "snc": "{vdd-0.47}", "tn": "{vdd-0.45}", "tp": "{vdd-0.45}",
              "vbp": "{vdd-1.1}", "vd3": "{vdd-0.81}", "zp": "{vdd-0.82}", "vabp": "{vdd-2.04}"}


def otra_start(netlist_text, extracted):
    """.nodeset words for each OTRA's internal levels (OTRA_START) that the core in NETLIST_TEXT has:
    xt.xcore.xo<i>.<node> in the schematic core, xt.xcore.xo<i>_<node> in the drawn core's flat
    extraction. A name the netlist lacks is left out (a nodeset on it would make a node of its own)."""
    out = []
    for i in (1, 2, 3):
        for node, val in OTRA_START.items():
            if extracted:
                if re.search(rf"(?<![\w.]){re.escape(f'xo{i}_{node}')}(?![\w.])", netlist_text):
                    out.append(f"v(xt.xcore.xo{i}_{node})={val}")
            elif re.search(rf"^\S+\s+(\S+\s+)*{re.escape(node)}(\s|$)", netlist_text, re.M):
                out.append(f"v(xt.xcore.xo{i}.{node})={val}")
    return out


def start_nodeset(code, vddd, rst=True, run=False, clk=False, rep_code=16, otra=()):
    """The operating point's start for a deck of the analog top with DC supplies: NODESET's signal
    nodes, the bias block's reference (iref and nref at their tt levels, as its block deck starts
    it: a 10 uA source into a diode that is off at zero), and every logic net of the top at the level
    that the code and the logic inputs give it: the buffered inputs at vddd or 0, each shifter's two
    outputs, the retimed code lines k and kb at vdda or 0, the vddd detector's dn at 0 and up at
    vdda, bias_ok up. RST, RUN, CLK: the replica's reset and run and the comparator strobe, True,
    False, or None where the deck drives that input with a waveform (no level given). From a zero
    start ngspice's Newton iteration has to find the state of every gate and latch at once; at
    single codes it ran into NaN and no operating point was found. From these levels with the
    OTRAs' (otra_start) and the node shunt OP_SHUNT, on KLU, every point tried converged; from them
    alone, with no shunt, three of five did not (doc/failures.md 57). A nodeset only starts the
    solution; it is not a source.
    The comparator's held decision is left out: either state is a solution. OTRA: .nodeset words
    of the OTRAs' internal levels (otra_start) to add."""
    bits = dict(zip((4, 3, 2, 1, 0), sr.code_bits(code)))
    rbits = dict(zip((4, 3, 2, 1, 0), sr.code_bits(rep_code)))
    hi_a, hi_d = "{vdd}", f"{vddd:g}"
    ns = [("iref", "1.33"), ("xt.xbias.nref", "0.93"), ("xt.vdn", "0"), ("xt.vup", hi_a),
          ("xt.bias_ok_a", hi_a), ("bok", hi_d)]
    for b in (4, 3, 2, 1, 0):
        on, ron = bits[b], rbits[b]
        ns += [(f"cc{b}", hi_d if on else "0"), (f"xt.c{b}", hi_a if on else "0"),
               (f"xt.cb{b}", "0" if on else hi_a), (f"xt.k{b}", hi_a if on else "0"),
               (f"xt.kb{b}", "0" if on else hi_a), (f"rc{b}", hi_d if ron else "0"),
               (f"xt.r{b}", hi_a if ron else "0"), (f"xt.rb{b}", "0" if ron else hi_a)]
    for net, shifted, level in (("rst", "rst", rst), ("run", "run", run), ("cclk", "clk", clk)):
        if level is None:
            continue
        if level is not True and level is not False:
            raise sr.BenchError(f"start_nodeset: {net} level {level!r}: True, False or None")
        ns += [(net, hi_d if level else "0"), (f"xt.{shifted}_a", hi_a if level else "0"),
               (f"xt.{shifted}b_a", "0" if level else hi_a)]
    words = [f"v({n})={v}" for n, v in ns] + list(otra)
    return NODESET + "".join(".nodeset " + " ".join(words[i:i + 8]) + "\n" for i in range(0, len(words), 8))


# Runs 2 and 3 start from an operating point of the whole top with DC supplies, on KLU (AC_SOLVER), as
# every deck with an operating point of the powered top does (coretb.TOP_SOLVER). With the node shunt
# below and start_nodeset's levels, KLU found every operating point tried where Sparse lost ff_cold
# code 30 and ran for minutes at ss_cold (doc/failures.md 57). On the drawn core's extraction at tt
# run 2 takes 88 s and run 3 142 s of processor time on KLU against 114 s and 186 s on Sparse (the
# decks of the sign-off's tt run, rerun side by side).
AC_SOLVER = "klu"
# The node shunt of every deck with an operating point of the powered top (here runs 2 and 3, and
# coretb.top_deck): 1 Gohm from every node to ground (1.5 nA at mid-rail). It stands on
# signoff/pending (node_shunt) with its reason: no node of the top is left without a DC path (the
# comparator's and its SR latch's nodes are reset to a rail, review E1; from a solved start the point
# converges at ss_cold with no shunt at all), but from a start ngspice's iteration does not reach
# every point without one (on KLU: ss_cold code 6, tt code 15, ff_cold code 30 lost; gmin and source
# stepping and the transient op failed), where with it and start_nodeset's levels every point tried
# converged in 24-45 s on KLU (ss_cold codes 6 and 7, tt 15, ff_cold 29 and 30). It moves the centre by +0.03% and Q by -0.1% (ss_cold, code 7: 452.85 kHz and 2.0486
# against 452.72 kHz and 2.0514 with none, on Sparse; 452.71 kHz and 2.0511 on KLU, the solver of
# these decks) (doc/failures.md 57). The rippled runs carry 1 Tohm (TRAN_SHUNT), the quiet
# transients from a supply ramp none.
OP_SHUNT = ".option rshunt=1e9\n"


def ac_deck(header, netlist, codes, vddd, solver=AC_SOLVER):
    """Run 2: DC supplies, the code forced through the same buffers, an AC run per code.
    Prints for code index j: f0_j (Hz), q_j, gate_j (MSB switch gate of the core, V)."""
    bufs = outbufs()
    # the buffers' inputs at rest after a search: replica in reset (rst high, run low), code 16 on
    # the replica, no strobe; the core code starts at the first code asked for (the first operating
    # point, whose OTRA levels are printed, is that code's: at code 0, where every branch is off, it
    # was not found at tt once the replica took the core's unit cell) and is set per AC run below
    if not codes:
        raise sr.BenchError("run 2: no code to measure")
    levels = {"rst": vddd, "rc4": vddd}
    levels.update({f"cc{b}": vddd * bit for b, bit in zip((4, 3, 2, 1, 0), sr.code_bits(codes[0]))})
    srcs = "".join(f"vb_{n} b_{n} 0 dc {levels.get(n, 0)}\n" for n in OUT_NAMES)
    fixed = ""
    body = ""
    for j, code in enumerate(codes):
        bits = sr.code_bits(code)
        for b, bit in zip((4, 3, 2, 1, 0), bits):
            body += f"alter vb_cc{b} dc = {vddd if bit else 0}\n"
        body += f"""op
let gate_{j} = v(xt.k4)
print gate_{j}
""" + bp_measure(j)
    return f"""cal run 2: the same analog netlist, DC supplies, the code forced through the same buffers
{includes(header, netlist)}
vddd vddd 0 {{vddd}}
vdda vdda 0 {{vdd}}
vm vm0 0 1.5
rvm vm0 vmid 1k
iref vdda iref dc 10u
vin vs 0 dc 1.5 ac 1
rsrc vs in 50
{srcs}{OBUF}{bufs}{TOP}{PIN_LOAD}{start_nodeset(codes[0], vddd, otra=core_otra_start(netlist))}{OP_SHUNT}{sr.solver_line(solver)}.control
op
{LEVELS}{probe_lines(netlist)}print o1_p_mv o1_n_mv o1_o_mv o2_p_mv o2_n_mv o2_o_mv o3_p_mv o3_n_mv o3_o_mv drawn_rsh drawn_rsh_core
{body}.endc
.end
"""


T_LOAD = 2e-6
T_LOAD_AFTER = 9e-6


def load_deck(header, netlist, code_from, code_to, vddd, solver=AC_SOLVER):
    """Run 3: the code load at done on its own. The same analog netlist with DC supplies (as run 2),
    started from its operating point at code_from; at T_LOAD the core code's buffer inputs step to
    code_to (0.2 ns edges, all bits at once, as the logic's flops do), then T_LOAD_AFTER more for the
    filter to settle. Writes the outputs of SETTLE_NODES to SETTLE_FILE (for settle_after, with the
    load at T_LOAD)."""
    bufs = outbufs()
    levels = {"rst": vddd, "rc4": vddd}
    srcs = ""
    fb, tb = sr.code_bits(code_from), sr.code_bits(code_to)
    for n in OUT_NAMES:
        if n[:2] == "cc" and n[2:].isdigit():
            i = (4, 3, 2, 1, 0).index(int(n[2]))
            a, b = vddd * fb[i], vddd * tb[i]
            srcs += (f"vb_{n} b_{n} 0 pwl(0 {a} {T_LOAD:.4e} {a} {T_LOAD + 0.2e-9:.4e} {b})\n")
        else:
            srcs += f"vb_{n} b_{n} 0 dc {levels.get(n, 0)}\n"
    return f"""cal run 3: the code load, {code_from} to {code_to}, on the same analog netlist with DC supplies
{includes(header, netlist)}
vddd vddd 0 {{vddd}}
vdda vdda 0 {{vdd}}
vm vm0 0 1.5
rvm vm0 vmid 1k
iref vdda iref dc 10u
vin vs 0 dc 1.5
rsrc vs in 50
{srcs}{OBUF}{bufs}{TOP}{PIN_LOAD}{start_nodeset(code_from, vddd, otra=core_otra_start(netlist))}{OP_SHUNT}{sr.solver_line(solver)}.control
save {" ".join(v for _, v in SETTLE_NODES)}
tran 1n {T_LOAD + T_LOAD_AFTER:.4e} 0 2n
{settle_lines(True)}.endc
.end
"""


def parse_ac(log, n):
    f = sr.figures(log)
    out = []
    for j in range(n):
        out.append({"f0": sr.need(f, f"f0_{j}"), "q": sr.need(f, f"q_{j}"), "gate": sr.need(f, f"gate_{j}")})
    lv = {k: sr.need(f, k) for k in ["drawn_rsh", "drawn_rsh_core"] + [f"o{i}_{t}_mv" for i in (1, 2, 3) for t in ("p", "n", "o")]}
    return out, lv
