# =====================================================================================================================
# logic_bench.py: figures of the trim register's benches
# =====================================================================================================================
# python3 -m elmva.logic_bench logic|reset|flow; exit 1 and no figure where a tool stops or a line can't be read.

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

RTL = ["rtl/elmva_trim.sv"]
BENCHES = {
    "logic": ("tb/elmva_trim_tb.sv", ("failures", "checks")),
    "reset": ("tb/elmva_trim_reset.sv", ("unknown_outputs", "code_errors", "checks")),
}
DONE = "bench done"


class ReportError(Exception):
    """A report that can't give a true figure."""


# ---- Icarus benches ------------------------------------------------------------------------------------------------

def read_bench_log(text, names):
    """Integer figures `name = N` of a bench's log. Each must appear once, the log must end its run with the line
    'bench done', and 'checks' must be positive: a bench that checked nothing has not passed."""
    if DONE not in text.splitlines():
        raise ReportError("the bench did not reach its end ('bench done' missing)")
    figures = {}
    for name in names:
        found = re.findall(rf"^{name} = (.*)$", text, flags=re.MULTILINE)
        if len(found) != 1:
            raise ReportError(f"'{name} = N' found {len(found)} times, not once")
        if not re.fullmatch(r"\d+", found[0].strip()):
            raise ReportError(f"'{name} = {found[0]}' is not a count")
        figures[name] = int(found[0])
    if figures.get("checks", 0) <= 0:
        raise ReportError("the bench made no check")
    return figures


def run_bench(kind, root, work):
    """Compile and run one bench with Icarus; return its figures."""
    source, names = BENCHES[kind]
    work.mkdir(parents=True, exist_ok=True)
    image = work / f"{kind}.vvp"
    log = work / f"{kind}.log"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), source, *RTL],
                              cwd=root, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise ReportError(f"iverilog stopped:\n{compiled.stderr}")
    ran = subprocess.run(["vvp", "-n", str(image)], cwd=root, capture_output=True, text=True)
    log.write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise ReportError(f"vvp stopped with status {ran.returncode} (log {log})")
    for line in ran.stdout.splitlines():
        if line.startswith(("FAIL", "UNKNOWN", "CODE")):
            print(f"* {line}")
    return read_bench_log(ran.stdout, names)


# ---- flow reports --------------------------------------------------------------------------------------------------

def count_drc(report_text, route_log_text):
    """Detailed-routing violations: the entries of the router's DRC report, which must agree with the last
    'Number of violations = N' of its log (an empty report with no such line is no proof of zero)."""
    counts = re.findall(r"Number of violations = (\d+)", route_log_text)
    if not counts:
        raise ReportError("the detailed router's log has no 'Number of violations' line")
    last = int(counts[-1])
    entries = len(re.findall(r"^\s*violation type:", report_text, flags=re.MULTILINE))
    if entries != last:
        raise ReportError(f"the DRC report lists {entries} violations, the router's log {last}")
    return last


def read_sta_log(text):
    """One corner's OpenSTA log (flow/sta.tcl): period and derates as the session holds them, worst slack of max
    paths (setup, recovery) and of min paths (hold, removal). Any warning, error or violator line is a failure."""
    for line in text.splitlines():
        if re.match(r"\s*(Warning|Error)\b", line) or "VIOLATED" in line:
            raise ReportError(f"OpenSTA: {line.strip()}")

    def one(pattern, what):
        found = re.findall(pattern, text, flags=re.MULTILINE)
        if len(found) != 1:
            raise ReportError(f"{what}: found {len(found)} times, not once")
        return found[0]

    number = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"
    period = float(one(rf"^readback period_ns {number}\s*$", "clock period"))
    setup = float(one(rf"^worst slack max {number}\s*$", "worst max slack"))
    hold = float(one(rf"^worst slack min {number}\s*$", "worst min slack"))
    endpoints = int(one(r"^endpoints (\d+)\s*$", "endpoint count"))
    if endpoints <= 0:
        raise ReportError("no timed endpoint")
    derates = read_derates(text)
    return {"period_ns": period, "setup_ns": setup, "hold_ns": hold, "derates": derates}


