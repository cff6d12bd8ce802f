# ======================================================================================================================
# ctlmm_bench.py: command bench ctlmmpu: control range, gain sign and droop from a power-up start, one second start
# ======================================================================================================================
# The deck is bench/ctlmmpu.sp (power-up from uic, five states of VCTL and range, 10 MHz sine), run with 5 ns steps;
# where ngspice stops (the range switch's 'timestep too small' in the buffer's replica diode xqr1, a self-heating
# npn13G2, 2 of 90 runs in CI on 35fb279), once more with 2 ns steps. Both starts keep reltol 1e-4: with 1e-3 the
# first start stopped there in all of slow_cold samples 1 to 8 (design notes, "CI time with every block drawn").

import sys
from pathlib import Path

from . import klu_bench
from .offset_bench import BenchError, NgspiceFailed, environment, run as run_deck, value

TRAN = "tran 5n 9.5u 0 5n uic"
STARTS = (TRAN, "tran 2n 9.5u 0 2n uic")
FIGURES = ("gain_1v2_hi_db", "gain_1v1_hi_db", "gain_0v2_hi_db", "gain_1v2_lo_db", "gain_0v2_lo_db",
           "ctrl_range_hi_db", "ctrl_range_lo_db", "droop_1v1_hi_db", "sign_0v2_hi", "sign_0v2_lo")


def deck(header, netlist, start, text=None):
    """The ctlmmpu deck as the KLU-first bench writes it for the configuration's own solver (header and netlist
    first, project includes absolute), with the start's transient."""
    body = klu_bench.deck("ctlmmpu", header, netlist, "sparse", text)
    if body.count(TRAN) != 1:
        raise BenchError(f"bench/ctlmmpu.sp: expected one line {TRAN!r}")
    return body.replace(TRAN, STARTS[start])


def figures(log):
    """Each figure of the deck's log (a missing, repeated or non-finite one raises); the signs must be +1 or -1."""
    found = {name: value(log, name) for name in FIGURES}
    for name in ("sign_0v2_hi", "sign_0v2_lo"):
        if found[name] not in (1.0, -1.0):
            raise BenchError(f"{name}: {found[name]} is no sign")
    return found


# ---- bench -----------------------------------------------------------------------------------------------------------
# Prints the ten figures as 'name = value' and which start gave them; exit 1 where both starts stop or a figure is
# missing.
def main():
    try:
        header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
        folder = Path(environment("SIGNOFF_DIR"))
        for start in range(len(STARTS)):
            try:
                log = run_deck(folder, f"ctlmmpu_{start + 1}", deck(header, netlist, start))
                break
            except NgspiceFailed:
                if start == len(STARTS) - 1:
                    raise BenchError("both starts stopped (see ctlmmpu_1.log, ctlmmpu_2.log)") from None
        found = figures(log)
    except (BenchError, ValueError, OSError) as error:
        print(f"ctlmmpu: {error}", file=sys.stderr)
        return 1
    print(f"* start {start + 1}" + (" (second start; the first stopped)" if start else ""))
    for name in FIGURES:
        print(f"{name} = {found[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
