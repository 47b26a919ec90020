import atexit
import os
import shutil
import sys
import tempfile
from itertools import accumulate, product
from types import SimpleNamespace

KIT = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [KIT, KIT + "/pycell4klayout-api/source/python"]

# The kit's PCell library writes and deletes a fixed file in the temporary folder on import,
# so each build gets a folder of its own, because the planted faults are built in parallel.
tempfile.tempdir = tempfile.mkdtemp(prefix="lna_core_layout_")
atexit.register(shutil.rmtree, tempfile.tempdir, True)

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

OUT = "build/gds/lna_core.gds"


# DEVICE SIZES
def sizes(name):
    """Nx of every npn13G2 and (w, l) in um of every rppd, cap_cmim and MOS in a deck."""
    found = {}
    with open(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "circuits", name)) as deck:
        for words in (line.split(";")[0].split() for line in deck):
            if words and words[0].startswith("x"):
                values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
                if "Nx" in values:
                    found[words[0]] = int(values["Nx"])
                elif "w" in values:
                    found[words[0]] = tuple(float(values[key].rstrip("u")) for key in ("w", "l"))
    return found


CORE = sizes("lna_core.sp")
MIRROR = sizes("bias_mirror.sp")          # drawn twice, as xm1.* and xm2.*

# LAYERS
LAYER = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUTS = {metal: (f"Via{index + 1}", 0.19, 0.29, 0.05) for index, metal in enumerate(METALS[:4])}
CUTS.update(Metal5=("TopVia1", 0.42, 0.42, 0.42), TopMetal1=("TopVia2", 0.9, 1.06, 0.5))   # size, space, enclosure
PCELLS = {"q": ("npn13G2", {}), "r": ("rppd", {"b": 0}), "m": ("pmos", {"ng": 1}), "c": ("cmim", {})}   # by the name's second letter
SIDE = {"TopMetal1": 1.64, "TopMetal2": 2.4}      # smallest via stack up to a top metal, 0.6 um to the others
HBT_PITCH = 1.85    # emitter pitch of npn13G2
RING_SHARE = 5.8    # neighbouring npn13G2 share their substrate ring at Nx pitch plus this

layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("lna_core")


def snap(value):
    return round(value * 200) / 200


# DRAWING PRIMITIVES
def box(name, *corners):
    area = corners[0] if len(corners) == 1 else pya.DBox(*corners)
    top.shapes(layout.layer(*LAYER[name])).insert(pya.DBox(snap(area.left), snap(area.bottom), snap(area.right), snap(area.top)))
    return area


def via(lower, upper, *corners):
    """Metal on every layer from lower to upper over a box (a DBox or its corners), with centred cuts between."""
    area = corners[0] if len(corners) == 1 else pya.DBox(*corners)
    first, last = METALS.index(lower), METALS.index(upper)
    for metal in METALS[first:last + 1]:
        box(metal, area)
    for metal in METALS[first:last]:
        name, size, space, enclosure = CUTS[metal]
        inner = area.enlarged(-enclosure, -enclosure)
        columns = int((inner.width() + space + 1e-6) // (size + space))
        rows = int((inner.height() + space + 1e-6) // (size + space))
        if columns < 1 or rows < 1:
            raise ValueError(f"no {name} fits in {inner}")
        x0 = snap(inner.center().x - (columns * size + (columns - 1) * space) / 2)
        y0 = snap(inner.center().y - (rows * size + (rows - 1) * space) / 2)
        for column, row in product(range(columns), range(rows)):
            x, y = x0 + column * (size + space), y0 + row * (size + space)
            box(name, x, y, x + size, y + size)
    return area


def path(name, width, *points):
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        if x1 != x2 and y1 != y2:
            raise ValueError(f"{name} wire from {x1, y1} to {x2, y2} is not Manhattan")
        box(name, min(x1, x2) - width / 2, min(y1, y2) - width / 2, max(x1, x2) + width / 2, max(y1, y2) + width / 2)


def wire(*points, start=None, end=None):
    """Metal3 across and Metal4 up and down, 0.6 um wide, with a via at every turn and stacks to start and end at the ends."""
    runs = ["Metal3" if first[1] == second[1] else "Metal4" for first, second in zip(points, points[1:])]
    for metal, first, second in zip(runs, points, points[1:]):
        path(metal, 0.6, first, second)
    for corner in points[1:-1]:
        stack("Metal3", "Metal4", *corner)
    for metal, run, point in ((start, runs[0], points[0]), (end, runs[-1], points[-1])):
        if metal:
            stack(*sorted((metal, run), key=METALS.index), *point)


def spur(start, lane, lower=None):
    """Metal3 from start, stacked up from lower there, across to the Metal4 riser at x = lane; returns the level."""
    wire(start, (lane, start[1]), start=lower, end="Metal4")
    return start[1]


def drop(metal, upper, point, edge):
    """0.6 um strip on metal from a pin's edge to point, with a via stack up to upper there."""
    box(metal, point[0] - 0.3, point[1], point[0] + 0.3, edge)
    return stack(metal, upper, *point)


def stack(lower, upper, x, y, width=None, height=None):
    width = width or SIDE.get(upper, 0.6)
    height = height or width
    return via(lower, upper, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def pad(pin, upper):
    """Via stack over a Metal1 pin, at least as large as the pin; returns its centre."""
    side = SIDE.get(upper, 0.6)
    stack("Metal1", upper, *centre(pin), max(pin.width(), side), max(pin.height(), side))
    return centre(pin)


def onto(cap, area):
    """TopMetal1 from a via stack beside a cap_cmim 1 um into its top plate."""
    plate = cap.top
    box("TopMetal1", min(area.left, plate.right - 1.0), min(area.bottom, plate.top - 1.0),
        max(area.right, plate.left + 1.0), max(area.top, plate.bottom + 1.0))
    return area


def middle(area):
    return area.center().x


def centre(area):
    return area.center().x, area.center().y


def tap(kind, x, y):
    """1 um square ptap1 or ntap1 centred on (x, y); returns its box."""
    x0, y0 = snap(x - 0.5), snap(y - 0.5)
    cell = layout.create_cell(kind, "SG13_dev", {"w": "1u", "l": "1u"})
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x0, y0)))
    return pya.DBox(x0, y0, x0 + 1.0, y0 + 1.0)


def tie(x, y, upper="Metal5", to=None):
    """ptap1 centred on (x, y), stacked up to upper, and on upper 0.84 um wide to the point to."""
    tap("ptap1", x, y)
    stack("Metal1", upper, x, y, 0.84, 0.84)
    if to:
        path(upper, 0.84, (x, y), to)


def between(first, second):
    """Metal5 over the gap between two bottom plates; a strip of 8 um where the gap is wide (Slt.c)."""
    a, b = first.bot, second.bot
    gap = pya.DBox(max(a.left, b.left), max(a.bottom, b.bottom), min(a.right, b.right), min(a.top, b.top))
    if a.right < b.left or b.right < a.left:
        if gap.width() > 8.0:
            gap.bottom = gap.top - 8.0
    elif gap.height() > 8.0:
        gap.right = gap.left + 8.0
    box("Metal5", gap)


