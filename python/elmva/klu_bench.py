# ======================================================================================================================
# klu_bench.py: command bench for decks that start from an operating point: KLU first, then KLU pivoting more, then
# the sparse solver
# ======================================================================================================================
# With the sparse solver, a transient or DC sweep that follows an operating point keeps the ordering chosen at that
# point (capacitors open): on the whole amplifier 82 000 fill-ins against 9 000 after a power-up from uic, and 25 ms an
# iteration against 4.5 ms. KLU orders it with 16 000 fill-ins, and the hd3 bench at tt takes 98 s in place of 552 s
# with every figure the same. KLU loses the operating point at fast_hot (the npn13G2 self-heating NaN, finding R11);
# there the deck runs once more with KLU's pivot threshold at 0.1, and then with the configuration's sparse solver
# (design notes, "CI time with every block drawn").
# python3 -m elmva.klu_bench BENCH runs bench/BENCH.sp in $SIGNOFF_DIR, then the bench's post script, and prints the
# deck's figures, the post's and the solver that gave them.

import re
import sys
from pathlib import Path

from . import ctl_post, post
from .measure import MeasureError
from .offset_bench import BenchError, NgspiceFailed, environment, run as run_deck

ROOT = Path(__file__).resolve().parents[2]
POSTS = {"hd3": post.BENCHES["hd3"], "vce": post.BENCHES["vce"], "absmax": post.BENCHES["absmax"],
         "slew": ctl_post.BENCHES["slew"], "stability": ctl_post.BENCHES["stability"]}
# Each start's solver and its option line: KLU; KLU with a relative pivot threshold of 0.1 (at fast_hot KLU's default
# 1e-3 loses the operating point and 0.1 finds the sparse solver's, VD 3.59204 V, in 3 s); the sparse solver.
SOLVERS = {"klu": ".options klu", "klu_pivrel": ".options klu pivrel=0.1",
           "sparse": "* the configuration's own (sparse) solver"}
INCLUDE = re.compile(r"(?m)^\.include ([^\s\"/][^\s\"]*)\s*$")
ERROR = re.compile(r"(?mi)^error|simulation\(s\) aborted|timestep too small")   # in stdout or stderr
FIGURE = re.compile(r"(?m)^([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?=\s|$)")


def deck(bench, header, netlist, solver, text=None):
    """The bench's deck with the run's header and netlist first, its project includes made absolute, and the
    solver named."""
    if solver not in SOLVERS:
        raise BenchError(f"solver {solver!r} is not one of {list(SOLVERS)}")
    body = (ROOT / "bench" / f"{bench}.sp").read_text() if text is None else text
    for name in INCLUDE.findall(body):
        if not (ROOT / name).is_file():
            raise BenchError(f"{bench}: .include {name} is not a file of the project")
    body = INCLUDE.sub(lambda m: f'.include "{ROOT / m.group(1)}"', body)
    return "\n".join([f"* ELMVA {bench} bench, {solver} (written by python/elmva/klu_bench.py)",
                      f'.include "{header}"', f'.include "{netlist}"', SOLVERS[solver], body])


def figures(log):
    """Every 'name = number' line of a deck's log (meas and echo), as printed."""
    return [f"{name} = {number}" for name, number in FIGURE.findall(log)]


def start(folder, bench, solver, header, netlist):
    """The deck's log where it ran through with this solver, None where ngspice stopped or reported an error
    (stdout and stderr)."""
    for old in folder.glob("*.txt"):
        old.unlink()
    name = f"{bench}_{solver}"
    try:
        run_deck(folder, name, deck(bench, header, netlist, solver))
    except NgspiceFailed:
        return None
    log = (folder / f"{name}.log").read_text()
    return None if ERROR.search(log) else log


# ---- bench -----------------------------------------------------------------------------------------------------------
def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in POSTS:
        print(f"usage: python3 -m elmva.klu_bench {{{','.join(POSTS)}}}", file=sys.stderr)
        return 2
    bench = argv[0]
    try:
        header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
        folder = Path(environment("SIGNOFF_DIR"))
        for solver in SOLVERS:
            log = start(folder, bench, solver, header, netlist)
            if log is not None:
                break
        else:
            raise BenchError(f"ngspice stopped with {', '.join(SOLVERS)} (see {bench}_*.log)")
        lines = figures(log) + POSTS[bench](folder)
    except (BenchError, MeasureError, ValueError, OSError) as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    tried = list(SOLVERS)[:list(SOLVERS).index(solver)]
    print(f"* solver: {solver}" + (f" (after {', '.join(tried)} stopped)" if tried else ""))
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
