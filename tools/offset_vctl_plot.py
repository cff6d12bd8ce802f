# =====================================================================================================================
# offset_vctl_plot.py: the trimmed offset against VCTL, both ranges, from the offvctl samples
# =====================================================================================================================
# python3 tools/offset_vctl_plot.py RUN_FOLDER PNG "RUN": reads each RUN_FOLDER/CORNER_sample_N/command.log of
# `signoff sim tools/datasheet.toml offvctl --samples N` (make offset-vctl), draws PNG and types the table between
# the markers of doc/datasheet.md. A sample whose log lacks a level is listed as giving none; no sample at all fails.

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
from elmva.offset_vctl import SEGMENTS, STEPS, name  # noqa: E402

DATASHEET = ROOT / "doc" / "datasheet.md"
BEGIN = "<!-- offset-vctl table: typed by tools/offset_vctl_plot.py -->"
END = "<!-- end of offset-vctl table -->"


def sample_levels(text):
    """{(range, vctl): mV} of one sample's log, or None where a level is missing or not a number."""
    found = {}
    for r, v in SEGMENTS:
        hits = re.findall(rf"(?m)^{name(r, v)} = (\S+)\s*$", text)
        try:
            value = float(hits[-1]) if hits else float("nan")
        except ValueError:
            return None
        if value != value or abs(value) == float("inf"):
            return None
        found[(r, v)] = value
    return found


def read(folder):
    """({sample: levels}, [samples without levels]) of a run folder."""
    runs = sorted(Path(folder).glob("*_sample_*"), key=lambda p: int(p.name.rsplit("_", 1)[1]))
    if not runs:
        raise ValueError(f"{folder}: no sample folders")
    good, none = {}, []
    for run in runs:
        number = int(run.name.rsplit("_", 1)[1])
        log = run / "command.log"
        levels = sample_levels(log.read_text()) if log.is_file() else None
        if levels is None:
            none.append(number)
        else:
            good[number] = levels
    if not good:
        raise ValueError(f"{folder}: no sample gave its levels (samples {none})")
    return good, none


def worst(good, key):
    """(|offset| largest, its sample, least, greatest) over the samples at one level."""
    values = {s: levels[key] for s, levels in good.items()}
    sample = max(values, key=lambda s: abs(values[s]))
    return abs(values[sample]), sample, min(values.values()), max(values.values())


def table(good, none, run):
    lines = [f"Figures of {run}: {len(good)} samples with every level"
             + (f"; samples without: {', '.join(map(str, none))}" if none else "") + ".", "",
             "| VCTL (V) | high range: worst \\|offset\\| (mV), sample | spread (mV) | low range: worst \\|offset\\| (mV),"
             " sample | spread (mV) |", "|---|---|---|---|---|"]
    for v in STEPS:
        hi, lo = worst(good, (1, v)), worst(good, (0, v))
        lines.append(f"| {v:.1f} | {hi[0]:.3f} (s{hi[1]}) | {hi[2]:.3f} to {hi[3]:.3f} | {lo[0]:.3f} (s{lo[1]}) |"
                     f" {lo[2]:.3f} to {lo[3]:.3f} |")
    return "\n".join(lines)


def type_into(path, text):
    doc = path.read_text()
    if doc.count(BEGIN) != 1 or doc.count(END) != 1:
        raise ValueError(f"{path}: expected one pair of offset-vctl table markers")
    head, rest = doc.split(BEGIN)
    _, tail = rest.split(END)
    path.write_text(head + BEGIN + "\n" + text + "\n" + END + tail)


def plot(good, png, run):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(1, 2, figsize=(8, 3.2), sharey=True)
    for ax, r, title in ((axes[0], 1, "high range"), (axes[1], 0, "low range")):
        for levels in good.values():
            ax.plot(STEPS, [levels[(r, v)] for v in STEPS], color="tab:blue", lw=0.7, alpha=0.6)
        ax.axhline(0, color="k", lw=0.5)
        ax.set_title(title, fontsize=9)
        ax.set_xlabel("VCTL (V)")
        ax.grid(alpha=0.3)
    axes[0].set_ylabel("trimmed output offset (mV)")
    fig.suptitle(f"Trimmed offset against VCTL, {len(good)} mismatch samples, tt ({run})", fontsize=8)
    fig.tight_layout()
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(png, dpi=80)


def main(argv):
    if len(argv) != 4:
        print("usage: offset_vctl_plot.py RUN_FOLDER PNG RUN", file=sys.stderr)
        return 2
    try:
        good, none = read(argv[1])
        text = table(good, none, argv[3])
        type_into(DATASHEET, text)
        plot(good, argv[2], argv[3])
    except (ValueError, OSError) as error:
        print(f"offset_vctl_plot: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