# DEVICES
def place(name, x, y, rot=0, mirror=False, anchor="nw"):
    """Place a kit PCell; (x, y) is the named corner of its box, or its origin for anchor 'o'."""
    key = name.split(".")[-1]
    size = MIRROR[key] if "." in name else CORE[name]
    kind = key[1]
    cell_name, fixed = PCELLS[kind]
    values = {"Nx": size} if kind == "q" else {"w": f"{size[0]}u", "l": f"{size[1]}u"}
    cell = layout.create_cell(cell_name, "SG13_dev", {**values, **fixed})
    if kind != "q":
        # The PCells derive one of R or C, w and l themselves and ignore unknown names, so a
        # size that the kit rounds or refuses is stopped here rather than found in LVS.
        if kind == "m":
            drawn = (cell.dbbox_per_layer(layout.layer(*LAYER["Activ"])).height(),
                     cell.dbbox_per_layer(layout.layer(*LAYER["GatPoly"])).width())
        else:
            body = cell.dbbox_per_layer(layout.layer(128, 0) if kind == "r" else layout.layer(36, 0))
            drawn = (body.width(), body.height())
        if abs(drawn[0] - size[0]) > 1e-3 or abs(drawn[1] - size[1]) > 1e-3:
            raise ValueError(f"{name} is drawn {drawn[0]:g} x {drawn[1]:g} um, not {size[0]:g} x {size[1]:g} um")
    outline = cell.dbbox().transformed(pya.DTrans(rot, mirror, 0, 0))
    corner = {"nw": (outline.left, outline.top), "ne": (outline.right, outline.top), "o": (0, 0)}[anchor]
    trans = pya.DTrans(rot, mirror, snap(x - corner[0]), snap(y - corner[1]))
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))

    def shapes(number, datatype):
        found = {(item.left, item.bottom, item.right, item.top): item
                 for item in (shape.dbbox() for shape in cell.shapes(layout.layer(number, datatype)).each())}
        return [item.transformed(trans) for item in sorted(found.values(), key=lambda item: (item.bottom, item.left))]

    device = SimpleNamespace(name=name, trans=trans, box=cell.dbbox().transformed(trans))
    if kind == "q":
        device.b, device.c = shapes(8, 2)
        device.e = shapes(10, 0)[0]
    elif kind == "r":
        device.a, device.b = shapes(8, 2)
    elif kind == "m":
        device.strips = sorted(shapes(8, 0), key=lambda item: item.left)
        device.gate = shapes(5, 0)[0]
    else:
        device.top, device.bot = shapes(126, 0)[0], shapes(67, 0)[0]
    return device


def hbt_pitch(nx):
    return HBT_PITCH * (nx - 1) + RING_SHARE


def pmos(name, x, y):
    """pmos with its Activ from (x, y), drain left and source right, landings at d, s and g.

    The kit draws a bare gate finger and no bulk tie, so the gate gets a poly pad with a
    Cont and Metal1 above it, and an ntap1 under the source ties the n-well to it."""
    device = place(name, x, y, anchor="o")
    width, length = MIRROR[name.split(".")[-1]]
    drain, source = device.strips
    gate = middle(device.gate)
    half = max(0.15, length / 2)
    box("GatPoly", gate - half, y + width + 0.1, gate + half, y + width + 0.48)
    box("Cont", gate - 0.08, y + width + 0.25, gate + 0.08, y + width + 0.41)
    box("Metal1", gate - 0.3, y + width + 0.2, gate + 0.3, y + width + 1.1)
    level = y + width / 2
    box("Metal1", drain.left - 1.0, level - 0.3, drain.right, level + 0.3)
    box("Metal1", source.left, level - 0.3, source.right + 1.0, level + 0.3)

    well = box("NWell", device.box + tap("ntap1", middle(source), y - 1.4).enlarged(0.24, 0.24))
    box("Metal1", source.left, y - 1.0, source.right, y)
    device.d, device.s, device.g = (drain.left - 0.7, level), (source.right + 0.7, level), (gate, y + width + 0.8)
    device.bottom = well.bottom
    return device


# BIAS MIRRORS
# Each mirror is a row of Qr, Qlim and Qs and a bank of its long rppd upright in six columns
# with both PMOS, and five risers beside the bank take the row's nets down to it.
LANES = ("gate", "line", "sense", "vcc", "pin")
BANK = 2.5                                      # pitch of the long rppd


def mirror_bank(prefix, x, top_y):
    """Long rppd of one mirror upright from (x, top_y) with Mp beside and Mh under them.

    The columns hold Rg, Rgd1, Rgd2 and Rgd3 as one chain, Rb over Rs and Rkeep over Rpu."""
    columns = [x + index * BANK for index in range(6)]
    rg, rgd1, rgd2, rgd3, rb = [place(f"{prefix}.{name}", column, top_y)
                                for name, column in zip(("xrg", "xrgd1", "xrgd2", "xrgd3", "xrb"), columns)]
    rs = place(prefix + ".xrs", columns[4], rb.box.bottom - 1.0)
    rkeep = place(prefix + ".xrkeep", columns[5], top_y)
    rpu = place(prefix + ".xrpu", columns[5], rkeep.box.bottom - 1.0)
    arm = (rkeep.a.center().y + rpu.b.center().y) / 2
    mp = pmos(prefix + ".xmp", columns[5] + 2.7, snap(arm - MIRROR["xmp"][0] / 2))
    mh = pmos(prefix + ".xmh", columns[3] + 0.9, snap(rgd3.a.bottom - 0.7 - MIRROR["xmh"][0] - 1.1))
    lanes = {net: columns[5] + 5.3 + index for index, net in enumerate(LANES)}
    parts = SimpleNamespace(prefix=prefix, top=top_y, rs=rs, columns=columns, lanes=lanes, joins={net: [] for net in LANES},
                            right=lanes["pin"] + 0.3, bottom=min(rpu.box.bottom, mh.bottom), vcc=centre(rg.a))

    # chain, arm and the PMOS
    for first, second in ((rg.b, rgd1.b), (rgd1.a, rgd2.a), (rgd2.b, rgd3.b), (rgd3.a, rs.a), (rkeep.a, rpu.b)):
        box("Metal1", first + second)
    box("Metal1", middle(rpu.b), mp.d[1] - 0.3, mp.d[0], mp.d[1] + 0.3)
    box("Metal1", mh.d[0] - 0.3, mh.d[1], mh.d[0] + 0.3, rgd3.a.top)
    gap = columns[5] - 0.8
    path("Metal1", 0.3, mh.s, (gap, mh.s[1]), (gap, rpu.a.center().y), centre(rpu.a))

    # joins to the risers
    for point, net in ((centre(rkeep.b), "vcc"), (centre(rb.a), "line"), (centre(rg.a), "vcc"), (centre(rpu.a), "line"),
                       (mp.g, "gate"), (mp.s, "vcc"), (mh.g, "pin"), (mh.d, "sense")):
        parts.joins[net].append(spur(point, lanes[net], "Metal1"))
    wire(pad(rg.b, "Metal4"), (middle(rg.b), top_y + 4.0), (lanes["gate"], top_y + 4.0), end="Metal4")
    parts.joins["gate"].append(top_y + 4.0)
    parts.base = pad(rb.b, "Metal4")
    return parts


