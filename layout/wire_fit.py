import os
import sys

import klayout.db as db

from devices import LAYERS, PIN_LAYERS

SUPPLIES = {"vdd", "vss", "vreg"}
SPAN_LAYERS = ["poly_wire", "li", "m1", "m2", "m3", "m4"]
# resistor and capacitor values only need to agree between the two netlists for them to be matched
SHEET = 1000.0
MIM_DENSITY = 2e-15
UNITS = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def value(text):
    text = text.lower()
    for suffix in sorted(UNITS, key=len, reverse=True):
        if text.endswith(suffix):
            try:
                return float(text[:-len(suffix)]) * UNITS[suffix]
            except ValueError:
                pass
    return float(text)


def cards(path):
    lines = []
    with open(path) as deck:
        for raw in deck:
            line = raw.split("$")[0].rstrip()
            if not line.strip() or line.lstrip().startswith("*"):
                continue
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
    return [line.split() for line in lines]


def subcircuits(path):
    circuits, current = {}, None
    for words in cards(path):
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = circuits[words[1]] = {"ports": words[2:], "cards": []}
        elif keyword == ".ends":
            current = None
        elif current is not None:
            current["cards"].append(words)
    return circuits


def flatten(circuits, name, nets=None, prefix=""):
    """Every device of the subcircuit as (kind, terminal nets, parameters), with inner nets named x1_n."""
    circuit = circuits[name]
    nets = nets or {port: port for port in circuit["ports"]}

    def net(node):
        return nets.get(node, prefix + node)

    devices = []
    for words in circuit["cards"]:
        element = words[0].lower()
        positional = [word for word in words[1:] if "=" not in word]
        parameters = {key.lower(): value(text) for key, text in (word.split("=") for word in words[1:] if "=" in word)}

        # wire estimates are not devices
        if element.startswith("cw_"):
            continue
        if element[0] == "x" and positional[-1] in circuits:
            inner = circuits[positional[-1]]["ports"]
            mapping = {port: net(node) for port, node in zip(inner, positional[:-1])}
            devices += flatten(circuits, positional[-1], mapping, prefix + element + "_")
            continue
        model = positional[-1]
        nodes = [net(node) for node in positional[:-1]]
        if "fet" in model:
            kind = "pfet" if "pfet" in model else "nfet"
            devices.append((kind, nodes[:3], parameters))
        elif "res" in model or element[0] == "r":
            devices.append(("res", nodes[:2], parameters))
        elif "cap" in model or element[0] == "c":
            devices.append(("mim", nodes[:2], parameters))
    return devices


def device_classes(netlist):
    classes = {}
    for kind, template in (("nfet", db.DeviceClassMOS3Transistor), ("pfet", db.DeviceClassMOS3Transistor),
                           ("res", db.DeviceClassResistor), ("mim", db.DeviceClassCapacitor)):
        classes[kind] = template()
        classes[kind].name = kind
        netlist.add(classes[kind])
    return classes


def schematic_netlist(name, devices):
    netlist = db.Netlist()
    classes = device_classes(netlist)
    circuit = db.Circuit()
    circuit.name = name
    netlist.add(circuit)
    nets = {}
    for index, (kind, nodes, parameters) in enumerate(devices):
        device = circuit.create_device(classes[kind], "d%d" % index)
        if kind in ("nfet", "pfet"):
            device.set_parameter("W", parameters["w"])
            device.set_parameter("L", parameters["l"])
            terminals = ["D", "G", "S"]
        elif kind == "res":
            device.set_parameter("R", SHEET * parameters["l"] / parameters["w"])
            terminals = ["A", "B"]
        else:
            device.set_parameter("C", MIM_DENSITY * parameters["w"] * parameters["l"])
            terminals = ["A", "B"]
        for terminal, node in zip(terminals, nodes):
            if node not in nets:
                nets[node] = circuit.create_net(node)
            device.connect_terminal(terminal, nets[node])
    return netlist


def extract(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    top.flatten(True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def layer(name):
        return l2n.make_polygon_layer(layout.layer(*LAYERS[name]), name)

    shapes = {name: layer(name) for name in LAYERS}
    texts = {metal: l2n.make_text_layer(layout.layer(*spec), metal + "_text") for metal, spec in PIN_LAYERS.items()}

    # devices
    nwell = shapes["nwell"]
    gate = shapes["poly"] & shapes["diff"]
    source_drain = shapes["diff"] - gate
    derived = {
        "ngate": gate - nwell, "pgate": gate & nwell,
        "nsd": source_drain - nwell, "psd": source_drain & nwell,
        "poly_wire": shapes["poly"] - shapes["polyres"], "res_body": shapes["poly"] & shapes["polyres"],
        "m3_wire": shapes["m3"] - shapes["capm"],
    }
    for name, region in derived.items():
        l2n.register(region, name)
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("nfet"),
                        {"SD": derived["nsd"], "G": derived["ngate"], "P": derived["poly_wire"]})
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("pfet"),
                        {"SD": derived["psd"], "G": derived["pgate"], "P": derived["poly_wire"]})
    l2n.extract_devices(db.DeviceExtractorResistor("res", SHEET),
                        {"R": derived["res_body"], "C": derived["poly_wire"]})
    l2n.extract_devices(db.DeviceExtractorCapacitor("mim", MIM_DENSITY),
                        {"P1": shapes["m3"], "P2": shapes["capm"]})

    # connectivity
    # the via3 cuts over a capacitor land on its top plate, so only metal 3 outside capm reaches them
    stack = [derived["nsd"], shapes["licon"], shapes["li"], shapes["mcon"], shapes["m1"], shapes["via1"], shapes["m2"],
             shapes["via2"], derived["m3_wire"], shapes["via3"], shapes["m4"]]
    for index, region in enumerate(stack):
        l2n.connect(region)
        if index:
            l2n.connect(stack[index - 1], region)
    for region in (derived["psd"], shapes["tap"], derived["poly_wire"]):
        l2n.connect(region)
        l2n.connect(region, shapes["licon"])
    for region in (shapes["m3"], shapes["capm"]):
        l2n.connect(region)
    l2n.connect(shapes["m3"], derived["m3_wire"])
    l2n.connect(shapes["capm"], shapes["via3"])
    for metal, text in texts.items():
        l2n.connect(shapes[metal], text)
    l2n.extract_netlist()
    l2n.netlist().combine_devices()
    shapes.update(derived)
    return l2n, {name: shapes[name] for name in SPAN_LAYERS}


