"""Longer model records from a model bench run folder: a one-hour noise record and a larger trim Monte Carlo."""

import sys
from pathlib import Path

from measure.table import MeasureError, report

from . import bench, kolbri

RECORD_SECONDS = 3600.0
SENSORS = 1_000_000


def main(folders):
    if not folders:
        sys.exit("usage: python3 -m model.records RUN_FOLDER ...")
    failed = False
    for folder in map(Path, folders):
        print(f"note: model records from {folder}")
        try:
            report(bench.model_figures(bench.read_runs(folder), RECORD_SECONDS, SENSORS))
        except (MeasureError, bench.BenchError, kolbri.ModelError, OSError) as error:
            print(f"model records: {error}", file=sys.stderr)
            failed = True
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main(sys.argv[1:])
