import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]

# Each core device by its gate net and its two source and drain nets (the nets are labelled in the layout)
DEVICES = {
    "XQ1": ("VBCG", {"IN", "DA"}),
    "XQ2": ("IN", {"IN", "VSS"}),
    "XQ3": ("IN", {"MB", "VSS"}),
    "XQ4": ("VBCG", {"MB", "DB"}),
    "XM1": ("GP", {"SA", "drain_p"}),
    "XM2": ("GN", {"SA", "drain_n"}),
    "XM3": ("GP", {"SB", "drain_n"}),
    "XM4": ("GN", {"SB", "drain_p"}),
    "XTa": ("VBT", {"SA", "VSS"}),
    "XTb": ("VBT", {"SB", "VSS"}),
}
CELLS = ("copmix_mixer", "copmix_micromixer", "copmix_quad")
TOLERANCE = 0.005               # um, a grid step
HALO = 8.0                      # um, Magic's sideways coupling reach on sky130A
BALANCE = 0.10                  # each IF node's couplings to the two LO phases
EPSILON = 3.9 * 8.854e-3        # fF/um, oxide

# LAYERS
# GDS layer, height of the bottom face and thickness in um (sky130A stack)
CONDUCTORS = {
    "poly": ((66, 20), 0.3262, 0.18),
    "li": ((67, 20), 0.9361, 0.1),
    "met1": ((68, 20), 1.3761, 0.36),
    "met2": ((69, 20), 2.0061, 0.36),
    "met3": ((70, 20), 2.7861, 0.845),
    "met4": ((71, 20), 4.0211, 0.845),
}
LABELS = {"met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}
DIFF, TAP, POLYRES, CAPM = (65, 20), (65, 44), (66, 13), (89, 44)
CUTS = {"licon": (66, 44), "mcon": (67, 44), "via1": (68, 44), "via2": (69, 44), "via3": (70, 44)}


def sizes_from_cells():
    """Finger count of every core device, read from the cell netlists."""
    counts = {}
    for cell in CELLS:
        for line in (ROOT / "cells" / f"{cell}.spice").read_text().splitlines():
            name = line.split()[0] if line.strip() else ""
            match = re.search(r"\bnf=(\d+)", line)
            if name in DEVICES and match:
                counts[name] = int(match.group(1))
    return counts


def build(folder):
    gds = Path(folder) / "copmix_mixer.gds"
    subprocess.run([sys.executable, str(ROOT / "layout" / "copmix_mixer.py"), str(gds)], check=True, cwd=ROOT)
    return gds


def read(gds):
    if not Path(gds).is_file():
        raise FileNotFoundError(f"no layout at {gds}")
    layout = db.Layout()
    layout.read(str(gds))
    return layout


# CONNECTIVITY

class Core:
    """Nets and gate fingers of the flat core, from the drawn shapes and labels."""

    def __init__(self, layout):
        self.layout = layout
        cell = layout.top_cell()
        self.dbu = layout.dbu
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        l2n = self.l2n

        def layer(spec, name):
            return l2n.make_polygon_layer(layout.layer(*spec), name)

        diff = layer(DIFF, "diff")
        tap = layer(TAP, "tap")
        poly = layer(CONDUCTORS["poly"][0], "poly_all")
        body = layer(POLYRES, "polyres")
        capm = layer(CAPM, "capm")
        self.gates = poly & diff
        source_drain = diff - self.gates
        conductor = poly - body
        via3 = layer(CUTS["via3"], "via3_all") - capm
        for region, name in ((self.gates, "gate"), (source_drain, "sd"), (conductor, "poly"), (via3, "via3")):
            l2n.register(region, name)
        self.layers = {"sd": source_drain, "poly": conductor}
        for name in ("li", "met1", "met2", "met3", "met4"):
            self.layers[name] = layer(CONDUCTORS[name][0], name)
        cuts = {name: layer(spec, name) for name, spec in CUTS.items() if name != "via3"}
        cuts["via3"] = via3

        stack = [("sd", "licon"), ("poly", "licon"), ("licon", "li"), ("li", "mcon"), ("mcon", "met1"),
                 ("met1", "via1"), ("via1", "met2"), ("met2", "via2"), ("via2", "met3"), ("met3", "via3"),
                 ("via3", "met4")]
        named = {**self.layers, **cuts, "tap": tap}
        for region in named.values():
            l2n.connect(region)
        l2n.connect(tap, cuts["licon"])
        for low, high in stack:
            l2n.connect(named[low], named[high])
        for name, spec in LABELS.items():
            text = l2n.make_text_layer(layout.layer(*spec), name + "_label")
            l2n.connect(self.layers[name], text)
        l2n.extract_netlist()
        self.circuit = l2n.netlist().top_circuit()

    def net_at(self, layer, x, y):
        net = self.l2n.probe_net(self.layers[layer], db.DPoint(x, y))
        return net.name if net is not None else None

    def fingers(self):
        """Every gate finger as (x, y, width, gate net, its source and drain nets, gate box)."""
        found = []
        for polygon in self.gates.each():
            box = polygon.bbox().to_dtype(self.dbu)
            x, y = box.center().x, box.center().y
            # source and drain lie either side of the gate, across a vertical or a horizontal finger
            probes = ((box.left - 0.05, y), (box.right + 0.05, y), (x, box.bottom - 0.05), (x, box.top + 0.05))
            sides = {self.net_at("sd", px, py) for px, py in probes} - {None}
            found.append((x, y, max(box.width(), box.height()), self.net_at("poly", x, y), sides, box))
        return found

    def devices(self):
        table = {name: [] for name in DEVICES}
        for finger in self.fingers():
            for name, (gate, sides) in DEVICES.items():
                if finger[3] == gate and finger[4] == sides:
                    table[name].append(finger)
        return table

    def shapes(self, net_name, layer):
        net = self.circuit.net_by_name(net_name)
        if net is None:
            return db.Region()
        return self.l2n.shapes_of_net(net, self.layers[layer], True)


# CHECKS

def check_devices(table, counts):
    for name, count in counts.items():
        assert len(table[name]) == count, f"{name}: {len(table[name])} fingers drawn, {count} in the cells"
    assert set(counts) == set(DEVICES), f"devices missing from the cells: {set(DEVICES) - set(counts)}"


def centroid(fingers):
    return sum(f[0] * f[2] for f in fingers) / sum(f[2] for f in fingers)


def check_on_axis(table, names):
    for name in names:
        x = centroid(table[name])
        assert abs(x) < TOLERANCE, f"{name}: centroid {x:.4f} um off the axis"


def check_mirrored(table, left, right):
    ours = sorted((round(-f[0], 3), round(f[1], 3), round(f[2], 3)) for f in table[left])
    theirs = sorted((round(f[0], 3), round(f[1], 3), round(f[2], 3)) for f in table[right])
    assert len(ours) == len(theirs), f"{left} and {right} differ in finger count"
    for a, b in zip(ours, theirs):
        assert max(abs(p - q) for p, q in zip(a, b)) < TOLERANCE, f"{left} is no mirror image of {right}: {a} against {b}"


def merged(core, nets, layer):
    region = db.Region()
    for net in nets:
        region += core.shapes(net, layer)
    return region.merged()


def coupling(core, nets_a, nets_b):
    """Drawn coupling in fF: facing edges on one layer within the halo (thickness over spacing) and
    overlaps between layers (area over the oxide between them). A guide, not an extraction."""
    regions = {name: (merged(core, nets_a, name), merged(core, nets_b, name)) for name in CONDUCTORS}
    total = 0.0
    for name, (a, b) in regions.items():
        if a.is_empty() or b.is_empty():
            continue
        for pair in a.separation_check(b, int(HALO / core.dbu), False, db.Metrics.Projection).each():
            length = (pair.first.length() + pair.second.length()) / 2 * core.dbu
            distance = max(pair.distance() * core.dbu, 0.1)
            total += EPSILON * CONDUCTORS[name][2] * length / distance
    names = list(CONDUCTORS)
    for i, low in enumerate(names):
        for high in names[i + 1:]:
            gap = CONDUCTORS[high][1] - CONDUCTORS[low][1] - CONDUCTORS[low][2]
            area = (regions[low][0] & regions[high][1]).area() + (regions[low][1] & regions[high][0]).area()
            total += EPSILON * area * core.dbu ** 2 / gap
    return total


IF_NODES = {"P": ("drain_p", "IFP"), "N": ("drain_n", "IFN")}


def coupling_table(core):
    return {(node, lo): coupling(core, nets, (lo,))
            for node, nets in IF_NODES.items() for lo in ("GP", "GN", "LOP", "LON")}


def check_balance(table):
    for node in IF_NODES:
        for first, second in (("GP", "GN"), ("LOP", "LON")):
            a, b = table[(node, first)], table[(node, second)]
            assert abs(a - b) <= BALANCE * max(a, b) + 1e-3, \
                f"IF node {node}: {a:.3f} fF to {first} against {b:.3f} fF to {second}"


# EDITS FOR THE FAILING CASES

def shifted(layout, fingers, dx):
    """Moves every shape inside the box of the given fingers (grown by 1.5 um) by dx um."""
    cell = layout.top_cell()
    box = db.DBox()
    for finger in fingers:
        box += finger[5]
    box = box.enlarged(1.5, 1.5).to_itype(layout.dbu)
    move = db.Trans(db.Vector(int(round(dx / layout.dbu)), 0))
    for index in layout.layer_indexes():
        shapes = cell.shapes(index)
        inside = [shape for shape in shapes.each_touching(box) if shape.bbox().inside(box)]
        for shape in inside:
            shapes.transform(shape, move)
    return layout


# TESTS

@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    path = build(tmp_path_factory.mktemp("layout"))
    assert path.is_file(), "layout/copmix_mixer.py wrote no GDS"
    return path


@pytest.fixture(scope="module")
def core(gds):
    return Core(read(gds))


@pytest.fixture(scope="module")
def table(core):
    return core.devices()


def test_every_device_drawn(table):
    check_devices(table, sizes_from_cells())


def test_centroids_on_axis(table):
    check_on_axis(table, ("XQ2", "XQ3", "XTa", "XTb"))


def test_branches_mirrored(table):
    check_mirrored(table, "XQ1", "XQ4")
    check_mirrored(table, "XM1", "XM3")
    check_mirrored(table, "XM2", "XM4")


def test_if_nodes_see_both_lo_phases_alike(core):
    check_balance(coupling_table(core))


def test_missing_layout_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read(tmp_path / "copmix_mixer.gds")


def test_layout_without_devices_fails(gds):
    layout = read(gds)
    layout.clear_layer(layout.layer(*DIFF))
    with pytest.raises(AssertionError):
        check_devices(Core(layout).devices(), sizes_from_cells())


def test_shifted_centroid_fails(gds, table):
    layout = shifted(read(gds), table["XQ2"] + table["XQ3"], 0.2)
    moved = Core(layout).devices()
    check_devices(moved, sizes_from_cells())
    with pytest.raises(AssertionError):
        check_on_axis(moved, ("XQ2", "XQ3"))


def test_shifted_tails_fail(gds, table):
    layout = shifted(read(gds), table["XTa"] + table["XTb"], 0.2)
    moved = Core(layout).devices()
    check_devices(moved, sizes_from_cells())
    with pytest.raises(AssertionError):
        check_on_axis(moved, ("XTa", "XTb"))


def test_shifted_branch_fails(gds, table):
    layout = shifted(read(gds), table["XQ1"], 0.2)
    moved = Core(layout).devices()
    check_devices(moved, sizes_from_cells())
    with pytest.raises(AssertionError):
        check_mirrored(moved, "XQ1", "XQ4")


def test_lo_line_beside_if_trunk_fails(gds, core):
    # widen GP's capacitor plate towards drain_n's trunk on the axis
    plate = max(core.shapes("GP", "met4").each(), key=lambda polygon: polygon.area()).bbox().to_dtype(core.dbu)
    layout = read(gds)
    layout.top_cell().shapes(layout.layer(*CONDUCTORS["met4"][0])).insert(
        db.DBox(plate.right, plate.bottom, -0.9, plate.top))
    with pytest.raises(AssertionError):
        check_balance(coupling_table(Core(layout)))
