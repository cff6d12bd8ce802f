# ===================================================================================================================
# model_runs.py: long records on the Verilog-A model
# ===================================================================================================================
import datetime
import json
import math
import sys
import tempfile
from pathlib import Path

import numpy as np

from . import model_bench, model_fit
from .measure import MeasureError, read_values
from .model_bench import MODEL_KEYS, RANGES, code_levels, model_card, osdi_path
from .trim import TrimError, trim_code

ROOT = Path(__file__).resolve().parents[2]
FREQ = 10e6                                           # Hz, the specification's test frequency
LEVELS_VPP = np.array([0.1, 0.2, 0.3, 0.5, 0.7, 1.0, 1.2, 1.5, 1.7, 2.0])   # differential output, Vpp
TONES = (9.9e6, 10.1e6)                               # Hz, two-tone pair; common period 10 us
TONE_VPP = np.array([0.125, 0.25, 0.5])               # each tone's differential output, Vpp
VOS0_MV = np.arange(-40.0, 40.1, 5.0)                 # untrimmed output offsets of the calibration record, mV
NAMES = {"hi": "high", "lo": "low"}
STEP = 0.25e-9                                        # s, largest transient step


HEADER = ("# ELMVA model records\n\nWritten by `make model-linearity`, `make model-spectrum` and `make model-trim` "
          "(python/elmva/model_runs.py); each target rewrites its own section. Records too long for CI, run on the "
          "Verilog-A model (model/elmva.va) with the parameters that the model bench fitted at typical.\n")


class RunError(RuntimeError):
    pass


# ---- fit file --------------------------------------------------------------------------------------------------