def mirror_row(parts, x, y, side):
    """Qr, Qlim and Qs of a mirror in a row from Qr's centre at (x, y) towards side, linked to its bank."""
    qr, qlim, qs = [place(f"{parts.prefix}.{name}", x + index * side * hbt_pitch(1), y, anchor="o")
                    for index, name in enumerate(("xqr", "xqlim", "xqs"))]
    low = qr.box.bottom

    # pin: Qr's collector and Qlim as a diode
    box("Metal1", middle(qr.c), qr.c.bottom, middle(qlim.c), qr.c.top)
    end = qlim.c.right if side > 0 else qlim.c.left
    box("Metal1", end - 0.15 * side, qlim.b.bottom, end + 0.5 * side, qlim.c.top)

    # exits on Metal3, each at its own level, along to the risers, and line from Qlim's emitter to Qs's base
    exits = {"line": (middle(qs.b) - 0.55 * side, low - 0.7), "pin": (middle(qlim.b) - 0.55 * side, low - 1.6),
             "sense": (middle(qs.e) + 0.55 * side, low - 2.5), "gate": (middle(qs.c) + 4.0 * side, low - 3.4)}
    emitter, base = middle(qlim.e) + 0.55 * side, exits["line"][0]
    box("Metal2", emitter - 0.3, low - 1.0, emitter + 0.3, qlim.e.bottom + 0.3)
    box("Metal2", emitter - 0.3, low - 1.0, base + 0.3, low - 0.4)
    for net, metal, edge in (("line", "Metal1", qs.b.top), ("pin", "Metal1", qlim.b.top), ("sense", "Metal2", qs.e.bottom + 0.3)):
        drop(metal, "Metal3", exits[net], edge)
    x0, y0 = exits["gate"]
    box("Metal1", middle(qs.c), qs.c.bottom, x0 + 0.3 * side, qs.c.top)
    wire((x0, qs.c.center().y), (x0, y0), start="Metal1", end="Metal3")
    for net, start in exits.items():
        parts.joins[net].append(spur(start, parts.lanes[net]))
    for net, lane in parts.lanes.items():
        path("Metal4", 0.6, (lane, max(parts.joins[net])), (lane, min(parts.joins[net])))

    # Qr's base down to Rb under all exits, its emitter on Metal2 left for the caller
    x0 = middle(qr.b) - 0.55 * side
    box("Metal1", x0 - 0.3, low - 4.3, x0 + 0.3, qr.b.top)
    wire((x0, low - 4.3), (x0, parts.top + 4.9), (parts.base[0], parts.top + 4.9), parts.base, start="Metal1")
    x0 = middle(qr.e) + 0.55 * side
    box("Metal2", x0 - 0.3, low, x0 + 0.3, qr.e.bottom + 0.3)
    parts.row, parts.exits = [qr, qlim, qs], dict(exits, vss=(x0, low))
    return parts


def reference(parts, riso, rz, cap):
    """A mirror's pin riser onto Riso and Rz, Rz's far end onto Cp's top plate, and Riso's other end down to a port on the bottom edge."""
    x, y = pad(riso.b, "Metal4")
    path("Metal4", 0.6, (parts.lanes["pin"], min(parts.joins["pin"])), (parts.lanes["pin"], y), (x, y))
    near, far = sorted((rz.a, rz.b), key=lambda pin: (middle(pin) - x) ** 2 + (pin.center().y - y) ** 2)
    box("Metal1", min(near.left, riso.b.left), near.bottom, max(near.right, riso.b.right), near.top)
    box("Metal1", riso.b.left, min(riso.b.bottom, near.bottom), riso.b.right, max(riso.b.top, near.top))
    x, y = pad(far, "TopMetal1")
    box("TopMetal1", min(x - 0.82, cap.top.right - 2.0), min(y - 0.82, cap.top.top - 1.0), max(x + 0.82, cap.top.left + 2.0), y + 0.82)
    x, y = pad(riso.a, "Metal3")
    tab = stack("Metal3", "TopMetal1", x, cap.box.bottom + 1.5)
    path("Metal3", 0.6, (x, y), (x, tab.center().y))
    return box("TopMetal1", tab.left, cap.box.bottom, tab.right, tab.top)


def compensation(parts, cap, gate_at, vcc_at):
    """Cg's top plate to the gate riser and its bottom plate to the vcc riser, each on a Metal3 spur from a stack beside Cg."""
    taken = [level for net in LANES for level in parts.joins[net]]
    for net, at in (("gate", gate_at), ("vcc", vcc_at)):
        if any(abs(level - at[1]) < 1.5 for level in taken):
            raise ValueError(f"{parts.prefix}: the {net} spur of Cg at {at[1]:.2f} um runs into another spur")
    onto(cap, stack("Metal3", "TopMetal1", *gate_at))
    area, plate = stack("Metal3", "Metal5", *vcc_at), cap.bot
    box("Metal5", min(area.left, plate.right - 1.0), min(area.bottom, plate.top - 1.0), max(area.right, plate.left + 1.0), max(area.top, plate.bottom + 1.0))
    for net, at in (("gate", gate_at), ("vcc", vcc_at)):
        parts.joins[net].append(spur(at, parts.lanes[net]))


# PLACEMENT
# The core is drawn from its top left corner (0, 0) downwards. The coil ports of the
# interstage are on the top edge, stage 1 on the left edge and stage 2 on the right.
GAP = 2.5                                       # between cap_cmim and other devices

# stage 1: Q1 in a column on the left edge, emitters towards the e1 port, collectors right
q1 = [place(name, 4.35, -6.35 - index * hbt_pitch(CORE["xq1a"]), rot=3, anchor="o") for index, name in enumerate(["xq1a", "xq1b"])]
c1_plate = pya.DBox(q1[0].box.right + 0.5, q1[1].box.bottom, q1[0].box.right + 3.5, -12.0)
cin = place("xcin", 1.0, q1[1].box.bottom - GAP)
rb1b = place("xrb1b", cin.box.right + 1.5, cin.box.top)

# mirror 1 under Cin and Cb1 under its row; Rbp, Rin and Rcs2 left of the mirror's rppd
row1_y = cin.box.bottom - 1.0 - 3.78
cb1 = place("xcb1", 1.0, row1_y - 3.33 - 4.0)
rb1a = place("xrb1a", cb1.box.right + 1.5, cb1.box.top - 2.0)
bank_top = cb1.box.bottom - 5.5
m1 = mirror_bank("xm1", 1.0 + 3 * BANK, bank_top)
bank = {name: place(name, 1.0 + column * BANK, bank_top) for column, name in enumerate(["xrbp", "xrin", "xrcs2"])}

# cascode and steering row, common centroid, base feeds in a channel under it
ROW = ["xq3a", "xq3b", "xq3c", "xq2a", "xq3d", "xq2b", "xq3e", "xq3f", "xq3g"]
row_y = -13.0
row = [place(name, x, row_y, anchor="o")
       for name, x in zip(ROW, accumulate((hbt_pitch(CORE[name]) for name in ROW), initial=c1_plate.right + 0.6 + 3.35))]
q2, q3 = ([device for device in row if device.name.startswith(prefix)] for prefix in ("xq2", "xq3"))
channel = row_y - 9.0                           # centre line of the base feeds
cb3 = place("xcb3", max(rb1b.box.right + 5.5, m1.right + 4.0), channel - 5.0)
cb2 = place("xcb2", cb3.box.right + GAP, cb3.box.top)
cvb1 = place("xcvb1", cb3.box.left, cb3.box.bottom - GAP)
rp3 = place("xrp3", cb3.box.left + 5.0, channel + 0.45, rot=1)
rp2 = place("xrp2", max(q2[0].box.left + 2.0, rp3.box.right + 2.0), channel + 0.45, rot=1)
rvb1 = place("xrvb1", row[-1].box.right - 5.0, channel + 2.2, rot=1)

