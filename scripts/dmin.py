#!/usr/bin/env python3
"""DMIN of the drawn element: the smallest spacing between the sensitive drains of a cell's two groups."""
import argparse
import math
import pathlib
import re
import sys

import klayout.db as db

# sky130 GDS layer numbers, as in the PDK's KLayout LVS deck
LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "nwell": (64, 20), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "nsdm": (93, 44), "psdm": (94, 20),
}
STACK = ["licon", "li", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4"]
LABELLED = ["li", "met1", "met2", "met3", "met4"]

# Magic writes text on the label, pin or drawing purpose of a metal
LABEL_PURPOSES = (5, 16, 20)

CELLS = 8
PORTS = ["bl", "blb", "vdda", "vss"] + [f"wl{cell}" for cell in range(CELLS)]
NODE = re.compile(r"xc(\d+)_x(\d+)")
S, G, D = (db.DeviceClassMOS3Transistor.TERMINAL_S, db.DeviceClassMOS3Transistor.TERMINAL_G,
           db.DeviceClassMOS3Transistor.TERMINAL_D)


class Unusable(Exception):
    pass


class Device:
    def __init__(self, kind, cell, node, gate, drain, where):
        self.kind, self.cell, self.node, self.gate, self.drain, self.where = kind, cell, node, gate, drain, where
        self.group = "A" if node in (0, 1) else "B"
        self.role = "MP" if kind == "pmos" else "MA" if gate.startswith("wl") else "MN"
        self.name = f"{self.group}{cell}.{self.role}{1 if node in (0, 2) else 2}"

    def sensitive(self, state):
        """Whether the device is off with its drain reverse biased, with every wordline low."""
        gate, drain = level(self.gate, state), level(f"xc{self.cell}_x{self.node}", state)
        if self.kind == "nmos":
            return gate == 0 and drain == 1
        return gate == 1 and drain == 0

    def describe(self):
        return f"{self.name} on xc{self.cell}_x{self.node}"


def level(net, state):
    """X0 = X2 = state and X1 = X3 = not state; every wordline is low."""
    match = NODE.fullmatch(net)
    if match:
        return state if int(match[2]) % 2 == 0 else 1 - state
    if net.startswith("wl"):
        return 0
    raise Unusable(f"net {net} has no level in a stored state")


def read(path):
    if not path.is_file():
        raise Unusable(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise Unusable(f"can't read {path} as GDS: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise Unusable(f"{path} has {len(tops)} top cells, not one")
    return layout, tops[0]


def top_labels(layout, top):
    """(text, conductor, point) of every text in the top cell itself, before the layout is flattened."""
    found = []
    for conductor in LABELLED:
        number = LAYERS[conductor][0]
        for purpose in LABEL_PURPOSES:
            index = layout.find_layer(number, purpose)
            if index is None:
                continue
            for shape in top.shapes(index).each(db.Shapes.STexts):
                text = shape.text
                found.append((text.string, conductor, db.Point(text.x, text.y)))
    return found


def extract(layout, top):
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    drawn = {name: l2n.make_polygon_layer(layout.layer(*numbers), name) for name, numbers in LAYERS.items()}
    diff, poly, nwell, nsdm, psdm = (drawn[name] for name in ("diff", "poly", "nwell", "nsdm", "psdm"))

    # device layers
    channel = diff & poly
    pgate = (channel & psdm & nwell) - nsdm
    ngate = (channel & nsdm) - nwell - psdm
    unknown = channel - pgate - ngate
    if not unknown.is_empty():
        box = unknown.bbox()
        raise Unusable(f"poly crosses diffusion with neither an n nor a p implant near "
                       f"({box.center().x * layout.dbu:.3f}, {box.center().y * layout.dbu:.3f}) um")
    psd = (diff & psdm & nwell) - poly
    nsd = (diff & nsdm) - nwell - poly
    for name, region in (("pgate", pgate), ("ngate", ngate), ("psd", psd), ("nsd", nsd)):
        l2n.register(region, name)

    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("pmos"), {"SD": psd, "G": pgate, "P": poly})
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("nmos"), {"SD": nsd, "G": ngate, "P": poly})

    # connectivity
    for region in (psd, nsd, poly, drawn["tap"], *(drawn[name] for name in STACK)):
        l2n.connect(region)
    for region in (psd, nsd, poly, drawn["tap"]):
        l2n.connect(region, drawn["licon"])
    for lower, upper in zip(STACK, STACK[1:]):
        l2n.connect(drawn[lower], drawn[upper])

    l2n.extract_netlist()
    errors = [entry.message for entry in l2n.each_error()]
    if errors:
        raise Unusable(f"extraction failed: {'; '.join(errors[:3])}")
    return l2n, drawn, {"pmos": psd, "nmos": nsd}


def name_nets(l2n, drawn, labels, dbu):
    """{net cluster id: name} from the top cell's labels. A net with two names is a short."""
    names, seen = {}, set()
    for text, conductor, point in labels:
        node = NODE.fullmatch(text)
        if node and (int(node[1]) >= CELLS or int(node[2]) > 3):
            raise Unusable(f"label {text} names no storage node of an eight-cell element")
        if not node and text not in PORTS:
            continue
        net = l2n.probe_net(drawn[conductor], point)
        if net is None:
            raise Unusable(f"label {text} at ({point.x * dbu:.3f}, {point.y * dbu:.3f}) um lies on no {conductor} shape")
        other = names.setdefault(net.cluster_id, text)
        if other != text:
            raise Unusable(f"labels {other} and {text} are on one net")
        seen.add(text)
    wanted = PORTS + [f"xc{cell}_x{node}" for cell in range(CELLS) for node in range(4)]
    missing = [name for name in wanted if name not in seen]
    if missing:
        raise Unusable(f"no label for {', '.join(missing)}")
    return names


def classify(l2n, names, sd_layers):
    circuit = l2n.netlist().top_circuit()
    devices = []
    for device in circuit.each_device():
        kind = device.device_class().name
        terminals = {terminal: names.get(device.net_for_terminal(terminal).cluster_id, "")
                     for terminal in (S, G, D)}
        centre = device.trans.disp
        where = f"({centre.x:.3f}, {centre.y:.3f}) um"
        storage = [terminal for terminal in (S, D) if NODE.fullmatch(terminals[terminal])]
        if len(storage) != 1:
            raise Unusable(f"{kind} at {where} has {len(storage)} terminals on storage nodes, not one")
        cell, node = map(int, NODE.fullmatch(terminals[storage[0]]).groups())
        gate = terminals[G]
        gate_node = NODE.fullmatch(gate)
        if not (gate_node and int(gate_node[1]) == cell or kind == "nmos" and gate == f"wl{cell}"):
            raise Unusable(f"{kind} at {where} on xc{cell}_x{node} has its gate on {gate or 'an unlabelled net'}, "
                           f"neither a storage node of cell {cell} nor wl{cell}")
        layer = l2n.layer_of(sd_layers[kind])
        drain = l2n.shapes_of_terminal(device.terminal_ref(storage[0])).get(layer, db.Region())
        if drain.is_empty():
            raise Unusable(f"{kind} at {where} has no drain diffusion")
        devices.append(Device(kind, cell, node, gate, drain, where))

    for cell in range(CELLS):
        own = [device for device in devices if device.cell == cell]
        if len(own) != 12:
            raise Unusable(f"cell {cell} has {len(own)} devices, not 12")
        for node in range(4):
            roles = sorted(device.role for device in own if device.node == node)
            if roles != ["MA", "MN", "MP"]:
                raise Unusable(f"xc{cell}_x{node} has the devices {', '.join(roles)}, not one each of MA, MN and MP")
    return devices


def spacing(first, second):
    """Edge-to-edge distance between two regions, in database units."""
    if not (first & second).is_empty():
        return 0.0
    best = math.inf
    for one in first.each_merged():
        for other in second.each_merged():
            for a, b in ((one, other), (other, one)):
                points = [(point.x, point.y) for point in a.each_point_hull()]
                for edge in b.each_edge():
                    start, end = (edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)
                    best = min(best, min(to_segment(point, start, end) for point in points))
    return best


def to_segment(point, start, end):
    dx, dy = end[0] - start[0], end[1] - start[1]
    length = dx * dx + dy * dy
    t = 0.0 if length == 0 else max(0.0, min(1.0, ((point[0] - start[0]) * dx + (point[1] - start[1]) * dy) / length))
    return math.hypot(point[0] - start[0] - t * dx, point[1] - start[1] - t * dy)


def closest(pairs):
    """The pair of devices with the smallest drain spacing, as (distance, first, second, state)."""
    best = None
    for state, first, second in pairs:
        distance = spacing(first.drain, second.drain)
        if best is None or distance < best[0]:
            best = (distance, first, second, state)
    return best


def measure(devices):
    across, within = [], []
    for cell in range(CELLS):
        for state in (0, 1):
            off = [device for device in devices if device.cell == cell and device.sensitive(state)]
            groups = {group: [device for device in off if device.group == group] for group in "AB"}
            for group, found in groups.items():
                pmos = [device for device in found if device.kind == "pmos"]
                nmos = [device for device in found if device.kind == "nmos"]
                # an off PMOS counts on a low node and an off NMOS on a high one, so they are never on one node
                pairs = [(state, p, n) for p in pmos for n in nmos]
                if not pairs:
                    raise Unusable(f"group {group}{cell} in state {state} has no off PMOS and off NMOS on its two nodes")
                within += pairs
            across += [(state, a, b) for a in groups["A"] for b in groups["B"]]
    return closest(across), closest(within)


def pair(label, found):
    _, first, second, state = found
    return (f"{label} pair: cell {first.cell}, state {state} (X0 = X2 = {state}), "
            f"{first.describe()} at {first.where} and {second.describe()} at {second.where}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=pathlib.Path)
    arguments = parser.parse_args()
    try:
        layout, top = read(arguments.gds)
        labels = top_labels(layout, top)
        top.flatten(True)
        l2n, drawn, sd_layers = extract(layout, top)
        names = name_nets(l2n, drawn, labels, layout.dbu)
        devices = classify(l2n, names, sd_layers)
        across, within = measure(devices)
    except Unusable as error:
        sys.exit(f"dmin: {error}")
    print(f"dmin_um = {across[0] * layout.dbu:.4f}")
    print(f"ingroup_um = {within[0] * layout.dbu:.4f}")
    print(pair("dmin", across))
    print(pair("ingroup", within))


if __name__ == "__main__":
    main()