def load_fit(path):
    """The parameters and the record of a model bench fit file (fit.json); refuses a missing or partial file."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: no fit file (make model-fit writes build/model/fit_tt.json)")
    try:
        record = json.loads(path.read_text())
        params = {k: float(record["params"][k]) for k in MODEL_KEYS}
    except (ValueError, KeyError, TypeError) as error:
        raise RunError(f"{path}: not a model fit file ({error})") from None
    if not all(math.isfinite(v) for v in params.values()):
        raise RunError(f"{path}: a parameter is not a finite number")
    return params, record


# ---- spectra ---------------------------------------------------------------------------------------------------

def uniform(t, v, start, stop, n):
    """v(t) on n equal steps over [start, stop), end excluded (a whole number of periods)."""
    grid = start + (stop - start) * np.arange(n) / n
    if t[0] > start or t[-1] < stop - (stop - start) / n:
        raise RunError("the transient does not cover the analysis window")
    return np.interp(grid, t, v)


def amplitudes(samples):
    """Peak amplitude of every bin of a record of a whole number of periods (rectangular window)."""
    spectrum = np.abs(np.fft.rfft(samples)) * 2.0 / len(samples)
    spectrum[0] /= 2.0
    return spectrum


def harmonics(samples, periods):
    """Fundamental and third harmonic amplitudes of a record holding `periods` whole periods."""
    a = amplitudes(samples)
    if 3 * periods >= len(a):
        raise RunError("too few samples for the third harmonic")
    return a[periods], a[3 * periods]


# ---- decks -----------------------------------------------------------------------------------------------------

def instance(k, rng, sp, sn):
    """One model on its own fixture (two 50 ohm, 100 pF coupling, 2 kohm and 0.5 pF each output).

    sp, sn: the source values of each side, in series where there are several (two tones).
    """
    lines = [f"NDUT{k} inp{k} inn{k} outp{k} outn{k} vctl rng_{rng} zero zero zero zero zero elmva_fit",
             f"RSP{k} sp{k}_0 ap{k} 50", f"RSN{k} sn{k}_0 an{k} 50",
             f"CCP{k} ap{k} inp{k} 100p", f"CCN{k} an{k} inn{k} 100p",
             f"RLP{k} outp{k} 0 2k", f"RLN{k} outn{k} 0 2k", f"CLP{k} outp{k} 0 0.5p", f"CLN{k} outn{k} 0 0.5p"]
    for side, values in (("sp", sp), ("sn", sn)):
        for j, value in enumerate(values):
            low = "0" if j == len(values) - 1 else f"{side}{k}_{j + 1}"
            lines.append(f"V{side.upper()}{k}_{j} {side}{k}_{j} {low} {value}")
    return lines


def common(params, temp, vctl, vddd=1.2):
    return [f".temp {temp:g}", model_card(params),
            f"VCTL vctl 0 {vctl:g}", f"VRHI rng_hi 0 {vddd:g}", "VRLO rng_lo 0 0", "VZERO zero 0 0",
            ".options reltol=1e-6 abstol=1e-14 vntol=1e-10 method=gear maxord=2"]


def run(folder, name, lines):
    """The model bench's runner on a deck of lines; its failure is this record's."""
    try:
        model_bench.run(folder, name, "\n".join(lines + [".end", ""]))
    except model_bench.BenchError as error:
        raise RunError(str(error)) from None


def read(path, columns):
    """The model fit's wrdata reader; its failure is this record's."""
    try:
        return model_fit.table(path, columns)
    except model_fit.FitError as error:
        raise RunError(f"{path}: {error}") from None


def small_signal(params, folder, temp, vctl):
    """|V(OUT)/V(IN pins)| and |V(IN pins)/V(SP, SN)| at FREQ for each range, from an ac run of the model."""
    lines = [f"* ELMVA model: small-signal gain (written by python/elmva/model_runs.py)", *common(params, temp, vctl)]
    for k, rng in enumerate(RANGES):
        lines += instance(k, rng, ["dc 0 ac 0.5"], ["dc 0 ac 0.5 180"])
    lines += [".control", f"pre_osdi {osdi_path()}", ".endc", ".control", "set wr_singlescale", f"ac lin 1 {FREQ:g} {FREQ:g}"]
    lines += [f"let g{k} = abs((v(outp{k}) - v(outn{k})) / (v(inp{k}) - v(inn{k})))" for k in range(len(RANGES))]
    lines += [f"let a{k} = abs(v(inp{k}) - v(inn{k}))" for k in range(len(RANGES))]
    names = " ".join(f"g{k} a{k}" for k in range(len(RANGES)))
    lines += [f"wrdata small.dat {names}", ".endc"]
    run(folder, "small", lines)
    row = read(Path(folder) / "small.dat", 1 + 2 * len(RANGES))[0]
    return {rng: (row[1 + 2 * k], row[2 + 2 * k]) for k, rng in enumerate(RANGES)}


def hd3_sweep(params, rng="hi", levels_vpp=LEVELS_VPP, vctl=1.2, temp=27.0, periods=10, settle=40):
    """HD3 and gain compression of the model against the differential output level at FREQ.

    Each level drives the input so that the small-signal gain would give that output. Returns a dict of arrays:
    level_vpp (asked), out_vpp (fundamental, peak to peak), hd3_dbc, comp_db (gain at the level against small signal).
    """
    levels = np.asarray(levels_vpp, float)
    with tempfile.TemporaryDirectory(prefix="elmva_hd3_") as folder:
        gain, att = small_signal(params, folder, temp, vctl)[rng]
        lines = [f"* ELMVA model: HD3 against output level (written by python/elmva/model_runs.py)",
                 *common(params, temp, vctl)]
        for k, level in enumerate(levels):
            amp = level / 2.0 / gain / att / 2.0          # each side's source amplitude, V peak
            lines += instance(k, rng, [f"sin(0 {amp:.9g} {FREQ:g})"], [f"sin(0 {-amp:.9g} {FREQ:g})"])
        stop = (settle + periods) / FREQ
        vectors = " ".join(f"v(inp{k})-v(inn{k}) v(outp{k})-v(outn{k})" for k in range(len(levels)))
        lines += [".control", f"pre_osdi {osdi_path()}", ".endc",
                  ".control", "set wr_singlescale", f"tran {STEP:g} {stop:g} 0 {STEP:g}",
                  f"wrdata hd3.dat {vectors}", ".endc"]
        run(folder, "hd3", lines)
        data = read(Path(folder) / "hd3.dat", 1 + 2 * len(levels))
    t, n = data[:, 0], periods * 200
    out_vpp, hd3, comp = [], [], []
    for k in range(len(levels)):
        vin = uniform(t, data[:, 1 + 2 * k], settle / FREQ, stop, n)
        vout = uniform(t, data[:, 2 + 2 * k], settle / FREQ, stop, n)
        i1, _ = harmonics(vin, periods)
        o1, o3 = harmonics(vout, periods)
        out_vpp.append(2 * o1)
        hd3.append(20 * math.log10(o3 / o1))
        comp.append(20 * math.log10(o1 / i1 / gain))
    return dict(level_vpp=levels, out_vpp=np.array(out_vpp), hd3_dbc=np.array(hd3), comp_db=np.array(comp))


def im3_two_tone(params, rng="hi", tone_vpp=TONE_VPP, vctl=1.2, temp=27.0, record=2, settle=4e-6):
    """Two tones (TONES) of equal output level: IM3 (worse of 2 f1 - f2 and 2 f2 - f1) against each tone's level.

    The analysis window holds `record` common periods (10 us each); returns a dict of arrays and the spectrum of
    the largest level (frequencies, amplitudes in dB against one tone).
    """
    f1, f2 = TONES
    base = math.gcd(int(round(f1)), int(round(f2)))
    period = 1.0 / base
    levels = np.asarray(tone_vpp, float)
    with tempfile.TemporaryDirectory(prefix="elmva_im3_") as folder:
        gain, att = small_signal(params, folder, temp, vctl)[rng]
        lines = [f"* ELMVA model: two-tone IM3 (written by python/elmva/model_runs.py)", *common(params, temp, vctl)]
        for k, level in enumerate(levels):
            amp = level / 2.0 / gain / att / 2.0
            lines += instance(k, rng, [f"sin(0 {amp:.9g} {f:g})" for f in TONES],
                              [f"sin(0 {-amp:.9g} {f:g})" for f in TONES])
        stop = settle + record * period
        vectors = " ".join(f"v(outp{k})-v(outn{k})" for k in range(len(levels)))
        lines += [".control", f"pre_osdi {osdi_path()}", ".endc",
                  ".control", "set wr_singlescale", f"tran {STEP:g} {stop:g} 0 {STEP:g}",
                  f"wrdata im3.dat {vectors}", ".endc"]
        run(folder, "im3", lines)
        data = read(Path(folder) / "im3.dat", 1 + len(levels))
    n = int(round(record * period / 1e-9))                # 1 ns grid: Nyquist 500 MHz
    bins = {f: int(round(f * record * period)) for f in (f1, f2, 2 * f1 - f2, 2 * f2 - f1)}
    im3, tone = [], []
    spectrum = None
    for k in range(len(levels)):
        a = amplitudes(uniform(data[:, 0], data[:, 1 + k], settle, stop, n))
        main = 0.5 * (a[bins[f1]] + a[bins[f2]])
        tone.append(2 * main)
        im3.append(20 * math.log10(max(a[bins[2 * f1 - f2]], a[bins[2 * f2 - f1]]) / main))
        spectrum = (np.arange(len(a)) / (record * period), 20 * np.log10(np.maximum(a, 1e-15) / main))
    im3 = np.array(im3)
    tone = np.array(tone)
    oip3 = tone * 10 ** (-im3 / 40.0)                      # third-order intercept, differential Vpp
    return dict(tone_vpp=levels, out_tone_vpp=tone, im3_dbc=im3, oip3_vpp=oip3, spectrum=spectrum)


def offsets_mv(params, vos0_mv, codes, temp=27.0):
    """V(OUTP) - V(OUTN) in mV from the model's operating point, one instance for each untrimmed offset and code."""
    with tempfile.TemporaryDirectory(prefix="elmva_trim_") as folder:
        lines = [f"* ELMVA model: output offset against the trim code (written by python/elmva/model_runs.py)",
                 *common(params, temp, 1.2)]
        for k, (vos0, code) in enumerate(zip(vos0_mv, codes)):
            card = model_card({**params, "vos0": vos0 * 1e-3}, name=f"elmva_v{k}")
            pins = [f"{pin}_{k}" for pin in ("vts", "vtm3", "vtm2", "vtm1", "vtm0")]
            lines += [card, f"NDUT{k} inp{k} inn{k} outp{k} outn{k} vctl rng_hi {' '.join(pins)} elmva_v{k}",
                      f"RSP{k} inp{k} 0 1e12", f"RSN{k} inn{k} 0 1e12",
                      f"RLP{k} outp{k} 0 2k", f"RLN{k} outn{k} 0 2k"]
            lines += [f"V{pin}_{k} {pin}_{k} 0 {level:g}" for pin, level in code_levels(code, 1.2).items()]
        vectors = " ".join(f"v(outp{k})-v(outn{k})" for k in range(len(codes)))
        lines += [".control", f"pre_osdi {osdi_path()}", ".endc",
                  ".control", "op", f"print {vectors} > op.txt", ".endc"]
        run(folder, "trim", lines)
        return op_values(Path(folder) / "op.txt", len(codes)) * 1e3


