#!/usr/bin/env python3
"""The datasheet's results table, from a sign-off report and the configuration's rows."""

import argparse
import json
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/moori.toml"
OUT = ROOT / "doc" / "results_table.rst"

# Source of each bench's figures
SOURCES = {
    "lane": "schematic",
    "slicer": "schematic",
    "frontend": "schematic",
    "timing": "schematic",
    "offset": "schematic",
    "interpolator": "schematic",
    "model": "model",
    "logic": "RTL in Icarus on the model",
    "cdr": "RTL in Icarus on the model",
    "search": "RTL in Icarus on the model",
    "flow": "routed logic",
}

# Figures that set one source against another
MIXED_SOURCES = {
    "lane.model_eye_error_pct": "model against schematic",
    "model.training_failures": "RTL trained on the model",
    "offset.rtl_disagreements": "schematic against RTL on the model",
}

# The routed logic's figures are given in their own section, from the flow's run
ELSEWHERE = {"flow": "see Logic layout"}

NUMBER = r"-?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_TEXT = re.compile(
    rf"^(?P<value>{NUMBER}) (?P<unit>.+?) \((?P<limit>[^()]*)\) at (?P<where>[^;]+?)"
    rf"(?:; (?P<count>\d+) values from (?P<least>{NUMBER}) to (?P<greatest>{NUMBER})"
    rf"(?:, \d+ outside)?)?$")
STRETCH_NOTE = re.compile(r"^stretch row (?P<name>\w+), (?P<verdict>[^:]+): (?P<text>.*)$")
BOUND = re.compile(rf"at (?P<side>least|most) (?P<value>{NUMBER})")


class TableError(Exception):
    pass


# Rows of the configuration

def load_rows(config, root):
    """Corner names and [[spec]] rows, included files first, in file order."""
    corners, rows = [], []

    def read(path, seen):
        if path in seen:
            raise TableError(f"{path}: included twice")
        seen.add(path)
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise TableError(f"{path}: {error}") from error
        includes = data.get("include", [])
        for name in [includes] if isinstance(includes, str) else includes:
            read(root / name, seen)
        corners.extend(c["name"] for c in data.get("corner", []))
        for row in data.get("spec", []):
            for key in ("name", "figure", "unit"):
                if key not in row:
                    raise TableError(f"{path}: a row has no {key}")
            rows.append(row)

    read(root / config, set())
    if not corners:
        raise TableError(f"{config}: no corners")
    names = [r["name"] for r in rows]
    if len(set(names)) != len(names):
        raise TableError(f"{config}: a row name repeats")
    return corners, rows


def source(row):
    figure = row["figure"]
    if figure in MIXED_SOURCES:
        return MIXED_SOURCES[figure]
    bench = figure.split(".")[0]
    if bench not in SOURCES:
        raise TableError(f"{row['name']}: no source known for bench {bench}")
    return SOURCES[bench]


def limit_text(row):
    bounds = []
    if "min" in row:
        bounds.append(f"at least {number_text(row['min'])} {row['unit']}")
    if "max" in row:
        bounds.append(f"at most {number_text(row['max'])} {row['unit']}")
    if row.get("stretch"):
        return ", ".join(bounds) + " (stretch)" if bounds else "none, printed (stretch)"
    if not bounds:
        raise TableError(f"{row['name']}: a row that gates needs a limit")
    return ", ".join(bounds)


def number_text(value):
    value = float(value)
    if value.is_integer() and abs(value) < 1e6:
        return str(int(value))
    if value != 0 and abs(value) < 1e-3:
        return f"{value:.1e}"
    return f"{value:.4g}"


# Figures of the report

