# ===================================================================================================================
# model_bench.py: command bench model, fit and agreement
# ===================================================================================================================
import hashlib
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from .model_fit import (DB, FitError, check, fit_buffer, fit_control, fit_cubic, fit_pole, fit_quad, fit_step,
                        gain_error, table)

ROOT = Path(__file__).resolve().parents[2]
OSDI = ROOT / "build" / "model" / "elmva.osdi"
SOURCE = ROOT / "model" / "elmva.va"
STAMP = ROOT / "build" / "model" / "elmva.va.sha256"    # written by `make model` beside the compiled model

K_Q = 8.617333262e-5           # Boltzmann constant over the electron charge, V/K
SPAN = np.round(np.arange(0.0, 1.2001, 0.05), 3)        # VCTL points of the agreement, V
CODES = (-15, -8, -1, 0, 1, 8, 15)                     # trim codes of the DAC fit
RLOAD = 2e3                                             # each output's load, ohm (architecture, Rows)
RIN_PROBE = 10e-6                                       # current drawn from INP to read the input resistance, A
TAIL_DROP = 1.75                                        # quad tail level below VCC while the control block runs alone, V
RANGES = {"hi": 1, "lo": 0}
CORE_SPAN = {"hi": 0.1, "lo": 1.0}                      # DC input sweep, V: x up to about 0.7
CORE_STEP = {"hi": 0.005, "lo": 0.05}
CORE_DELTA = {"hi": 0.002, "lo": 0.02}                  # small input for gm against VCTL, V


class BenchError(RuntimeError):
    pass


# ---- running ngspice ----------------------------------------------------------------------------------------------

def environment(name):
    value = os.environ.get(name)
    if value is None or value == "":
        raise BenchError(f"{name} is not set (this command runs under signoff)")
    return value


def run(folder, name, text):
    """Writes and runs one deck; a non-zero exit or an error line in its log is a failed simulation."""
    for old in Path(folder).glob(f"{name}*.dat"):
        old.unlink()
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?mi)^\s*error|simulation\(s\) aborted|timestep too small", log):
        raise BenchError(f"ngspice failed on {path} (see {name}.log)")
    return log


def run_klu_first(folder, name, text):
    """A deck that starts from operating points, with KLU first: after an operating point the sparse solver keeps an
    ordering of about nine times the fill-ins (the gain cell's sweeps at tt 7 s against 49 s, every current the same
    to 1e-12 A); where KLU stops, the deck once more with the configuration's sparse solver (design notes, "CI time
    with every block drawn"). The control block's deck stays on the sparse solver (KLU: a singular matrix)."""
    lines = text.split("\n")
    try:
        return run(folder, f"{name}_klu", "\n".join(lines[:3] + [".options klu"] + lines[3:]))
    except BenchError:
        return run(folder, name, text)


def head(title, header, netlist):
    return [f"* ELMVA model bench: {title} (written by python/elmva/model_bench.py)",
            f'.include "{header}"', f'.include "{netlist}"']


# ---- block decks -------------------------------------------------------------------------------------------------

def ctl_deck(header, netlist, vdd):
    return "\n".join(head("control block alone, tails held at the quad's level", header, netlist) + [
        "VCC VCC 0 {vdd}",
        "Xbias VCC VCC 0 INP INN VBN VCREF VCLMP VCC 0 elmva_bias",
        "Xctl VCC VCTL VCREF VCLMP IY1 IY2 VBN VCC 0 0 elmva_ctl",
        f"VY1 IY1 0 {vdd - TAIL_DROP:.4f}",
        f"VY2 IY2 0 {vdd - TAIL_DROP:.4f}",
        "VCTL VCTL 0 0",
        f"IINP INP 0 {RIN_PROBE:g}",
        ".control",
        "set wr_singlescale",
        "dc vctl 0 1.2 0.01",
        "let iy1 = -i(vy1)",
        "let iy2 = -i(vy2)",
        "wrdata ctl.dat iy1 iy2 v(inn) v(inp)",
        ".endc", ".end", ""])


