# akaveil stage 1 and 2 matching check

import hashlib
import math
import sys

import klayout.db as db

CELL = "akaveil_cell"
CELLS = 16
WINDOW_X = 1.3
WINDOW_Y = 1.0
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "capm": (89, 44),
}
WIRES = ["poly", "li", "m1", "m2", "m3", "m4"]


def fail(message):
    print(f"check_pairs: FAIL {message}")
    sys.exit(1)


def read(path):
    layout = db.Layout()
    layout.read(path)
    tops = [cell for cell in layout.top_cells() if cell.name == "akaveil_column"]
    if not tops:
        fail(f"{path} holds no akaveil_column")
    top = tops[0]
    places = sorted((inst.dcplx_trans * inst.cell.dbbox() for inst in top.each_inst() if inst.cell.name == CELL),
                    key=lambda box: box.bottom)
    if len(places) != CELLS:
        fail(f"found {len(places)} instances of {CELL}, expected {CELLS}")
    top.flatten(-1, True)
    return layout, top, places


def extract(layout, top):
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layer = {name: l2n.make_layer(layout.layer(*number), name) for name, number in LAYERS.items()}
    nwell, diff, poly = layer["nwell"], layer["diff"], layer["poly"]
    ngate = (poly & diff) - nwell
    pgate = poly & diff & nwell
    nsd = (diff - poly) - nwell
    psd = (diff - poly) & nwell
    # A via3 over capm lands on the MIM top plate, not on metal 3
    plate_via = layer["via3"] & layer["capm"]
    via3 = layer["via3"] - layer["capm"]
    for name, region in (("ngate", ngate), ("pgate", pgate), ("nsd", nsd), ("psd", psd), ("plate_via", plate_via), ("via3_m3", via3)):
        l2n.register(region, name)
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("NMOS"), {"SD": nsd, "G": ngate, "P": poly})
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("PMOS"), {"SD": psd, "G": pgate, "P": poly})
    stack = [nsd, psd, poly, layer["tap"], layer["licon"], layer["li"], layer["mcon"], layer["m1"], layer["via1"],
             layer["m2"], layer["via2"], layer["m3"], via3, plate_via, layer["m4"], nwell]
    for region in stack:
        l2n.connect(region)
    for lower, upper in (("licon", "li"), ("li", "mcon"), ("mcon", "m1"), ("m1", "via1"), ("via1", "m2"),
                         ("m2", "via2"), ("via2", "m3"), ("tap", "licon")):
        l2n.connect(layer[lower], layer[upper])
    for region in (nsd, psd, poly):
        l2n.connect(region, layer["licon"])
    l2n.connect(layer["tap"], nwell)
    l2n.connect(layer["m3"], via3)
    l2n.connect(via3, layer["m4"])
    l2n.connect(plate_via, layer["m4"])
    l2n.extract_netlist()
    return l2n, layer


def terminals(device):
    klass = device.device_class()
    return {name: device.net_for_terminal(klass.terminal_id(name)).cluster_id for name in ("S", "G", "D")}


def gate_box(l2n, device):
    klass = device.device_class()
    shapes, gate = {}, db.Region()
    for name in ("S", "G", "D"):
        net = device.net_for_terminal(klass.terminal_id(name))
        for reference in net.each_terminal():
            if reference.device().id() == device.id() and reference.terminal_id() == klass.terminal_id(name):
                for index, region in l2n.shapes_of_terminal(reference, db.ICplxTrans()).items():
                    if name == "G":
                        gate += region
                    else:
                        shapes.setdefault(index, db.Region())
                        shapes[index] += region
    return gate, gate.bbox(), shapes


def stages(l2n, circuit, place, dbu):
    """Stage 1 and 2 devices of the cell whose box is place, found by their wiring."""
    found = []
    for device in circuit.each_device():
        gate, box, shapes = gate_box(l2n, device)
        if place.contains(box.center().to_dtype(dbu)):
            found.append((device, terminals(device), box, shapes))
    # A spare device has every terminal on one net and is no diode
    diode = [one for one in found if one[1]["G"] in (one[1]["S"], one[1]["D"]) and len(set(one[1].values())) > 1]
    first = {one[0].device_class().name: one for one in diode}
    if len(diode) != 2 or set(first) != {"NMOS", "PMOS"}:
        fail(f"cell at y={place.bottom:.2f}: expected one diode-connected NMOS and PMOS, found {len(diode)}")
    vm1 = first["NMOS"][1]["G"]
    second = {}
    for one in found:
        if one[1]["G"] == vm1 and one not in diode:
            second.setdefault(one[0].device_class().name, []).append(one)
    if sorted(second) != ["NMOS", "PMOS"] or any(len(group) != 1 for group in second.values()):
        fail(f"cell at y={place.bottom:.2f}: stage 2 is not one NMOS and one PMOS on VM1")
    second = {kind: group[0] for kind, group in second.items()}
    outputs = {}
    for stage, pair in ((1, first), (2, second)):
        shared = {pair["NMOS"][1]["S"], pair["NMOS"][1]["D"]} & {pair["PMOS"][1]["S"], pair["PMOS"][1]["D"]}
        if len(shared) != 1:
            fail(f"cell at y={place.bottom:.2f}: stage {stage} has no single output net")
        outputs[stage] = shared.pop()
    return first, second, outputs