# mode switch under Cb2
qc, qp, qk, qm = [place(name, cb2.box.left + 3.35 + index * hbt_pitch(1), cb2.box.bottom - 5.0, anchor="o")
                  for index, name in enumerate(["xqc", "xqp", "xqk", "xqm"])]
ccs = place("xccs", cb2.box.left, qc.box.bottom - GAP)
ccs_x = max(ccs.box.right + 1.5, qm.box.right) + 1.0    # Ccs's via stack, clear of Qm's base riser
rcs1 = place("xrcs1", ccs_x + 1.3, ccs.box.top)

# interstage: n1 trim, Rm under the ret port, n2 trim; Cvcoil and Cdec under them
ctr1 = place("xctr1", max(row[-1].box.right, cb2.box.right) + 6.0, -1.0)
rm_pitch = CORE["xrm1"][1] + 2.16               # head to head 0.94 um
rm = [place(name, ctr1.box.right + GAP, -3.0 - index * rm_pitch, mirror=index % 2 == 1)
      for index, name in enumerate(["xrm1", "xrm2", "xrm3", "xrm4"])]
ctr2 = place("xctr2", rm[0].box.right + GAP, -1.0)
shunts = min(ctr1.box.bottom, ctr2.box.bottom) - 2.0        # one level, so both vcoil feeds line up
rsh1 = place("xrsh1", ctr1.box.right - 3.0, shunts)
rsh2 = place("xrsh2", ctr2.box.left + 1.0, shunts)
cc = place("xcc", min(rm[0].box.left + 7.0, rm[0].box.right - 3.7 - CORE["xcc"][0]), rm[-1].box.bottom - 1.5)    # clear of the vcoil stack
rcoil = place("xrcoil", rm[0].box.right - 10.0, min(cc.box.bottom, rsh1.box.bottom, rsh2.box.bottom) - 1.5)    # under the vcoil feeds
ccoil = place("xccoil", ctr1.box.left, rcoil.box.bottom - GAP)
cdec = place("xcdec", ccoil.box.left, ccoil.box.bottom - GAP)

# mirror 2's rppd beside Cvcoil, far enough under the row for Qr's base run
m2 = mirror_bank("xm2", ccoil.box.right + 1.5, min(ccoil.box.top, -28.0))

# stage 2 on the right edge: Q4 above Q5, emitters and collectors towards the edge, which
# also clears the bottom row of Cp1, Cgg, Cp2 and Riso2
row_right = cb3.box.left + 2 * MIRROR["xcp"][0] + CORE["xcgg"][0] + 3 * 1.2 + 2 * GAP    # a cap_cmim is 1.2 um wider than its MIM
edge = max(m2.right + 4.0 + max(CORE["xcvb2"][0], CORE["xcvout"][0]) + 1.2, row_right + 3.8)
x4 = edge - 0.5 - 3.78
q4 = place("xq4", x4, -6.35, rot=3, anchor="o")
q5 = place("xq5", x4, q4.box.bottom - 2.0 - 3.35, rot=3, anchor="o")
ct = place("xct", q4.box.left - 1.5, -1.0, anchor="ne")
rb4b = place("xrb4b", q4.box.left - 2.0, ct.box.bottom - 2.0, anchor="ne")
cb4 = place("xcb4", rb4b.box.left - 3.0, rb4b.box.top, anchor="ne")
rb4a = place("xrb4a", cb4.box.left - 1.5, cb4.box.top, anchor="ne")
rvb2 = place("xrvb2", q5.box.left - 2.0, q5.box.top, anchor="ne")
cout = place("xcout", edge - 3.5, q5.box.bottom - 1.5, anchor="ne")
rdamp = place("xrdamp", cout.box.left - 2.0, cout.box.top, anchor="ne")
rout = place("xrout", rdamp.box.left - 2.0, cout.box.top, anchor="ne")
cvb2 = place("xcvb2", edge - 0.5, min(cout.box.bottom, rout.box.bottom) - GAP - 2.0, anchor="ne")
cvout = place("xcvout", edge - 0.5, cvb2.box.bottom - GAP, anchor="ne")
# mirror 2's Cg right of its risers, under Cvb2's top edge
cg2 = place("xm2.xcg", m2.right + 2.0, cvb2.box.top - 2.0)
if cg2.box.right > cvb2.box.left - 0.7:
    raise ValueError("no room for mirror 2's Cg between its risers and Cvb2")
compensation(m2, cg2, (cg2.box.left + 2.5, cg2.box.top + 1.8), (cg2.box.left + 2.5, cg2.box.bottom - 1.2))
# holder of c4 upright right of Cg2, from under Q5's base line down towards the vss2 strip
hold = [place(name, cg2.box.right + GAP + index * 2.4, -31.0) for index, name in enumerate(["xrh4a", "xrh4b", "xrh4c"])]
if hold[-1].box.right > cvb2.box.left - GAP:
    raise ValueError("no room for the holder of c4 between Cg2 and Cvb2")
m2 = mirror_row(m2, rb4a.box.left - 6.35, -14.0, -1)          # Qr towards Q4, clear of the line2 riser

# mirror capacitors along the bottom with Cgg between them under Cdec, each Riso beside its Cp
cp_top = min(cvout.box.bottom, cdec.box.bottom, cvb1.box.bottom, ccs.box.bottom) - GAP - 0.7    # TopVia1 row from Cdec to Cgg
cp1 = place("xm1.xcp", cb3.box.left, cp_top)
cgg = place("xcgg", cp1.box.right + GAP, cp_top)
cp2 = place("xm2.xcp", cgg.box.right + GAP, cp_top)
riso1 = place("xriso1", cp1.box.left - 2.9, cp1.box.top + 4.0)
riso2 = place("xriso2", cp2.box.right + 2.0, min(cp2.box.top + 4.0, cvout.box.bottom - 2.0))
rz1 = place("xm1.xrz", riso1.box.left, riso1.box.top + 1.0 + MIRROR["xrz"][1] + 1.22)              # above Riso1
rz2 = place("xm2.xrz", riso2.box.left - 1.0 - MIRROR["xrz"][0] - 0.4,                             # beside Riso2, its lower
            cp2.box.top + 0.83 + MIRROR["xrz"][1] + 1.22)                                          # via stack 0.4 um over Cp2
bottom = cp1.box.bottom

# mirror 1's Cg under its rppd, left of the risers, then its row
cg1 = place("xm1.xcg", 2.0, bottom + 1.0 + MIRROR["xcg"][1] + 1.2)
if cg1.box.top > bank["xrbp"].box.bottom - 1.0:
    raise ValueError("no room for mirror 1's Cg under its rppd")
compensation(m1, cg1, (cg1.box.right + 1.8, cg1.box.top - 3.0), (cg1.box.right + 1.8, cg1.box.bottom + 3.0))
m1 = mirror_row(m1, 4.35, row1_y, 1)

