"""Writes the figures tables of doc/datasheet.md and README.md from the spec/values.csv of signoff runs.

Usage: python3 doc/results.py RUN_LABEL KOLBRI_VALUES.csv MPAMP_VALUES.csv

The tables stand between the marker comments of each file, and everything else in the files is left as it is.
Each row's limits come from the locked limits files that signoff/kolbri.toml and signoff/mpamp.toml include.
"""

import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ["tt", "ss_cold", "ff_hot"]
BEGIN = "<!-- figures begin: written by doc/results.py -->"
END = "<!-- figures end -->"

# Where each bench's figures come from
SOURCES = {
    "wakeup": "transistors, extracted core",
    "noise": ".noise estimate, transistors, extracted core",
    "mismatch": "transistors, extracted core, 10 samples",
    "supply": "transistors, extracted core, gate-level sequencer",
    "stability": "transistors, extracted core",
    "startup": "transistors",
    "linearity": "transistors, extracted core",
    "model": "model, from transistor runs at the corner",
    "sequencer_rtl": "RTL in Icarus",
    "sequencer_flow": "stock OpenROAD flow, sky130hd",
    "mpamp_loop": "extracted layout",
}


class ResultError(Exception):
    """A figure that the runs do not give."""


def read_rows(config):
    """Spec rows of a configuration with the files it includes, in order."""
    data = tomllib.loads((ROOT / config).read_text())
    rows = []
    if "include" in data:
        rows += read_rows(data["include"])
    return rows + data.get("spec", [])


def read_values(path):
    """Values by row and corner: every sample of a row at one corner, as floats."""
    path = Path(path)
    if not path.is_file():
        raise ResultError(f"{path} was not written")
    values = {}
    with path.open(newline="") as handle:
        for record in csv.DictReader(handle):
            try:
                row, where, value = record["row"], record["where"], float(record["value"])
            except (KeyError, TypeError, ValueError):
                raise ResultError(f"{path}: unreadable line {record}") from None
            corner = where.split()[0]
            values.setdefault(row, {}).setdefault(corner, []).append(value)
    if not values:
        raise ResultError(f"{path} holds no values")
    return values


def worst(row, samples):
    """The sample that comes closest to failing a row: the largest under a max, the smallest over a min."""
    if "max" in row:
        return max(samples)
    if "min" in row:
        return min(samples)
    raise ResultError(f"row {row['name']} has neither a min nor a max")


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g} {unit}".strip()
    if "max" in row:
        return f"at most {row['max']:g} {unit}".strip()
    return f"at least {row['min']:g} {unit}".strip()


def status(row, figures):
    """met, missed, or not run, judged on every corner's worst figure."""
    if not figures:
        return "not run"
    missed = any(("max" in row and figure > row["max"]) or ("min" in row and figure < row["min"])
                 for figure in figures)
    if missed:
        return "missed (stretch)" if row.get("stretch") else "missed"
    return "met"


def table(rows, values):
    lines = ["| Row | Limit | tt | ss_cold | ff_hot | Source | Status |", "|---|---|---|---|---|---|---|"]
    for row in rows:
        bench = row["figure"].split(".")[0]
        if bench not in SOURCES:
            raise ResultError(f"row {row['name']} reads bench {bench}, whose source is not known")
        measured = values.get(row["name"], {})
        cells, figures = [], []
        for corner in CORNERS:
            if corner in measured:
                figure = worst(row, measured[corner])
                figures.append(figure)
                cells.append(f"{figure:.4g}")
            else:
                cells.append("")
        lines.append(f"| {row['about']} (`{row['name']}`) | {limit_text(row)} | " + " | ".join(cells)
                     + f" | {SOURCES[bench]} | {status(row, figures)} |")
    return "\n".join(lines)


def fill(path, text):
    """Replace what stands between the markers of a file."""
    content = path.read_text()
    if content.count(BEGIN) != 1 or content.count(END) != 1:
        raise ResultError(f"{path} must hold each marker once")
    head, rest = content.split(BEGIN)
    _, tail = rest.split(END)
    path.write_text(f"{head}{BEGIN}\n{text}\n{END}{tail}")


def main(label, kolbri_values, mpamp_values):
    text = "\n\n".join([
        f"Figures of {label}.",
        table(read_rows("signoff/kolbri.toml"), read_values(kolbri_values)),
        table(read_rows("signoff/mpamp.toml"), read_values(mpamp_values)),
    ])
    for name in ["doc/datasheet.md", "README.md"]:
        fill(ROOT / name, text)


if __name__ == "__main__":
    try:
        main(*sys.argv[1:4])
    except (ResultError, TypeError) as error:
        sys.exit(f"results: {error}")
