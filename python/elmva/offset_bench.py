# ======================================================================================================================
# offset_bench.py: command bench offset: trim at 27 C, residual at corner
# ======================================================================================================================
# Every reading is a power-up transient: direct operating points at the fast process and 27 C failed in all 30
# samples (NaN temperature steps in zero-bias npn13G2, design notes).

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from .trim import TrimError, trim_code

ROOT = Path(__file__).resolve().parents[2]
READ_VOLTS, READ_TEMP = 3.3, 27.0
LEVEL_SHIFTED = ("s", "sb", "m3", "m2", "m1", "m0")


# ---- errors and environment ------------------------------------------------------------------------------------------
class BenchError(RuntimeError):
    pass


class NgspiceFailed(BenchError):
    """ngspice stopped or reported an error (the only case that gets a second start)."""


def environment(name):
    value = os.environ.get(name)
    if value is None or value == "":
        raise BenchError(f"{name} is not set (this command runs under signoff)")
    return value


# ---- power-up deck ---------------------------------------------------------------------------------------------------
# A transient that stops ('timestep too small', 2 of 30 at slow_cold with a 3 us ramp) gets one second start.
# Each deck reads the offset twice, averaged over 0.5 us: early, ending 2.5 us before the record does, and late, at
# its end. The late one is the reading; their difference is the settling figure. The input common mode settles
# with a 0.54 us time constant after the ramp (the bias cell's VICM source and the 100 pF couplings).
# slow_cold sample 17 stalled at VCC 1.96 V on both ramps ('timestep too small' in the buffer's collector diode
# xqcn_4 with 20 ns steps); the retry with 5 ns steps, or trapezoidal integration, ran through to the same reading.
# reltol 1e-3 on the first start: at tt samples 1 and 2 every figure within 4 uV of reltol 1e-4's, in 58 % of the
# time; the second start keeps the configuration's 1e-4 (design notes, "CI time with every block drawn").
START = (3e-6, 9e-6, 20e-9, 1e-3)          # supply ramp, record length, largest step, reltol
SECOND_START = (6e-6, 12e-6, 5e-9, 1e-4)   # the one retry after a transient that stopped
WINDOW, APART = 0.5e-6, 2.5e-6  # averaging window; from the early window's end to the late window's end

# The DAC's steps at its carries (findings R8, P3), in the corner deck after the trimmed reading: from the record's
# end the code walks -8 -7 -4 -3 -2 -1 0 1 2 3 4 7 8 (the sign change and the carries 1-2, 3-4 and 7-8 each side,
# where a sign-magnitude DAC can lose monotonicity); the first code 400 ns (a jump of up to 23 codes), each other
# 200 ns, 2 ns edges; each level is the mean over the 50 ns that end 2 ns before the next edge. At fast_hot, samples
# 1 and 2, the steps agree within 0.01 mV with those of the dacmm bench that the walk replaced.
WALK = (-8, -7, -4, -3, -2, -1, 0, 1, 2, 3, 4, 7, 8)
WALK_FIRST, WALK_STEP, EDGE, LEVEL = 400e-9, 200e-9, 2e-9, 50e-9


def pins(code):
    """The code's bits on TS, TM3..TM0: c = (TS ? -1 : 1) x TM."""
    magnitude = abs(code)
    return [1 if code < 0 else 0] + [(magnitude >> k) & 1 for k in (3, 2, 1, 0)]


def edges(stop, walk):
    """Time of each code edge of the walk, from the record's end."""
    return [stop + (WALK_FIRST + (k - 1) * WALK_STEP if k else 0.0) for k in range(len(walk))]