# WIRING
# e1 and e4: Q1 and Q4 emitters to the left and right edges
for device in q1 + [q4]:
    via("Metal2", "Metal5", device.e)
    via("Metal5", "TopMetal2", middle(device.e) - 1.2, device.e.bottom, middle(device.e) + 1.2, device.e.top)
e1_port = box("TopMetal2", 0, q1[1].e.bottom, middle(q1[0].e) + 1.2, q1[0].e.top)
e4_port = box("TopMetal2", middle(q4.e) - 1.2, q4.e.bottom, edge, q4.e.top)

# c1: Q1 collectors to a plate beside them, then along the emitters of the row
for device, finger in product(q1, range(CORE["xq1a"])):
    y = device.trans.disp.y - finger * HBT_PITCH
    box("Metal1", device.c.left, y - 0.25, c1_plate.right, y + 0.25)
via("Metal1", "Metal4", c1_plate)
for metal in ("Metal3", "Metal4"):
    box(metal, c1_plate.left, row[0].e.bottom, row[-1].e.right, row[0].e.top)

# b1: Q1 bases, Cin's bottom plate and Rb1b
b1_stack = stack("Metal1", "Metal5", middle(q1[1].b), q1[1].box.bottom - 0.7, 2.4)
box("Metal1", q1[0].b.left, b1_stack.center().y, q1[0].b.right, q1[0].b.top)
box("Metal5", b1_stack.left, cin.bot.top, b1_stack.right, b1_stack.top)
x, y = pad(rb1b.b, "Metal5")
box("Metal5", cin.bot.right - 1.0, y - 0.6, x + 0.3, y + 0.6)

# in: Cin's top plate to the left edge
in_y = cin.top.center().y
via("TopMetal1", "TopMetal2", cin.top.left, in_y - 2.0, cin.top.left + 4.0, in_y + 2.0)
box("TopMetal2", 0, in_y - 2.0, cin.top.left + 4.0, in_y + 2.0)

# buses of the row: vcc and n1 above it, b3 and b2 below it, c1 along the emitters
VCC_BUS = (row_y + 3.2, row_y + 5.2)
N1_BAR = (row_y + 8.0, row_y + 10.4)
B3_BUS = (row_y - 5.0, row_y - 4.2)
B2_BUS = (row_y - 6.6, row_y - 5.8)
vcc_bus_right = ctr1.box.left - 3.0

# Q3 AND Q2 UNITS
# collectors to the vcc bus or the n1 bar, bases to the b3 or b2 bus, emitters on c1
for devices, collector, upper, half, bases in ((q3, VCC_BUS, "Metal4", 0.4, B3_BUS), (q2, N1_BAR, "TopMetal2", 1.2, B2_BUS)):
    for device in devices:
        x = middle(device.c)
        box("Metal1", x - 0.4, device.c.top, x + 0.4, collector[1])
        via("Metal1", upper, x - half, collector[0], x + half, collector[1])
        x = middle(device.b)
        box("Metal1", x - 0.3, bases[0], x + 0.3, device.b.bottom)
        via("Metal1", "Metal2", x - 0.3, bases[0], x + 0.3, bases[1])
        via("Metal2", "Metal4", device.e)

for metal in ("Metal3", "Metal4"):
    box(metal, middle(row[0].c) - 0.4, VCC_BUS[0], vcc_bus_right, VCC_BUS[1])
box("TopMetal2", middle(q2[0].c) - 1.2, N1_BAR[0], ctr1.top.right, N1_BAR[1])
via("TopMetal1", "TopMetal2", ctr1.top.left, N1_BAR[0], ctr1.top.right, N1_BAR[1])
n1_x = (middle(q2[0].c) + middle(q2[1].c)) / 2
box("TopMetal2", n1_x - 2.0, N1_BAR[1] - 0.5, n1_x + 2.0, 0)
box("Metal2", middle(row[0].b) - 0.3, B3_BUS[0], max(middle(row[-1].b), qc.box.right + 0.2) + 0.3, B3_BUS[1])

# channel under the row: b3 to Cb3 and Rp3, b2 to Rp2 and Cb2, vb1 line to Rvb1 and Cvb1
s3 = onto(cb3, stack("Metal2", "TopMetal1", cb3.top.left + 1.5, channel, 2.4))
box("Metal2", s3.left, s3.top - 0.1, s3.left + 0.6, B3_BUS[1])
x, y = pad(rp3.b, "Metal2")
box("Metal2", s3.right - 0.1, y - 0.3, x, y + 0.3)
s2 = onto(cb2, stack("Metal2", "TopMetal1", cb2.top.left + 1.5, channel, 2.4))
box("Metal2", middle(q2[0].b) - 0.3, B2_BUS[0], s2.right, B2_BUS[1])
box("Metal2", s2.left, s2.top - 0.1, s2.right, B2_BUS[1])
x, y = pad(rp2.a, "Metal2")
box("Metal2", x - 0.3, y, x + 0.3, B2_BUS[0])
VB1 = channel - 2.2
vb1_x = cb3.box.left - 2.5
for x, y in (pad(rp3.a, "Metal3"), pad(rp2.b, "Metal3")):
    path("Metal3", 0.6, (x, y), (x, VB1))
via("Metal1", "Metal3", rvb1.b)
path("Metal3", 0.6, (vb1_x, VB1), (middle(rvb1.b), VB1), (middle(rvb1.b), rvb1.b.bottom + 0.3))
s1 = onto(cvb1, stack("Metal4", "TopMetal1", vb1_x, cvb1.top.top - 2.0))
wire((vb1_x, VB1), (vb1_x, s1.center().y), start="Metal3")

# RM BETWEEN RET AND VCOIL
spine = rm[0].box.right + 0.9
for resistor in rm:
    via("Metal1", "Metal5", resistor.b)
    via("Metal1", "Metal2", resistor.a)
    box("Metal2", resistor.a.left, resistor.a.bottom, spine + 0.5, resistor.a.top)

# ret: plates on Metal5 and top metal over Rm, the port above them
ret_plate = via("Metal5", "TopMetal2", rm[0].box.left, rm[-1].box.bottom, rm[0].box.right, rm[0].box.top)
ret_port = box("TopMetal2", ret_plate.left, ret_plate.bottom, ret_plate.right, 0)

# vcoil: the spine to Rsh1, Rsh2 and Rcoil, down to Cvcoil
onto(ccoil, stack("Metal2", "TopMetal1", spine - 0.7, cc.box.bottom + 0.5, 2.4))
path("Metal2", 1.0, (spine, rm[0].a.top), (spine, rcoil.b.center().y))
box("Metal2", rcoil.b.right - 1.0, rcoil.b.bottom, spine, rcoil.b.top)
via("Metal1", "Metal2", rcoil.b.right - 1.0, rcoil.b.bottom, rcoil.b.right, rcoil.b.top)
for resistor in (rsh1, rsh2):
    path("Metal2", 0.6, pad(resistor.a, "Metal2"), (spine, resistor.a.center().y))

# n1 and n2 at the interstage: Rsh1 and Cc's top plate to Ctr1, Rsh2 and Cc's bottom plate to Ctr2
n1_pad, n2_pad = [onto(cap, via("Metal1", "TopMetal1", middle(pin) - half, pin.bottom, middle(pin) + half, pin.bottom + 1.64))
                  for pin, cap, half in ((rsh1.b, ctr1, 0.98), (rsh2.b, ctr2, 0.82))]
