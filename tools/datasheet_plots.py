# =====================================================================================================================
# datasheet_plots.py: the datasheet's curves from recorded runs
# =====================================================================================================================
# make datasheet-plots runs the benches into build/datasheet/ and then this script; each plot names its run.

import sys
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
from elmva import model_fit, model_runs, offset_bench  # noqa: E402

RUNS = ROOT / "build" / "datasheet"
PLOTS = ROOT / "doc" / "plots"
TEMPS = (("tt_cold", "-40 C"), ("tt", "27 C"), ("tt_hot", "85 C"))
SIZE, DPI = (6.0, 3.6), 100


class PlotError(RuntimeError):
    pass


# ---- readers -------------------------------------------------------------------------------------------------------

def numbers(path, columns):
    """Rows of `columns` numbers from a table a bench wrote (the model fit's reader); anything else fails."""
    try:
        return model_fit.table(path, columns)
    except model_fit.FitError as error:
        raise PlotError(f"{path}: {error}: run make datasheet-plots") from None


def gain_curve(corner):
    """(range, VCTL, gain dB, real part) rows of the curves bench at a corner."""
    rows = numbers(RUNS / f"curves_{corner}" / "curve_gain.txt", 4)
    if len(rows) != 50:
        raise PlotError(f"curves {corner}: {len(rows)} of 50 gain points")
    return rows


def sweeps(corner):
    """The four frequency sweeps (high 1.2 V, high 0.7 V, low 1.2 V, low 0.7 V) of the curves bench."""
    rows = numbers(RUNS / f"curves_{corner}" / "curve_freq.txt", 2)
    starts = [0] + [k for k in range(1, len(rows)) if rows[k, 0] < rows[k - 1, 0]] + [len(rows)]
    if len(starts) != 5:
        raise PlotError(f"curves {corner}: {len(starts) - 1} frequency sweeps, not 4")
    return [rows[a:b] for a, b in zip(starts, starts[1:])]


def figures(path, names):
    """The figures a bench printed as 'name = value', each exactly once (the offset bench's reader)."""
    try:
        text = path.read_text()
        return [offset_bench.value(text, name) for name in names]
    except (OSError, offset_bench.BenchError) as error:
        raise PlotError(f"{path}: {error}: run make datasheet-plots") from None


def offsets():
    """{corner: (raw, trimmed)} in mV from the offset bench's mismatch samples (30 a corner)."""
    found = {}
    for log in sorted((RUNS / "offset").glob("*_sample_*/command.log")):
        corner = log.parent.name.rsplit("_sample_", 1)[0]
        found.setdefault(corner, []).append(figures(log, ("vos_raw_mv", "vos_trim_mv")))
    if not found:
        raise PlotError(f"no offset samples under {RUNS / 'offset'}: run make datasheet-plots")
    for corner, rows in found.items():
        if len(rows) != 30:
            raise PlotError(f"offset {corner}: {len(rows)} of 30 samples")
    return {corner: np.array(rows).T for corner, rows in found.items()}


# ---- plots ---------------------------------------------------------------------------------------------------------

def plot_gain_vctl():
    fig, ax = plt.subplots(figsize=SIZE, dpi=DPI)
    for (corner, label), style in zip(TEMPS, (":", "-", "--")):
        rows = gain_curve(corner)
        for rng, colour, name in ((1, "C0", "high"), (0, "C1", "low")):
            part = rows[rows[:, 0] == rng]
            ax.plot(part[:, 1], part[:, 2], style, color=colour, label=f"{name} range, {label}")
    ax.set_xlabel("VCTL (V)")
    ax.set_ylabel("gain at 10 MHz (dB)")
    ax.set_title("Gain against VCTL, tt, 3.3 V (schematic, core extracted)", fontsize=9)
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=7, ncol=2)
    save(fig, "gain_vctl.png")


def plot_frequency():
    fig, ax = plt.subplots(figsize=SIZE, dpi=DPI)
    labels = ("high range, VCTL 1.2 V", "high range, VCTL 0.7 V", "low range, VCTL 1.2 V", "low range, VCTL 0.7 V")
    for sweep, label in zip(sweeps("tt"), labels):
        ax.semilogx(sweep[:, 0] / 1e6, sweep[:, 1], label=label)
    ax.set_xlabel("frequency (MHz)")
    ax.set_ylabel("gain (dB)")
    ax.set_title("Frequency response, tt, 3.3 V, 27 C (schematic, core extracted)", fontsize=9)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=7)
    save(fig, "frequency.png")


def plot_offset():
    data = offsets()
    fig, ax = plt.subplots(figsize=SIZE, dpi=DPI)
    for k, (corner, (raw, trimmed)) in enumerate(sorted(data.items())):
        ax.plot(raw, np.abs(trimmed), "o", color=f"C{k}", ms=4,
                label=f"{corner}: sigma before {np.std(raw, ddof=1):.2f} mV, worst after {np.max(np.abs(trimmed)):.2f} mV")
    ax.axhline(8.0, color="k", lw=0.8, ls="--")
    ax.text(ax.get_xlim()[0], 8.2, " limit 8 mV", fontsize=7)
    ax.set_xlabel("output offset before trim, code 0 (mV)")
    ax.set_ylabel("|offset| after trim (mV)")
    ax.set_title("Offset over 30 mismatch samples a corner, VCTL 1.2 V, high range (core extracted)", fontsize=9)
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=7)
    save(fig, "offset_trim.png")


def plot_hd3():
    """HD3 against output level on the model with the tt fit, beside the transistors' 1 Vpp figures of the hd3 bench."""
    try:
        params, _ = model_runs.load_fit(ROOT / "build" / "model" / "fit_tt.json")
    except model_runs.RunError as error:
        raise PlotError(f"{error}: run make model-fit") from None
    points = transistor_hd3()
    fig, ax = plt.subplots(figsize=SIZE, dpi=DPI)
    for rng, colour, name in (("hi", "C0", "high"), ("lo", "C1", "low")):
        sweep = model_runs.hd3_sweep(params, rng=rng)
        ax.plot(sweep["out_vpp"], sweep["hd3_dbc"], "-", color=colour, label=f"{name} range, model")
        ax.plot([1.0], [points[rng]], "o", color=colour, label=f"{name} range, transistors ({points[rng]:.1f} dBc)")
    ax.axhline(-40.0, color="k", lw=0.8, ls="--")
    ax.text(0.1, -38.5, " limit -40 dBc at 1 Vpp", fontsize=7)
    ax.set_xscale("log")
    ax.set_xlabel("differential output (Vpp)")
    ax.set_ylabel("HD3 at 10 MHz (dBc)")
    ax.set_title("HD3 against level, VCTL 1.2 V, tt, 3.3 V, 27 C: model (tt fit), points hd3 bench", fontsize=9)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=7)
    save(fig, "hd3_level.png")


def transistor_hd3():
    """{range: HD3 dBc at 1 Vpp} from the hd3 bench's tt run copied to build/datasheet/hd3_tt."""
    hi, lo = figures(RUNS / "hd3_tt" / "post.log", ("hd3_hi_dbc", "hd3_lo_dbc"))
    return {"hi": hi, "lo": lo}


def save(fig, name):
    fig.tight_layout()
    PLOTS.mkdir(parents=True, exist_ok=True)
    fig.savefig(PLOTS / name)
    plt.close(fig)
    print(f"wrote doc/plots/{name}")


def main():
    try:
        plot_gain_vctl()
        plot_frequency()
        plot_offset()
        plot_hd3()
    except PlotError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