def op_values(path, count):
    """The count values of ngspice's `print` of an operating point ('name = value' lines); else a failure."""
    try:
        values = [row[-1] for row in read_values(path, 3)]
    except MeasureError as error:
        raise RunError(f"operating point: {error}") from None
    if len(values) != count:
        raise RunError(f"operating point: {len(values)} of {count} values read")
    return np.array(values)


def trim_sweep(params, vos0_mv=VOS0_MV, temp=27.0):
    """The calibration on the model: read at code 0, the trim procedure's code, the offset left with that code."""
    raw = offsets_mv(params, vos0_mv, [0] * len(vos0_mv), temp)
    trims = [trim_code(v) for v in raw]
    left = offsets_mv(params, vos0_mv, [t.code for t in trims], temp)
    return dict(vos0_mv=np.asarray(vos0_mv, float), raw_mv=raw, code=np.array([t.code for t in trims]),
                predicted_mv=np.array([t.residual_mv for t in trims]), left_mv=left,
                beyond=np.array([t.beyond_range for t in trims]))


# ---- records ---------------------------------------------------------------------------------------------------

def source_line(record, fit_path):
    figures = record.get("figures", {})
    return (f"Parameters: {fit_path} (corner {record.get('corner', '?')}, {record.get('vdd', '?')} V, "
            f"{record.get('temp', '?')} C), written by `make model-fit` from the model bench's run "
            f"(`signoff sim signoff/elmva.toml model --corner tt --samples 0`, model.gain_err_db = "
            f"{figures.get('gain_err_db', float('nan')):.3f} dB in that run).")


