# =====================================================================================================================
# trim.py: output-offset trim procedure
# =====================================================================================================================
# One reading of V(OUTP) - V(OUTN) at maximum gain, high range, code 0, 3.3 V and 27 C gives the code.
# The DAC's transfer is the dac bench's measured one (data/dac_transfer_tt.txt), not a typed nominal step.

import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

CODE_MAX = 15
CODES = np.arange(-CODE_MAX, CODE_MAX + 1)
TRANSFER = Path(__file__).resolve().parent / "data" / "dac_transfer_tt.txt"


class TrimError(ValueError):
    """The reading or the transfer can't give a code."""


@dataclass(frozen=True)
class Trim:
    code: int
    residual_mv: float     # the offset that code leaves, by the transfer
    beyond_range: bool
    note: str = ""


# ---- inputs --------------------------------------------------------------------------------------------------------

def reading_mv(value):
    """A finite number of mV, from a number or its text."""
    if value is None:
        raise TrimError("no offset reading")
    if isinstance(value, bool):
        raise TrimError(f"offset reading {value!r} is not a number")
    try:
        number = float(value.strip() if isinstance(value, str) else value)
    except (TypeError, ValueError):
        raise TrimError(f"offset reading {value!r} is not a number") from None
    if not math.isfinite(number):
        raise TrimError(f"offset reading {number} is not a finite number")
    return number


def load_transfer(path=TRANSFER):
    """Codes and output offsets (mV) from a transfer file: '#' comments, then 'code offset_mv' rows."""
    path = Path(path)
    if not path.is_file():
        raise TrimError(f"no DAC transfer file {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        fields = text.split()
        try:
            code, mv = float(fields[0]), float(fields[1])
        except (IndexError, ValueError):
            raise TrimError(f"{path}:{number}: not 'code offset_mv': {line!r}") from None
        if len(fields) != 2:
            raise TrimError(f"{path}:{number}: not 'code offset_mv': {line!r}")
        rows.append((code, mv))
    if not rows:
        raise TrimError(f"{path}: no rows")
    codes, mv = np.array(rows).T
    return codes, mv


def transfer_function(codes, mv):
    """The offset move against code 0 (mV), monotone between the measured codes."""
    codes = np.asarray(codes, dtype=float)
    mv = np.asarray(mv, dtype=float)
    if codes.shape != mv.shape or codes.ndim != 1:
        raise TrimError("the transfer needs one offset for each code")
    if not (np.all(np.isfinite(codes)) and np.all(np.isfinite(mv))):
        raise TrimError("the transfer holds a value that is no finite number")
    if np.any(codes != np.round(codes)):
        raise TrimError("the transfer's codes must be whole numbers")
    order = np.argsort(codes)
    codes, mv = codes[order], mv[order]
    if np.any(np.diff(codes) == 0):
        raise TrimError("the transfer names a code twice")
    for needed in (-CODE_MAX, 0, CODE_MAX):
        if needed not in codes:
            raise TrimError(f"the transfer has no reading at code {needed:+d}")
    if np.any(np.diff(mv) <= 0):
        raise TrimError("the transfer does not rise with the code (a positive code raises V(OUTP) - V(OUTN))")
    shape = PchipInterpolator(codes, mv)
    zero = float(shape(0.0))
    return lambda c: shape(c) - zero


# ---- the code ------------------------------------------------------------------------------------------------------

def trim_code(vos_mv, transfer=None):
    """The code whose move best cancels the reading; the end code, said so, where no code reaches it."""
    vos = reading_mv(vos_mv)
    move = transfer_function(*(load_transfer() if transfer is None else transfer))
    residual = vos + move(CODES.astype(float))
    best = int(np.argmin(np.abs(residual)))
    code = int(CODES[best])
    steps = np.diff(move(CODES.astype(float)))
    if code == CODE_MAX and residual[best] < -steps[-1] / 2 or code == -CODE_MAX and residual[best] > steps[0] / 2:
        return Trim(code, float(residual[best]), True,
                    f"reading {vos:.3f} mV is beyond the trim range: end code {code:+d} leaves {residual[best]:.3f} mV")
    return Trim(code, float(residual[best]), False)


# ---- command line --------------------------------------------------------------------------------------------------

USAGE = "usage: python3 -m elmva.trim VOS_MV [--transfer FILE]"
HELP = f"""{USAGE}

VOS_MV     the untrimmed output offset V(OUTP) - V(OUTN) in millivolts, read with code 0 at maximum gain in the high
           range (VCTL 1.2 V, RANGE high) at 3.3 V and 27 C; a negative reading is given as it is (-7.25)
--transfer FILE
           the DAC's transfer, lines "code offset_mv" for the codes -15 to +15 (default: the dac bench's at tt,
           python/elmva/data/dac_transfer_tt.txt)

Prints the code to write through the serial port (code = N, -15 to +15, sign first in the frame), the offset it
is expected to leave (residual_mv = X, mV), and a line starting with * where the reading lies beyond the trim range
(the end code is then given). Exit 0; 1 for a reading or transfer that can't be used; 2 for a wrong command line."""


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv in (["-h"], ["--help"]):
        print(HELP)
        return 0
    if len(argv) not in (1, 3) or len(argv) == 3 and argv[1] != "--transfer":
        print(USAGE, file=sys.stderr)
        return 2
    try:
        result = trim_code(argv[0], load_transfer(argv[2]) if len(argv) == 3 else None)
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    print(f"code = {result.code}")
    print(f"residual_mv = {result.residual_mv:.4g}")
    if result.beyond_range:
        print(f"* {result.note}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
