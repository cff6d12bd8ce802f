# =====================================================================================================================
# yield_record.py: the long mismatch runs' record, from their values
# =====================================================================================================================
# python3 tools/yield_record.py VALUES_CSV SAMPLES "RUN" [RUN_FOLDER]: types the table between the yield record's
# markers in doc/yield.md, from the values of `signoff sim ... --samples SAMPLES` (make yield): for every mismatch row
# of signoff/elmva.toml found there, how many samples gave a value, the worst, which samples missed the limit and which
# gave none. signoff leaves a row out of its values when any sample gave none; such a row is read from the samples'
# own logs in RUN_FOLDER (BENCH/CORNER_sample_N/run.log or command.log, the bench's last "NAME = number" line).

import csv
import re
import sys
from pathlib import Path

from datasheet_table import ROOT, limit, number, rows_of

RECORD = ROOT / "doc" / "yield.md"
BEGIN, END = "<!-- yield table: typed by tools/yield_record.py -->", "<!-- end of yield table -->"


def samples(path):
    """{(row, corner): {sample number: value}} of the mismatch samples in signoff's values.csv."""
    found = {}
    with open(path, newline="") as f:
        reader = csv.DictReader(f)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ValueError(f"{path}: not a signoff values table (columns {reader.fieldnames})")
        for line in reader:
            hit = re.fullmatch(r"(\w+) sample (\d+)", line["where"])
            if hit:
                found.setdefault((line["row"], hit.group(1)), {})[int(hit.group(2))] = float(line["value"])
    if not found:
        raise ValueError(f"{path}: no mismatch samples")
    return found


def logged(folder, specs, found):
    """found, with every mismatch row that the values leave out read from the samples' logs under folder."""
    found = dict(found)
    for spec in specs:
        if "samples" not in spec or any(row == spec["name"] for row, _ in found):
            continue
        bench, name = spec["figure"].split(".", 1)
        for run in sorted(Path(folder, bench).glob("*_sample_*")):
            hit = re.fullmatch(r"(\w+)_sample_(\d+)", run.name)
            if not hit:
                continue
            runs = found.setdefault((spec["name"], hit.group(1)), {})
            logs = [run / log for log in ("run.log", "command.log") if (run / log).is_file()]
            lines = [m for log in logs for m in re.findall(rf"(?m)^{re.escape(name)} = (\S+)\s*$", log.read_text())]
            try:
                value = float(lines[-1]) if lines else float("nan")
            except ValueError:
                value = float("nan")
            if value == value and abs(value) != float("inf"):
                runs[int(hit.group(2))] = value
    return found


def misses(spec, value):
    return ("min" in spec and value < spec["min"]) or ("max" in spec and value > spec["max"])


def worst(spec, runs):
    """(sample, value) farthest on the failing side: the lowest for a min, the highest for a max."""
    pick = max if "max" in spec and "min" not in spec else min
    return pick(runs.items(), key=lambda run: (run[1], -run[0]) if pick is max else (run[1], run[0]))


def listed(numbers):
    return ", ".join(str(n) for n in numbers) if numbers else "none"


def table(specs, found, count):
    lines = ["| row | corner | limit | samples with a value | worst (sample) | samples that miss | samples with no value |",
             "|---|---|---|---|---|---|---|"]
    for spec in specs:
        for (row, corner), runs in sorted(found.items()):
            if row != spec["name"]:
                continue
            sample, value = worst(spec, runs)
            missed = sorted(n for n, v in runs.items() if misses(spec, v))
            none = sorted(set(range(1, count + 1)) - set(runs))
            lines.append(f"| {row} | {corner} | {limit(spec)} | {len(runs)} of {count} | {number(value)} ({sample}) | "
                         f"{len(missed)}: {listed(missed)} | {len(none)}: {listed(none)} |")
    if len(lines) == 2:
        raise ValueError("no mismatch row of signoff/elmva.toml in these values")
    return lines


def main(argv):
    if len(argv) not in (3, 4) or not argv[1].isdigit():
        print('usage: python3 tools/yield_record.py VALUES_CSV SAMPLES "RUN" [RUN_FOLDER]', file=sys.stderr)
        return 2
    try:
        specs = rows_of(ROOT / "signoff" / "elmva.toml")
        found = samples(Path(argv[0]))
        if len(argv) == 4:
            if not Path(argv[3]).is_dir():
                raise OSError(f"{argv[3]}: no run folder")
            found = logged(argv[3], specs, found)
        lines = table(specs, found, int(argv[1]))
        head, rest = RECORD.read_text().split(BEGIN, 1)
        _, tail = rest.split(END, 1)
    except (OSError, ValueError, KeyError) as error:
        print(f"yield_record: {error}", file=sys.stderr)
        return 1
    RECORD.write_text(head + "\n".join([BEGIN, f"Figures of {argv[2]}.", "", *lines, END]) + tail)
    print(f"typed {len(lines) - 2} rows into doc/yield.md")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
