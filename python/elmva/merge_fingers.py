# ======================================================================================================================
# merge_fingers.py: a drawn block's extracted netlist with each MOS device's fingers as one device
# ======================================================================================================================
# python3 -m elmva.merge_fingers IN OUT: Magic lists every finger of a MOS PCell as a device of its own (the buffer's
# 60:1 source, 180 fingers, as 180 PSP instances). The fingers that share gate, bulk, model, length and finger width,
# and whose drain and source are the same two nets, are one device of the schematic: they are written as one, with
# the widths and finger counts summed and the drain and source areas and perimeters summed side by side (a finger
# drawn the other way round gives its source to the drain side). Every other line (npn13G2 units, resistor segments,
# the wiring capacitances) is copied unchanged. The amplifier's configuration simulates this netlist; signoff matches
# it against the schematic and compares its capacitance with Magic's.

import re
import sys
from collections import OrderedDict
from pathlib import Path

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
SIDES = ("ad", "as", "pd", "ps")


class MergeError(ValueError):
    pass


def number(text):
    """A SPICE number with its scale suffix (10u, 1.9p, 0.45u, 3meg)."""
    hit = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?", text.strip().lower())
    if not hit:
        raise MergeError(f"{text!r} is not a number")
    return float(hit.group(1)) * SCALE.get(hit.group(2) or "", 1.0)


def is_mos(fields):
    return len(fields) > 5 and fields[0][0] in "xX" and re.fullmatch(r"sg13_(hv|lv)_[np]mos", fields[5]) is not None


def parse(fields):
    """(nets, model, {param: text}) of one MOS line: X d g s b model k=v ..."""
    params = OrderedDict()
    for item in fields[6:]:
        if "=" not in item:
            raise MergeError(f"{fields[0]}: parameter {item!r} has no value")
        key, value = item.split("=", 1)
        params[key.lower()] = value
    for key in ("w", "l"):
        if key not in params:
            raise MergeError(f"{fields[0]}: no {key}")
    return fields[1:5], fields[5], params


def merge(text):
    """The netlist text with each MOS device's fingers merged; (text, fingers in, devices out)."""
    out, groups, fingers = [], OrderedDict(), 0
    for line in text.splitlines():
        fields = line.split()
        if line.startswith("+"):
            raise MergeError("continuation lines are not read")
        if not is_mos(fields):
            out.append(line)
            continue
        (d, g, s, b), model, params = parse(fields)
        fingers += 1
        rest = tuple((k, v) for k, v in params.items() if k not in SIDES + ("w", "l", "ng"))
        a, c = sorted((d, s))
        key = (model, g, b, a, c, number(params["l"]), number(params["w"]) / int(number(params.get("ng", "1"))), rest)
        if key not in groups:
            groups[key] = {"name": fields[0], "w": 0.0, "ng": 0, **{k: 0.0 for k in SIDES}}
            out.append(key)
        grp = groups[key]
        grp["w"] += number(params["w"])
        grp["ng"] += int(number(params.get("ng", "1")))
        flip = d != a
        for side, other in (("ad", "as"), ("pd", "ps")):
            here_d, here_s = (other, side) if flip else (side, other)
            grp[side] += number(params.get(here_d, "0"))
            grp[other] += number(params.get(here_s, "0"))
    lines = []
    for item in out:
        if not isinstance(item, tuple):
            lines.append(item)
            continue
        model, g, b, a, c, length, _, rest = item
        grp = groups[item]
        values = [f"w={grp['w'] * 1e6:.6g}u", f"l={length * 1e6:.6g}u", f"ng={grp['ng']}",
                  f"ad={grp['ad'] * 1e12:.6g}p", f"as={grp['as'] * 1e12:.6g}p",
                  f"pd={grp['pd'] * 1e6:.6g}u", f"ps={grp['ps'] * 1e6:.6g}u"] + [f"{k}={v}" for k, v in rest]
        lines.append(" ".join([grp["name"], a, g, c, b, model] + values))
    return "\n".join(lines) + "\n", fingers, len(groups)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m elmva.merge_fingers EXTRACTED_IN MERGED_OUT", file=sys.stderr)
        return 2
    try:
        text, fingers, devices = merge(Path(argv[0]).read_text())
        if fingers == 0:
            raise MergeError(f"{argv[0]}: no MOS device found")
        Path(argv[1]).write_text(text)
    except (MergeError, OSError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    print(f"{argv[0]}: {fingers} MOS fingers as {devices} devices -> {argv[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
