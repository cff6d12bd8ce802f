# ======================================================================================================================
# stb_bench.py: command bench stability: the clamp loop's Tian probe, KLU first, the sparse solver on a second start
# ======================================================================================================================
# The deck is bench/stability.sp (eight operating points, VCTL 0 to 0.3 V, each probe run after a reset). With every
# block drawn, the sparse solver lost tt's operating points and KLU lost fast_hot's, each through the npn13G2
# self-heating NaN (design notes, "Drawn blocks in the amplifier"); where both find them they give the same margin
# (slow_cold 58.189 deg). So the deck runs with KLU, and once more with the configuration's own solver if KLU stops.

import os
import re
import subprocess
import sys
from pathlib import Path

from .ctl_post import stability
from .measure import MeasureError

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "bench" / "stability.sp"
SOLVERS = ("klu", "sparse")


class BenchError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set (this command runs under signoff)")
    return value


def deck(header, netlist, solver, text=None):
    """The stability deck with the run's header and netlist, its include made absolute, and the solver named."""
    body = DECK.read_text() if text is None else text
    include = ".include bench/ctl_stb.inc"
    if body.count(include) != 1:
        raise BenchError(f"{DECK}: expected one line {include!r}")
    if solver not in SOLVERS:
        raise BenchError(f"solver {solver!r} is not one of {SOLVERS}")
    body = body.replace(include, f'.include "{ROOT / "bench" / "ctl_stb.inc"}"')
    option = ".options klu" if solver == "klu" else "* the configuration's own (sparse) solver"
    return "\n".join([f"* ELMVA stability bench, {solver} (written by python/elmva/stb_bench.py)",
                      f'.include "{header}"', f'.include "{netlist}"', option, body])


def failed(returncode, log):
    """An ngspice run that stopped or reported an error."""
    return returncode != 0 or bool(re.search(r"(?m)^Error|simulation\(s\) aborted|[Tt]imestep too small", log))


def run(folder, solver, header, netlist):
    for old in folder.glob("stb_*.txt"):
        old.unlink()
    path = folder / f"stability_{solver}.sp"
    path.write_text(deck(header, netlist, solver))
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"stability_{solver}.log").write_text(log)
    return not failed(done.returncode, log)


# ---- bench -----------------------------------------------------------------------------------------------------------
# Prints the post's figures (phase_margin_deg, ugf_mhz, each point's) and the solver that gave them; exit 1 where
# both starts fail or the probe's records can't be read.
def main():
    try:
        header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
        folder = Path(environment("SIGNOFF_DIR"))
        for k, solver in enumerate(SOLVERS):
            if run(folder, solver, header, netlist):
                break
            if k == len(SOLVERS) - 1:
                raise BenchError(f"no operating point with {' or '.join(SOLVERS)} (see stability_*.log)")
        lines = stability(folder)
    except (BenchError, MeasureError, ValueError, OSError) as error:
        print(f"stability: {error}", file=sys.stderr)
        return 1
    print(f"* solver: {solver}" + ("" if solver == SOLVERS[0] else f" (second start; {SOLVERS[0]} stopped)"))
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
