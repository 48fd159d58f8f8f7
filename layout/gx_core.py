# gx_core layout, drawn with the kit's PCells from the netlisted leaves
import os
import re
import sys

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
sys.path += [KIT + "/python", KIT + "/python/pycell4klayout-api/source/python"]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  (registers the SG13_dev library)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LEAVES = {"gx_sqcell": "build/xschem/gx_sqcell.spice", "gx_ybuf": "build/xschem/gx_ybuf.spice"}
CORE = "netlist/gx_core.spice"

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "Via1": (19, 0), "Metal5": (67, 0), "TopMetal1": (126, 0), "NWell": (31, 0),
    "ThickGateOx": (44, 0), "Metal1.text": (8, 25), "Metal2.text": (10, 25),
}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}

# spacings in um
UNIT_GAP = 1.0
SEGMENT_GAP = 3.0
WELL_GAP = 3.0
TAP_EVERY = 12.0
TAP_SPAN = 30.0
TRACK_PITCH = 1.0
TRACK_WIDTH = 0.2
STUB_WIDTH = 0.16
SPINE_PITCH = 1.5
SPINE_WIDTH = 0.21
RING_MARGIN = 2.0


def value(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def read_subckts(path):
    """Subcircuits of a SPICE file, xschem's commented top cell included."""
    with open(path) as handle:
        lines = []
        for line in handle:
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:].strip()
            else:
                lines.append(line.strip())
    cells, current = {}, None
    for line in lines:
        start = re.match(r"\**\.subckt\s+(\S+)\s*(.*)", line, re.I)
        if start:
            current = {"ports": start.group(2).split(), "items": []}
            cells[start.group(1)] = current
        elif re.match(r"\**\.ends", line, re.I):
            current = None
        elif current is not None and line[:1] in ("x", "X"):
            tokens = line.split()
            params = dict(token.split("=", 1) for token in tokens[1:] if "=" in token)
            words = [token for token in tokens[1:] if "=" not in token]
            current["items"].append({"name": tokens[0], "nets": words[:-1], "model": words[-1], "params": params})
    return cells


def flatten():
    """Every device of gx_core with its nets in the core's names."""
    leaves = {}
    for name, path in LEAVES.items():
        leaves.update(read_subckts(os.path.join(ROOT, path)))
    core = read_subckts(os.path.join(ROOT, CORE))["gx_core"]
    devices, instances = [], []
    for item in core["items"]:
        leaf = leaves.get(item["model"])
        if leaf is None:
            continue
        instance = item["name"][1:].lower()
        instances.append((instance, item["model"]))
        mapping = dict(zip(leaf["ports"], item["nets"]))
        for part in leaf["items"]:
            nets = [mapping.get(net, f"{instance}.{net}") for net in part["nets"]]
            params = part["params"]
            if value(params.get("m", "1")) != 1:
                raise SystemExit(f"{part['name']} in {item['model']} has m other than 1; draw repeated devices instead")
            device = {"name": f"{instance}.{part['name'][1:]}", "instance": instance, "cell": item["model"],
                      "role": part["name"][1:], "model": part["model"], "nets": nets,
                      "w": value(params["w"]) * 1e6, "l": value(params["l"]) * 1e6}
            if part["model"] in ("sg13_hv_nmos", "sg13_hv_pmos"):
                device["kind"] = "nmos" if part["model"].endswith("nmos") else "pmos"
                device["ng"] = int(value(params.get("ng", "1")))
            elif part["model"] == "cap_cmim":
                device["kind"] = "cap"
            else:
                raise SystemExit(f"no drawing for {part['model']} ({device['name']})")
            devices.append(device)
    return core["ports"], instances, devices


def micron(number):
    return f"{round(number, 4):g}u"


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("gx_core")
        self.layers = {name: self.layout.layer(*number) for name, number in LAYERS.items()}
        self.pcells = {}

    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.layers[layer]).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise SystemExit(f"the kit has no PCell {name}")
            self.pcells[key] = cell
        return self.pcells[key]

    def place(self, cell, x, y):
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))

    def shapes_of(self, cell, layer):
        region = db.Region(cell.begin_shapes_rec(self.layers[layer]))
        return sorted((box.to_dtype(self.layout.dbu) for box in (p.bbox() for p in region.each())), key=lambda b: b.left)