def report_texts(report):
    """Each row's figure text and whether it met its limit, from the spec check."""
    try:
        spec = report["checks"]["spec"]
        items, notes = spec["items"], spec["notes"]
    except (KeyError, TypeError) as error:
        raise TableError(f"report has no spec check ({error})") from error

    texts = {}
    for item in items:
        name, status = item.get("name"), item.get("status")
        if not name or "/" in name:
            continue
        if status not in ("pass", "fail"):
            raise TableError(f"{name}: status {status!r}")
        texts[name] = (item.get("text", ""), "met" if status == "pass" else "unmet")
    for note in notes:
        match = STRETCH_NOTE.match(note)
        if not match:
            continue
        verdict = match["verdict"].split()[0]
        status = {"met": "met", "measured": "printed"}.get(verdict, "unmet")
        texts[match["name"]] = (match["text"], status)
    return texts


def worst(row, text, corners):
    """Worst figure and where it was, checked against the row's unit, limit and corners."""
    name = row["name"]
    match = FIGURE_TEXT.match(text)
    if not match:
        raise TableError(f"{name}: no figure in the report ({text!r})")
    if match["unit"] != row["unit"]:
        raise TableError(f"{name}: unit {match['unit']!r} in the report, {row['unit']!r} in the row")

    # a report made against other limits is refused
    printed = {m["side"]: float(m["value"]) for m in BOUND.finditer(match["limit"])}
    wanted = {side: float(row[key]) for side, key in (("least", "min"), ("most", "max"))
              if key in row}
    if printed != wanted:
        raise TableError(f"{name}: limit ({match['limit']}) in the report differs from the row's")

    words = match["where"].split()
    row_corners = row.get("corners", corners)
    if words[0] not in row_corners:
        raise TableError(f"{name}: corner {words[0]!r} is not one of the row's")
    settings = []
    for word in words[1:]:
        key, equals, value = word.partition("=")
        if not equals or not value:
            raise TableError(f"{name}: setting {word!r}")
        settings.append(f"{key} {value}")
    where = ", ".join(words[:1] + settings)

    count = int(match["count"] or 1)
    if count == len(row_corners) > 1 and float(match["least"]) == float(match["greatest"]):
        where = "every corner" if set(row_corners) == set(corners) else " and ".join(row_corners)
        where = ", ".join([where] + settings)
    return float(match["value"]), where


# Table

def table_rows(corners, rows, texts, run):
    table = []
    for row in rows:
        bench = row["figure"].split(".")[0]
        what = f"``{row['name']}``, {row['about']}" if row.get("about") else f"``{row['name']}``"
        if bench in ELSEWHERE:
            pointer = ELSEWHERE[bench]
            table.append([what, limit_text(row), pointer, pointer, pointer, source(row)])
            continue
        if row["name"] not in texts:
            raise TableError(f"{row['name']}: no figure in the report")
        text, status = texts[row["name"]]
        value, where = worst(row, text, corners)
        figure = f"{number_text(value)} {row['unit']}"
        if status == "unmet":
            figure += ", unmet"
        table.append([what, limit_text(row), figure, where, run, source(row)])
    return table


def render(table, run, config):
    lines = [f".. Generated by benches/datasheet_table.py from the report of {run} and {config}.",
             "",
             ".. list-table::",
             "   :header-rows: 1",
             "   :widths: 40 14 14 10 14 8",
             ""]
    header = ["row", "limit", "worst figure", "worst at", "run", "source"]
    for cells in [header] + table:
        lines.append(f"   * - {cells[0]}")
        lines.extend(f"     - {cell}" for cell in cells[1:])
    return "\n".join(lines) + "\n"


def build(report_path, run, config=CONFIG, root=ROOT):
    try:
        report = json.loads(Path(report_path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise TableError(f"{report_path}: {error}") from error
    corners, rows = load_rows(config, Path(root))
    table = table_rows(corners, rows, report_texts(report), run)
    return render(table, run, config)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("report", help="report.json of a sign-off run")
    parser.add_argument("--run", required=True,
                        help="the run's name in the table, e.g. 'the sign-off run of commit 2976598'")
    parser.add_argument("--config", default=CONFIG, help="configuration, relative to --root")
    parser.add_argument("--root", default=ROOT, type=Path, help="project root")
    parser.add_argument("--out", default=OUT, type=Path)
    args = parser.parse_args(argv)

    try:
        text = build(args.report, args.run, args.config, args.root)
    except TableError as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1
    args.out.write_text(text)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
