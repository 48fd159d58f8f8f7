"""Run channel benches at the typical corner and print their rows as a table."""

import csv
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

from results_table import limit_text, specification

CONFIG = "signoff/goomix.toml"


def simulate(bench):
    result = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", "tt"], capture_output=True, text=True)
    path = os.path.join("build", "signoff", f"goomix.sim.{bench}", "spec", "values.csv")
    if not os.path.isfile(path):
        return bench, None, result.stdout + result.stderr
    with open(path) as handle:
        values = [value for value in csv.DictReader(handle) if value["value"]]
    return bench, values or None, result.stdout + result.stderr


def main(benches):
    rows = {row["name"]: row for row in specification()}
    failed = False
    print("| row | figure | limit | value at tt | unit |")
    print("|---|---|---|---|---|")
    with ThreadPoolExecutor(max_workers=max(1, (os.cpu_count() or 2) // 2)) as pool:
        for bench, values, log in pool.map(simulate, benches):
            if values is None:
                failed = True
                print(f"| {bench} | (no result) | | | |")
                print(log, file=sys.stderr)
                continue
            names = list(dict.fromkeys(value["row"] for value in values))
            for name in names:
                row = rows.get(name, {})
                figures = [f"{float(value['value']):.4g}" for value in values if value["row"] == name]
                shown = figures[0] if len(figures) == 1 else " to ".join(figures) + " (mean +- 3 sigma)"
                unit = next(value["unit"] for value in values if value["row"] == name)
                print(f"| {name} | {row.get('figure', '')} | {limit_text(row)} | {shown} | {unit} |")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
