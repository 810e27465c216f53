"""The co-simulated logic's start state: build/cosim/tokbiq_cal.so (the fixed seed, mk/cosim.mk
COSIM_SEED) and build/cosim/seed2/tokbiq_cal.so (the same objects, seed 2) each run in d_cosim with
rst_n held low and the clock's first rising edge at 20 ns. The 16 outputs (every one a flop) are read
at 10 ns, before any edge, and at 50 ns, after the first: the start word must not be all zeros, must
differ between the two seeds, and must differ from the reset word; after the edge both libraries
must hold the reset word. Then, with the reset pin low from t = 0 and released at 300 ns and bias_ok
high, no search may begin before the start pin's first rising edge (1.5 us), and one must begin
after it: a flop of the start pin's own (the toggle flop) kept its random draw when the reset pin had
no falling edge, and a draw of 1 started a search with no start edge (doc/failures.md 77). `make
cosim-start` builds both libraries first. A few seconds."""
import os
import re
import subprocess
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIBS = {"fixed seed": os.path.join(ROOT, "build", "cosim", "tokbiq_cal.so"),
        "seed 2": os.path.join(ROOT, "build", "cosim", "seed2", "tokbiq_cal.so")}

# d_cosim's output order, MSB first: range_err done busy cmp_clk rep_run rep_rst rep_code core_code.
# In reset (rtl/tokbiq_cal.sv): rep_rst 1, rep_code 16, core_code 16, the rest 0.
RESET_WORD = (1 << 10) | (16 << 5) | 16


def deck(lib):
    """d_cosim alone: inputs through adc_bridges (cmp, bias_ok, start and rst_n at 0, an 8 MHz clock
    rising first at 20 ns), each output through a dac_bridge to a node read at 10 ns and 50 ns."""
    d = " ".join(f"d{i}" for i in range(15, -1, -1))
    o = " ".join(f"o{i}" for i in range(15, -1, -1))
    meas = "".join(f"meas tran a{i} find v(o{i}) at=10n\nmeas tran b{i} find v(o{i}) at=50n\n"
                   for i in range(16))
    return f"""cosim start state
.model a2d adc_bridge in_low=0.6 in_high=0.6 rise_delay=50p fall_delay=50p
vclk clk 0 pulse(0 1.2 20n 1n 1n 61.5n 125n)
vlo lo 0 0
ain [lo lo lo lo clk] [d_cmp d_bias d_start d_rstn d_clk] a2d
.model cal d_cosim simulation="{lib}" delay=250p
acal [d_cmp d_bias d_start d_rstn d_clk] [{d}] cal
.model d2a dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=0.2n t_fall=0.2n
aout [{d}] [{o}] d2a
.control
tran 0.1n 60n
{meas}.endc
.end
"""


def start_deck(lib):
    """d_cosim alone: reset pin low from t = 0 to 300 ns, bias_ok high, cmp low, the start pin rising
    at 1.5 us; busy (d13) through a dac_bridge, its largest value before the start edge and its
    value 1 us after it."""
    d = " ".join(f"d{i}" for i in range(15, -1, -1))
    return f"""cosim start pin
.model a2d adc_bridge in_low=0.6 in_high=0.6 rise_delay=50p fall_delay=50p
vclk clk 0 pulse(0 1.2 20n 1n 1n 61.5n 125n)
vlo lo 0 0
vhi hi 0 1.2
vrst rstn 0 pwl(0 0 300n 0 301n 1.2)
vst st 0 pwl(0 0 1.5u 0 1.501u 1.2)
ain [lo hi st rstn clk] [d_cmp d_bias d_start d_rstn d_clk] a2d
.model cal d_cosim simulation="{lib}" delay=250p
acal [d_cmp d_bias d_start d_rstn d_clk] [{d}] cal
.model d2a dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=0.2n t_fall=0.2n
aout [d13] [busy] d2a
.control
tran 1n 2.5u
meas tran busy_before max v(busy) from=100n to=1.5u
meas tran busy_after find v(busy) at=2.5u
.endc
.end
"""


def busy_around_start(lib):
    """(busy's largest value before the start edge, busy 1 us after it) of one library."""
    with tempfile.TemporaryDirectory() as tmp:
        path = os.path.join(tmp, "start_pin.sp")
        with open(path, "w") as fh:
            fh.write(start_deck(lib))
        run = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=tmp,
                             timeout=120)
    vals = {m.group(1): float(m.group(2))
            for m in re.finditer(r"^(\w+)\s+=\s+(\S+)", run.stdout, re.M)}
    if run.returncode or "busy_before" not in vals or "busy_after" not in vals:
        raise AssertionError(f"ngspice on {lib}: exit {run.returncode}, figures {vals}\n"
                             f"{run.stdout[-2000:]}{run.stderr[-2000:]}")
    return vals["busy_before"], vals["busy_after"]


def words(lib):
    """(start word at 10 ns, word at 50 ns) of one library; fails on a missing measure."""
    with tempfile.TemporaryDirectory() as tmp:
        path = os.path.join(tmp, "start.sp")
        with open(path, "w") as fh:
            fh.write(deck(lib))
        run = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=tmp,
                             timeout=120)
    vals = {m.group(1): float(m.group(2))
            for m in re.finditer(r"^(\w+)\s+=\s+(\S+)", run.stdout, re.M)}
    out = []
    for p in ("a", "b"):
        missing = [f"{p}{i}" for i in range(16) if f"{p}{i}" not in vals]
        if run.returncode or missing:
            raise AssertionError(f"ngspice on {lib}: exit {run.returncode}, missing {missing}\n"
                                 f"{run.stdout[-2000:]}{run.stderr[-2000:]}")
        out.append(sum(int(vals[f"{p}{i}"] > 0.5) << i for i in range(16)))
    return tuple(out)


class CosimStart(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        for name, lib in LIBS.items():
            if not os.path.exists(lib):
                raise AssertionError(f"{name}: {lib} is missing (make cosim-start builds it)")
        cls.w = {name: words(lib) for name, lib in LIBS.items()}
        for name, (start, after) in cls.w.items():
            print(f"{name}: start 0x{start:04x}, after the first clock edge 0x{after:04x}")

    def test_start_not_all_zero(self):
        for name, (start, _) in self.w.items():
            self.assertNotEqual(start, 0, f"{name}: every output flop starts at 0")

    def test_seeds_differ(self):
        self.assertNotEqual(self.w["fixed seed"][0], self.w["seed 2"][0])

    def test_start_is_not_the_reset_state(self):
        for name, (start, _) in self.w.items():
            self.assertNotEqual(start, RESET_WORD, f"{name}: starts in the reset state")

    def test_resets_at_first_edge(self):
        for name, (_, after) in self.w.items():
            self.assertEqual(after, RESET_WORD, f"{name}: 0x{after:04x} after the first clock edge")

    def test_no_search_before_the_start_edge(self):
        for name, lib in LIBS.items():
            before, after = busy_around_start(lib)
            print(f"{name}: busy before the start edge at most {before:g}, 1 us after it {after:g}")
            self.assertLess(before, 0.5, f"{name}: a search began with no start edge")
            self.assertGreater(after, 0.5, f"{name}: no search after the start edge")


if __name__ == "__main__":
    unittest.main()