x = middle(n1_pad)
path("TopMetal1", 1.96, (x, n1_pad.bottom + 0.98), (x, cc.top.center().y), (cc.top.left + 1.0, cc.top.center().y))
n2_link = min(cc.bot.top, ctr2.bot.bottom - 0.7)
box("Metal5", cc.bot.right - 1.0, n2_link - 1.2, n2_pad.right, n2_link)
box("Metal5", n2_pad.left, n2_link - 1.2, n2_pad.right, n2_pad.top)

# n2 port above Ctr2, the n2 bar along the top edge to Ct's top plate
N2_BAR = (-4.4, -1.6)
via("TopMetal1", "TopMetal2", ctr2.top.left, N2_BAR[0], ctr2.top.right, N2_BAR[1])
via("TopMetal1", "TopMetal2", min(ct.top.left, middle(ct.top) - 1.2), N2_BAR[0], max(ct.top.right, middle(ct.top) + 1.2), N2_BAR[1])
box("TopMetal2", ctr2.top.left, N2_BAR[0], ct.top.right, N2_BAR[1])
n2_port = box("TopMetal2", ctr2.top.left, N2_BAR[1] - 0.5, ctr2.top.left + 4.0, 0)

# b4: Ct's bottom plate and Rb4b to Q4's bases
b4_stack = stack("Metal1", "Metal5", middle(q4.b) - 0.1, q4.b.top + 1.5, 2.0, 2.0)
box("Metal1", q4.b.left, q4.b.top - 0.5, q4.b.right, b4_stack.bottom + 0.5)
box("Metal5", ct.bot.right - 1.0, b4_stack.bottom, b4_stack.right, b4_stack.top)
box("Metal1", rb4b.b.left, rb4b.b.bottom, q4.b.right, rb4b.b.top)

# bias2: Rb4b, Cb4 and Rb4a
x, y = pad(rb4b.a, "Metal3")
bias2_x = cb4.box.left - 2.6
bias2_y = max(min(y, cb4.top.top - 0.82), cb4.top.bottom + 0.82)
onto(cb4, stack("Metal3", "TopMetal1", bias2_x, bias2_y))
path("Metal3", 0.6, (x, y), (bias2_x, y), (bias2_x, bias2_y), (bias2_x, rb4a.a.center().y), pad(rb4a.a, "Metal3"))

# c4: Q4 collectors to Q5 emitters through the gap between them
joint = (q4.box.bottom - 1.25, q4.box.bottom - 0.25)
box("Metal1", q4.c.left, joint[0], q4.c.right, q4.c.bottom)
box("Metal1", q5.e.left, joint[0], q4.c.right, joint[1])
box("Metal2", q5.e.left, q5.e.top - 0.5, q5.e.right, joint[1])
via("Metal1", "Metal2", q5.e.left, joint[0], q5.e.right, joint[1])

# holder of c4: a chain from Q5's emitters on Metal2 under Rvb2's riser, clear of mirror 2's
# Metal3 base run, which moves with Cvcoil, and its end down to the vss2 strip
box("Metal1", hold[0].a + hold[1].a)
box("Metal1", hold[1].b + hold[2].b)
hold_y = -29.75
x, y = pad(hold[0].b, "Metal2")
path("Metal2", 0.6, (x, y), (x, hold_y), (middle(q5.e), hold_y))
hold_end = hold[-1].a

# c5: Q5 collectors to the right edge, Cout's top plate and Rdamp
c5_stack = via("Metal1", "TopMetal2", q5.c.left, q5.box.bottom - 0.2, edge - 0.5, q5.c.top)
c5_port = box("TopMetal2", q5.c.left, q5.c.bottom, edge, q5.c.top)
box("TopMetal1", cout.top.left + 0.5, c5_stack.bottom, c5_stack.right, c5_stack.bottom + 1.7)
box("TopMetal1", cout.top.left + 0.5, cout.top.top - 1.0, cout.top.right - 0.5, c5_stack.bottom + 1.7)
x = middle(rdamp.b)
via("Metal1", "TopMetal1", x - 0.98, rdamp.b.bottom, x + 0.98, rdamp.b.bottom + 1.96)
c5_link = min(rdamp.b.bottom + 0.98, cout.top.top - 0.98)
path("TopMetal1", 1.96, (x, rdamp.b.bottom + 0.98), (x, c5_link), (cout.top.left + 1.0, c5_link))

# out: Cout's bottom plate to the right edge
out_port = stack("Metal5", "TopMetal2", edge - 1.2, cout.bot.center().y - 1.5)
box("Metal5", cout.bot.right - 1.0, out_port.bottom, out_port.right, out_port.top)

# vout: Rout, Rdamp and Cvout's top plate, the port beside Cvout
vout_x = (rout.a.right + rdamp.a.left) / 2
path("Metal1", 0.3, (rout.a.right - 0.3, rout.a.center().y), (vout_x, rout.a.center().y))
path("Metal1", 0.3, (rdamp.a.left + 0.3, rdamp.a.center().y), (vout_x, rdamp.a.center().y))
vout_drop = min(rout.a.bottom - 3.0, c5_link - 3.9)
path("Metal1", 0.6, (vout_x, max(rout.a.center().y, rdamp.a.center().y)), (vout_x, vout_drop))
stack("Metal1", "TopMetal2", vout_x, vout_drop)
vout_y = cvout.top.top - 3.0
path("TopMetal2", 2.4, (vout_x, vout_drop), (vout_x, vout_y))
via("TopMetal1", "TopMetal2", vout_x - 1.2, vout_y - 1.2, cvout.top.right, vout_y + 1.2)
box("TopMetal2", vout_x - 1.2, vout_y - 1.2, edge, vout_y + 1.2)

# vb2: Q5's bases, Rvb2 and Cvb2's top plate
path("Metal1", 0.3, centre(rvb2.a), (middle(q5.b), rvb2.a.center().y), (middle(q5.b), q5.b.top - 0.3))
vb2_x, vb2_y = rout.box.left - 2.5, cvb2.box.top + 1.8
onto(cvb2, stack("Metal4", "TopMetal1", vb2_x, vb2_y))
wire(pad(rvb2.a, "Metal3"), (vb2_x, rvb2.a.center().y), (vb2_x, vb2_y))

# BIAS LINES AND MIRRORS
# bias1: Rb1b, Cb1 and Rb1a on TopMetal1, clear of mirror 1's risers
x, y = pad(rb1b.a, "TopMetal1")
x_a, y_a = pad(rb1a.b, "TopMetal1")
path("TopMetal1", 1.64, (x, y), (x, y_a), (cb1.top.right - 1.0, y_a))

# mirror 1: Qr's emitter on Cb1, line1 to Rb1a and Rbp, the pin to Cp1 and Riso1, vcc to the trunk
x, y = m1.exits["vss"]
drop("Metal2", "Metal5", (x, cb1.box.top - 0.3), y)
line1 = m1.lanes["line"]
for pin in (rb1a.a, bank["xrbp"].a):
    spur(pad(pin, "Metal3"), line1)