def deck(header, netlist, vcc, code, vddd, start=START, walk=()):
    """A power-up deck (uic) reading the offset twice (early and late windows) and the level shifters' outputs;
    with a walk, the code then steps through it and each code's level is read (lvl_K, mV)."""
    # gear, a 20 ns step, the ramp and gmin 1e-10 S (0.3 nA at 3 V) carry the transient over the moment the bias
    # starts, where one slow_cold sample stalled with a 1 us ramp
    names = [("VTS", "TS_S")] + [(f"VTM{k}", f"TM{k}_S") for k in (3, 2, 1, 0)]
    rise, record = (f"{t * 1e6:g}u" for t in start[:2])
    times = edges(start[1], walk)
    stop = f"{(times[-1] + WALK_STEP) * 1e9:.0f}n" if walk else record
    largest = f"{start[2] * 1e9:g}n"
    late = f"{(start[1] - WINDOW) * 1e6:g}u"
    early_to = f"{(start[1] - APART) * 1e6:g}u"
    early = f"{(start[1] - APART - WINDOW) * 1e6:g}u"
    ramp = "pwl(0 0 " + rise + " {})"
    sources = [f"VCC VCC 0 {ramp.format(vcc)}", f"VDDD VDDD 0 pwl(0 0 {rise} {{vddd}})", f"VEN EN_S 0 pwl(0 0 {rise} {{vddd}})",
               f"VRANGE RANGE_S 0 pwl(0 0 {rise} {{vddd}})"]
    for pin, (name, node) in enumerate(names):
        bits = [pins(code)[pin]] + [pins(c)[pin] for c in walk]
        points = [f"0 0 {rise} {bits[0] * vddd}"]
        for t, before, after in zip(times, bits, bits[1:]):
            points.append(f"{t * 1e9:.0f}n {before * vddd} {(t + EDGE) * 1e9:.0f}n {after * vddd}")
        sources.append(f"{name} {node} 0 pwl({' '.join(points)})")
    levels = []
    for k, t in enumerate(times[1:] + [times[-1] + WALK_STEP] if walk else []):
        levels += [f"meas tran lvl{k} avg vout from={(t - EDGE - LEVEL) * 1e9:.0f}n to={(t - EDGE) * 1e9:.0f}n",
                   f"let lvl{k}_mv = lvl{k} * 1000", f'echo "lvl_{k} = $&lvl{k}_mv"']
    at = "[length(v(vcc)) - 1]"
    return "\n".join([
        "* ELMVA offset bench (written by python/elmva/offset_bench.py)",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{ROOT / "spice" / "elmva.sp"}"',
        f'.include "{ROOT / "bench" / "fixture.inc"}"',
        ".param ccpl=100p",
        *sources,
        "VSP SP 0 0",
        "VSN SN 0 0",
        "VCTLS VCTL_S 0 1.2",
        f".options method=gear gmin=1e-10 reltol={start[3]:g}",
        ".control",
        "save vcc outp outn " + " ".join(f"xdut.{n}" for n in LEVEL_SHIFTED),
        f"tran 10n {stop} 0 {largest} uic",
        "let vout = v(outp) - v(outn)",
        f"meas tran vos_avg avg vout from={late} to={record}",
        f"meas tran vos_early avg vout from={early} to={early_to}",
        "let vos_mv = vos_avg * 1000",
        "let vos_early_mv = vos_early * 1000",
        'echo "vos_mv = $&vos_mv"',
        'echo "vos_early_mv = $&vos_early_mv"',
        *levels,
        *[f"let ls_{n} = v(xdut.{n}){at}" for n in LEVEL_SHIFTED],
        *[f'echo "ls_{n} = $&ls_{n}"' for n in LEVEL_SHIFTED],
        f"let vcc_now = v(vcc){at}",
        'echo "vcc_now = $&vcc_now"',
        ".endc",
        ".end",
        "",
    ])


# ---- runs and readings -----------------------------------------------------------------------------------------------
def at_27c(header, folder):
    """A copy of the header with its temperature set to 27 C (models, seed and parameters unchanged)."""
    lines = Path(header).read_text().split("\n")
    temps = [k for k, line in enumerate(lines) if re.match(r"(?i)^\.temp\s", line)]
    if len(temps) != 1:
        raise BenchError(f"{header}: expected one .temp line, found {len(temps)}")
    lines[temps[0]] = f".temp {READ_TEMP:g}"
    path = Path(folder) / "header_27c.spice"
    path.write_text("\n".join(lines))
    return path


def run(folder, name, text):
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (Path(folder) / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?m)^Error|simulation\(s\) aborted|Timestep too small", done.stdout):
        raise NgspiceFailed(f"ngspice failed on {path} (see {name}.log)")
    return done.stdout


