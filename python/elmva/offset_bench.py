"""Command bench offset: the trim made at 3.3 V and 27 C, and the residual offset at the corner.

Run by signoff once for each corner and mismatch sample, from the project's root, with SIGNOFF_HEADER (models,
seed, corner), SIGNOFF_NETLIST (the blocks), SIGNOFF_DIR, SIGNOFF_VDD, SIGNOFF_TEMP and SIGNOFF_VDDD set:
  1. a deck at the corner's process, 3.3 V and 27 C, maximum gain, high range, code 0, reads V(OUTP,OUTN);
  2. the trim procedure (elmva.trim) turns that one reading into a code;
  3. a second deck with the same netlist (so the same mismatch draw) reads the offset again at 3.3 V, 27 C and
     code 0 (it must agree with the first reading within 1 uV, else the two decks are not the same sample),
     then sets the code on TS/TM and reads the residual at the corner's supply and temperature.
Prints vos_raw_mv (the reading, signed), trim_code, vos_trim_mv (|residual|) and vos_reread_uv.
Exit status 1 where a simulation fails or a reading is missing.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

from .trim import TrimError, trim_code

ROOT = Path(__file__).resolve().parents[2]
READ_VOLTS, READ_TEMP = 3.3, 27.0


class BenchError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if value is None or value == "":
        raise BenchError(f"{name} is not set (this command runs under signoff)")
    return value


def deck(header, netlist, body):
    return "\n".join([
        "* ELMVA offset bench (written by python/elmva/offset_bench.py)",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{ROOT / "spice" / "elmva.sp"}"',
        f'.include "{ROOT / "bench" / "fixture.inc"}"',
        ".param ccpl=100p",
        "VCC VCC 0 3.3",
        "VDDD VDDD 0 {vddd}",
        "VSP SP 0 0",
        "VSN SN 0 0",
        "VCTLS VCTL_S 0 1.2",
        "VRANGE RANGE_S 0 {vddd}",
        "VTS TS_S 0 0", "VTM3 TM3_S 0 0", "VTM2 TM2_S 0 0", "VTM1 TM1_S 0 0", "VTM0 TM0_S 0 0",
        ".control",
        "save vcc outp outn xdut.s xdut.sb xdut.m3 xdut.m2 xdut.m1 xdut.m0",
        body,
        ".endc",
        ".end",
        "",
    ])


READ = f"""option temp={READ_TEMP}
op
let vos_mv = (v(outp) - v(outn)) * 1000
echo "vos_read_mv = $&vos_mv"
"""


def apply_code(code, vddd, vdd, temp):
    sign = 1 if code < 0 else 0
    magnitude = abs(code)
    bits = {f"VTM{k}": (magnitude >> k) & 1 for k in range(4)}
    lines = [READ.replace("vos_read_mv", "vos_reread_mv")]
    lines.append(f"alter VTS dc={sign * vddd}")
    lines += [f"alter {name} dc={bit * vddd}" for name, bit in bits.items()]
    lines += [f"alter VCC dc={vdd}", f"option temp={temp}", "op",
              "let vos_mv = (v(outp) - v(outn)) * 1000",
              'echo "vos_corner_mv = $&vos_mv"',
              *[f"let ls_{n} = v(xdut.{n})" for n in ("s", "sb", "m3", "m2", "m1", "m0")],
              *[f'echo "ls_{n} = $&ls_{n}"' for n in ("s", "sb", "m3", "m2", "m1", "m0")],
              "let vcc_now = v(vcc)", 'echo "vcc_now = $&vcc_now"']
    return "\n".join(lines)


def run(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?m)^Error|simulation\(s\) aborted|Timestep too small", done.stdout):
        raise BenchError(f"ngspice failed on {path} (see {name}.log)")
    return done.stdout


def value(log, name):
    found = re.findall(rf"(?m)^{name} = (\S+)\s*$", log)
    if len(found) != 1:
        raise BenchError(f"{name}: expected one reading, found {len(found)}")
    try:
        return float(found[0])
    except ValueError:
        raise BenchError(f"{name}: {found[0]!r} is not a number") from None


def main():
    try:
        header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
        folder = Path(environment("SIGNOFF_DIR"))
        vdd, temp, vddd = (float(environment(n)) for n in ("SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_VDDD"))
        first = value(run(folder, "read", deck(header, netlist, READ)), "vos_read_mv")
        result = trim_code(first)
        log = run(folder, "apply", deck(header, netlist, apply_code(result.code, vddd, vdd, temp)))
        again = value(log, "vos_reread_mv")
        if abs(again - first) > 1e-3:
            raise BenchError(f"the second deck read {again} mV where the first read {first} mV: not the same sample")
        rails = {n: value(log, f"ls_{n}") for n in ("s", "sb", "m3", "m2", "m1", "m0")}
        vcc = value(log, "vcc_now")
        stuck = [n for n, v in rails.items() if min(v, vcc - v) > 0.1 * vcc]
        if stuck:
            raise BenchError(f"level shifters between the rails after the code was set: {stuck}")
        residual = value(log, "vos_corner_mv")
    except (BenchError, TrimError, ValueError) as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1
    print(f"vos_raw_mv = {first:.6g}")
    print(f"trim_code = {result.code}")
    if result.beyond_range:
        print(f"* {result.note}")
    print(f"vos_trim_mv = {abs(residual):.6g}")
    print(f"vos_reread_uv = {(again - first) * 1e3:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
