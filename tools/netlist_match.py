"""Device-by-device match of two netlists of one cell, up to the names of internal nets."""

import re
import sys

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?$", re.IGNORECASE)
SUPPLIES = {"VDD", "VDDD", "VSS"}


class NetlistError(Exception):
    pass


def number(text):
    match = NUMBER.match(text)
    if not match:
        return None
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def read(text, source="netlist"):
    """The cell of an xschem netlist: its name, its ports and its devices by name."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    cell, ports, devices, ended = None, None, {}, False
    for row, line in enumerate(lines, start=1):
        line = line.strip()
        header = re.match(r"^\**\.subckt\s+(\S+)(.*)$", line, re.IGNORECASE)
        if header:
            if cell is not None:
                raise NetlistError(f"{source}:{row}: a second .subckt")
            cell, ports = header.group(1), header.group(2).split()
            continue
        if re.match(r"^\**\.ends\b", line, re.IGNORECASE):
            ended = True
            continue
        if cell is None or ended or not line or line.startswith("*") or line.lower() == ".end":
            continue
        tokens = line.split()
        if not re.match(r"^[xrcm]\w+$", tokens[0], re.IGNORECASE):
            raise NetlistError(f"{source}:{row}: not a device line: {line}")
        first = next((index for index, token in enumerate(tokens) if "=" in token), len(tokens))
        words, params = tokens[1:first], {}
        for token in tokens[first:]:
            key, equals, value = token.partition("=")
            if not key or not equals or not value:
                raise NetlistError(f"{source}:{row}: bad parameter {token}")
            params[key.lower()] = value
        if len(words) < 3:
            raise NetlistError(f"{source}:{row}: no nets and model in: {line}")
        if tokens[0] in devices:
            raise NetlistError(f"{source}:{row}: {tokens[0]} appears twice")
        devices[tokens[0]] = {"nets": words[:-1], "model": words[-1], "params": params}

    if cell is None:
        raise NetlistError(f"{source}: no .subckt line")
    if not ended:
        raise NetlistError(f"{source}: no .ends line")
    if not devices:
        raise NetlistError(f"{source}: no devices")
    return cell, ports, devices


def same_value(a, b):
    x, y = number(a), number(b)
    if x is None or y is None:
        return a.lower() == b.lower()
    return abs(x - y) <= 1e-9 * max(abs(x), abs(y))


def differences(before_text, after_text):
    """Every way AFTER differs from BEFORE; an empty list is a match."""
    cell, ports, before = read(before_text, "before")
    cell_after, ports_after, after = read(after_text, "after")
    found = []
    if cell_after != cell:
        found.append(f"cell {cell_after}, expected {cell}")
    if ports_after != ports:
        found.append(f"ports {' '.join(ports_after)}, expected {' '.join(ports)}")

    for name in sorted(set(before) - set(after)):
        found.append(f"{name} is missing")
    for name in sorted(set(after) - set(before)):
        found.append(f"{name} is extra")

    fixed = set(ports) | SUPPLIES
    forward, backward = {}, {}
    for name in [name for name in before if name in after]:
        old, new = before[name], after[name]
        if new["model"] != old["model"]:
            found.append(f"{name}: model {new['model']}, expected {old['model']}")
            continue
        for key in sorted(set(old["params"]) | set(new["params"])):
            if key not in new["params"] or key not in old["params"]:
                found.append(f"{name}: parameter {key} only in the {'before' if key in old['params'] else 'after'} netlist")
            elif not same_value(old["params"][key], new["params"][key]):
                found.append(f"{name}: {key}={new['params'][key]}, expected {old['params'][key]}")
        if len(new["nets"]) != len(old["nets"]):
            found.append(f"{name}: {len(new['nets'])} terminals, expected {len(old['nets'])}")
            continue
        for terminal, (net, net_after) in enumerate(zip(old["nets"], new["nets"]), start=1):
            where = f"{name} terminal {terminal}"
            if net in fixed or net_after in fixed:
                if net != net_after:
                    found.append(f"{where}: {net_after}, expected {net}")
                continue
            if forward.setdefault(net, net_after) != net_after:
                found.append(f"{where}: net {net} is split into {forward[net]} and {net_after}")
            if backward.setdefault(net_after, net) != net:
                found.append(f"{where}: nets {backward[net_after]} and {net} are merged into {net_after}")
    return found


def main(before_path, after_path):
    try:
        with open(before_path) as handle:
            before_text = handle.read()
        with open(after_path) as handle:
            after_text = handle.read()
        found = differences(before_text, after_text)
    except (OSError, NetlistError) as error:
        print(f"no match: {error}")
        return 1
    for line in found:
        print(line)
    print(f"{after_path}: {'no match' if found else 'matches'} {before_path}")
    return 1 if found else 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: netlist_match.py BEFORE AFTER")
    sys.exit(main(sys.argv[1], sys.argv[2]))
