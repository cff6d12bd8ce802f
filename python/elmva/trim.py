"""The output-offset trim procedure of ELMVA.

One reading of the output offset V(OUTP) - V(OUTN), taken at maximum gain in the high range (VCTL 1.2 V,
RANGE high, trim code 0) at 3.3 V and 27 C, gives the code of the signed 5-bit trim DAC:

    c = -round(vos / step),  clipped to -15..+15,

because a positive code raises V(OUTP) - V(OUTN) by one step a count (architecture, Pins). The step is the DAC's
nominal 2.3 mV at 27 C (IU RL, architecture, Budgets). A reading beyond the trim range gives the end code and
says so; a missing, NaN or garbled reading raises TrimError.

Command line: python3 -m elmva.trim VOS_MV   (prints 'code = N', and a note where the reading is beyond range)
"""

import math
import sys
from dataclasses import dataclass

STEP_MV = 2.3
CODE_MAX = 15


class TrimError(ValueError):
    """The reading can't give a code."""


@dataclass(frozen=True)
class Trim:
    code: int
    beyond_range: bool
    note: str = ""


def reading_mv(value):
    """The reading in mV as a float, from a number or its text; refuses what is no finite number."""
    if value is None:
        raise TrimError("no offset reading")
    if isinstance(value, bool):
        raise TrimError(f"offset reading {value!r} is not a number")
    if isinstance(value, str):
        try:
            value = float(value.strip())
        except ValueError:
            raise TrimError(f"offset reading {value!r} is not a number") from None
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise TrimError(f"offset reading {value!r} is not a number") from None
    if not math.isfinite(value):
        raise TrimError(f"offset reading {value} is not a finite number")
    return value


def trim_code(vos_mv, step_mv=STEP_MV):
    """The DAC code that cancels an offset reading of vos_mv millivolts."""
    vos = reading_mv(vos_mv)
    if not (isinstance(step_mv, (int, float)) and math.isfinite(step_mv) and step_mv > 0):
        raise TrimError(f"trim step {step_mv!r} must be a positive number of mV")
    wanted = -vos / step_mv
    code = int(math.floor(wanted + 0.5))
    if abs(code) > CODE_MAX:
        end = CODE_MAX if code > 0 else -CODE_MAX
        return Trim(end, True, f"reading {vos:.3f} mV is beyond the trim range (+-{CODE_MAX * step_mv:.1f} mV): "
                               f"end code {end:+d}")
    return Trim(code, False)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m elmva.trim VOS_MV", file=sys.stderr)
        return 2
    try:
        result = trim_code(argv[0])
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    print(f"code = {result.code}")
    if result.beyond_range:
        print(f"* {result.note}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