path("Metal4", 0.6, (line1, min(m1.joins["line"])), (line1, bank["xrbp"].a.center().y))
plane = box("Metal5", 0.5, m1.rs.b.center().y - 1.0, m1.columns[5] + 1.2, cb1.box.bottom + 0.3)
box("Metal5", plane.right - 1.0, plane.bottom, cp1.box.left + 0.3, plane.bottom + 4.0)
for pin in (m1.rs.b, bank["xrcs2"].a):
    pad(pin, "Metal5")
iref1 = reference(m1, riso1, rz1, cp1)
y = spur((m1.right + 1.7, (cvb1.box.bottom + cp1.box.top) / 2), m1.lanes["vcc"])
branch1 = stack("Metal3", "TopMetal2", m1.right + 1.7, y)
path("Metal4", 0.6, (m1.lanes["vcc"], y), (m1.lanes["vcc"], min(m1.joins["vcc"])))    # whichever join is highest

# mirror 2: Qr's emitter to Cvcoil and the ties of stage 2, line2 to Rb4a, vcc from Cdec, the pin to Cp2 and Riso2
x, y = m2.exits["vss"]
ties, tie_x = y - 5.5, cb4.box.right + 1.2
tie_low = min(cb4.box.bottom + 0.8, ties - 1.5)        # clear of the ties line also when Cb4 rises with Ct
box("Metal2", x - 0.3, ties, x + 0.3, y)
stack("Metal2", "Metal5", x, y - 4.3)
path("Metal5", 1.0, (x, y - 4.3), (ccoil.box.right - 2.0, y - 4.3), (ccoil.box.right - 2.0, ccoil.box.top - 1.0))
path("Metal2", 0.6, (m2.row[-1].box.left - 1.2, ties), (tie_x, ties))
path("Metal2", 0.6, (tie_x, tie_low), (tie_x, cb4.box.top - 1.0))
x, y = pad(m2.rs.b, "Metal5")
box("Metal5", x - 0.5, y, x + 0.5, ccoil.box.bottom + 3.0)
box("Metal5", ccoil.box.right - 2.0, ccoil.box.bottom + 2.0, x + 0.5, ccoil.box.bottom + 3.0)
line2_x = rb4a.box.left - 2.0
if line2_x < m2.right + 1.0:
    raise ValueError("no room for line2 between mirror 2 and Rb4a")
y = spur((m2.lanes["line"], m2.exits["line"][1]), line2_x)
x, y_top = pad(rb4a.b, "Metal4")
path("Metal4", 0.6, (line2_x, y), (line2_x, y_top + 0.6), (x, y_top + 0.6), (x, y_top))
onto(cdec, stack("Metal1", "TopMetal1", *m2.vcc))
iref2 = reference(m2, riso2, rz2, cp2)

# MODE SWITCH
# park to Qc's emitter, Qp, Qk and Qm on the switch ground, Qk and Qm as a mirror
link = qp.c.top + 1.6
drop("Metal1", "Metal2", (middle(qp.c), link), qp.c.bottom)
box("Metal2", qc.e.right - 0.6, qc.e.top - 0.2, qc.e.right, link + 0.3)
box("Metal2", qc.e.right - 0.6, link - 0.3, middle(qp.c) + 0.3, link + 0.3)
gnd_x = min(qm.box.right + 1.0, cb2.bot.right - 0.6)             # under Cb2 also when it shrinks
switch_gnd = stack("Metal2", "Metal5", gnd_x, qm.e.center().y)
box("Metal2", qp.e.left, qp.e.bottom, qm.box.right + 1.3, qp.e.top)
box("Metal5", switch_gnd.left, switch_gnd.bottom, switch_gnd.right, cb2.box.bottom + 0.3)
box("Metal1", qk.b.right - 0.1, qk.b.bottom, qm.b.left + 0.1, qk.b.top)
box("Metal1", qm.c.left - 0.5, qm.b.bottom, qm.c.left + 0.15, qm.c.top)

# vcasc, bp and bk risers, b3 from Qc's collector
LOW = qc.box.bottom - 1.2
BP, BK, VCASC = bank_top + 1.3, bank_top + 2.2, bank_top + 3.1    # under the gate and base runs of mirror 1
for pin, edge_y, start, level in ((qc.b, qc.b.top, LOW, VCASC), (qp.b, qp.b.top, LOW, BP),
                                  (qm.b, qm.b.top, LOW, BK), (qk.c, qk.c.bottom, link, BP)):
    x = middle(pin)
    box("Metal1", x - 0.3, start, x + 0.3, edge_y)
    wire((x, start), (x, level), start="Metal1", end="Metal3")
b3_x, b3_y = qc.box.right + 0.2, (B3_BUS[0] + B3_BUS[1]) / 2
corner = (middle(qc.c), qc.box.top + 0.6)
drop("Metal1", "Metal4", corner, qc.c.bottom)
path("Metal4", 0.6, corner, (b3_x, corner[1]), (b3_x, b3_y))
stack("Metal2", "Metal4", b3_x, b3_y, 0.6, 0.8)

# vcasc: Rcs1, Ccs, Qc's base and Rcs2 in the bank
ccs_stack = stack("Metal3", "TopMetal1", ccs_x, VCASC)
y = max(VCASC, ccs.top.bottom + 1.5)
box("TopMetal1", ccs.top.right - 1.0, y - 0.82, ccs_stack.right, y + 0.82)
box("TopMetal1", ccs_stack.left, ccs_stack.bottom, ccs_stack.right, y + 0.82)
x, y = pad(rcs1.a, "Metal3")
path("Metal3", 0.6, (x, y), (x, VCASC), (ccs_x, VCASC))
x, y = pad(bank["xrcs2"].b, "Metal4")
wire((x, y), (x, VCASC), (ccs_x, VCASC))

# inputs: Rbp from line1 to bp, Rin from the low_gain port to bk
x, y = pad(bank["xrin"].a, "Metal3")
low_gain_port = box("Metal3", 0, y - 0.3, x, y + 0.3)
for name, level, end in (("xrbp", BP, middle(qk.c)), ("xrin", BK, middle(qm.b))):
    x, y = pad(bank[name].b, "Metal4")
    wire((x, y), (x, level), (end, level))

# SUPPLY
# vcc from the Q3 bus down a TopMetal2 trunk to Cdec and the port, a rail to the right and a branch to mirror 1
trunk = box("TopMetal2", vcc_bus_right - 2.7, bottom, vcc_bus_right, VCC_BUS[1])
via("Metal3", "TopMetal2", trunk.left, VCC_BUS[0], trunk.right, VCC_BUS[1])
via("TopMetal1", "TopMetal2", cdec.top.left, cdec.top.top - 5.0, cdec.top.left + 5.0, cdec.top.top - 2.0)
box("TopMetal2", trunk.right - 1.0, cdec.top.top - 5.0, cdec.top.left + 5.0, cdec.top.top - 2.0)
box("TopMetal2", branch1.left, branch1.bottom, trunk.left + 1.0, branch1.top)
x, y = centre(rcs1.b)
stack("Metal1", "TopMetal2", x, y)
box("TopMetal2", x, y - 1.2, trunk.left + 1.0, y + 1.2)
RAIL = (ret_plate.bottom - 6.0, ret_plate.bottom - 4.0)
box("TopMetal2", trunk.left, RAIL[0], q4.box.left - 0.7, RAIL[1])
risers = [via("Metal1", "TopMetal2", x - 1.2, pin.bottom, x + 1.2, pin.bottom + 2.4)
          for pin, x in ((rvb2.b, middle(rvb2.b)), (rout.b, max(rout.b.left + 1.4, cb4.bot.left + 3.4)))]
