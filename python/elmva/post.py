"""Post scripts of the benches: `python3 -m elmva.post BENCH`, run in the project's root by signoff after
each run of the deck, reading what the deck wrote in $SIGNOFF_DIR and printing figures as `name = number`.
Exit status 1 (and no figure) where the waveform can't give a true figure.
"""

import os
import sys
from pathlib import Path

from .measure import MeasureError, hd3_dbc, read_wrdata

F_IF = 10e6          # the specification's test frequency
PERIODS = 8          # settled periods taken into the Fourier transform (architecture, Rows: hd3)
VPP_TARGET = 1.0     # differential output, volts peak to peak
VPP_TOLERANCE = 0.02


def hd3(folder):
    lines = []
    for name in ("hi", "lo"):
        t, v = read_wrdata(folder / f"hd3_{name}.txt")
        dbc, peak = hd3_dbc(t, v, F_IF, PERIODS)
        vpp = 2.0 * peak
        if abs(vpp - VPP_TARGET) > VPP_TOLERANCE * VPP_TARGET:
            raise MeasureError(f"hd3 {name}: the output is {vpp:.4f} Vpp, not 1 Vpp within 2%")
        lines += [f"out_vpp_{name} = {vpp:.6g}", f"hd3_{name}_dbc = {dbc:.6g}"]
    return lines


BENCHES = {"hd3": hd3}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m elmva.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        lines = BENCHES[argv[0]](folder)
    except MeasureError as error:
        print(f"post {argv[0]}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
