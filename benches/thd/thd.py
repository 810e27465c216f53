"""Total harmonic distortion of a periodic waveform, by a discrete Fourier sum over whole periods.

Used by the thd bench (benches/thd/run.py), which writes the LP output, linearised to a fixed step,
to $SIGNOFF_DIR/thd_lp.txt (ngspice wrdata: time value), and by the psrr bench for the amplitude of
the supply tone at the BP output. The last NPER whole periods of the fundamental
are taken; each harmonic k = 1..KMAX has amplitude |2/N sum v(t) exp(-j 2 pi k f t)|;
THD = sqrt(sum_{k>=2} A_k^2) / A_1, in percent.
A missing file, non-numeric rows, a record shorter than NPER periods or a step that is not constant
is an error (ThdError), and the bench prints no figure.
"""
import math

F0 = 50e3
NPER = 2
KMAX = 9


class ThdError(ValueError):
    pass


def read_record(path):
    try:
        with open(path) as fh:
            rows = [line.split() for line in fh if line.strip()]
    except OSError as exc:
        raise ThdError(f"cannot read {path}: {exc}") from exc
    t, v = [], []
    for r in rows:
        if len(r) < 2:
            raise ThdError(f"{path}: short row {r}")
        try:
            t.append(float(r[0]))
            v.append(float(r[1]))
        except ValueError as exc:
            raise ThdError(f"{path}: non-numeric row {r}") from exc
    return t, v


def thd(t, v, f0=F0, nper=NPER, kmax=KMAX):
    """Returns (thd_pct, fundamental_amplitude) over the last nper periods."""
    if len(t) != len(v) or len(t) < 20:
        raise ThdError("record too short")
    dt = t[1] - t[0]
    if dt <= 0:
        raise ThdError("time not rising")
    for a, b in zip(t, t[1:]):
        if abs((b - a) - dt) > 1e-6 * dt:
            raise ThdError("the step is not constant (linearise the record first)")
    n = int(round(nper / f0 / dt))
    if n > len(t) or n < 16 * kmax:
        raise ThdError(f"record holds {len(t)} points, {n} needed for {nper} periods")
    ts, vs = t[-n:], v[-n:]
    amps = []
    for k in range(1, kmax + 1):
        re = sum(x * math.cos(2 * math.pi * k * f0 * tt) for tt, x in zip(ts, vs))
        im = sum(x * math.sin(2 * math.pi * k * f0 * tt) for tt, x in zip(ts, vs))
        amps.append(2.0 / n * math.hypot(re, im))
    if amps[0] <= 0:
        raise ThdError("no fundamental")
    return 100.0 * math.sqrt(sum(a * a for a in amps[1:])) / amps[0], amps[0]