def read_derates(text):
    """Global derates written back by write_sdc: {('cell'|'net', 'early'|'late'): factor}. OpenSTA writes one line
    without a type where the cell and net derates are equal; all four must be present."""
    derates = {}
    for flags, value in re.findall(r"^readback set_timing_derate ((?:-\S+ )+)(\S+)\s*$", text, flags=re.MULTILINE):
        flags = flags.split()
        side = [f[1:] for f in flags if f in ("-early", "-late")]
        kinds = [f[1:-6] for f in flags if f in ("-cell_delay", "-net_delay")]
        other = [f for f in flags if f not in ("-early", "-late", "-cell_delay", "-net_delay")]
        if len(side) != 1 or other:
            raise ReportError(f"derate line not understood: {' '.join(flags)} {value}")
        for kind in kinds or ["cell", "net"]:
            key = (kind, side[0])
            if key in derates:
                raise ReportError(f"derate {key} set twice")
            derates[key] = float(value)
    missing = [k for k in [(c, s) for c in ("cell", "net") for s in ("early", "late")] if k not in derates]
    if missing:
        raise ReportError(f"derates missing from the timing session: {missing}")
    return derates


def derate_pct(derates):
    """The derate that holds on every side: the least of (1 - early) and (late - 1), in percent. A factor on the
    wrong side of 1 gives a negative figure."""
    sides = [1.0 - derates[(kind, "early")] for kind in ("cell", "net")]
    sides += [derates[(kind, "late")] - 1.0 for kind in ("cell", "net")]
    return round(100.0 * min(sides), 6)


def flow_figures(drc_text, route_log_text, slow_text, fast_text, async_texts=None):
    """Figures of the routed design from the router's reports and the two corners' OpenSTA logs."""
    lines = [f"violations = {count_drc(drc_text, route_log_text)}"]
    corners = {"slow": read_sta_log(slow_text), "fast": read_sta_log(fast_text)}
    for name, sta in corners.items():
        lines.append(f"slack_{name}_setup_ns = {sta['setup_ns']:.6g}")
        lines.append(f"slack_{name}_hold_ns = {sta['hold_ns']:.6g}")
        lines.append(f"slack_{name}_ns = {min(sta['setup_ns'], sta['hold_ns']):.6g}")
    periods = {sta["period_ns"] for sta in corners.values()}
    if len(periods) != 1:
        raise ReportError(f"the corners timed different periods: {sorted(periods)}")
    lines.append(f"derate_pct = {min(derate_pct(sta['derates']) for sta in corners.values()):.6g}")
    lines.append(f"period_ns = {periods.pop():.6g}")
    for name, text in (async_texts or {}).items():
        if not re.search(r"^Startpoint: sen\b.*\n^Endpoint: .*\((recovery|removal) check", text, flags=re.MULTILINE):
            raise ReportError(f"{name}: no recovery or removal check from SEN (the derived clear rst_n & sen)")
    return lines


# ---- command line --------------------------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="elmva.logic_bench")
    parser.add_argument("kind", choices=["logic", "reset", "flow"])
    parser.add_argument("--drc")
    parser.add_argument("--route-log")
    parser.add_argument("--slow")
    parser.add_argument("--fast")
    args = parser.parse_args(argv)
    root = Path.cwd()
    try:
        if args.kind in BENCHES:
            work = Path(os.environ.get("SIGNOFF_DIR", root / "build" / "logic"))
            figures = run_bench(args.kind, root, work)
            lines = [f"{name} = {value}" for name, value in figures.items()]
        else:
            paths = [args.drc, args.route_log, args.slow, args.fast]
            if None in paths:
                raise ReportError("flow needs --drc, --route-log, --slow and --fast")
            for path in paths:
                if not Path(path).is_file():
                    raise ReportError(f"missing report {path}")
            texts = [Path(p).read_text() for p in paths]
            asyncs = {}
            for corner in ("slow", "fast"):
                report = Path(getattr(args, corner)).parent / "async.rpt"
                if not report.is_file():
                    raise ReportError(f"missing report {report}")
                asyncs[f"{corner} asynchronous paths"] = report.read_text()
            lines = flow_figures(*texts, async_texts=asyncs)
    except (ReportError, OSError, ValueError) as error:
        print(f"{args.kind}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
