"""Print the README's results table from the last sign-off run of signoff/goomix.toml."""

import csv
import os
import sys
import tomllib

RUN = os.path.join("build", "signoff", "goomix", "spec", "values.csv")


def specification():
    rows = []
    for path in ("signoff/goomix.limits.toml", "signoff/goomix.toml"):
        with open(path, "rb") as handle:
            rows += [dict(row, own=path.endswith("goomix.toml")) for row in tomllib.load(handle).get("spec", [])]
    return rows


def pending_rows():
    with open("signoff/pending") as handle:
        return {line.split()[0].split(":")[-1] for line in handle if line.startswith("goomix:spec:")}


def benches_with_drawn_core():
    """Benches whose deck instantiates gx_core, which the sign-off simulates extracted from its layout."""
    with open("signoff/goomix.toml", "rb") as handle:
        benches = tomllib.load(handle).get("bench", [])
    found = set()
    for bench in benches:
        deck = bench.get("deck")
        if not deck:
            continue
        with open(deck) as handle:
            text = handle.read()
        if "gx_core" in text or "channel.inc" in text or "channel_open.inc" in text:
            found.add(bench["name"])
    return found


# command benches whose figures are not a netlist's
SOURCES = {
    "model": "model against the channel, core extracted",
    "logic_sim": "RTL in Icarus",
    "logic_flow": "routed gates, stock flow",
}


def source(row, netlist, drawn):
    bench = row["figure"].split(".")[0]
    if bench in SOURCES:
        return SOURCES[bench]
    if netlist == "schematic" and bench in drawn:
        return "schematic, core extracted"
    return netlist


def read_values(path):
    """Each row's figures in a values.csv as (where, value, unit, netlist)."""
    values = {}
    with open(path) as handle:
        for record in csv.DictReader(handle):
            if record["value"]:
                values.setdefault(record["row"], []).append(
                    (record["where"], float(record["value"]), record["unit"], record["netlist"]))
    return values


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts) or "printed only"


def worst(row, values):
    """The value nearest its bound, or the largest where the row has no bound."""
    if "min" in row and "max" in row:
        return max(values, key=lambda item: max(row["min"] - item[1], item[1] - row["max"]))
    if "min" in row:
        return min(values, key=lambda item: item[1])
    return max(values, key=lambda item: item[1])


def main():
    if not os.path.isfile(RUN):
        print(f"no sign-off run: {RUN} is missing", file=sys.stderr)
        return 1
    values = read_values(RUN)
    pending = pending_rows()
    drawn = benches_with_drawn_core()
    print("| row | figure | limit | at tt | worst (where) | status | from |")
    print("|---|---|---|---|---|---|---|")
    for row in specification():
        name = row["name"]
        found = values.get(name)
        if not found:
            print(f"| {name} | {row['figure']} | {limit_text(row)} | | | pending, not built | |")
            continue
        unit = found[0][2]
        at_tt = ", ".join(f"{value:.4g}" for where, value, _, _ in found if where.startswith("tt"))
        where, value, _, netlist = worst(row, found)
        if row.get("stretch"):
            status = "stretch, gates nothing"
        elif name in pending:
            status = "pending"
        else:
            status = "met"
        label = f"{name} (own)" if row["own"] else name
        print(f"| {label} | {row['figure']} | {limit_text(row)} {unit} | {at_tt} | {value:.4g} ({where}) | {status} | "
              f"{source(row, netlist, drawn)} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