def replace_section(doc, tag, text):
    """Puts text between <!-- tag --> and <!-- /tag --> in the records file, making the file or the section."""
    doc = Path(doc)
    begin, end = f"<!-- {tag} -->", f"<!-- /{tag} -->"
    old = doc.read_text() if doc.is_file() else HEADER
    block = f"{begin}\n{text.rstrip()}\n{end}"
    if begin in old and end in old:
        new = old[:old.index(begin)] + block + old[old.index(end) + len(end):]
    else:
        new = old.rstrip() + "\n\n" + block + "\n"
    doc.write_text(new if new.endswith("\n") else new + "\n")


def range_rows(levels, level_format, results, columns):
    """Table rows: the level, then each range's columns (key, format) at that level; 'failed' where a range failed."""
    rows = []
    for k, level in enumerate(levels):
        cells = []
        for rng in RANGES:
            r = results.get(rng)
            cells += [form.format(r[key][k]) for key, form in columns] if r else ["failed"] * len(columns)
        rows.append(f"| {level_format.format(level)} | " + " | ".join(cells) + " |")
    return rows


def each_range(run_one, fit_path):
    """The fit file's record, the time, and run_one(params, range) for each range; a range that fails is listed."""
    params, record = load_fit(fit_path)
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    results, failures = {}, []
    for rng in RANGES:
        try:
            results[rng] = run_one(params, rng, temp=record.get("temp", 27.0))
        except RunError as error:
            failures.append(f"{NAMES[rng]} range: {error}")
    return record, stamp, results, failures


