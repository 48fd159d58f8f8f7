"""Write the datasheet's electrical characteristics from the last sign-off run of signoff/goomix.toml."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from results_table import RUN, benches_with_drawn_core, limit_text, read_values, source, specification  # noqa: E402

# our own rows that a designer integrating the channel needs
OWN_ROWS = ("gain_mismatch", "level_shift_delay", "disabled_vref_current", "disabled_input_current",
            "burst_ready_margin", "burst_wakeup", "burst_bias_start", "logic_gates")


def conditions(row, found):
    wheres = sorted({where for where, _, _, _ in found})
    if any("sample" in where for where in wheres):
        return wheres[0].split(",")[0] + ", mean +- 3 sigma" if row.get("statistic") == "3sigma" else wheres[0]
    if len(wheres) == 4 and all(where in wheres for where in ("tt", "ss_cold", "ss_hot", "ff_hot")):
        return "all four"
    return ", ".join(wheres)


def table_rows(values):
    drawn = benches_with_drawn_core()
    for row in specification():
        if row["own"] and row["name"] not in OWN_ROWS:
            continue
        found = values.get(row["name"])
        if not found:
            yield [row["name"], row["about"], limit_text(row), "", "", "", "not measured", ""]
            continue
        numbers = [value for _, value, _, _ in found]
        typical = [value for where, value, _, _ in found if where == "tt"]
        unit = found[0][2]
        yield [row["name"] + (" (own)" if row["own"] else "") + (" (stretch)" if row.get("stretch") else ""),
               row["about"], f"{limit_text(row)} {unit}".strip(), f"{min(numbers):.4g}",
               f"{typical[0]:.4g}" if typical else "", f"{max(numbers):.4g}", conditions(row, found),
               source(row, found[0][3], drawn)]


def write(values, output):
    header = ["Row", "Condition", "Limit", "Min", "Typ (tt)", "Max", "Corners", "From"]
    lines = [f".. Written by tools/datasheet_table.py from {RUN}; do not edit.", "",
             ".. list-table::", "   :header-rows: 1", "   :widths: 14 34 10 7 7 7 12 9", ""]
    for cells in [header, *table_rows(values)]:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}".replace("|", "\\|") for cell in cells[1:]]
    with open(output, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"wrote {output}")


def main(output):
    if not os.path.isfile(RUN):
        print(f"no sign-off run: {RUN} is missing", file=sys.stderr)
        return 1
    write(read_values(RUN), output)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else os.path.join("doc", "datasheet_table.rst")))