def buf_deck(header, netlist, iyn):
    return "\n".join(head("output buffer, quad collectors as current sinks", header, netlist) + [
        "VCC VCC 0 {vdd}",
        "Xbias VCC VCC 0 INP INN VBN VCREF VCLMP VCC 0 elmva_bias",
        "Xbuf VCC VCC IOP ION OUTP OUTN VBN VCC 0 0 elmva_buf",
        f"IP IOP 0 {iyn:.6e}",
        f"IN ION 0 {iyn:.6e}",
        "ID IOP ION 0",
        f"RLP OUTP 0 {RLOAD:g}",
        f"RLN OUTN 0 {RLOAD:g}",
        "CLP OUTP 0 0.5p",
        "CLN OUTN 0 0.5p",
        ".control",
        "set wr_singlescale",
        "dc id -100u 100u 10u",
        "wrdata buf_loaded.dat v(iop) v(ion) v(outp) v(outn)",
        "alter rlp = 1e9",
        "alter rln = 1e9",
        "dc id -100u 100u 10u",
        "wrdata buf_open.dat v(iop) v(ion) v(outp) v(outn)",
        ".endc", ".end", ""])


def on_span(data):
    """A VCTL sweep's rows in SPAN's order: the gain cell's sweeps run down from full control, 1.2 V, where the
    operating point is found (up from 0 V the DC sweep's first point lost it at slow_cold with every block drawn)."""
    data = data[np.argsort(data[:, 0])]
    if data.shape[0] != len(SPAN) or not np.allclose(data[:, 0], SPAN, rtol=0, atol=1e-6):
        raise FitError(f"VCTL sweep points {data[:, 0]} are not the span {SPAN}")
    return data


def core_deck(header, netlist, rng, vddd, viop):
    span, step, delta = CORE_SPAN[rng], CORE_STEP[rng], CORE_DELTA[rng]
    sweep = ["let dout = i(vop) - i(von)", "let iy1 = -i(va1)", "let iy2 = -i(va2)"]
    return "\n".join(head(f"gain cell with its control and range blocks, {rng} range", header, netlist) + [
        "VCC VCC 0 {vdd}",
        "VDDD VDDD 0 {vddd}",
        "Xbias VCC VCC 0 INP INN VBN VCREF VCLMP VCC 0 elmva_bias",
        "Xctl VCC VCTL VCREF VCLMP Y1 Y2 VBN VCC 0 0 elmva_ctl",
        "VA1 Y1 IY1 0",
        "VA2 Y2 IY2 0",
        "Xcore VCC INP INN CP CN KP KN T1H T2H T1L T2L IY1 IY2 IOP ION 0 elmva_core",
        "Xcas VCC INP INN CP CN KP KN VCC 0 elmva_cas",
        "Xrange T1H T2H T1L T2L RNG RNGB VBN 0 elmva_range",
        "Xls VCC VDDD 0 RANGE RNG RNGB elmva_ls",
        f"VRANGE RANGE 0 {vddd * RANGES[rng]:.4f}",
        f"VOP IOP 0 {viop:.5f}",
        f"VON ION 0 {viop:.5f}",
        "VD INP INN 0",
        "VCTL VCTL 0 1.2",
        ".control",
        "set wr_singlescale",
        f"dc vd {-span:g} {span:g} {step:g}",
        *sweep,
        f"wrdata core_{rng}_vd.dat dout iy1 iy2",
        f"alter vd dc = {delta:g}",
        "dc vctl 1.2 0 -0.05",
        *sweep,
        f"wrdata core_{rng}_p.dat dout iy1 iy2",
        f"alter vd dc = {-delta:g}",
        "dc vctl 1.2 0 -0.05",
        *sweep,
        f"wrdata core_{rng}_n.dat dout iy1 iy2",
        ".endc", ".end", ""])


