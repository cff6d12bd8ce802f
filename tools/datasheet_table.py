# =====================================================================================================================
# datasheet_table.py: electrical characteristics table from a sign-off run
# =====================================================================================================================
# python3 tools/datasheet_table.py VALUES_CSV CORE_VALUES_CSV "RUN": types the table between the datasheet's
# table markers, from the values of the whole amplifier's run (signoff/elmva.toml) and of the drawn core's
# (signoff/elmva_core.toml).

import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DATASHEET = ROOT / "doc" / "datasheet.md"
BEGIN, END = "<!-- electrical table: typed by tools/datasheet_table.py -->", "<!-- end of electrical table -->"
CORNERS = ("tt", "slow_cold", "fast_hot")


def rows_of(path):
    """Every [[spec]] of the configuration and the files it includes, in order."""
    data = tomllib.loads(path.read_text())
    rows = []
    if "include" in data:
        rows += rows_of(ROOT / data["include"])
    return rows + data.get("spec", [])


def limit(spec):
    unit = f" {spec['unit']}" if "unit" in spec else ""
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}{unit}"
    if "min" in spec:
        return f">= {spec['min']:g}{unit}"
    if "max" in spec:
        return f"<= {spec['max']:g}{unit}"
    return "reported"


def values(path):
    """{(row, corner): (value, view)} from signoff's values.csv; mismatch samples as {(row, corner): [(value, view)]}.

    signoff names a corner's run "CORNER", a run with set conditions "CORNER NAME=VALUE" (a row's `at`; its about
    names them), a mismatch sample "CORNER sample N" and a statistic over the samples "CORNER, sigma of N samples";
    any other name fails.
    """
    found, samples = {}, {}
    with open(path, newline="") as f:
        reader = csv.DictReader(f)
        if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise ValueError(f"{path}: not a signoff values table (columns {reader.fieldnames})")
        for line in reader:
            value, where = float(line["value"]), line["where"]
            sample = re.fullmatch(r"(\w+) sample \d+", where)
            statistic = re.fullmatch(r"(\w+), \w+ of \d+ samples", where)
            if sample:
                samples.setdefault((line["row"], sample.group(1)), []).append((value, line["netlist"]))
            elif statistic:
                found[(line["row"], statistic.group(1))] = (value, line["netlist"])
            elif re.fullmatch(r"\w+", where):
                found[(line["row"], where)] = (value, line["netlist"])
            elif re.fullmatch(r"\w+ \w+=[^\s,]+(,\w+=[^\s,]+)*", where):
                found[(line["row"], where.split()[0])] = (value, line["netlist"])
            else:
                raise ValueError(f"{path}: run name {where!r} not understood")
    if not found and not samples:
        raise ValueError(f"{path}: no values")
    for key, runs in samples.items():
        found[key] = runs
    return found


def view(spec, raw, alone="core"):
    """Where a figure comes from, in the datasheet's words (its section 6 explains them): 'extracted' where every
    analog block is its drawn layout's extraction, 'ALONE alone, extracted' for a drawn block's own configuration."""
    bench = spec["figure"].split(".", 1)[0]
    if raw == "configured":
        if bench in ("logic", "reset"):
            return "RTL"
        if bench == "flow":
            return "routed"
        if bench.startswith("rules"):
            return "layout"
        return "model, extracted" if bench == "model" else "extracted"
    if raw == "layout":
        return f"{alone} alone, extracted"
    if raw == "schematic":
        return "model, schematic blocks" if bench == "model" else "schematic blocks"
    raise ValueError(f"{spec['name']}: netlist {raw!r} not understood")


def number(value):
    """Four significant digits, and two decimals from 10 up (30.00 dB is not rounded to 30)."""
    return f"{value:.2f}" if abs(value) >= 10 else f"{value:.4g}"


def table(specs, found, alone="core"):
    lines = ["| row | about | limit | tt | slow_cold | fast_hot | view |", "|---|---|---|---|---|---|---|"]
    for spec in specs:
        cells, views = [], set()
        for corner in CORNERS:
            hit = found.get((spec["name"], corner))
            if isinstance(hit, list):
                low, high = min(run[0] for run in hit), max(run[0] for run in hit)
                cells.append(f"{number(low)} to {number(high)} ({len(hit)} samples)")
                hit = hit[0]
            else:
                cells.append(number(hit[0]) if hit else "")
            if hit:
                views.add(view(spec, hit[1], alone))
        if not views:
            continue
        about = spec.get("about", "").replace("|", "\\|")
        lines.append(f"| {spec['name']} | {about} | {limit(spec)} | " + " | ".join(cells)
                     + f" | {', '.join(sorted(views))} |")
    return lines


def main(argv):
    """VALUES_CSV CORE_VALUES_CSV "RUN" [BLOCK=VALUES_CSV ...]: the amplifier's rows, the core's, then each drawn
    block's (signoff/elmva_BLOCK.toml) from its run's values."""
    if len(argv) < 3 or any("=" not in a for a in argv[3:]):
        print('usage: python3 tools/datasheet_table.py VALUES_CSV CORE_VALUES_CSV "RUN" [BLOCK=VALUES_CSV ...]',
              file=sys.stderr)
        return 2
    try:
        lines = table(rows_of(ROOT / "signoff" / "elmva.toml"), values(Path(argv[0])))
        lines += table(rows_of(ROOT / "signoff" / "elmva_core.toml"), values(Path(argv[1])))[2:]
        for pair in argv[3:]:
            block, csv_path = pair.split("=", 1)
            lines += table(rows_of(ROOT / "signoff" / f"elmva_{block}.toml"), values(Path(csv_path)), block)[2:]
        text = DATASHEET.read_text()
        head, rest = text.split(BEGIN, 1)
        _, tail = rest.split(END, 1)
    except (OSError, ValueError, KeyError) as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1
    body = [BEGIN, f"Figures of {argv[2]}; empty cells: the row is not held at that corner.", "", *lines, END]
    DATASHEET.write_text(head + "\n".join(body) + tail)
    print(f"typed {len(lines) - 2} rows into doc/datasheet.md")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