via("Metal1", "Metal3", rcoil.a.left, rcoil.a.bottom, rcoil.a.left + 1.0, rcoil.a.top)
risers.append(stack("Metal3", "TopMetal2", rcoil.box.left - 1.5, rcoil.a.center().y))
box("Metal3", middle(risers[-1]), rcoil.a.bottom, rcoil.a.left + 1.0, rcoil.a.top)
for riser in risers:
    box("TopMetal2", riser.left, riser.bottom, riser.right, RAIL[1])
via("Metal1", "Metal3", rvb1.a)
wire(centre(rvb1.a), (middle(trunk), rvb1.a.center().y), end="TopMetal2")

# GROUNDS
# vss: the plates of stage 1, the interstage, the mirrors and Cgg, and Cvcoil down a strip beside Cdec
for first, second in ((cb3, cb2), (cb3, cvb1), (cvb1, cp1), (ccs, cp1), (cvb1, ccs), (cp1, cgg), (cgg, cp2), (cb2, ccoil)):
    between(first, second)
for left, right, cap in ((ctr1.bot.left, min(ctr1.bot.left + 5.0, n1_pad.left - 0.7), ctr1),
                         (max(n2_pad.right + 0.7, min(ctr2.bot.right, ccoil.bot.right) - 5.0), min(ctr2.bot.right, ccoil.bot.right), ctr2)):
    if right - left < 1.0:
        raise ValueError(f"no room to ground {cap.name} beside its shunt resistor")
    box("Metal5", left, ccoil.bot.top, right, cap.bot.bottom)
strip = box("Metal5", max(cdec.bot.left - 7.0, ccs_stack.right + 1.0), cp1.bot.top - 1.0, cdec.bot.left - 1.0, ccoil.bot.bottom + 8.0)
box("Metal5", strip.left, ccoil.bot.bottom + 2.0, ccoil.bot.left + 1.0, strip.top)
if strip.left < cp1.bot.left or strip.right > cp1.bot.right:
    raise ValueError("the return strip of Cvcoil misses Cp1")

# vss2: Cdec, Cb4, Cvb2 and Cvout, the port on Cvout at the right edge
between(cvb2, cvout)
top_y = min(cdec.bot.top, cvout.bot.top, m2.vcc[1] - 1.5)         # under mirror 2's vcc stack
bottom_y = max(top_y - 8.0, cdec.bot.bottom + 0.5, cvout.bot.bottom + 0.5)
if top_y - bottom_y < 2.0:
    raise ValueError("no room for the vss2 strip from Cdec across mirror 2 to Cvout")
box("Metal5", cdec.bot.right - 1.0, bottom_y, cvout.bot.left + 1.0, top_y)
box("Metal5", cb4.bot.left + 0.05, cvb2.bot.top, cb4.bot.left + 1.55, cb4.bot.bottom)
vss2_port = box("Metal5", cvout.bot.right - 1.0, cvout.bot.bottom, edge, cvout.bot.top)
drop("Metal1", "Metal5", (middle(hold_end), (top_y + bottom_y) / 2), hold_end.bottom)

# Cgg: its top plate onto Cdec's bottom plate through one row of TopVia1 across the gap
x1, x2 = max(cdec.box.left, cgg.box.left) + 1.0, min(cdec.box.right, cgg.box.right) - 1.0
if x2 - x1 < 10.0:
    raise ValueError("Cgg is no longer under Cdec")
join = onto(cgg, via("Metal5", "TopMetal1", x1, cdec.bot.bottom - 2.5, x2, cdec.bot.bottom - 1.2))
box("Metal5", x1, join.bottom, x2, cdec.bot.bottom + 0.3)

# SUBSTRATE TIES
# Every HBT collector must lie within 20 um of a contacted ptap1 (LU.b), so each group of
# HBTs gets a tie stacked to a vss plate or line nearby. vss2 has none.

# row, under Cb3 and Cb2, and mirror 1 above Cb1
for x, plate in ((cb3.box.left + 1.5, cb3), (cb3.box.left + 18.0, cb3), (cb3.box.right - 3.0, cb3), (cb2.box.right - 10.0, cb2),
                 (m1.row[0].box.left + 5.5, cb1)):
    tie(x, plate.box.top + 0.6, to=(x, plate.box.top - 0.3))

# Q1 and the left end of the row, on a Metal3 line to Cb3
x, y = c1_plate.center().x, q1[1].box.bottom - 1.7
tie(x, y, "Metal3", to=(cb3.box.left + 0.3, y))
stack("Metal3", "Metal5", cb3.box.left + 0.3, y)
tie(row[0].box.left + 1.0, row[0].box.bottom - 1.0, "Metal3", to=(row[0].box.left + 1.0, y))

# mode switch, both ends
tie(qm.box.right + 1.0, qm.box.top + 0.55, to=(gnd_x, qm.box.top + 0.55))
tie(cb2.box.left - 1.25, qc.e.center().y, to=(cb3.bot.right + 0.12, qc.e.center().y))

# stage 2 beside Cb4 and mirror 2, on the Metal2 line from Qr's emitter
for x, y in ((tie_x, cb4.box.top - 1.0), (tie_x, tie_low), (m2.row[0].box.right + 1.2, ties),
             (m2.row[-1].box.left - 1.2, ties)):
    tie(x, y, "Metal2")

# PORTS
for name, metal, x, y in (("in", "TopMetal2", 0.5, in_y), ("e1", "TopMetal2", 0.5, e1_port.center().y),
                          ("n1", "TopMetal2", n1_x, -0.5), ("ret", "TopMetal2", middle(ret_port), -0.5),
                          ("n2", "TopMetal2", middle(n2_port), -0.5), ("e4", "TopMetal2", edge - 0.5, e4_port.center().y),
                          ("c5", "TopMetal2", edge - 0.5, c5_port.center().y), ("vout", "TopMetal2", edge - 0.5, vout_y),
                          ("out", "TopMetal2", edge - 0.5, out_port.center().y), ("vcc", "TopMetal2", middle(trunk), bottom + 0.5),
                          ("vss", "Metal5", middle(cp1.box), bottom + 0.5), ("vss2", "Metal5", edge - 0.3, vss2_port.center().y),
                          ("iref1", "TopMetal1", middle(iref1), bottom + 0.5), ("iref2", "TopMetal1", middle(iref2), bottom + 0.5),
                          ("low_gain", "Metal3", 0.3, low_gain_port.center().y)):
    top.shapes(layout.layer(LAYER[metal][0], 25)).insert(pya.DText(name, snap(x), snap(y)))

# OUTPUT
size = top.dbbox()
top.transform(pya.DTrans(0, -size.bottom))
os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
print(f"route ret {-sum(resistor.b.center().y for resistor in rm) / len(rm):.1f} um, {ret_plate.width():.1f} um wide, Metal5 to TopMetal2 over Rm")
print(f"route e1 {middle(q1[0].e):.1f} um, {e1_port.height():.1f} um wide, TopMetal2")
print(f"route e4 {edge - middle(q4.e):.1f} um, {e4_port.height():.1f} um wide, TopMetal2")
print(f"core {size.width():.1f} x {size.height():.1f} um")
print(f"wrote {OUT}")