def code_levels(code, vddd):
    """Source levels of TS, TM3..TM0 for a signed code, c = (TS ? -1 : 1) x TM."""
    if code != int(code) or not -15 <= code <= 15:
        raise BenchError(f"trim code {code} is not an integer in -15..15")
    magnitude = abs(int(code))
    return {"vts": vddd if code < 0 else 0.0,
            **{f"vtm{k}": vddd * ((magnitude >> k) & 1) for k in (3, 2, 1, 0)}}


def dac_deck(header, netlist, vddd, viop):
    lines = head("trim DAC with its level shifters, load nodes held", header, netlist) + [
        "VCC VCC 0 {vdd}",
        "VDDD VDDD 0 {vddd}",
        "Xbias VCC VCC 0 INP INN VBN VCREF VCLMP VCC 0 elmva_bias",
        "Xdac VCC S SB M3 M3B M2 M2B M1 M1B M0 M0B IOP ION VBN 0 elmva_dac",
        "Xls_s VCC VDDD 0 TS S SB elmva_ls",
        "Xls_m3 VCC VDDD 0 TM3 M3 M3B elmva_ls",
        "Xls_m2 VCC VDDD 0 TM2 M2 M2B elmva_ls",
        "Xls_m1 VCC VDDD 0 TM1 M1 M1B elmva_ls",
        "Xls_m0 VCC VDDD 0 TM0 M0 M0B elmva_ls",
        f"VOP IOP 0 {viop:.5f}",
        f"VON ION 0 {viop:.5f}",
        "VTS TS 0 0", "VTM3 TM3 0 0", "VTM2 TM2 0 0", "VTM1 TM1 0 0", "VTM0 TM0 0 0",
        ".control",
        "set wr_singlescale",
        "set appendwrite"]
    for code in CODES:
        lines += [f"alter {pin} dc = {level:g}" for pin, level in code_levels(code, vddd).items()]
        lines += ["op", "let dout = i(vop) - i(von)", "wrdata dac.dat dout"]
    return "\n".join(lines + [".endc", ".end", ""])


# ---- whole circuit and model over the span -------------------------------------------------------------------------

def span_lines(name, rng, vddd, wide):
    lines = [".control", "set wr_singlescale", "set appendwrite"]
    if wide:
        lines += ["ac dec 40 1e6 3e9", "let h = (v(outp) - v(outn)) / (v(inp) - v(inn))", f"wrdata {name}_wide.dat h"]
    for vc in SPAN:
        lines += [f"alter vctls dc = {vc:g}", "ac lin 1 10e6 10e6",
                  "let h = (v(outp) - v(outn)) / (v(inp) - v(inn))", f"wrdata {name}.dat h"]
    return lines + [".endc", ".end", ""]


def sources(rng, vddd):
    return [".param ccpl=100p",
            "VCC VCC 0 {vdd}",
            "VDDD VDDD 0 {vddd}",
            "VEN EN_S 0 {vddd}",
            "VSP SP 0 dc 0 ac 0.5",
            "VSN SN 0 dc 0 ac 0.5 180",
            "VCTLS VCTL_S 0 1.2",
            f"VRANGE RANGE_S 0 {vddd * RANGES[rng]:.4f}",
            "VTS TS_S 0 0", "VTM3 TM3_S 0 0", "VTM2 TM2_S 0 0", "VTM1 TM1_S 0 0", "VTM0 TM0_S 0 0"]


def whole_deck(header, netlist, rng, vddd):
    return "\n".join(head(f"whole circuit over the control span, {rng} range", header, netlist) + [
        f'.include "{ROOT / "spice" / "elmva.sp"}"',
        f'.include "{ROOT / "bench" / "fixture.inc"}"',
        *sources(rng, vddd)] + span_lines(f"whole_{rng}", rng, vddd, wide=(rng == "hi")))


MODEL_KEYS = ("v0", "vfs", "kcurv", "pend", "vcl", "kcl", "wcl", "kb", "wb", "dbf", "wdb", "tg", "iyfs", "vq", "a_hi", "a_lo",
              "a3_hi", "a3_lo", "zt", "fp", "vocm", "rout", "step", "vos0", "rin", "vicm")


