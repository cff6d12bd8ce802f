# =====================================================================================================================
# post.py: post scripts of the benches
# =====================================================================================================================
# python3 -m elmva.post BENCH in the project's root, after each run: reads $SIGNOFF_DIR, prints `name = number`;
# exit 1 and no figure where the waveform can't give a true figure.

import math
import os
import sys
from pathlib import Path

import numpy as np

from .gen_vce import BOTH_WAYS_RUN   # the run whose probes also keep V(E) - V(C): power-down and enable
from .measure import (MeasureError, NotSettled, adjacent_steps, crossing, foldback, harmonics, hd3_dbc, largest,
                      last_outside, read_values, read_wrdata, settle_time, sliding_tone, window_mean)

F_IF = 10e6          # the specification's test frequency
PERIODS = 8          # settled periods taken into the Fourier transform (architecture, Rows: hd3)
VPP_TARGET = 1.0     # differential output, volts peak to peak
VPP_TOLERANCE = 0.02


def hd3_range(folder, name):
    """HD3 of one range's record, hd3_NAME.txt: the output must be 1 Vpp differential within 2%."""
    t, v = read_wrdata(folder / f"hd3_{name}.txt")
    dbc, peak = hd3_dbc(t, v, F_IF, PERIODS)
    vpp = 2.0 * peak
    if abs(vpp - VPP_TARGET) > VPP_TOLERANCE * VPP_TARGET:
        raise MeasureError(f"hd3 {name}: the output is {vpp:.4f} Vpp, not 1 Vpp within 2%")
    return [f"out_vpp_{name} = {vpp:.6g}", f"hd3_{name}_dbc = {dbc:.6g}"]


def hd3(folder):
    """Each range measured by itself (finding R5): a range that can't give a true figure prints none, and a
    comment line saying why, while the other range still prints its own. Raises only when neither can."""
    lines, failures = [], []
    for name in ("hi", "lo"):
        try:
            lines += hd3_range(folder, name)
        except MeasureError as error:
            failures.append(f"* hd3_{name}_dbc: no figure: {error}")
    if not lines:
        raise MeasureError("; ".join(failures))
    return lines + failures


STARTED_V = 5.6e-3   # a tenth of IU0 R_W (56 mV at 27 C): below it at the end of the record the bias never started


def start_time(t, vcc, iu):
    """Time from VCC at 90% to IU0 within 2% of final, and a note where the record only gives a least time."""
    at90 = crossing(t, vcc, 0.9 * vcc[-1])
    if not math.isfinite(iu[-1]):
        raise MeasureError("startup: the bias reading is not a finite number")
    if abs(iu[-1]) < STARTED_V:
        return t[-1] - at90, f"the bias never started ({iu[-1] * 1e3:.3g} mV on R_W at the end): at least the record"
    try:
        return settle_time(t, iu, at90), ""
    except NotSettled:
        return t[-1] - at90, "the bias still moves at the end of the record: at least the record"


def startup(folder):
    """Start-up time for each ramp, and the longer; a bias that never starts reads as the whole record."""
    times, lines, notes = [], [], []
    for ramp in ("10n", "100u"):
        t, (vcc, iu) = read_wrdata(folder / f"startup_{ramp}.txt", vectors=2)
        seconds, note = start_time(t, vcc, iu)
        times.append((ramp, seconds * 1e6))
        lines.append(f"t_start_{ramp}_us = {seconds * 1e6:.6g}")
        if note:
            notes.append(f"* t_start_{ramp}_us: {note}")
    return lines + [f"t_start_us = {largest(times)[-1]:.6g}"] + notes


def vce(folder):
    """The largest collector-emitter voltage over every run and device, and where it is; in the power-down run the
    largest either way (forward from vce.txt, reverse from vce_reverse.txt), and where it is."""
    records = read_values(folder / "vce.txt", 3)
    run, device, volts = largest(records)
    by_run = {}
    for r, _d, v in records:
        by_run[r] = max(by_run.get(r, v), v)
    lines = [f"vce_{r}_v = {v:.6g}" for r, v in by_run.items()]
    lines += [f"vce_max_v = {volts:.6g}", f"* worst: {device} in run {run}"]
    reverse = read_values(folder / "vce_reverse.txt", 3)
    if any(r != BOTH_WAYS_RUN for r, _d, _v in reverse):
        raise MeasureError(f"vce_reverse.txt: a run other than {BOTH_WAYS_RUN}")
    forward = [(d, v) for r, d, v in records if r == BOTH_WAYS_RUN]
    if not forward:
        raise MeasureError(f"vce.txt: no record of the run {BOTH_WAYS_RUN}")
    _r, rdevice, rvolts = largest(reverse)
    fdevice, fvolts = largest(forward)
    worst = max((fvolts, fdevice, "collector above emitter"), (rvolts, rdevice, "emitter above collector"))
    return lines + [f"vce_reverse_{BOTH_WAYS_RUN}_v = {rvolts:.6g}", f"vce_both_{BOTH_WAYS_RUN}_v = {worst[0]:.6g}",
                    f"* worst either way in {BOTH_WAYS_RUN}: {worst[1]}, {worst[2]}"]