def linearity_record(fit_path, doc):
    record, stamp, results, failures = each_range(hd3_sweep, fit_path)
    rows = range_rows(LEVELS_VPP, "{:.1f}", results,
                      (("out_vpp", "{:.3f}"), ("hd3_dbc", "{:.1f}"), ("comp_db", "{:.3f}")))
    text = [f"## Linearity: HD3 and gain compression against output level (`make model-linearity`)", "",
            f"Run {stamp}. {source_line(record, fit_path)}",
            f"Model at VCTL 1.2 V (maximum gain), {FREQ / 1e6:g} MHz, each output 2 kohm and 0.5 pF, 100 ohm "
            "source with 100 pF coupling; a transient of 50 periods, Fourier of the last 10 (200 points a "
            "period). Compression: the gain at the level against the small-signal gain of an ac run. The model's "
            "third-order term is the gain cell's DC transfer (the model bench's core block); the output stage's "
            "and the dynamic terms are not in it.", "",
            "| output asked (Vpp) | high: output (Vpp) | high: HD3 (dBc) | high: compression (dB) | "
            "low: output (Vpp) | low: HD3 (dBc) | low: compression (dB) |",
            "|---|---|---|---|---|---|---|", *rows, ""]
    for rng in RANGES:
        r = results.get(rng)
        if r is not None:
            at1 = float(np.interp(1.0, r["out_vpp"], r["hd3_dbc"]))
            text.append(f"- {NAMES[rng]} range: HD3 at 1 Vpp {at1:.1f} dBc (limit -40 dBc, stretch -50 dBc); "
                        f"compression at 2 Vpp asked {r['comp_db'][-1]:.2f} dB.")
    text.append("- Failures: " + ("; ".join(failures) if failures else "none."))
    replace_section(doc, "model-linearity", "\n".join(text))
    return results, failures


def spectrum_record(fit_path, doc, png=None):
    record, stamp, results, failures = each_range(im3_two_tone, fit_path)
    rows = range_rows(TONE_VPP, "{:.3f}", results,
                      (("out_tone_vpp", "{:.3f}"), ("im3_dbc", "{:.1f}"), ("oip3_vpp", "{:.2f}")))
    f1, f2 = TONES
    text = [f"## Two-tone spectrum: IM3 (`make model-spectrum`)", "",
            f"Run {stamp}. {source_line(record, fit_path)}",
            f"Model at VCTL 1.2 V, tones {f1 / 1e6:g} and {f2 / 1e6:g} MHz of equal output level, each output 2 kohm "
            "and 0.5 pF, 100 ohm source with 100 pF coupling; a transient of 24 us, Fourier of the last 20 us (two "
            "common periods, 50 kHz bins, 1 ns grid). IM3: the larger of 2 f1 - f2 and 2 f2 - f1 against one tone; OIP3: the tone level "
            "extrapolated at 3:1 to where IM3 would equal it (differential Vpp).", "",
            "| each tone asked (Vpp) | high: tone (Vpp) | high: IM3 (dBc) | high: OIP3 (Vpp) | "
            "low: tone (Vpp) | low: IM3 (dBc) | low: OIP3 (Vpp) |",
            "|---|---|---|---|---|---|---|", *rows, ""]
    if png and "hi" in results:
        try:
            draw_spectrum(results["hi"]["spectrum"], png)
            text += [f"![Two-tone output spectrum of the model, high range, largest level]({Path(png).name})", ""]
        except ImportError:
            failures.append("matplotlib missing: no spectrum plot")
    text.append("- Failures: " + ("; ".join(failures) if failures else "none."))
    replace_section(doc, "model-spectrum", "\n".join(text))
    return results, failures


