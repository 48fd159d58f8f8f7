"""Write the crossing runs' rows as a reStructuredText table, from `make crossings`' values.csv."""

import csv
import os
import sys

from results_table import limit_text, specification

RUN = os.path.join("build", "crossings", "spec", "values.csv")
CORNERS = ("ss_cold_3v6", "ff_hot_3v0", "ss_cold_bcs", "ff_hot_wcs")


def status(row, value):
    if "min" in row and value < row["min"]:
        return "missed"
    if "max" in row and value > row["max"]:
        return "missed"
    return "met" if ("min" in row or "max" in row) else "printed"


def main(output):
    if not os.path.isfile(RUN):
        raise SystemExit(f"no crossing run: {RUN} is missing (run make crossings)")
    rows = {row["name"]: row for row in specification()}
    values = {}
    with open(RUN) as handle:
        for record in csv.DictReader(handle):
            values.setdefault(record["row"], {})[record["where"]] = record["value"]

    lines = [".. Typed out by tools/crossings_table.py from the last `make crossings` run; do not edit.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Row", "     - Limit"] + [f"     - {corner}" for corner in CORNERS]
    for name, by_corner in values.items():
        row = rows.get(name, {})
        unit = row.get("unit", "")
        lines += [f"   * - {name}", f"     - {limit_text(row)} {unit}".rstrip()]
        for corner in CORNERS:
            text = by_corner.get(corner, "")
            if text:
                lines.append(f"     - {float(text):.4g} ({status(row, float(text))})")
            else:
                lines.append("     - no value (the run failed)")
    with open(output, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"wrote {output}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.path.join("doc", "crossings_table.rst"))
