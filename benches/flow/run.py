#!/usr/bin/env python3
"""flow: tokbiq_cal through the stock OpenROAD-flow-scripts flow on ihp-sg13g2, 8 MHz, then timed one
Liberty corner at a time.

Command bench. Runs `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=benches/flow/config.mk finish` with
the flow's work folders (results, logs, reports, objects) under RUN/orfs, where RUN is $SIGNOFF_DIR
under the sign-off, else the first argument, else build/flow; the make runs in RUN, so nothing is
written in $FLOW_HOME or among the project's tracked files. The flow carries two corners, slow
(1.08 V, 125 C) and fast (1.32 V, -40 C). Then OpenSTA, in openroad, once for each corner with only
that corner's Liberty loaded (sta_corner.tcl): the final database, the flow's SPEF and the SDC, with its 5%
derates on cell and net delays.
Figures (flowreport.py reads them from the logs): violations (the detailed router's count at its
end), setup_slack_slow_ns, hold_slack_slow_ns, setup_slack_fast_ns, hold_slack_fast_ns (worst
slacks; setup and hold with recovery and removal), flow_wall_s (the whole script). The run fails,
and prints no figure, on a missing tool or file, a failed or timed-out step, or a report that does
not parse.
"""
import os
import shutil
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.normpath(os.path.join(HERE, "..", ".."))
sys.path.insert(0, HERE)
import flowreport  # noqa: E402

FLOW_MINUTES = 15   # the whole flow takes about 1.5 minutes alone on two threads
STA_MINUTES = 3    # each corner's timing, seconds alone
PLATFORM = "ihp-sg13g2"
DESIGN = "tokbiq_cal"
LIBS = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
        "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}


def fail(msg):
    print(f"flow: {msg}", file=sys.stderr)
    sys.exit(1)


def run(cmd, log, cwd, env, minutes):
    with open(log, "w") as out:
        try:
            rc = subprocess.run(cmd, cwd=cwd, env=env, stdout=out, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL, timeout=minutes * 60).returncode
        except subprocess.TimeoutExpired:
            fail(f"{' '.join(cmd[:3])} ... timed out after {minutes} minutes (log {log})")
    if rc != 0:
        with open(log, errors="replace") as f:
            tail = f.readlines()[-15:]
        sys.stderr.write("".join(tail))
        fail(f"{' '.join(cmd[:3])} ... exited with {rc} (log {log})")


def main():
    t0 = time.time()
    flow_home = os.environ.get("FLOW_HOME", "")
    if not flow_home or not os.path.isfile(os.path.join(flow_home, "Makefile")):
        fail(f"no OpenROAD-flow-scripts Makefile under FLOW_HOME={flow_home!r}")
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not on PATH")
    run_dir = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else
                                                os.path.join(ROOT, "build", "flow"))
    run_dir = os.path.abspath(run_dir)
    work = os.path.join(run_dir, "orfs")
    if os.path.commonpath([work, os.path.abspath(flow_home)]) == os.path.abspath(flow_home):
        fail(f"run folder {work} lies inside FLOW_HOME")
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)

    env = dict(os.environ, TOKBIQ_ROOT=ROOT, WORK_HOME=work, FLOW_HOME=flow_home)
    make = ["make", "-f", os.path.join(flow_home, "Makefile"),
            f"DESIGN_CONFIG={os.path.join(HERE, 'config.mk')}", f"WORK_HOME={work}",
            f"OPENROAD_EXE={shutil.which('openroad')}", f"YOSYS_EXE={shutil.which('yosys')}",
            "finish"]
    flow_log = os.path.join(run_dir, "flow.log")
    run(make, flow_log, run_dir, env, FLOW_MINUTES)

    results = os.path.join(work, "results", PLATFORM, DESIGN, "base")
    logs = os.path.join(work, "logs", PLATFORM, DESIGN, "base")
    reports = os.path.join(work, "reports", PLATFORM, DESIGN, "base")
    odb = os.path.join(results, "6_final.odb")
    spef = os.path.join(results, "6_final.spef")
    for path in (odb, spef):
        if not os.path.isfile(path):
            fail(f"the flow left no {path}")

    lib_dir = os.path.join(flow_home, "platforms", PLATFORM, "lib")
    sta_logs = {}
    for corner, lib in LIBS.items():
        log = os.path.join(run_dir, f"sta_{corner}.log")
        cenv = dict(env, TOKBIQ_CORNER=corner, TOKBIQ_LIB=os.path.join(lib_dir, lib),
                    TOKBIQ_ODB=odb, TOKBIQ_SPEF=spef,
                    TOKBIQ_SDC=os.path.join(HERE, "tokbiq_cal.sdc"))
        run(["openroad", "-no_init", "-threads", "1", "-exit", os.path.join(HERE, "sta_corner.tcl")],
            log, run_dir, cenv, STA_MINUTES)
        sta_logs[corner] = log

    try:
        figures = flowreport.figures(os.path.join(logs, "5_2_route.log"),
                                     os.path.join(reports, "5_route_drc.rpt"),
                                     sta_logs["slow"], sta_logs["fast"])
    except flowreport.ReportError as e:
        fail(str(e))
    for name, value in figures:
        print(f"{name} = {value}")
    print(f"flow_wall_s = {time.time() - t0:.0f}")


if __name__ == "__main__":
    main()