def dac(folder):
    """Largest and smallest output-offset step between adjacent trim codes (mV), from the code sweep."""
    codes, vos = read_wrdata(folder / "dac.txt")
    if len(codes) != 31 or round(codes[0]) != -15 or round(codes[-1]) != 15:
        raise MeasureError(f"dac: expected the 31 codes -15..15, got {len(codes)} from {codes[0]} to {codes[-1]}")
    if np.any(np.abs(vos) >= 1.0):
        raise MeasureError(f"dac: a level of {vos[np.abs(vos) >= 1.0][0]:g} V at the output: a level the bench did not "
                           "measure (its meas failed)")
    biggest, smallest = adjacent_steps(codes, vos * 1e3)
    return [f"step_max_mv = {biggest:.6g}", f"step_min_mv = {smallest:.6g}",
            f"vos_code0_mv = {vos[15] * 1e3:.6g}", f"span_mv = {(vos[-1] - vos[0]) * 1e3:.6g}"]


GAIN_HI_DB = 20.0    # the specification's maximum gains
GAIN_LO_DB = 0.0
TRIM_STEP_MV = 2.3   # the DAC's nominal step at 27 C (architecture, Budgets)
# Offset windows of the func bench (seconds) and the code the serial frames load before each
CODE_WINDOWS = (("0", 0, 4.0e-6, 4.4e-6), ("p1", 1, 5.5e-6, 5.9e-6), ("m8", -8, 7.0e-6, 7.5e-6))


def pin_codes(ts, tm, vddd):
    """Trim code c = (TS ? -1 : 1) x TM at every sample, each pin read against half the logic supply."""
    half = 0.5 * np.asarray(vddd, float)
    magnitude = sum(weight * (np.asarray(pin, float) > half) for weight, pin in zip((8, 4, 2, 1), tm))
    return np.where(np.asarray(ts, float) > half, -magnitude, magnitude).astype(int)


def func(folder):
    """Both maximum gains against their nominal values, the codes that the serial port put on the TS/TM pins,
    and the offset moves of the two trim codes.

    move_p1_steps and move_m8_steps are in nominal steps (2.3 mV); code_err_steps compares the -8 move with
    eight times the +1 move, so it holds at every corner whatever the step there is."""
    t, (vout, vin, ts, tm3, tm2, tm1, tm0, vddd) = read_wrdata(folder / "func.txt", vectors=8)
    gains = {}
    for name, end in (("hi", 8.6e-6), ("lo", 10.6e-6)):
        out = harmonics(t, vout, F_IF, 4, count=1, end=end)[0]
        pins = harmonics(t, vin, F_IF, 4, count=1, end=end)[0]
        if pins <= 0:
            raise MeasureError(f"func: no signal at the input pins in the {name} burst")
        gains[name] = 20.0 * math.log10(out / pins)
    errors = [("hi", abs(gains["hi"] - GAIN_HI_DB)), ("lo", abs(gains["lo"] - GAIN_LO_DB))]
    lines = [f"gain_hi_db = {gains['hi']:.6g}", f"gain_lo_db = {gains['lo']:.6g}",
             f"gain_err_db = {largest(errors)[-1]:.6g}"]
    # The code on the pins at the end of each window, and when it got there (its last change before the window)
    codes = pin_codes(ts, (tm3, tm2, tm1, tm0), vddd)
    for name, _want, start, end in CODE_WINDOWS:
        inside = (t >= start) & (t <= end)
        if not inside.any():
            raise MeasureError(f"func: no samples in the window {start}..{end}")
        held = codes[inside][-1]
        lines.append(f"pin_code_{name} = {held}")
        before = np.nonzero((codes != held) & (t <= end))[0]
        if name != "0" and len(before):
            lines.append(f"t_load_{name}_us = {t[before[-1] + 1] * 1e6:.6g}")
    offsets = {name: window_mean(t, vout, start, end) for name, _want, start, end in CODE_WINDOWS}
    plus1, minus8 = offsets["p1"] - offsets["0"], offsets["m8"] - offsets["0"]
    # The step is the corner's own (it follows the DAC's unit current): code +1 gives the unit, which must be a
    # rise; code -8 must then move eight of them down. A swapped sign or a reversed bit order misses by 2 or more.
    # Where +1 moved less than a quarter step, the nominal step stands in, and the +1 error reads about 1.
    unit = abs(plus1)
    if unit < 0.25e-3 * TRIM_STEP_MV:
        unit = 1e-3 * TRIM_STEP_MV
        lines.append(f"* code +1 moved the offset by {plus1 * 1e3:.4f} mV: the nominal step stands in")
    code_errors = [("+1", abs(plus1 / unit - 1.0)), ("-8", abs(minus8 / unit + 8.0))]
    return lines + [f"vos_code0_mv = {offsets['0'] * 1e3:.6g}",
                    f"move_p1_steps = {plus1 * 1e3 / TRIM_STEP_MV:.6g}",
                    f"move_m8_steps = {minus8 * 1e3 / TRIM_STEP_MV:.6g}",
                    f"code_err_steps = {largest(code_errors)[-1]:.6g}"]


