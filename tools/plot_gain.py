#!/usr/bin/env python3
"""Draws doc/gain_vctl.png: the gain at 10 MHz against VCTL in both ranges, typical corner (tt, 3.3 V, 27 C).

It runs ngspice on the schematic (the blocks in spice/, the board of bench/fixture.inc) at 13 points a range
and plots what the run prints. Run: python3 tools/plot_gain.py   (needs numpy and matplotlib)
"""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
BLOCKS = ["core", "cas", "range", "buf", "bias", "ctl", "dac", "ls"]
POINTS = [0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2]


def deck():
    models = [f".lib {KIT}/models/corner{part}.lib {section}" for part, section in
              (("MOSlv", "mos_tt"), ("MOShv", "mos_tt"), ("RES", "res_typ"), ("CAP", "cap_typ"), ("HBT", "hbt_typ"),
               ("DIO", "dio_tt"))]
    runs = []
    for rng in (1, 0):
        for vctl in POINTS:
            runs += [f"alterparam rng={rng}", f"alterparam vctl={vctl}", "reset", "ac lin 3 9e6 11e6",
                     "let g = db(abs((v(outp)-v(outn))/(v(inp)-v(inn))))", "meas ac gp find g at=10e6",
                     f'echo "point {rng} {vctl} $&gp" >> gain.txt']
    return "\n".join(["* ELMVA gain against VCTL (tools/plot_gain.py)", *models, ".temp 27",
                      ".param vdd=3.3 vddd=1.2 ccpl=100p rng=1 vctl=1.2",
                      *[f".include {ROOT}/spice/elmva_{b}.sp" for b in BLOCKS], f".include {ROOT}/spice/elmva.sp",
                      f".include {ROOT}/bench/fixture.inc", "VCC VCC 0 {vdd}", "VDDD VDDD 0 {vddd}",
                      "VSP SP 0 dc 0 ac 0.5", "VSN SN 0 dc 0 ac 0.5 180", "VCTLS VCTL_S 0 {vctl}",
                      "VRANGE RANGE_S 0 {vddd*rng}", *[f"V{p} {p}_S 0 0" for p in ("TS", "TM3", "TM2", "TM1", "TM0")],
                      ".control", "save outp outn inp inn", *runs, ".endc", ".end", ""])


def main():
    with tempfile.TemporaryDirectory() as folder:
        init = [f"osdi {path}" for path in sorted((KIT / "osdi").glob("*.osdi"))]
        Path(folder, ".spiceinit").write_text("set num_threads=1\n" + "\n".join(init) + "\n")
        Path(folder, "gain.sp").write_text(deck())
        done = subprocess.run(["ngspice", "-b", "gain.sp"], cwd=folder, capture_output=True, text=True)
        rows = [line.split()[1:] for line in Path(folder, "gain.txt").read_text().splitlines()] \
            if Path(folder, "gain.txt").is_file() else []
        if done.returncode or len(rows) != 2 * len(POINTS):
            sys.exit(f"plot_gain: ngspice gave {len(rows)} of {2 * len(POINTS)} points\n{done.stdout[-2000:]}")
    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    for rng, label in (("1", "high range"), ("0", "low range")):
        pts = [(float(v), float(g)) for r, v, g in rows if r == rng]
        ax.plot([p[0] for p in pts], [p[1] for p in pts], "o-", label=label)
    ax.set_xlabel("VCTL (V)")
    ax.set_ylabel("gain at 10 MHz (dB)")
    ax.set_title("ELMVA gain against VCTL, schematic, tt, 3.3 V, 27 C")
    ax.grid(True, alpha=0.4)
    ax.legend()
    fig.tight_layout()
    fig.savefig(ROOT / "doc" / "gain_vctl.png")
    print("\n".join(f"range {r} VCTL {v} V: {float(g):.2f} dB" for r, v, g in rows))


if __name__ == "__main__":
    main()
