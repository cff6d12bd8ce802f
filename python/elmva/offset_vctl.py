# ======================================================================================================================
# offset_vctl.py: command bench offvctl: the trimmed output offset against VCTL, both ranges
# ======================================================================================================================
# A record of the datasheet, outside CI (make offset-vctl). Each mismatch sample is read and trimmed as the offset
# bench does (code 0 at the corner's process, 3.3 V and 27 C; the trim procedure's code), then powered up at the
# corner with that code and VCTL stepped down from 1.2 V in the high range, then again in the low range. The trim is
# made at maximum gain in the high range; what it leaves at lower gain and in the low range is this record.

import math
import sys
from pathlib import Path

from . import offset_bench as ob
from .trim import TrimError, trim_code

STEPS = (1.2, 1.0, 0.8, 0.6, 0.4, 0.3, 0.2)          # VCTL, V
SEGMENTS = [(1, v) for v in STEPS] + [(0, v) for v in STEPS]   # (RANGE, VCTL) in order
SEGMENT, EDGE = 1.2e-6, 20e-9     # each level's length (0.6 us left 0.39 mV still moving after 0.6 V and after the
                                  # range switch, two samples at tt); VCTL and RANGE edges
LEVEL, EARLY = 100e-9, 400e-9     # reading: the mean over the last 100 ns; its check 400 ns before the end
# The sweep deck keeps reltol 1e-4: it switches the range, where the ctlmmpu deck stopped with 1e-3 (design notes, "CI
# time with every block drawn"); the offset bench's first start runs with 1e-3.
SWEEP_START = ob.START[:3] + (1e-4,)


def name(rng, vctl):
    """The figure of one level: vos_hi_1v2_mv, vos_lo_0v3_mv."""
    return f"vos_{'hi' if rng else 'lo'}_{vctl:.1f}".replace(".", "v") + "_mv"


def timeline(record):
    """Start of each segment, s: the first at the power-up record's end."""
    return [record + k * SEGMENT for k in range(len(SEGMENTS))]


def pwl(starts, values):
    """A pwl source text stepping to values[k] over EDGE at starts[k] (k >= 1)."""
    points = [f"0 {values[0]:g}"]
    for t, before, after in zip(starts[1:], values, values[1:]):
        if after != before:
            points.append(f"{t * 1e9:.0f}n {before:g} {(t + EDGE) * 1e9:.0f}n {after:g}")
    return f"pwl({' '.join(points)})"


def replace_once(text, old, new):
    if text.count(old) != 1:
        raise ob.BenchError(f"offset deck: expected one line {old!r}, found {text.count(old)}")
    return text.replace(old, new)


def deck(header, netlist, vcc, code, vddd):
    """The offset bench's power-up deck with the code applied, then the VCTL steps in both ranges."""
    base = ob.deck(header, netlist, vcc, code, vddd, start=SWEEP_START)
    starts = timeline(ob.START[1])
    stop = starts[-1] + SEGMENT
    rise = f"{ob.START[0] * 1e6:g}u"
    # RANGE: the ramp to VDDD, then low from the low range's first segment
    low = starts[len(STEPS)]
    rng = f"VRANGE RANGE_S 0 pwl(0 0 {rise} {{vddd}} {low * 1e9:.0f}n {{vddd}} {(low + EDGE) * 1e9:.0f}n 0)"
    text = replace_once(base, f"VRANGE RANGE_S 0 pwl(0 0 {rise} {{vddd}})", rng)
    text = replace_once(text, "VCTLS VCTL_S 0 1.2", f"VCTLS VCTL_S 0 {pwl(starts, [v for _, v in SEGMENTS])}")
    record = f"{ob.START[1] * 1e6:g}u"
    text = replace_once(text, f"tran 10n {record} 0 ", f"tran 10n {stop * 1e9:.0f}n 0 ")
    measures = []
    for k, ((r, v), t) in enumerate(zip(SEGMENTS, starts)):
        end = t + SEGMENT
        measures += [f"meas tran lv{k} avg vout from={(end - LEVEL) * 1e9:.0f}n to={end * 1e9:.0f}n",
                     f"meas tran ev{k} avg vout from={(end - EARLY - LEVEL) * 1e9:.0f}n to={(end - EARLY) * 1e9:.0f}n",
                     f"let lv{k}_mv = lv{k} * 1000", f"let ev{k}_mv = ev{k} * 1000",
                     f'echo "{name(r, v)} = $&lv{k}_mv"', f'echo "early_{k} = $&ev{k}_mv"']
    return replace_once(text, 'echo "vos_early_mv = $&vos_early_mv"',
                        'echo "vos_early_mv = $&vos_early_mv"\n' + "\n".join(measures))


def levels(log):
    """{(range, vctl): offset mV} of a sweep deck's log, and the largest change between a level's early check and
    its reading (mV): a level still moving shows there."""
    found, moved = {}, 0.0
    for k, (r, v) in enumerate(SEGMENTS):
        level = ob.value(log, name(r, v))
        found[(r, v)] = level
        moved = max(moved, abs(level - ob.value(log, f"early_{k}")))
    return found, moved


# ---- bench -----------------------------------------------------------------------------------------------------------
# Prints vos_raw_mv, trim_code, each level as vos_hi_1v2_mv ... vos_lo_0v2_mv (signed, mV) and level_settle_mv;
# exit 1 where a simulation fails or a reading is missing.
def main():
    try:
        header, netlist = ob.environment("SIGNOFF_HEADER"), ob.environment("SIGNOFF_NETLIST")
        folder = Path(ob.environment("SIGNOFF_DIR"))
        vdd, vddd = (float(ob.environment(n)) for n in ("SIGNOFF_VDD", "SIGNOFF_VDDD"))
        log_read, _ = ob.settled(folder, "read", ob.at_27c(header, folder), netlist, ob.READ_VOLTS, 0, vddd)
        first, _ = ob.reading(log_read)
        result = trim_code(first)
        log = ob.run(folder, "sweep", deck(header, netlist, vdd, result.code, vddd))
        ob.reading(log)
        found, moved = levels(log)
    except (ob.BenchError, TrimError, ValueError, OSError) as error:
        print(f"offvctl: {error}", file=sys.stderr)
        return 1
    print(f"vos_raw_mv = {first:.6g}")
    print(f"trim_code = {result.code}")
    for (r, v), level in found.items():
        print(f"{name(r, v)} = {level:.6g}")
    print(f"level_settle_mv = {moved:.6g}")
    return 0 if math.isfinite(moved) else 1


if __name__ == "__main__":
    sys.exit(main())