ABSMAX_VPP = 2.0     # the input's absolute maximum, volts peak to peak differential
ABSMAX_PERIODS = 2   # last whole periods of the triangle taken
F_TRIANGLE = 1e6     # the absmax bench's triangle


def absmax(folder):
    """Fold-back of the output against the rising input at 2 Vpp, each range, over the last two periods (mV)."""
    lines = []
    falls = []
    for name in ("hi", "lo"):
        t, (vin, vout) = read_wrdata(folder / f"absmax_{name}.txt", vectors=2)
        last = t >= t[-1] - ABSMAX_PERIODS / F_TRIANGLE
        vpp = float(vin[last].max() - vin[last].min())
        if vpp < ABSMAX_VPP * (1 - VPP_TOLERANCE):
            raise MeasureError(f"absmax {name}: {vpp:.4f} Vpp at the pins, not the 2 Vpp absolute maximum")
        fall = foldback(vin[last], vout[last]) * 1e3
        falls.append((name, fall))
        lines += [f"vin_pp_{name}_v = {vpp:.6g}", f"foldback_{name}_mv = {fall:.6g}"]
    return lines + [f"foldback_mv = {largest(falls)[-1]:.6g}"]


# ---- power-down mode (pden.sp): EN falls at 3 us, rises at 13 us; 20 MHz throughout -------------------------------
PD_TONE = 20e6         # the deck's test tone
ISTBY_LIMIT = 10e-6    # the standby limit: the disable time ends when the supply current stays below it
GAIN_BAND_DB = 1.0     # enable: gain at maximum within 1 dB of final
VOS_BAND = 2e-3        # enable: output offset within 2 mV of final
FINAL_PERIODS = 5      # final values: the last five periods of the record
STANDBY_WINDOW = 2e-6  # standby current: the mean over 2 us ...
STANDBY_GUARD = 0.1e-6 # ... ending 0.1 us before EN rises (its edge is no part of the standby)