def trim_record(fit_path, doc, limit_mv=8.0):
    params, record = load_fit(fit_path)
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    failures = []
    try:
        r = trim_sweep(params, temp=record.get("temp", 27.0))
    except (RunError, TrimError, model_bench.BenchError) as error:
        r, failures = None, [str(error)]
    rows = []
    if r is not None:
        for k in range(len(r["vos0_mv"])):
            note = "beyond the trim range: end code" if r["beyond"][k] else ""
            rows.append(f"| {r['vos0_mv'][k]:+.1f} | {r['raw_mv'][k]:+.3f} | {r['code'][k]:+d} | "
                        f"{r['predicted_mv'][k]:+.3f} | {r['left_mv'][k]:+.3f} | {note} |")
            if not r["beyond"][k] and abs(r["left_mv"][k]) > limit_mv:
                failures.append(f"{r['vos0_mv'][k]:+.1f} mV leaves {r['left_mv'][k]:+.3f} mV")
    text = ["## Calibration: the trim procedure on the model (`make model-trim`)", "",
            f"Run {stamp}. {source_line(record, fit_path)}",
            "Model at VCTL 1.2 V, high range, inputs open, each output 2 kohm; its untrimmed output offset vos0 set "
            "from -40 to +40 mV. Each row: the offset read at code 0, the code the trim procedure (python/elmva/"
            "trim.py, on the dac bench's measured transfer at tt) returns, the offset it predicts, and the offset "
            "the model shows with that code. The model's DAC is one fitted step; the procedure's transfer is the "
            "transistors' own, so the difference between the last two columns is the model's step against the "
            "measured codes.", "",
            "| vos0 (mV) | read at code 0 (mV) | code | predicted (mV) | with the code (mV) | note |",
            "|---|---|---|---|---|---|", *rows, ""]
    if r is not None:
        inside = ~r["beyond"]
        text.append(f"- Within the trim range: largest offset left {np.max(np.abs(r['left_mv'][inside])):.3f} mV "
                    f"(limit {limit_mv:g} mV), largest difference from the prediction "
                    f"{np.max(np.abs(r['left_mv'] - r['predicted_mv'])):.3f} mV.")
    text.append("- Failures: " + ("; ".join(failures) if failures else "none."))
    replace_section(doc, "model-trim", "\n".join(text))
    return r, failures


def draw_spectrum(spectrum, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    f, a = spectrum
    keep = (f > 9.0e6) & (f < 11.0e6)
    fig, ax = plt.subplots(figsize=(6, 3), dpi=100)
    ax.plot(f[keep] / 1e6, a[keep], lw=0.8)
    ax.set_xlabel("frequency (MHz)")
    ax.set_ylabel("dB against one tone")
    ax.set_ylim(-140, 5)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(png)
    plt.close(fig)


def main(argv):
    if len(argv) != 3 or argv[0] not in ("linearity", "spectrum", "trim"):
        print("usage: python3 -m elmva.model_runs linearity|spectrum|trim FIT_JSON RECORDS_MD", file=sys.stderr)
        return 2
    what, fit_path, doc = argv
    try:
        if what == "linearity":
            _, failures = linearity_record(fit_path, doc)
        elif what == "trim":
            _, failures = trim_record(fit_path, doc)
        else:
            _, failures = spectrum_record(fit_path, doc, png=Path(doc).parent / "model_im3.png")
    except (RunError, TrimError, model_bench.BenchError) as error:
        print(f"model_runs: {error}", file=sys.stderr)
        return 1
    print(Path(doc).read_text())
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