class Unit:
    """One placed piece of a row: a transistor (or finger), a dummy, a tap or a capacitor."""

    def __init__(self, kind, width=0.0, height=0.0, device=None, nets=None, w=0.0, l=0.0, ng=1, body=None):
        self.kind, self.width, self.height = kind, width, height
        self.device, self.nets, self.w, self.l, self.ng, self.body = device, nets, w, l, ng, body
        self.terminals = []


def mos_unit(device, split=False):
    """A transistor, or one finger of it when split for a common-centroid array."""
    drain, gate, source, body = device["nets"]
    ng = 1 if split else device["ng"]
    w = device["w"] / device["ng"] if split else device["w"]
    return Unit(device["kind"], device=device, nets=(drain, gate, source), w=w, l=device["l"], ng=ng, body=body)


def dummy(like, net):
    return Unit(like.kind, nets=(net, net, net), w=like.w, l=like.l, ng=1, body=net)


def tap(kind, net):
    return Unit("ptap" if kind == "nmos" else "ntap", nets=(net,), body=net)


class Builder:
    def __init__(self, drawing):
        self.drawing = drawing
        self.channels = []

    def draw_mos(self, unit, x, y):
        name = "nmosHV" if unit.kind == "nmos" else "pmosHV"
        cell = self.drawing.pcell(name, w=micron(unit.w * unit.ng), l=micron(unit.l), ng=unit.ng)
        self.drawing.place(cell, x, y)
        drain, gate, source = unit.nets
        strips = self.drawing.shapes_of(cell, "Metal1")
        for index, strip in enumerate(strips):
            unit.terminals.append((x + strip.center().x, y + strip.top - 0.1, source if index % 2 == 0 else drain))
        top = unit.w
        for poly in self.drawing.shapes_of(cell, "GatPoly"):
            center = x + poly.center().x

            # nmosHV and pmosHV draw no gate contact
            self.drawing.box("GatPoly", x + poly.left, y + top, x + poly.right, y + top + 0.62)
            self.drawing.box("Cont", center - 0.08, y + top + 0.32, center + 0.08, y + top + 0.48)
            self.drawing.box("Metal1", center - 0.13, y + top + 0.27, center + 0.13, y + top + 0.53)
            unit.terminals.append((center, y + top + 0.3, gate))

    def measure(self, unit):
        if unit.kind in ("nmos", "pmos"):
            name = "nmosHV" if unit.kind == "nmos" else "pmosHV"
            cell = self.drawing.pcell(name, w=micron(unit.w * unit.ng), l=micron(unit.l), ng=unit.ng)
            active = self.drawing.shapes_of(cell, "Activ")
            unit.width = max(box.right for box in active)
            unit.height = unit.w + 0.62
        elif unit.kind == "ptap":
            unit.width, unit.height = 0.78, 0.78
        elif unit.kind == "ntap":
            unit.width, unit.height = 1.0, 1.0
        elif unit.kind == "cap":
            unit.width, unit.height = unit.w + 1.2, unit.l + 2.9

    def draw_unit(self, unit, x, y):
        if unit.kind in ("nmos", "pmos"):
            self.draw_mos(unit, x, y)
        elif unit.kind == "ptap":
            self.drawing.place(self.drawing.pcell("ptap1", w="0.78u", l="0.78u"), x, y)
            unit.terminals.append((x + 0.39, y + 0.6, unit.nets[0]))
        elif unit.kind == "ntap":
            self.drawing.place(self.drawing.pcell("ntap1", w="1u", l="1u"), x, y)
            unit.terminals.append((x + 0.5, y + 0.9, unit.nets[0]))
        elif unit.kind == "cap":
            self.draw_cap(unit, x + 0.6, y + 0.6)

    def draw_cap(self, unit, x, y):
        """MIM with its plates brought down to Metal1 above it, top plate on the left."""
        top_net, bottom_net = unit.nets
        self.drawing.place(self.drawing.pcell("cmim", w=micron(unit.w), l=micron(unit.l)), x, y)
        upper = y + unit.l + 1.5
        stack = self.drawing.pcell("via_stack", b_layer="Metal1", t_layer="TopMetal1", vn_columns=2, vn_rows=2)
        self.drawing.place(stack, x + 1.26, upper)
        self.drawing.box("TopMetal1", x + 0.44, y + unit.l - 1.2, x + 2.08, upper + 0.82)
        unit.terminals.append((x + 1.26, upper + 0.2, top_net))
        stack = self.drawing.pcell("via_stack", b_layer="Metal1", t_layer="Metal5", vn_columns=2, vn_rows=2)
        self.drawing.place(stack, x + unit.w - 0.5, upper)
        self.drawing.box("Metal5", x + unit.w - 1.0, y + unit.l, x + unit.w, upper + 0.4)
        unit.terminals.append((x + unit.w - 0.5, upper + 0.2, bottom_net))

    def extent(self, segments):
        """Width and height of a row before it is placed."""
        width, height = 0.0, 0.0
        for segment in segments:
            for unit in segment:
                if unit is None:
                    width += WELL_GAP - UNIT_GAP
                    continue
                self.measure(unit)
                width += unit.width + UNIT_GAP
                height = max(height, unit.height)
            width += SEGMENT_GAP
        return width - UNIT_GAP - SEGMENT_GAP, height

    def row(self, x, y, segments):
        """Place segments of units left to right; None in a segment separates two wells."""
        _, height = self.extent(segments)
        terminals = []
        for segment in segments:
            well = None
            for index, unit in enumerate(segment + [None]):
                if unit is not None and unit.kind in ("pmos", "ntap"):
                    well = well or [x, x]
                elif well is not None:
                    self.drawing.box("NWell", well[0] - 0.62, y - 0.62, well[1] + 0.62, y + height + 0.62)
                    well = None
                if index == len(segment):
                    break
                if unit is None:
                    x += WELL_GAP - UNIT_GAP
                    continue
                self.draw_unit(unit, x, y)
                terminals += unit.terminals
                x += unit.width
                if well is not None:
                    well[1] = x
                x += UNIT_GAP
            x += SEGMENT_GAP
        self.channels.append({"bottom": y + height + 0.6, "terminals": terminals})
        return height