def settled(folder, name, header, netlist, vcc, code, vddd, walk=()):
    """(log, tries) of a power-up deck whose reading is whole (a bad one raises, with no second start); a transient
    that ngspice stopped is run once more, second start."""
    try:
        log, tries = run(folder, name, deck(header, netlist, vcc, code, vddd, walk=walk)), 1
    except NgspiceFailed:
        log, tries = run(folder, f"{name}_2", deck(header, netlist, vcc, code, vddd, start=SECOND_START, walk=walk)), 2
    reading(log)
    return log, tries


def value(log, name):
    found = re.findall(rf"(?m)^{name} = (\S+)\s*$", log)
    if len(found) != 1:
        raise BenchError(f"{name}: expected one reading, found {len(found)}")
    try:
        number = float(found[0])
    except ValueError:
        raise BenchError(f"{name}: {found[0]!r} is not a number") from None
    if not math.isfinite(number):
        raise BenchError(f"{name}: {found[0]} is no finite number")
    return number


def reading(log):
    """(offset, settling) in a deck's log, once every level shifter is seen at a rail: the late reading, and
    its change from the early one (late minus early, mV)."""
    vcc = value(log, "vcc_now")
    stuck = [n for n in LEVEL_SHIFTED if min(value(log, f"ls_{n}"), vcc - value(log, f"ls_{n}")) > 0.1 * vcc]
    if stuck:
        raise BenchError(f"level shifters between the rails: {stuck}")
    late = value(log, "vos_mv")
    return late, late - value(log, "vos_early_mv")


def walk_steps(log, walk=WALK):
    """(smallest, largest) step of the walk between adjacent codes, level(c + 1) - level(c), mV: positive where
    the DAC is monotonic."""
    levels = [value(log, f"lvl_{k}") for k in range(len(walk))]
    steps = [b - a for (c, a), (d, b) in zip(zip(walk, levels), zip(walk[1:], levels[1:])) if d == c + 1]
    if not steps:
        raise BenchError(f"the walk {walk} has no adjacent codes")
    return min(steps), max(steps)


# ---- bench -----------------------------------------------------------------------------------------------------------
# Prints vos_raw_mv (signed), trim_code, vos_trim_mv (|residual|), settle_mv (the larger change between the early and
# late readings of the two decks), and step_min_mv / step_max_mv of the walk at the corner; exit 1 where a simulation
# fails or a reading is missing. Every deck checks that the level shifters sit at a rail (a latch between them is no
# code). Both decks take the sample's draw from the same header (one seed), the first with its temperature at 27 C.
def main():
    try:
        header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
        folder = Path(environment("SIGNOFF_DIR"))
        vdd, vddd = (float(environment(n)) for n in ("SIGNOFF_VDD", "SIGNOFF_VDDD"))
        header_27 = at_27c(header, folder)
        # read at the corner's process, 3.3 V and 27 C; trim; apply at the corner, then walk the DAC's codes
        log_read, tries_read = settled(folder, "read", header_27, netlist, READ_VOLTS, 0, vddd)
        first, moved_read = reading(log_read)
        result = trim_code(first)
        log_apply, tries_apply = settled(folder, "apply", header, netlist, vdd, result.code, vddd, walk=WALK)
        residual, moved_apply = reading(log_apply)
        smallest, largest = walk_steps(log_apply)
        settle = worst_settling(moved_read, moved_apply)
    except (BenchError, TrimError, ValueError, OSError) as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1
    print(f"* power-up attempts: read {tries_read}, apply {tries_apply}")
    print(f"vos_raw_mv = {first:.6g}")
    print(f"trim_code = {result.code}")
    if result.beyond_range:
        print(f"* {result.note}")
    print(f"vos_trim_mv = {abs(residual):.6g}")
    print(f"* settling (late minus early reading, mV): read {moved_read:.4g}, apply {moved_apply:.4g}")
    print(f"settle_mv = {settle:.6g}")
    print(f"step_min_mv = {smallest:.6g}")
    print(f"step_max_mv = {largest:.6g}")
    return 0


def worst_settling(*moves):
    """The largest |change| between a deck's early and late readings, mV."""
    if not moves or not all(math.isfinite(m) for m in moves):
        raise BenchError(f"settling readings missing or not finite: {moves}")
    return max(abs(m) for m in moves)


if __name__ == "__main__":
    sys.exit(main())