def model_card(params, name="elmva_fit"):
    """The .model line of the Verilog-A model with the fitted parameters."""
    missing = [k for k in MODEL_KEYS if k not in params]
    if missing:
        raise BenchError(f"model parameters missing: {missing}")
    body = " ".join(f"{k}={params[k]:.9g}" for k in MODEL_KEYS)
    return f".model {name} elmva_va {body}"


def model_wrapper(params):
    """The model in the pins of the transistor-level elmva, so the same fixture drives both."""
    return [model_card(params),
            ".subckt elmva VCC VDDD VEE INP INN OUTP OUTN VCTL RANGE TS TM3 TM2 TM1 TM0 EN",
            "NVA INP INN OUTP OUTN VCTL RANGE TS TM3 TM2 TM1 TM0 EN elmva_fit",
            ".ends elmva"]


def osdi_path():
    """The compiled model; missing, or compiled from another source than model/elmva.va, is a failure."""
    if not OSDI.is_file():
        raise BenchError(f"{OSDI} is missing: run `make model`")
    if not STAMP.is_file():
        raise BenchError(f"{STAMP} is missing: run `make model`")
    digest = hashlib.sha256(SOURCE.read_bytes()).hexdigest()
    if STAMP.read_text().split()[0] != digest:
        raise BenchError(f"{OSDI} was compiled from another model/elmva.va: run `make model`")
    return OSDI


def model_deck(header, rng, vddd, params):
    return "\n".join([f"* ELMVA model bench: Verilog-A model over the control span, {rng} range "
                      "(written by python/elmva/model_bench.py)",
                      f'.include "{header}"',
                      *model_wrapper(params),
                      f'.include "{ROOT / "bench" / "fixture.inc"}"',
                      *sources(rng, vddd),
                      ".control", f"pre_osdi {osdi_path()}", ".endc"] + span_lines(f"model_{rng}", rng, vddd, False))


def gains(path):
    data = table(path, 3, rows=len(SPAN))
    if not np.allclose(data[:, 0], 10e6):
        raise FitError(f"{Path(path).name}: not at 10 MHz")
    return data[:, 1] + 1j * data[:, 2]


# ---- the fit ---------------------------------------------------------------------------------------------------