def with_taps(kind, units, tie):
    """Taps at both ends of a run and about every TAP_EVERY um inside it (LU.b)."""
    result, span, total = [tap(kind, tie)], 0.0, 0.0
    for unit in units:
        width = unit.w if unit.kind == "cap" else unit.l * unit.ng + 1.0
        if span + width > TAP_EVERY and span > 0:
            result.append(tap(kind, tie))
            span = 0.0
        result.append(unit)
        span += width + UNIT_GAP
        total += width + UNIT_GAP

    # a short well needs one tap only, which keeps small wells on signal nets small
    if kind == "nmos" or total > TAP_EVERY:
        result.append(tap(kind, tie))
    return result


def array(units, kind, tie):
    """An array row with taps at its ends and between equal groups of units, placed symmetrically."""
    pitch = units[0].l * units[0].ng + 0.68 + UNIT_GAP
    size = max(1, int(TAP_SPAN // pitch))
    groups = -(-len(units) // size)
    sizes = [len(units) // groups] * groups
    for index in range(len(units) % groups):
        middle = groups // 2 + (index + 1) // 2 * (1 if index % 2 else -1)
        sizes[middle] += 1
    result, start = [tap(kind, tie)], 0
    for count in sizes:
        result += units[start:start + count] + [tap(kind, tie)]
        start += count
    return result


def pmos_runs(units):
    """PMOS units grouped by body net, each group in its own well with its own taps, VDD wells first."""
    bodies = sorted({unit.body for unit in units}, key=lambda body: (body != "VDD", [u.body for u in units].index(body)))
    result = []
    for body in bodies:
        if result:
            result.append(None)
        result += with_taps("pmos", [unit for unit in units if unit.body == body], body)
    return result


def plan(instances, devices):
    """Rows from top to bottom, each a list of segments."""
    cells = [name for name, model in instances if model == "gx_sqcell"]
    buffers = [name for name, model in instances if model == "gx_ybuf"]
    find = {(d["instance"], d["role"]): d for d in devices}
    used = set()

    def take(instance, role):
        device = find.get((instance, role))
        if device is None:
            raise SystemExit(f"gx_sqcell has no {role} in {instance}")
        used.add(device["name"])
        return device

    # main squarers, fingers in common centroid (ABCD DCBA)
    squarers = [take(cell, "MM") for cell in cells]
    fingers = squarers[0]["ng"]
    units = []
    for finger in range(fingers):
        order = squarers if finger % 2 == 0 else squarers[::-1]
        units += [mos_unit(device, split=True) for device in order]
    squarer_row = array([dummy(units[0], "VSS")] + units + [dummy(units[-1], "VSS")], "nmos", "VSS")

    # replicas and T2s of the four cells, point-symmetric over two rows so every cell's pair centres on the array
    replicas = [take(cell, "MR") for cell in cells]
    seconds = [take(cell, "MT") for cell in cells]
    order_a = [replicas[0], seconds[1], replicas[2], seconds[3]]
    order_b = [replicas[3], seconds[2], replicas[1], seconds[0]]
    replica_rows = []
    for order in (order_a, order_b):
        units = [mos_unit(device) for device in order]
        replica_rows.append(array([dummy(units[0], "VSS")] + units + [dummy(units[-1], "VSS")], "nmos", "VSS"))

    # PMOS mirrors, one row for each input, each cell's diode and output interdigitated
    inputs = sorted({find[(cell, "MT")]["nets"][1] for cell in cells}, reverse=True)
    sides = [[cell for cell in cells if find[(cell, "MT")]["nets"][1] == net] for net in inputs]
    mirror_rows = []
    for side in sides:
        mirrors = []
        for index, cell in enumerate(side):
            pair = [mos_unit(take(cell, "MPD")), mos_unit(take(cell, "MPM"))]
            mirrors += pair if index % 2 == 0 else pair[::-1]
        mirror_rows.append([pmos_runs([dummy(mirrors[0], "VDD")] + mirrors + [dummy(mirrors[-1], "VDD")])])

    # everything else, cell by cell, grouped by input so that each X net stays on its own side
    def rest(names, kind):
        return [mos_unit(d) if kind != "cap" else Unit("cap", device=d, nets=tuple(d["nets"]), w=d["w"], l=d["l"])
                for name in names for d in devices
                if d["instance"] == name and d["kind"] == kind and d["name"] not in used]

    # and the long NMOS rest in one row for each input
    rows = list(mirror_rows)
    if rest(cells, "pmos"):
        rows.append([pmos_runs(rest([cell for side in sides for cell in side], "pmos"))])
    rows += [[with_taps("nmos", rest(side, "nmos"), "VSS")] for side in sides if rest(side, "nmos")]
    rows += [[squarer_row]] + [[row] for row in replica_rows]

    # source buffers below the squaring cells, side by side
    rows.append([pmos_runs(rest([b], "pmos")) for b in buffers])
    rows.append([with_taps("nmos", rest([b], "nmos"), "VSS") for b in buffers])
    caps = rest(cells + buffers, "cap")
    if caps:
        rows.append([[unit] for unit in caps])
    return rows


def build(output):
    ports, instances, devices = flatten()
    drawing = Drawing()
    builder = Builder(drawing)
    rows = plan(instances, devices)

    # the squarers' gate, source and X nets take the tracks and spines nearest the devices
    signal = {d["nets"][i] for d in devices for i in (1, 2) if d["role"] == "MM"}
    signal |= {d["nets"][1] for d in devices if d["role"] == "MT"}

    # rows from the bottom up, centred, each with its channel above
    span = max(builder.extent(segments)[0] for segments in rows)
    y = 0.0
    for segments in reversed(rows):
        width, _ = builder.extent(segments)
        builder.row((span - width) / 2, y, segments)
        channel = builder.channels[-1]
        nets = sorted({net for _, _, net in channel["terminals"]},
                      key=lambda net: (net not in signal, min(x for x, _, n in channel["terminals"] if n == net)))
        channel["tracks"] = {net: channel["bottom"] + 0.5 + index * TRACK_PITCH for index, net in enumerate(nets)}
        y = channel["bottom"] + 0.5 + len(nets) * TRACK_PITCH + 1.2
    top = y

    # spines for nets that several channels carry, on the side nearer their terminals; VSS goes to the ring
    counts, sums = {}, {}
    for channel in builder.channels:
        for net in channel["tracks"]:
            counts[net] = counts.get(net, 0) + 1
        for x, _, net in channel["terminals"]:
            sums.setdefault(net, []).append(x)

    spine_nets = sorted((net for net, count in counts.items() if count > 1 and net != "VSS"),
                        key=lambda net: (net not in signal, net))
    left_nets = [net for net in spine_nets if sum(sums[net]) / len(sums[net]) < span / 2]
    right_nets = [net for net in spine_nets if net not in left_nets]
    spine_x = {net: -1.0 - index * SPINE_PITCH for index, net in enumerate(left_nets)}
    spine_x.update({net: span + 1.0 + index * SPINE_PITCH for index, net in enumerate(right_nets)})
    ring_left = -1.0 - len(left_nets) * SPINE_PITCH - RING_MARGIN
    ring_right = span + 1.0 + len(right_nets) * SPINE_PITCH + RING_MARGIN
    ring_bottom, ring_top = -RING_MARGIN - 0.78, top + RING_MARGIN - 1.2

    # stubs and tracks
    for channel in builder.channels:
        for x, y0, net in channel["terminals"]:
            track = channel["tracks"][net]
            drawing.box("Metal1", x - STUB_WIDTH / 2, y0, x + STUB_WIDTH / 2, track + 0.145)
            via(drawing, x, track)
        for net, track in channel["tracks"].items():
            xs = [x for x, _, n in channel["terminals"] if n == net]
            left, far = min(xs) - 0.25, max(xs) + 0.25
            if net in spine_x:
                left, far = min(left, spine_x[net] - 0.25), max(far, spine_x[net] + 0.25)
                via(drawing, spine_x[net], track)
            if net == "VSS":
                left = ring_left + 0.39 - 0.25
                via(drawing, ring_left + 0.39, track)
            far = max(far, left + 0.8)
            drawing.box("Metal2", left, track - TRACK_WIDTH / 2, far, track + TRACK_WIDTH / 2)
    for net, x in spine_x.items():
        ys = [channel["tracks"][net] for channel in builder.channels if net in channel["tracks"]]
        drawing.box("Metal1", x - SPINE_WIDTH / 2, min(ys) - 0.2, x + SPINE_WIDTH / 2, max(ys) + 0.2)

    # substrate ring on VSS
    width, height = ring_right - ring_left, ring_top - ring_bottom
    strip = drawing.pcell("ptap1", w=micron(width), l="0.78u")
    drawing.place(strip, ring_left, ring_bottom)
    drawing.place(strip, ring_left, ring_top - 0.78)
    side = drawing.pcell("ptap1", w="0.78u", l=micron(height - 2 * 0.78 - 0.8))
    drawing.place(side, ring_left, ring_bottom + 0.78 + 0.4)
    drawing.place(side, ring_right - 0.78, ring_bottom + 0.78 + 0.4)
    for x0, y0, x1, y1 in ((ring_left, ring_bottom, ring_right, ring_bottom + 0.78),
                           (ring_left, ring_top - 0.78, ring_right, ring_top),
                           (ring_left, ring_bottom, ring_left + 0.78, ring_top),
                           (ring_right - 0.78, ring_bottom, ring_right, ring_top)):
        drawing.box("Metal1", x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1)

    # one thick-oxide marker over everything, because the PCells' own markers sit too close
    drawing.box("ThickGateOx", ring_left - 0.3, ring_bottom - 0.3, ring_right + 0.3, ring_top + 0.3)

    # port labels on metal
    for port in ports:
        if port == "VSS":
            label(drawing, "Metal1.text", port, ring_left + 0.39, (ring_bottom + ring_top) / 2)
        elif port in spine_x:
            ys = [channel["tracks"][port] for channel in builder.channels if port in channel["tracks"]]
            label(drawing, "Metal1.text", port, spine_x[port], min(ys))
        else:
            for channel in builder.channels:
                if port in channel["tracks"]:
                    xs = [x for x, _, n in channel["terminals"] if n == port]
                    label(drawing, "Metal2.text", port, min(xs), channel["tracks"][port])
                    break
            else:
                raise SystemExit(f"port {port} reaches no device")

    os.makedirs(os.path.dirname(os.path.abspath(output)), exist_ok=True)
    drawing.layout.write(output)
    print(f"wrote {output}: {ring_right - ring_left:.1f} um x {ring_top - ring_bottom:.1f} um, "
          f"{len(devices)} devices, {len(spine_nets)} spines")


def via(drawing, x, y):
    drawing.box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    drawing.box("Metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)


def label(drawing, layer, text, x, y):
    drawing.top.shapes(drawing.layers[layer]).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build/layout/gx_core.gds"))