def spans(cell, schematic, l2n, regions):
    """Half-perimeter of each schematic net's poly and metal, through a comparison of the two netlists."""
    comparer = db.NetlistComparer()
    reference = db.NetlistCrossReference()
    matched = comparer.compare(l2n.netlist(), schematic, reference)
    if not matched:
        sys.exit("error: %s: the extracted netlist does not match the schematic" % cell)
    result = {}
    for circuits in reference.each_circuit_pair():
        for pair in reference.each_net_pair(circuits):
            if pair.first() is None or pair.second() is None:
                continue
            extent = db.Box()
            for region in regions.values():
                extent += l2n.shapes_of_net(pair.first(), region, True).bbox()
            result[pair.second().name] = (extent.width() + extent.height()) * l2n.internal_layout().dbu
    return result


def capacitances(path):
    """Extracted capacitance on each net, a coupling capacitor counted in full on both of its nets."""
    total = {}
    for words in cards(path):
        if words[0][0].lower() == "c":
            for node in words[1:3]:
                total[node] = total.get(node, 0.0) + value(words[3])
    return total


def least_squares(rows, columns):
    """Coefficients of C against the given columns, without a constant term."""
    size = len(columns)
    normal = [[sum(row[i] * row[j] for row in rows) for j in columns] for i in columns]
    right = [sum(row[i] * row["c"] for row in rows) for i in columns]
    if size == 1:
        return [right[0] / normal[0][0]]
    determinant = normal[0][0] * normal[1][1] - normal[0][1] * normal[1][0]
    return [(right[0] * normal[1][1] - right[1] * normal[0][1]) / determinant,
            (right[1] * normal[0][0] - right[0] * normal[1][0]) / determinant]


def spread(rows, columns, coefficients):
    residuals = [sum(k * row[name] for k, name in zip(coefficients, columns)) - row["c"] for row in rows]
    relative = [100 * r / row["c"] for r, row in zip(residuals, rows)]
    rms = (sum(r * r for r in residuals) / len(rows)) ** 0.5
    rms_pct = (sum(r * r for r in relative) / len(rows)) ** 0.5
    worst = max(range(len(rows)), key=lambda index: abs(residuals[index]))
    worst_pct = max(range(len(rows)), key=lambda index: abs(relative[index]))
    return residuals, rms, rms_pct, worst, worst_pct, relative


def main():
    gds, schematics, extracted = sys.argv[1:4]
    rows = []
    for cell in sys.argv[4:]:
        devices = flatten(subcircuits(os.path.join(schematics, cell + ".spice")), cell)
        terminals = {}
        for _, nodes, _ in devices:
            for node in nodes:
                terminals[node] = terminals.get(node, 0) + 1
        l2n, regions = extract(os.path.join(gds, cell + ".gds"))
        span = spans(cell, schematic_netlist(cell, devices), l2n, regions)
        capacitance = capacitances(os.path.join(extracted, cell + ".spice"))
        for net in sorted(terminals):
            if net in SUPPLIES:
                continue
            if net not in capacitance or net not in span:
                sys.exit("error: %s: net %s is missing from the extraction" % (cell, net))
            rows.append({"cell": cell, "net": net, "t": terminals[net], "s": span[net], "c": capacitance[net] * 1e15})

    # the rule covers nets that join two or more terminals, so single-terminal ports are listed but not fitted
    fitted = [row for row in rows if row["t"] >= 2]
    both = least_squares(fitted, ["t", "s"])
    alone = least_squares(fitted, ["t"])

    # per-net table
    print("%-10s %-16s %9s %9s %9s %9s %9s %9s" % ("cell", "net", "terminals", "span_um", "c_ff", "fit_ff", "error_%",
                                                 "fitted"))
    for row in rows:
        estimate = both[0] * row["t"] + both[1] * row["s"]
        print("%-10s %-16s %9d %9.1f %9.2f %9.2f %9.1f %9s" % (
            row["cell"], row["net"], row["t"], row["s"], row["c"], estimate, 100 * (estimate - row["c"]) / row["c"],
            "yes" if row["t"] >= 2 else "no"))

    # fits
    print()
    print("fitted nets %d, terminals %d, extracted %.1f fF (coupling counted on both nets)" % (
        len(fitted), sum(row["t"] for row in fitted), sum(row["c"] for row in fitted)))
    for label, columns, coefficients in (("C = a * terminals + b * span_um", ["t", "s"], both),
                                         ("C = a * terminals", ["t"], alone)):
        residuals, rms, rms_pct, worst, worst_pct, relative = spread(fitted, columns, coefficients)
        print(label)
        print("  " + "  ".join("%s = %.3f fF" % (name, k) for name, k in zip(("a", "b"), coefficients)))
        print("  rms %.2f fF, %.0f %%; worst %+.2f fF on %s %s, %+.0f %% on %s %s" % (
            rms, rms_pct, residuals[worst], fitted[worst]["cell"], fitted[worst]["net"],
            relative[worst_pct], fitted[worst_pct]["cell"], fitted[worst_pct]["net"]))


main()