def control_law(folder, header, netlist, vdd, vddd, temp):
    """The control law at this corner from block simulations: the control block alone, the buffer (for the quad's
    collector level), the gain cell in both ranges (for the quad's degeneration vq) and the law's fit.

    Returns (parameters, notes, the buffer's loaded transimpedance, the quad's collector level).
    """
    a2 = 2.0 * K_Q * (temp + 273.15)
    p, notes = {}, {}

    # control block alone: tails against VCTL
    run(folder, "ctl", ctl_deck(header, netlist, vdd))
    ctl = table(folder / "ctl.dat", 5, rows=121)
    iyn_ctl = 0.5 * (ctl[-1, 1] + ctl[-1, 2])
    check("iyfs_ma", 2e3 * iyn_ctl, 1.0, 4.0)

    # output buffer: RL, transimpedance, output resistance and common mode
    run(folder, "buf", buf_deck(header, netlist, iyn_ctl))
    loaded = table(folder / "buf_loaded.dat", 5, rows=21)
    opened = table(folder / "buf_open.dat", 5, rows=21)
    di = loaded[:, 0]
    rl, zt_loaded, zt_open, rout = fit_buffer(di, loaded[:, 1] - loaded[:, 2], loaded[:, 3] - loaded[:, 4],
                                              opened[:, 3] - opened[:, 4], RLOAD)
    rest = int(np.argmin(np.abs(di)))
    viop = 0.5 * (loaded[rest, 1] + loaded[rest, 2])
    vocm_loaded = check("vocm_v", 0.5 * (loaded[rest, 3] + loaded[rest, 4]), 0.5, vdd)
    p["vocm"] = vocm_loaded * (RLOAD + rout) / RLOAD          # the common mode right at the specified load
    p.update(zt=zt_open, rout=rout)
    notes.update(rl_ohm=rl, zt_ohm=zt_loaded, rout_ohm=rout, viop_v=viop, vocm_loaded_v=vocm_loaded,
                 vocm_open_v=0.5 * (opened[rest, 3] + opened[rest, 4]))

    # gain cell with its control and range blocks: gm against VCTL, dc transfer at full control
    sweeps, cubic, iyfs_core = {}, {}, {}
    for rng in RANGES:
        run_klu_first(folder, f"core_{rng}", core_deck(header, netlist, rng, vddd, viop))
        vd = table(folder / f"core_{rng}_vd.dat", 4)
        c1, a3, rel = fit_cubic(vd[:, 0], vd[:, 1], 0.7 * CORE_SPAN[rng])
        cubic[rng] = (c1, a3, rel)
        plus = on_span(table(folder / f"core_{rng}_p.dat", 4, rows=len(SPAN)))
        minus = on_span(table(folder / f"core_{rng}_n.dat", 4, rows=len(SPAN)))
        gm = (plus[:, 1] - minus[:, 1]) / (2 * CORE_DELTA[rng])
        iy1, iy2 = 0.5 * (plus[:, 2] + minus[:, 2]), 0.5 * (plus[:, 3] + minus[:, 3])
        iyn = 0.5 * (iy1[-1] + iy2[-1])
        iyfs_core[rng] = 2 * iyn
        sweeps[rng] = (iy1 / iyn, iy2 / iyn, gm)
    g0, vq, quad_err = fit_quad(sweeps, a2)
    p["vq"] = check("vq_v", vq, 0.005, 0.5)
    for rng in RANGES:
        p[f"a_{rng}"] = iyfs_core[rng] / g0[rng]
        p[f"a3_{rng}"] = cubic[rng][1]
    check("a_hi_v", p["a_hi"], 0.05, 0.5)
    check("a_lo_v", p["a_lo"], 0.5, 5.0)
    notes.update(quad_err_db=quad_err, cubic_rel_hi=cubic["hi"][2], cubic_rel_lo=cubic["lo"][2])

    # control law, weighted as the quad's gain sees it
    law, iyn, law_err = fit_control(ctl[:, 0], ctl[:, 1], ctl[:, 2], vq, a2)
    p.update(law)
    p["iyfs"] = 2 * iyn
    check("v0_v", p["v0"], 0.0, 0.5)
    check("vfs_v", p["vfs"], 0.3, 1.5)
    check("vcl_v", p["vcl"], 0.05, 0.5)
    notes.update(law_err_db=law_err)

    # input: VICM at the undisturbed input, each input's resistance from the probe current on the other
    p["vicm"] = check("vicm_v", float(np.mean(ctl[:, 3])), 0.5, vdd)
    p["rin"] = check("rin_ohm", float(np.mean(ctl[:, 3] - ctl[:, 4])) / RIN_PROBE, 500.0, 50e3)
    return p, notes, zt_loaded, viop


def characterise(folder, header, netlist, vdd, vddd, temp):
    """Block simulations and fits: the model's parameters at this corner, and the fits' residuals."""
    p, notes, zt_loaded, viop = control_law(folder, header, netlist, vdd, vddd, temp)
    zt_open = p["zt"]

    # trim DAC: output step per code
    run(folder, "dac", dac_deck(header, netlist, vddd, viop))
    dac = table(folder / "dac.dat", 2, rows=len(CODES))
    step_loaded, dev = fit_step(CODES, zt_loaded * dac[:, 1])
    check("step_mv", 1e3 * step_loaded, 0.5, 6.0)
    p["step"] = step_loaded * zt_open / zt_loaded
    p["vos0"] = 0.0
    notes.update(step_mv=1e3 * step_loaded, step_dev=dev)

    return p, notes


