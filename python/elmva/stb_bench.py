# ======================================================================================================================
# stb_bench.py: command bench stability: the clamp loop's Tian probe, KLU first, the sparse solver on a second start
# ======================================================================================================================
# The deck is bench/stability.sp (eight operating points, VCTL 0 to 0.3 V, each probe run after a reset). With every
# block drawn, the sparse solver lost tt's operating points and KLU lost fast_hot's, each through the npn13G2
# self-heating NaN (design notes, "Drawn blocks in the amplifier"); where both find them they give the same margin
# (slow_cold 58.189 deg). So the deck runs with KLU, and once more with the configuration's own solver if KLU stops.

import sys
from pathlib import Path

from .ctl_post import stability
from .measure import MeasureError
from .offset_bench import BenchError, NgspiceFailed, environment, run as run_deck

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "bench" / "stability.sp"
SOLVERS = ("klu", "sparse")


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


def run(folder, solver, header, netlist):
    """True where the deck ran through with this solver (the offset bench's run judges ngspice's log)."""
    for old in folder.glob("stb_*.txt"):
        old.unlink()
    try:
        run_deck(folder, f"stability_{solver}", deck(header, netlist, solver))
    except NgspiceFailed:
        return False
    return True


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