def edge_distance(box, nwell, inside):
    """Nearest distance in um from the gate box to an n-well edge."""
    best = math.inf
    for polygon in nwell.each():
        bounds = polygon.bbox()
        if inside and not bounds.contains(box.center()):
            continue
        for edge in polygon.each_edge():
            x1, x2 = sorted((edge.p1.x, edge.p2.x))
            y1, y2 = sorted((edge.p1.y, edge.p2.y))
            dx = max(0, x1 - box.right, box.left - x2)
            dy = max(0, y1 - box.top, box.bottom - y2)
            best = min(best, math.hypot(dx, dy))
    return best


def window(flat_layers, box, dbu):
    """Every shape near the gate, moved so that the gate centre is the origin."""
    frame = db.Region(box.enlarged(round(WINDOW_X / dbu), round(WINDOW_Y / dbu)))
    shift = db.Trans(-box.center().x, -box.center().y)
    digest = hashlib.sha1()
    for name in sorted(flat_layers):
        near = (flat_layers[name] & frame).transformed(shift)
        for polygon in sorted(str(one) for one in near.each()):
            digest.update(f"{name} {polygon};".encode())
    return digest.hexdigest()[:12]


def load(l2n, layer, circuit, cluster, dbu):
    net = circuit.net_by_cluster_id(cluster)
    parts = []
    for name in WIRES:
        region = l2n.shapes_of_net(net, layer[name], True)
        parts.append(f"{name} {region.area() * dbu * dbu:.3f}/{region.perimeter() * dbu:.2f}")
    return ", ".join(parts)


def orientation(box, shapes, drain_net, l2n, dbu):
    along = "vertical" if box.height() >= box.width() else "horizontal"
    side = "?"
    for index, region in shapes.items():
        if l2n.layer_name(index) not in ("nsd", "psd"):
            continue
        for polygon in region.each():
            probe = l2n.probe_net(l2n.layer_by_name(l2n.layer_name(index)), polygon.bbox().center())
            if probe is not None and probe.cluster_id == drain_net:
                centre = polygon.bbox().center()
                side = ("drain west" if centre.x < box.center().x else "drain east") if along == "vertical" else \
                       ("drain south" if centre.y < box.center().y else "drain north")
    return f"{along}, {side}"


def main(path):
    print(f"check_pairs: reading {path}")
    layout, top, places = read(path)
    dbu = layout.dbu
    print("check_pairs: extracting nets and devices")
    l2n, layer = extract(layout, top)
    circuit = l2n.netlist().circuit_by_name(top.name)
    flat_layers = {name: db.Region(top.begin_shapes_rec(layout.layer(*number))).merged() for name, number in LAYERS.items()}
    nwell = flat_layers["nwell"]

    rows, problems = [], []
    print(f"{'cell':>4} {'stage':>5} {'kind':>4} {'W':>5} {'L':>5} {'orientation':<22} {'nwell':>6} {'window':<12} output-net wiring (um2/um)")
    for index, place in enumerate(places):
        first, second, outputs = stages(l2n, circuit, place, dbu)
        for kind in ("NMOS", "PMOS"):
            facts = {}
            for stage, pair in ((1, first), (2, second)):
                device, nets, box, shapes = pair[kind]
                width, length = device.parameter("W"), device.parameter("L")
                turned = orientation(box, shapes, outputs[stage], l2n, dbu)
                distance = edge_distance(box, nwell, kind == "PMOS") * dbu
                seen = window(flat_layers, box, dbu)
                wiring = load(l2n, layer, circuit, outputs[stage], dbu)
                facts[stage] = (f"{width:.3f}", f"{length:.3f}", turned, f"{distance:.3f}", seen, wiring)
                print(f"{index:>4} {stage:>5} {kind:>4} {width:>5.2f} {length:>5.2f} {turned:<22} {distance:>6.3f} {seen:<12} {wiring}")
            for label, one, two in zip(("W", "L", "orientation", "n-well distance", "neighbours and wiring", "output-net wiring"),
                                       facts[1], facts[2]):
                if one != two:
                    problems.append(f"cell {index} {kind}: {label} differs between stage 1 ({one}) and stage 2 ({two})")
            rows.append((kind, facts))
    reference = {kind: facts for kind, facts in rows[:2]}
    for position, (kind, facts) in enumerate(rows):
        if facts != reference[kind]:
            problems.append(f"cell {position // 2} {kind}: stages differ from cell 0")

    for problem in problems:
        print(f"check_pairs: {problem}")
    if problems:
        fail(f"{len(problems)} differences")
    print(f"check_pairs: PASS, stages 1 and 2 match in all {len(places)} cells")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/layout/akaveil_column.gds")