def compare(folder, header, netlist, vddd, p):
    """The whole circuit and the model over the span in both ranges; the pole from the whole circuit's wide ac."""
    tr = {}
    for rng in RANGES:
        run_klu_first(folder, f"whole_{rng}", whole_deck(header, netlist, rng, vddd))
        tr[rng] = gains(folder / f"whole_{rng}.dat")
    wide = table(folder / "whole_hi_wide.dat", 3)
    fp, pole_err = fit_pole(wide[:, 0], np.hypot(wide[:, 1], wide[:, 2]))
    p["fp"] = check("pole_mhz", fp / 1e6, 50.0, 20000.0) * 1e6
    worst, mod = {}, {}
    for rng in RANGES:
        run(folder, f"model_{rng}", model_deck(header, rng, vddd, p))
        mod[rng] = gains(folder / f"model_{rng}.dat")
        worst[rng] = gain_error(SPAN, tr[rng], mod[rng])
    return tr, mod, worst, pole_err


def worst_of(worst):
    """The largest gain difference of the ranges {range: (dB, VCTL, sign flips)}, with its VCTL."""
    if not worst:
        raise BenchError("no range compared")
    return max(worst.values(), key=lambda w: w[0])


def law_figures(p, notes):
    """The control law's figures: null, full scale, clamp and the clamp's margin above the null."""
    return {"v0_v": p["v0"], "vfs_v": p["vfs"], "vcl_v": p["vcl"], "null_margin_mv": 1e3 * (p["vcl"] - p["v0"]),
            "law_err_db": notes["law_err_db"]}


def main(argv=None):
    """`model_bench` fits the whole model and compares it with the transistors; `model_bench law` fits the control
    law alone (the null margin at every corner, without the whole circuit's and the model's span runs)."""
    argv = sys.argv[1:] if argv is None else argv
    if argv not in ([], ["law"]):
        print("usage: python3 -m elmva.model_bench [law]", file=sys.stderr)
        return 2
    try:
        header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
        folder = Path(environment("SIGNOFF_DIR"))
        vdd, vddd, temp = (float(environment(n)) for n in ("SIGNOFF_VDD", "SIGNOFF_VDDD", "SIGNOFF_TEMP"))
        if argv == ["law"]:
            p, notes, _, _ = control_law(folder, header, netlist, vdd, vddd, temp)
            for name, number in law_figures(p, notes).items():
                print(f"{name} = {number:.6g}")
            return 0
        osdi_path()
        p, notes = characterise(folder, header, netlist, vdd, vddd, temp)
        tr, mod, worst, pole_err = compare(folder, header, netlist, vddd, p)
    except (BenchError, FitError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    err, where, _ = worst_of(worst)
    figures = {
        **law_figures(p, notes),
        "iyfs_ma": 1e3 * p["iyfs"], "vq_v": p["vq"], "a_hi_v": p["a_hi"], "a_lo_v": p["a_lo"],
        "a3_hi_v": p["a3_hi"], "a3_lo_v": p["a3_lo"], "rl_ohm": notes["rl_ohm"], "zt_ohm": notes["zt_ohm"],
        "rout_ohm": p["rout"], "vocm_v": notes["vocm_loaded_v"], "pole_mhz": p["fp"] / 1e6,
        "step_mv": notes["step_mv"], "quad_err_db": notes["quad_err_db"],
        "pole_err_db": pole_err,
        "gain_err_hi_db": worst["hi"][0], "gain_err_lo_db": worst["lo"][0], "sign_flips": worst["hi"][2] + worst["lo"][2],
        "gain_err_db": err,
    }
    record = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "vdd": vdd, "vddd": vddd, "temp": temp,
              "params": p, "figures": figures,
              "span": {"vctl": SPAN.tolist(),
                       **{f"{src}_{rng}_db": (DB * np.log(np.abs(g))).tolist()
                          for rng in RANGES for src, g in (("whole", tr[rng]), ("model", mod[rng]))}}}
    (folder / "fit.json").write_text(json.dumps(record, indent=1) + "\n")
    print(f"* parameters of the model at this corner: {folder / 'fit.json'}")
    print(f"* worst gain difference at VCTL {where:g} V")
    for name, number in figures.items():
        print(f"{name} = {number:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