def pden(folder):
    """Disable time, standby current and enable time from pden.txt (vout, vin, supply current, EN at the pin)."""
    t, (vout, vin, icc, en) = read_wrdata(folder / "pden.txt", vectors=4)
    half = 0.5 * float(np.max(en))
    if half <= 0.1:
        raise MeasureError("pden: EN never rises")
    t_fall = crossing(t, en, half, rising=False)
    after = t > t_fall
    t_rise = crossing(t[after], en[after], half, rising=True)
    if not t_fall + STANDBY_WINDOW + STANDBY_GUARD < t_rise < t[-1] - (FINAL_PERIODS + 2) / PD_TONE:
        raise MeasureError("pden: EN's edges leave no power-down or enabled stretch to measure")
    lines = []
    # disable: from EN falling to the supply current below the standby limit for good, up to the guard before EN
    # rises again (the level shifter's input draws VDDD current while EN climbs to half its level)
    down = (t >= t_fall) & (t < t_rise - STANDBY_GUARD)
    if icc[down][-1] > ISTBY_LIMIT:
        lines.append("* t_dis_us: the supply current never fell below the standby limit: the whole power-down stretch")
        t_dis = t_rise - t_fall
    else:
        last = last_outside(t[down], icc[down] <= ISTBY_LIMIT)
        t_dis = 0.0 if last is None else last - t_fall
    istby = window_mean(t, icc, t_rise - STANDBY_GUARD - STANDBY_WINDOW, t_rise - STANDBY_GUARD)
    # enable: sliding one-period windows of the output (mean: offset; tone: gain against the input's tone)
    step = 0.1 / PD_TONE
    ends, vos, aout = sliding_tone(t, vout, PD_TONE, t_rise, t[-1], step)
    _, _, ain = sliding_tone(t, vin, PD_TONE, t_rise, t[-1], step)
    if np.any(ain <= 0):
        raise MeasureError("pden: no input tone at the pins")
    gain_db = 20 * np.log10(np.maximum(aout, 1e-12) / ain)
    tail = ends >= t[-1] - FINAL_PERIODS / PD_TONE
    gain_final, vos_final = float(np.mean(gain_db[tail])), float(np.mean(vos[tail]))
    ok = (np.abs(gain_db - gain_final) <= GAIN_BAND_DB) & (np.abs(vos - vos_final) <= VOS_BAND)
    if not np.all(ok[tail]):
        lines.append("* t_en_us: gain or offset still outside its band at the end: the whole enabled stretch")
        t_en = t[-1] - t_rise
    else:
        last = last_outside(ends, ok)
        t_en = 0.0 if last is None else last + step - t_rise
    return lines + [f"t_dis_us = {t_dis * 1e6:.6g}", f"istby_ua = {istby * 1e6:.6g}", f"t_en_us = {t_en * 1e6:.6g}",
                    f"gain_en_db = {gain_final:.6g}", f"vos_en_mv = {vos_final * 1e3:.6g}"]


# ---- ten EN toggles (entoggle.sp): code -8 written once at 2 us, toggles from 5 to 15 us ----------------------------
TOGGLE_READS = (("before", 4.0e-6, 4.4e-6, 4.9e-6), ("after", 16.0e-6, 16.4e-6, 16.9e-6))  # offset from, burst from, end


def entoggle(folder):
    """Gain and offset before and after the toggles, their changes, and the code on the pins at each reading."""
    t, (vout, vin, ts, tm3, tm2, tm1, tm0, vddd) = read_wrdata(folder / "entoggle.txt", vectors=8)
    codes = pin_codes(ts, (tm3, tm2, tm1, tm0), vddd)
    found = {}
    for name, start, burst, end in TOGGLE_READS:
        out = harmonics(t, vout, F_IF, 4, count=1, end=end)[0]
        pins = harmonics(t, vin, F_IF, 4, count=1, end=end)[0]
        if pins <= 0:
            raise MeasureError(f"entoggle: no signal at the input pins in the {name} burst")
        inside = (t >= start) & (t <= end)
        if not inside.any():
            raise MeasureError(f"entoggle: no samples in the window {start}..{end}")
        found[name] = (20.0 * math.log10(out / pins), window_mean(t, vout, start, burst), int(codes[inside][-1]))
    (g0, v0, c0), (g1, v1, c1) = found["before"], found["after"]
    return [f"gain_before_db = {g0:.6g}", f"gain_after_db = {g1:.6g}", f"gain_change_db = {abs(g1 - g0):.6g}",
            f"vos_before_mv = {v0 * 1e3:.6g}", f"vos_after_mv = {v1 * 1e3:.6g}",
            f"vos_change_mv = {abs(v1 - v0) * 1e3:.6g}", f"pin_code_before = {c0}", f"pin_code_after = {c1}"]


BENCHES = {"entoggle": entoggle, "pden": pden, "absmax": absmax, "func": func, "hd3": hd3, "startup": startup, "vce": vce, "dac": dac}


def dispatch(prog, benches, argv=None):
    """Runs the post script of the bench named in argv on $SIGNOFF_DIR and prints its figures; 2 on a wrong call,
    1 where the figures can't be read."""
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in benches:
        print(f"usage: python3 -m elmva.{prog} {{{','.join(benches)}}}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        lines = benches[argv[0]](folder)
    except MeasureError as error:
        print(f"{prog} {argv[0]}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


def main(argv=None):
    return dispatch("post", BENCHES, argv)


if __name__ == "__main__":
    sys.exit(main())
