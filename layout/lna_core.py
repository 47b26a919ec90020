import atexit
import os
import shutil
import sys
import tempfile

KIT = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [KIT, KIT + "/pycell4klayout-api/source/python"]

# The kit's PCell library writes and deletes a fixed file in the temporary folder on
# import, so two builds at once (planted faults run in parallel) break each other.
# Each build gets a folder of its own.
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
        for line in deck:
            words = line.split(";")[0].split()
            if not words or not words[0].startswith("x"):
                continue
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
CUTS = {  # cut above each metal: name, size, space, enclosure by both metals
    "Metal1": ("Via1", 0.19, 0.29, 0.05),
    "Metal2": ("Via2", 0.19, 0.29, 0.05),
    "Metal3": ("Via3", 0.19, 0.29, 0.05),
    "Metal4": ("Via4", 0.19, 0.29, 0.05),
    "Metal5": ("TopVia1", 0.42, 0.42, 0.42),
    "TopMetal1": ("TopVia2", 0.9, 1.06, 0.5),
}
HBT_PITCH = 1.85    # emitter pitch of npn13G2
RING_SHARE = 5.8    # neighbouring npn13G2 share their substrate ring at Nx pitch plus this

layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("lna_core")


def snap(value):
    return round(value * 200) / 200


def layer(name, datatype=None):
    number, kind = LAYER[name]
    return layout.layer(number, kind if datatype is None else datatype)


# DRAWING PRIMITIVES
def box(name, x1, y1, x2, y2):
    top.shapes(layer(name)).insert(pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))
    return pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def cuts(name, size, space, area):
    """Fill area with a centred array of square cuts."""
    columns = int((area.width() + space + 1e-6) // (size + space))
    rows = int((area.height() + space + 1e-6) // (size + space))
    if columns < 1 or rows < 1:
        raise ValueError(f"no {name} fits in {area}")
    x0 = snap(area.center().x - (columns * size + (columns - 1) * space) / 2)
    y0 = snap(area.center().y - (rows * size + (rows - 1) * space) / 2)
    for column in range(columns):
        for row in range(rows):
            x = x0 + column * (size + space)
            y = y0 + row * (size + space)
            box(name, x, y, x + size, y + size)


def via(lower, upper, x1, y1, x2, y2):
    """Metal on every layer from lower to upper over the box, with cuts between."""
    area = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    first, last = METALS.index(lower), METALS.index(upper)
    for metal in METALS[first:last + 1]:
        box(metal, area.left, area.bottom, area.right, area.top)
    for metal in METALS[first:last]:
        name, size, space, enclosure = CUTS[metal]
        cuts(name, size, space, area.enlarged(-enclosure, -enclosure))
    return area


def path(name, width, *points):
    """Manhattan wire through the points; returns its length."""
    length = 0.0
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        if x1 != x2 and y1 != y2:
            raise ValueError(f"{name} wire from {x1, y1} to {x2, y2} is not Manhattan")
        box(name, min(x1, x2) - width / 2, min(y1, y2) - width / 2, max(x1, x2) + width / 2, max(y1, y2) + width / 2)
        length += abs(x2 - x1) + abs(y2 - y1)
    return length


def wire(*points):
    """Horizontal runs on Metal3 and vertical runs on Metal4, 0.6 um wide, a via at every turn."""
    for start, end in zip(points, points[1:]):
        path("Metal3" if start[1] == end[1] else "Metal4", 0.6, start, end)
    for corner in points[1:-1]:
        stack("Metal3", "Metal4", corner[0], corner[1])


def spur(start, lane):
    """Metal3 from start across to the Metal4 riser at x = lane, with the via onto the riser."""
    path("Metal3", 0.6, start, (lane, start[1]))
    stack("Metal3", "Metal4", lane, start[1])
    return start[1]


def stack(lower, upper, x, y, width=None, height=None):
    """Via stack centred on (x, y), by default as small as the top layer allows."""
    width = width or {"TopMetal1": 1.64, "TopMetal2": 2.4}.get(upper, 0.6)
    height = height or width
    return via(lower, upper, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def pad(pin, upper):
    """Via stack over a Metal1 pin, at least as large as the pin; returns its centre."""
    centre = pin.center()
    size = {"TopMetal1": 1.64, "TopMetal2": 2.4}.get(upper, 0.6)
    stack("Metal1", upper, centre.x, centre.y, max(pin.width(), size), max(pin.height(), size))
    return centre.x, centre.y


def label(name, text, x, y):
    top.shapes(layer(name, 25)).insert(pya.DText(text, snap(x), snap(y)))


def middle(area):
    return area.center().x


# DEVICES
class Device:
    pass


def place(name, x, y, rot=0, mirror=False, anchor="nw"):
    """Place a kit PCell; (x, y) is the named corner of its box, or its origin for anchor 'o'."""
    key = name.split(".")[-1]
    size = MIRROR[key] if "." in name else CORE[name]
    kind = key[1]
    if kind == "q":
        cell = layout.create_cell("npn13G2", "SG13_dev", {"Nx": size})
    else:
        extra = {"r": {"b": 0}, "m": {"ng": 1}}.get(kind, {})
        cell = layout.create_cell({"r": "rppd", "m": "pmos"}.get(kind, "cmim"), "SG13_dev",
                                  {"w": f"{size[0]}u", "l": f"{size[1]}u", **extra})

    # The PCells derive one of R or C, w and l themselves and ignore unknown names, so a
    # size that the kit rounds or refuses is stopped here rather than found in LVS.
    if kind == "m":
        drawn = (cell.dbbox_per_layer(layer("Activ")).height(), cell.dbbox_per_layer(layer("GatPoly")).width())
    elif kind != "q":
        body = cell.dbbox_per_layer(layout.layer(128, 0) if kind == "r" else layout.layer(36, 0))
        drawn = (body.width(), body.height())
    if kind != "q" and (abs(drawn[0] - size[0]) > 1e-3 or abs(drawn[1] - size[1]) > 1e-3):
        raise ValueError(f"{name} is drawn {drawn[0]:g} x {drawn[1]:g} um, not {size[0]:g} x {size[1]:g} um")
    turn = pya.DTrans(rot, mirror, 0, 0)
    outline = cell.dbbox().transformed(turn)
    corner = {"nw": (outline.left, outline.top), "ne": (outline.right, outline.top), "o": (0, 0)}[anchor]
    trans = pya.DTrans(rot, mirror, snap(x - corner[0]), snap(y - corner[1]))
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))

    def shapes(number, datatype):
        found = {(item.left, item.bottom, item.right, item.top): item
                 for item in (shape.dbbox() for shape in cell.shapes(layout.layer(number, datatype)).each())}
        return [item.transformed(trans) for item in sorted(found.values(), key=lambda item: (item.bottom, item.left))]

    device = Device()
    device.name, device.trans = name, trans
    device.box = cell.dbbox().transformed(trans)
    if kind == "q":
        device.b, device.c = shapes(8, 2)
        device.e = shapes(10, 0)[0]
    elif kind == "r":
        device.a, device.b = shapes(8, 2)
    elif kind == "m":
        device.strips = sorted(shapes(8, 0), key=lambda item: item.left)
        device.gate = shapes(5, 0)[0]
    else:
        device.top = shapes(126, 0)[0]
        device.bot = shapes(67, 0)[0]
    return device


def hbt_pitch(nx):
    return HBT_PITCH * (nx - 1) + RING_SHARE


def pmos(name, x, y):
    """pmos with its Activ from (x, y), the left strip as drain and the right as source.

    The kit draws a bare gate finger and no bulk tie, so the gate gets a poly pad with a
    Cont and a Metal1 landing above it, and an ntap1 under the source ties the n-well to it.
    Each strip gets a Metal1 landing on its own side. Returns the device with the centres
    of the landings as d, s and g."""
    device = place(name, x, y, anchor="o")
    width, length = MIRROR[name.split(".")[-1]]
    drain, source = device.strips
    gate = middle(device.gate)
    half = max(0.15, length / 2)
    box("GatPoly", gate - half, y + width + 0.1, gate + half, y + width + 0.48)
    box("Cont", gate - 0.08, y + width + 0.25, gate + 0.08, y + width + 0.41)
    box("Metal1", gate - 0.3, y + width + 0.2, gate + 0.3, y + width + 1.1)
    centre = y + width / 2
    box("Metal1", drain.left - 1.0, centre - 0.3, drain.right, centre + 0.3)
    box("Metal1", source.left, centre - 0.3, source.right + 1.0, centre + 0.3)

    tap_x, tap_y = snap(middle(source) - 0.5), snap(y - 1.9)
    cell = layout.create_cell("ntap1", "SG13_dev", {"w": "1u", "l": "1u"})
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(tap_x, tap_y)))
    box("Metal1", source.left, y - 1.0, source.right, y)
    well = device.box + pya.DBox(tap_x - 0.24, tap_y - 0.24, tap_x + 1.24, tap_y + 1.24)
    box("NWell", well.left, well.bottom, well.right, well.top)

    device.d = (drain.left - 0.7, centre)
    device.s = (source.right + 0.7, centre)
    device.g = (gate, y + width + 0.8)
    device.bottom = well.bottom
    return device


# BIAS MIRRORS
# Both mirrors are drawn alike: Qr, Qlim and Qs in a row, then below it the long rppd
# upright in six columns with the two PMOS, and five risers on the right of the columns
# that take the row's nets down to them.
LANES = ("gate", "line", "sense", "vcc", "pin")
BANK = 2.5                                      # pitch of the long rppd


def mirror_bank(prefix, x, top_y):
    """Long rppd of one mirror upright from (x, top_y), Mp beside them and Mh under them.

    The columns hold Rg, Rgd1, Rgd2 and Rgd3 as one chain, Rb over Rs and Rkeep over Rpu.
    Every net that leaves the columns joins its riser on Metal3."""
    columns = [x + index * BANK for index in range(6)]
    rg, rgd1, rgd2, rgd3 = [place(f"{prefix}.{name}", columns[index], top_y)
                            for index, name in enumerate(("xrg", "xrgd1", "xrgd2", "xrgd3"))]
    rb = place(prefix + ".xrb", columns[4], top_y)
    rs = place(prefix + ".xrs", columns[4], rb.box.bottom - 1.0)
    rkeep = place(prefix + ".xrkeep", columns[5], top_y)
    rpu = place(prefix + ".xrpu", columns[5], rkeep.box.bottom - 1.0)
    arm = (rkeep.a.center().y + rpu.b.center().y) / 2
    mp = pmos(prefix + ".xmp", columns[5] + 2.7, snap(arm - MIRROR["xmp"][0] / 2))
    mh = pmos(prefix + ".xmh", columns[3] + 0.9, snap(rgd3.a.bottom - 0.7 - MIRROR["xmh"][0] - 1.1))

    parts = Device()
    parts.prefix, parts.top, parts.rs, parts.columns = prefix, top_y, rs, columns
    parts.lanes = {net: columns[5] + 5.3 + index for index, net in enumerate(LANES)}
    parts.joins = {net: [] for net in LANES}
    parts.right = parts.lanes["pin"] + 0.3
    parts.bottom = min(rpu.box.bottom, mh.bottom)

    # chain, arm and the PMOS
    for first, second in ((rg.b, rgd1.b), (rgd1.a, rgd2.a), (rgd2.b, rgd3.b), (rgd3.a, rs.a), (rkeep.a, rpu.b)):
        area = first + second
        box("Metal1", area.left, area.bottom, area.right, area.top)
    box("Metal1", middle(rpu.b), mp.d[1] - 0.3, mp.d[0], mp.d[1] + 0.3)
    box("Metal1", mh.d[0] - 0.3, mh.d[1], mh.d[0] + 0.3, rgd3.a.top)
    gap = columns[5] - 0.8
    path("Metal1", 0.3, mh.s, (gap, mh.s[1]), (gap, rpu.a.center().y), (middle(rpu.a), rpu.a.center().y))

    # joins to the risers
    for point, net in (((middle(rkeep.b), rkeep.b.center().y), "vcc"), ((middle(rb.a), rb.a.center().y), "line"),
                       ((middle(rg.a), rg.a.center().y), "vcc"), ((middle(rpu.a), rpu.a.center().y), "line"),
                       (mp.g, "gate"), (mp.s, "vcc"), (mh.g, "pin"), (mh.d, "sense")):
        stack("Metal1", "Metal3", *point)
        parts.joins[net].append(spur(point, parts.lanes[net]))
    x0, y0 = pad(rg.b, "Metal4")
    wire((x0, y0), (x0, top_y + 4.0), (parts.lanes["gate"], top_y + 4.0))
    stack("Metal3", "Metal4", parts.lanes["gate"], top_y + 4.0)
    parts.joins["gate"].append(top_y + 4.0)
    parts.base = pad(rb.b, "Metal4")
    parts.vcc = (middle(rg.a), rg.a.center().y)
    return parts


def mirror_row(parts, x, y, side):
    """Qr, Qlim and Qs of a mirror in a row from Qr's centre at (x, y) towards side, linked to its bank."""
    prefix = parts.prefix
    qr, qlim, qs = [place(f"{prefix}.{name}", x + index * side * hbt_pitch(1), y, anchor="o")
                    for index, name in enumerate(("xqr", "xqlim", "xqs"))]
    low = qr.box.bottom

    # pin: Qr's collector and Qlim as a diode
    box("Metal1", middle(qr.c), qr.c.bottom, middle(qlim.c), qr.c.top)
    end = qlim.c.right if side > 0 else qlim.c.left
    box("Metal1", end - 0.15 * side, qlim.b.bottom, end + 0.5 * side, qlim.c.top)

    # line: Qlim's emitter to Qs's base under the row
    emitter, base = middle(qlim.e) + 0.55 * side, middle(qs.b) - 0.55 * side
    box("Metal2", emitter - 0.3, low - 1.0, emitter + 0.3, qlim.e.bottom + 0.3)
    box("Metal1", base - 0.3, low - 1.0, base + 0.3, qs.b.top)
    via("Metal1", "Metal2", base - 0.3, low - 1.0, base + 0.3, low - 0.4)
    box("Metal2", emitter - 0.3, low - 1.0, base + 0.3, low - 0.4)
    stack("Metal2", "Metal3", base, low - 0.7)

    # exits on Metal3, each at its own level, along to the risers
    exits = {"line": (base, low - 0.7), "pin": (middle(qlim.b) - 0.55 * side, low - 1.6),
             "sense": (middle(qs.e) + 0.55 * side, low - 2.5), "gate": (middle(qs.c) + 4.0 * side, low - 3.4)}
    x0, y0 = exits["pin"]
    box("Metal1", x0 - 0.3, y0, x0 + 0.3, qlim.b.top)
    stack("Metal1", "Metal3", x0, y0)
    x0, y0 = exits["sense"]
    box("Metal2", x0 - 0.3, y0, x0 + 0.3, qs.e.bottom + 0.3)
    stack("Metal2", "Metal3", x0, y0)
    x0, y0 = exits["gate"]
    box("Metal1", middle(qs.c), qs.c.bottom, x0 + 0.3 * side, qs.c.top)
    stack("Metal1", "Metal4", x0, qs.c.center().y)
    path("Metal4", 0.6, (x0, qs.c.center().y), (x0, y0))
    stack("Metal3", "Metal4", x0, y0)
    for net, start in exits.items():
        parts.joins[net].append(spur(start, parts.lanes[net]))
    for net, lane in parts.lanes.items():
        path("Metal4", 0.6, (lane, max(parts.joins[net])), (lane, min(parts.joins[net])))

    # Qr's base down to Rb under all exits, its emitter on Metal2 left for the caller
    x0 = middle(qr.b) - 0.55 * side
    box("Metal1", x0 - 0.3, low - 4.3, x0 + 0.3, qr.b.top)
    stack("Metal1", "Metal4", x0, low - 4.3)
    wire((x0, low - 4.3), (x0, parts.top + 4.9), (parts.base[0], parts.top + 4.9), parts.base)
    x0 = middle(qr.e) + 0.55 * side
    box("Metal2", x0 - 0.3, low, x0 + 0.3, qr.e.bottom + 0.3)
    parts.row, parts.exits = [qr, qlim, qs], dict(exits, vss=(x0, low))
    return parts


# PLACEMENT
# The core is drawn from its top left corner (0, 0) downwards. The coil ports of the
# interstage are on the top edge, stage 1 on the left edge and stage 2 on the right.
GAP = 2.5                                       # between cap_cmim and other devices

# stage 1: Q1 in a column on the left edge, emitters towards the e1 port, collectors right
nx1 = CORE["xq1a"]
q1 = [place(name, 4.35, -6.35 - index * hbt_pitch(nx1), rot=3, anchor="o") for index, name in enumerate(["xq1a", "xq1b"])]
c1_plate = pya.DBox(q1[0].box.right + 0.5, q1[1].box.bottom, q1[0].box.right + 3.5, -12.0)
cin = place("xcin", 1.0, q1[1].box.bottom - GAP)
rb1b = place("xrb1b", cin.box.right + 1.5, cin.box.top)

# mirror 1 under Cin and Cb1 under its row; Rbp, Rin and Rcs2 left of the mirror's rppd
row1_y = cin.box.bottom - 1.0 - 3.78
cb1 = place("xcb1", 1.0, row1_y - 3.33 - 4.0)
rb1a = place("xrb1a", cb1.box.right + 1.5, cb1.box.top - 2.0)
bank_top = cb1.box.bottom - 5.5
m1 = mirror_row(mirror_bank("xm1", 1.0 + 3 * BANK, bank_top), 4.35, row1_y, 1)
bank = {name: place(name, 1.0 + column * BANK, bank_top) for column, name in enumerate(["xrbp", "xrin", "xrcs2"])}

# cascode and steering row, common centroid, base feeds in a channel under it
ROW = ["xq3a", "xq3b", "xq3c", "xq2a", "xq3d", "xq2b", "xq3e", "xq3f", "xq3g"]
row_x, row_y = c1_plate.right + 0.6 + 3.35, -13.0
row = []
for name in ROW:
    row.append(place(name, row_x, row_y, anchor="o"))
    row_x += hbt_pitch(CORE[name])
q2 = [device for device in row if device.name.startswith("xq2")]
q3 = [device for device in row if device.name.startswith("xq3")]
channel = row_y - 9.0                           # centre line of the base feeds
cb3 = place("xcb3", max(rb1b.box.right + 4.5, m1.right + 4.0), channel - 5.0)
cb2 = place("xcb2", cb3.box.right + GAP, cb3.box.top)
cvb1 = place("xcvb1", cb3.box.left, cb3.box.bottom - GAP)
rp3 = place("xrp3", cb3.box.left + 5.0, channel + 0.45, rot=1)
rp2 = place("xrp2", max(q2[0].box.left + 2.0, rp3.box.right + 2.0), channel + 0.45, rot=1)
rvb1 = place("xrvb1", row[-1].box.right - 5.0, channel + 2.2, rot=1)

# mode switch under Cb2
switch = [place(name, cb2.box.left + 3.35 + index * hbt_pitch(1), cb2.box.bottom - 5.0, anchor="o")
          for index, name in enumerate(["xqc", "xqp", "xqk", "xqm"])]
ccs = place("xccs", cb2.box.left, switch[0].box.bottom - GAP)
ccs_x = max(ccs.box.right + 1.5, switch[-1].box.right) + 1.0    # Ccs's via stack, clear of Qm's base riser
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
cc = place("xcc", rm[0].box.left + 7.0, rm[-1].box.bottom - 1.5)
rcoil = place("xrcoil", rm[0].box.right - 10.0, cc.box.bottom - 1.5)
ccoil = place("xccoil", ctr1.box.left, rcoil.box.bottom - GAP)
cdec = place("xcdec", ccoil.box.left, ccoil.box.bottom - GAP)

# mirror 2's rppd beside Cvcoil
m2 = mirror_bank("xm2", ccoil.box.right + 1.5, ccoil.box.top)

# stage 2 on the right edge: Q4 above Q5, emitters and collectors towards the edge
edge = m2.right + 4.0 + max(CORE["xcvb2"][0], CORE["xcvout"][0]) + 1.2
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
m2 = mirror_row(m2, rb4a.box.left - 6.35, -14.0, -1)          # Qr towards Q4, clear of the line2 riser

# mirror capacitors along the bottom, each reference pin's Riso beside its Cp
bottom = min(cvout.box.bottom, cdec.box.bottom, cvb1.box.bottom, ccs.box.bottom) - GAP
cp1 = place("xm1.xcp", cb3.box.left, bottom)
cp2 = place("xm2.xcp", cp1.box.right + GAP, bottom)
riso1 = place("xriso1", cp1.box.left - 2.9, cp1.box.top + 4.0)
riso2 = place("xriso2", cp2.box.right + 2.0, min(cp2.box.top + 4.0, cvout.box.bottom - 2.0))


# WIRING

# Q1 emitters to the e1 port on the left edge
for device in q1:
    via("Metal2", "Metal5", device.e.left, device.e.bottom, device.e.right, device.e.top)
    via("Metal5", "TopMetal2", middle(device.e) - 1.2, device.e.bottom, middle(device.e) + 1.2, device.e.top)
e1_port = box("TopMetal2", 0, q1[1].e.bottom, middle(q1[0].e) + 1.2, q1[0].e.top)
e1_route = middle(q1[0].e)

# c1: Q1 collectors to a plate beside them, then along the emitters of the row
for device in q1:
    for finger in range(nx1):
        y = device.trans.disp.y - finger * HBT_PITCH
        box("Metal1", device.c.left, y - 0.25, c1_plate.right, y + 0.25)
via("Metal1", "Metal4", c1_plate.left, c1_plate.bottom, c1_plate.right, c1_plate.top)
for metal in ("Metal3", "Metal4"):
    box(metal, c1_plate.left, row[0].e.bottom, row[-1].e.right, row[0].e.top)

# b1: Q1 bases, Cin's bottom plate and Rb1b
box("Metal1", q1[0].b.left, q1[1].b.bottom, q1[0].b.right, q1[0].b.top)
b1_stack = stack("Metal1", "Metal5", middle(q1[1].b), q1[1].box.bottom - 0.7, 2.4)
box("Metal1", q1[1].b.left, b1_stack.center().y, q1[1].b.right, q1[1].b.bottom)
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
# Q3's collectors to the vcc bus and bases to the b3 bus, Q2's collectors over the vcc bus
# to the n1 bar and bases to the b2 bus, every emitter on c1
for devices, collector, upper, half, bases in ((q3, VCC_BUS, "Metal4", 0.4, B3_BUS), (q2, N1_BAR, "TopMetal2", 1.2, B2_BUS)):
    for device in devices:
        x = middle(device.c)
        box("Metal1", x - 0.4, device.c.top, x + 0.4, collector[1])
        via("Metal1", upper, x - half, collector[0], x + half, collector[1])
        x = middle(device.b)
        box("Metal1", x - 0.3, bases[0], x + 0.3, device.b.bottom)
        via("Metal1", "Metal2", x - 0.3, bases[0], x + 0.3, bases[1])
        via("Metal2", "Metal4", device.e.left, device.e.bottom, device.e.right, device.e.top)

for metal in ("Metal3", "Metal4"):
    box(metal, middle(row[0].c) - 0.4, VCC_BUS[0], vcc_bus_right, VCC_BUS[1])
box("TopMetal2", middle(q2[0].c) - 1.2, N1_BAR[0], ctr1.top.right, N1_BAR[1])
via("TopMetal1", "TopMetal2", ctr1.top.left, N1_BAR[0], ctr1.top.right, N1_BAR[1])
n1_x = (middle(q2[0].c) + middle(q2[1].c)) / 2
box("TopMetal2", n1_x - 2.0, N1_BAR[1] - 0.5, n1_x + 2.0, 0)
box("Metal2", middle(row[0].b) - 0.3, B3_BUS[0], max(middle(row[-1].b), switch[0].box.right + 0.2) + 0.3, B3_BUS[1])

# channel under the row: b3 to Cb3 and Rp3, b2 to Rp2 and Cb2, vb1 line to Rvb1 and Cvb1
s3 = stack("Metal2", "TopMetal1", cb3.top.left + 1.5, channel, 2.4)
box("Metal2", s3.left, s3.top - 0.1, s3.left + 0.6, B3_BUS[1])
box("TopMetal1", s3.left, cb3.top.top - 1.0, s3.right, s3.top)
x, y = pad(rp3.b, "Metal2")
box("Metal2", s3.right - 0.1, y - 0.3, x, y + 0.3)
s2 = stack("Metal2", "TopMetal1", cb2.top.left + 1.5, channel, 2.4)
box("Metal2", middle(q2[0].b) - 0.3, B2_BUS[0], s2.right, B2_BUS[1])
box("Metal2", s2.left, s2.top - 0.1, s2.right, B2_BUS[1])
box("TopMetal1", s2.left, cb2.top.top - 1.0, s2.right, s2.top)
x, y = pad(rp2.a, "Metal2")
box("Metal2", x - 0.3, y, x + 0.3, B2_BUS[0])
VB1 = channel - 2.2
vb1_x = cb3.box.left - 2.5
points = [pad(rp3.a, "Metal3"), pad(rp2.b, "Metal3")]
via("Metal1", "Metal3", rvb1.b.left, rvb1.b.bottom, rvb1.b.right, rvb1.b.top)
for x, y in points:
    path("Metal3", 0.6, (x, y), (x, VB1))
path("Metal3", 0.6, (vb1_x, VB1), (middle(rvb1.b), VB1), (middle(rvb1.b), rvb1.b.bottom + 0.3))
stack("Metal3", "Metal4", vb1_x, VB1)
s1 = stack("Metal4", "TopMetal1", vb1_x, cvb1.top.top - 2.0)
path("Metal4", 0.6, (vb1_x, VB1), (vb1_x, s1.center().y))
box("TopMetal1", s1.left, s1.bottom, cvb1.top.left + 1.0, s1.top)

# RM BETWEEN RET AND VCOIL
# ret ends up to the ret plate, vcoil ends along Metal2 to the spine beside the bank
spine = rm[0].box.right + 0.9
for resistor in rm:
    via("Metal1", "Metal5", resistor.b.left, resistor.b.bottom, resistor.b.right, resistor.b.top)
    via("Metal1", "Metal2", resistor.a.left, resistor.a.bottom, resistor.a.right, resistor.a.top)
    box("Metal2", resistor.a.left, resistor.a.bottom, spine + 0.5, resistor.a.top)
ret_route = -sum(resistor.b.center().y for resistor in rm) / len(rm)

# ret: plates on Metal5 and top metal over Rm, the port above them
ret_plate = box("Metal5", rm[0].box.left, rm[-1].box.bottom, rm[0].box.right, rm[0].box.top)
via("Metal5", "TopMetal2", ret_plate.left, ret_plate.bottom, ret_plate.right, ret_plate.top)
ret_port = box("TopMetal2", ret_plate.left, ret_plate.bottom, ret_plate.right, 0)

# vcoil: the spine to Rsh1, Rsh2 and Rcoil, down to Cvcoil
vcoil_stack = stack("Metal2", "TopMetal1", spine - 0.7, cc.box.bottom + 0.5, 2.4)
path("Metal2", 1.0, (spine, rm[0].a.top), (spine, rcoil.b.center().y))
box("Metal2", rcoil.b.right - 1.0, rcoil.b.bottom, spine, rcoil.b.top)
via("Metal1", "Metal2", rcoil.b.right - 1.0, rcoil.b.bottom, rcoil.b.right, rcoil.b.top)
box("TopMetal1", vcoil_stack.left, ccoil.top.top - 1.0, vcoil_stack.right, vcoil_stack.top)
for resistor in (rsh1, rsh2):
    x, y = pad(resistor.a, "Metal2")
    path("Metal2", 0.6, (x, y), (spine, y))

# n1 and n2 at the interstage: Rsh1 and Cc's top plate to Ctr1, Rsh2 and Cc's bottom plate to Ctr2
x = middle(rsh1.b)
n1_pad = via("Metal1", "TopMetal1", x - 0.98, rsh1.b.bottom, x + 0.98, rsh1.b.bottom + 1.64)
box("TopMetal1", n1_pad.left, n1_pad.bottom, n1_pad.right, ctr1.top.bottom + 1.0)
path("TopMetal1", 1.96, (x, n1_pad.bottom + 0.98), (x, cc.top.center().y), (cc.top.left + 1.0, cc.top.center().y))
x = middle(rsh2.b)
n2_pad = via("Metal1", "TopMetal1", x - 0.82, rsh2.b.bottom, x + 0.82, rsh2.b.bottom + 1.64)
box("TopMetal1", n2_pad.left, n2_pad.bottom, n2_pad.right, ctr2.top.bottom + 1.0)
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
bias2_stack = stack("Metal3", "TopMetal1", bias2_x, bias2_y)
box("TopMetal1", bias2_stack.left, bias2_stack.bottom, cb4.top.left + 1.0, bias2_stack.top)
path("Metal3", 0.6, (x, y), (bias2_x, y), (bias2_x, bias2_y), (bias2_x, rb4a.a.center().y))
x, y = pad(rb4a.a, "Metal3")
path("Metal3", 0.6, (bias2_x, y), (x, y))

# e4: Q4 emitters to the right edge
via("Metal2", "Metal5", q4.e.left, q4.e.bottom, q4.e.right, q4.e.top)
via("Metal5", "TopMetal2", middle(q4.e) - 1.2, q4.e.bottom, middle(q4.e) + 1.2, q4.e.top)
e4_port = box("TopMetal2", middle(q4.e) - 1.2, q4.e.bottom, edge, q4.e.top)
e4_route = edge - middle(q4.e)

# c4: Q4 collectors to Q5 emitters through the gap between them
joint = (q4.box.bottom - 1.25, q4.box.bottom - 0.25)
box("Metal1", q4.c.left, joint[0], q4.c.right, q4.c.bottom)
box("Metal1", q5.e.left, joint[0], q4.c.right, joint[1])
box("Metal2", q5.e.left, q5.e.top - 0.5, q5.e.right, joint[1])
via("Metal1", "Metal2", q5.e.left, joint[0], q5.e.right, joint[1])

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
out_stack = stack("Metal5", "TopMetal2", edge - 1.2, cout.bot.center().y - 1.5)
box("Metal5", cout.bot.right - 1.0, out_stack.bottom, out_stack.right, out_stack.top)
out_port = box("TopMetal2", out_stack.left, out_stack.bottom, edge, out_stack.top)

# vout: Rout, Rdamp and Cvout's top plate, the port beside Cvout
vout_x = (rout.a.right + rdamp.a.left) / 2
path("Metal1", 0.3, (rout.a.right - 0.3, rout.a.center().y), (vout_x, rout.a.center().y))
path("Metal1", 0.3, (rdamp.a.left + 0.3, rdamp.a.center().y), (vout_x, rdamp.a.center().y))
vout_drop = min(rout.a.bottom - 3.0, c5_link - 3.9)
path("Metal1", 0.6, (vout_x, max(rout.a.center().y, rdamp.a.center().y)), (vout_x, vout_drop))
vout_stack = stack("Metal1", "TopMetal2", vout_x, vout_drop)
vout_y = cvout.top.top - 3.0
path("TopMetal2", 2.4, (vout_x, vout_stack.center().y), (vout_x, vout_y))
via("TopMetal1", "TopMetal2", vout_x - 1.2, vout_y - 1.2, cvout.top.right, vout_y + 1.2)
box("TopMetal2", vout_x - 1.2, vout_y - 1.2, edge, vout_y + 1.2)

# vb2: Q5's bases, Rvb2 and Cvb2's top plate
path("Metal1", 0.3, (middle(rvb2.a), rvb2.a.center().y), (middle(q5.b), rvb2.a.center().y), (middle(q5.b), q5.b.top - 0.3))
x, y = pad(rvb2.a, "Metal3")
vb2_x = rout.box.left - 2.5
vb2_stack = stack("Metal4", "TopMetal1", vb2_x, cvb2.box.top + 1.8)
wire((x, y), (vb2_x, y), (vb2_x, vb2_stack.center().y))
box("TopMetal1", vb2_stack.left, cvb2.top.top - 1.0, vb2_stack.right, vb2_stack.top)


# BIAS LINES AND MIRRORS
def reference(parts, riso, cap):
    """A mirror's pin riser onto Cp's top plate and Riso, Riso's other end down to a port on the bottom edge."""
    x, y = pad(riso.b, "TopMetal1")
    lane = parts.lanes["pin"]
    path("Metal4", 0.6, (lane, min(parts.joins["pin"])), (lane, y), (x, y))
    box("TopMetal1", min(x - 0.82, cap.top.right - 2.0), min(y - 0.82, cap.top.top - 1.0), max(x + 0.82, cap.top.left + 2.0), y + 0.82)
    x, y = pad(riso.a, "Metal3")
    tab = stack("Metal3", "TopMetal1", x, cap.box.bottom + 1.5)
    path("Metal3", 0.6, (x, y), (x, tab.center().y))
    return box("TopMetal1", tab.left, cap.box.bottom, tab.right, tab.top)


# bias1: Rb1b, Cb1 and Rb1a on TopMetal1, clear of mirror 1's risers
x, y = pad(rb1b.a, "TopMetal1")
x_a, y_a = pad(rb1a.b, "TopMetal1")
path("TopMetal1", 1.64, (x, y), (x, y_a), (cb1.top.right - 1.0, y_a))

# mirror 1: Qr's emitter on Cb1, line1 to Rb1a and Rbp, the pin down to Cp1 and Riso1,
# vcc over to the trunk between Cvb1 and Cp1
x, y = m1.exits["vss"]
stack("Metal2", "Metal5", x, cb1.box.top - 0.3)
box("Metal2", x - 0.3, cb1.box.top - 0.3, x + 0.3, y)
line1 = m1.lanes["line"]
for pin in (rb1a.a, bank["xrbp"].a):
    spur(pad(pin, "Metal3"), line1)
path("Metal4", 0.6, (line1, min(m1.joins["line"])), (line1, bank["xrbp"].a.center().y))
plane = box("Metal5", 0.5, m1.rs.b.center().y - 1.0, m1.columns[5] + 1.2, cb1.box.bottom + 0.3)
box("Metal5", plane.right - 1.0, plane.bottom, cp1.box.left + 0.3, plane.bottom + 4.0)
for pin in (m1.rs.b, bank["xrcs2"].a):
    pad(pin, "Metal5")
iref1 = reference(m1, riso1, cp1)
y = spur((m1.right + 1.7, (cvb1.box.bottom + cp1.box.top) / 2), m1.lanes["vcc"])
branch1 = stack("Metal3", "TopMetal2", m1.right + 1.7, y)

# mirror 2: Qr's emitter to Cvcoil and on Metal2 to the ties of stage 2, line2 to Rb4a,
# vcc from Cdec, the pin down to Cp2 and over to Riso2
x, y = m2.exits["vss"]
ties, tie_x = y - 5.5, cb4.box.right + 1.2
box("Metal2", x - 0.3, ties, x + 0.3, y)
stack("Metal2", "Metal5", x, y - 4.3)
path("Metal5", 1.0, (x, y - 4.3), (ccoil.box.right - 2.0, y - 4.3), (ccoil.box.right - 2.0, ccoil.box.top - 1.0))
path("Metal2", 0.6, (m2.row[-1].box.left - 1.2, ties), (tie_x, ties))
path("Metal2", 0.6, (tie_x, cb4.box.bottom + 0.8), (tie_x, cb4.box.top - 1.0))
x, y = pad(m2.rs.b, "Metal5")
box("Metal5", x - 0.5, y, x + 0.5, ccoil.box.bottom + 3.0)
box("Metal5", ccoil.box.right - 2.0, ccoil.box.bottom + 2.0, x + 0.5, ccoil.box.bottom + 3.0)
line2_x = rb4a.box.left - 2.0
if line2_x < m2.right + 1.0:
    raise ValueError("no room for line2 between mirror 2 and Rb4a")
y = spur((m2.lanes["line"], m2.exits["line"][1]), line2_x)
rb4a_top = pad(rb4a.b, "Metal4")
path("Metal4", 0.6, (line2_x, y), (line2_x, rb4a_top[1] + 0.6), (rb4a_top[0], rb4a_top[1] + 0.6), rb4a_top)
tab = stack("Metal1", "TopMetal1", m2.vcc[0], m2.vcc[1])
box("TopMetal1", cdec.top.right - 1.0, tab.bottom, tab.right, tab.top)
iref2 = reference(m2, riso2, cp2)

# MODE SWITCH
qc, qp, qk, qm = switch
link = qp.c.top + 1.6
box("Metal1", middle(qp.c) - 0.3, qp.c.bottom, middle(qp.c) + 0.3, link + 0.3)
via("Metal1", "Metal2", middle(qp.c) - 0.3, link - 0.3, middle(qp.c) + 0.3, link + 0.3)
box("Metal2", qc.e.right - 0.6, qc.e.top - 0.2, qc.e.right, link + 0.3)
box("Metal2", qc.e.right - 0.6, link - 0.3, middle(qp.c) + 0.3, link + 0.3)
gnd_x = min(qm.box.right + 1.0, cb2.bot.right - 0.6)             # under Cb2 also when it shrinks
switch_gnd = stack("Metal2", "Metal5", gnd_x, qm.e.center().y)
box("Metal2", qp.e.left, qp.e.bottom, qm.box.right + 1.3, qp.e.top)
box("Metal5", switch_gnd.left, switch_gnd.bottom, switch_gnd.right, cb2.box.bottom + 0.3)
box("Metal1", qk.b.right - 0.1, qk.b.bottom, qm.b.left + 0.1, qk.b.top)
box("Metal1", qm.c.left - 0.5, qm.b.bottom, qm.c.left + 0.15, qm.c.top)
LOW = qc.box.bottom - 1.2
BP, BK, VCASC = bank_top + 1.3, bank_top + 2.2, bank_top + 3.1    # under the gate and base runs of mirror 1
for device, level in ((qc, VCASC), (qp, BP), (qm, BK)):
    x = middle(device.b)
    box("Metal1", x - 0.3, LOW, x + 0.3, device.b.top)
    stack("Metal1", "Metal4", x, LOW)
    path("Metal4", 0.6, (x, LOW), (x, level))
    stack("Metal3", "Metal4", x, level)
x = middle(qk.c)
box("Metal1", x - 0.3, qk.c.bottom, x + 0.3, link + 0.3)
stack("Metal1", "Metal4", x, link)
path("Metal4", 0.6, (x, link), (x, BP))
stack("Metal3", "Metal4", x, BP)
x = middle(qc.c)
b3_x = qc.box.right + 0.2
box("Metal1", x - 0.3, qc.c.bottom, x + 0.3, qc.box.top + 0.6)
stack("Metal1", "Metal4", x, qc.box.top + 0.6)
path("Metal4", 0.6, (x, qc.box.top + 0.6), (b3_x, qc.box.top + 0.6), (b3_x, middle_b3 := (B3_BUS[0] + B3_BUS[1]) / 2))
stack("Metal2", "Metal4", b3_x, middle_b3, 0.6, 0.8)

# vcasc: Rcs1, Ccs, Qc's base and Rcs2 in the bank
ccs_stack = stack("Metal3", "TopMetal1", ccs_x, VCASC)
y = max(VCASC, ccs.top.bottom + 1.5)
box("TopMetal1", ccs.top.right - 1.0, y - 0.82, ccs_stack.right, y + 0.82)
box("TopMetal1", ccs_stack.left, ccs_stack.bottom, ccs_stack.right, y + 0.82)
x, y = pad(rcs1.a, "Metal3")
path("Metal3", 0.6, (x, y), (x, VCASC), (ccs_stack.center().x, VCASC))

x, y = pad(bank["xrcs2"].b, "Metal4")
wire((x, y), (x, VCASC), (ccs_stack.center().x, VCASC))

# MODE-SWITCH INPUTS
# Rbp from line1 to bp, Rin from the low_gain port to bk
x, y = pad(bank["xrin"].a, "Metal3")
low_gain_port = box("Metal3", 0, y - 0.3, x, y + 0.3)
for name, level, end in (("xrbp", BP, middle(qk.c)), ("xrin", BK, middle(qm.b))):
    x, y = pad(bank[name].b, "Metal4")
    wire((x, y), (x, level), (end, level))

# SUPPLY
# vcc: the Q3 bus feeds a TopMetal2 trunk down to Cdec and the vcc port on the bottom edge,
# a rail on the right for the interstage and stage 2, and a branch over to mirror 1
bottom = min(cp1.box.bottom, cp2.box.bottom)
trunk = box("TopMetal2", vcc_bus_right - 2.7, bottom, vcc_bus_right, VCC_BUS[1])
via("Metal3", "TopMetal2", trunk.left, VCC_BUS[0], trunk.right, VCC_BUS[1])
via("TopMetal1", "TopMetal2", cdec.top.left, cdec.top.top - 5.0, cdec.top.left + 5.0, cdec.top.top - 2.0)
box("TopMetal2", trunk.right - 1.0, cdec.top.top - 5.0, cdec.top.left + 5.0, cdec.top.top - 2.0)
box("TopMetal2", branch1.left, branch1.bottom, trunk.left + 1.0, branch1.top)
x, y = middle(rcs1.b), rcs1.b.center().y
stack("Metal1", "TopMetal2", x, y)
box("TopMetal2", x, y - 1.2, trunk.left + 1.0, y + 1.2)
RAIL = (ret_plate.bottom - 6.0, ret_plate.bottom - 4.0)
box("TopMetal2", trunk.left, RAIL[0], q4.box.left - 0.7, RAIL[1])
for pin, x in ((rvb2.b, middle(rvb2.b)), (rout.b, max(rout.b.left + 1.4, cb4.bot.left + 3.4))):
    riser = via("Metal1", "TopMetal2", x - 1.2, pin.bottom, x + 1.2, pin.bottom + 2.4)
    box("TopMetal2", riser.left, riser.bottom, riser.right, RAIL[1])
via("Metal1", "Metal3", rcoil.a.left, rcoil.a.bottom, rcoil.a.left + 1.0, rcoil.a.top)
riser = stack("Metal3", "TopMetal2", rcoil.box.left - 1.5, rcoil.a.center().y)
box("Metal3", riser.center().x, rcoil.a.bottom, rcoil.a.left + 1.0, rcoil.a.top)
box("TopMetal2", riser.left, riser.bottom, riser.right, RAIL[1])
via("Metal1", "Metal3", rvb1.a.left, rvb1.a.bottom, rvb1.a.right, rvb1.a.top)
x, y = middle(rvb1.a), rvb1.a.center().y
path("Metal3", 0.6, (x, y), (middle(trunk), y))
stack("Metal3", "TopMetal2", middle(trunk), y)


# GROUNDS
def between(first, second):
    """Metal5 over the gap between two bottom plates; a strip of 8 um where the gap is wide (Slt.c)."""
    a, b = first.bot, second.bot
    if a.right < b.left or b.right < a.left:
        x1, x2 = min(a.right, b.right), max(a.left, b.left)
        y1, y2 = max(a.bottom, b.bottom), min(a.top, b.top)
        if x2 - x1 > 8.0:
            y1 = y2 - 8.0
    else:
        x1, x2 = max(a.left, b.left), min(a.right, b.right)
        y1, y2 = min(a.top, b.top), max(a.bottom, b.bottom)
        if y2 - y1 > 8.0:
            x2 = x1 + 8.0
    box("Metal5", x1, y1, x2, y2)


# vss: the plates of stage 1, the interstage and the mirrors, the port between Cp1 and Cp2.
# Cvcoil returns down a strip beside Cdec, which is on vss2.
for first, second in ((cb3, cb2), (cb3, cvb1), (cvb1, cp1), (ccs, cp1), (cvb1, ccs), (cp1, cp2), (cb2, ccoil)):
    between(first, second)
for left, right, cap in ((ctr1.bot.left, min(ctr1.bot.left + 5.0, n1_pad.left - 0.7), ctr1),
                         (max(n2_pad.right + 0.7, min(ctr2.bot.right, ccoil.bot.right) - 5.0), min(ctr2.bot.right, ccoil.bot.right), ctr2)):
    if right - left < 1.0:
        raise ValueError(f"no room to ground {cap.name} beside its shunt resistor")
    box("Metal5", left, ccoil.bot.top, right, cap.bot.bottom)
strip = box("Metal5", max(cdec.bot.left - 7.0, ccs_stack.right + 1.0), cp1.bot.top - 1.0, cdec.bot.left - 1.0, ccoil.bot.bottom + 8.0)
box("Metal5", strip.left, ccoil.bot.bottom + 2.0, ccoil.bot.left + 1.0, strip.top)
if strip.left < cp1.bot.left or strip.right > cp2.bot.right:
    raise ValueError("the return strip of Cvcoil misses Cp1 and Cp2")

# vss2: Cdec, Cb4, Cvb2 and Cvout, the port on Cvout at the right edge
between(cvb2, cvout)
top_y = min(cdec.bot.top, cvout.bot.top, m2.vcc[1] - 1.5)         # under mirror 2's vcc stack
bottom_y = max(top_y - 8.0, cdec.bot.bottom + 0.5, cvout.bot.bottom + 0.5)
if top_y - bottom_y < 2.0:
    raise ValueError("no room for the vss2 strip from Cdec across mirror 2 to Cvout")
box("Metal5", cdec.bot.right - 1.0, bottom_y, cvout.bot.left + 1.0, top_y)
box("Metal5", cb4.bot.left + 0.05, cvb2.bot.top, cb4.bot.left + 1.55, cb4.bot.bottom)
vss2_port = box("Metal5", cvout.bot.right - 1.0, cvout.bot.bottom, edge, cvout.bot.top)


# SUBSTRATE TIES
# Every HBT collector must lie within 20 um of a contacted ptap1 (LU.b), so each group of
# HBTs gets a tie stacked to a vss plate or line nearby. vss2 has none.
def tie(x, y, upper="Metal5"):
    cell = layout.create_cell("ptap1", "SG13_dev", {"w": "1u", "l": "1u"})
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(snap(x - 0.5), snap(y - 0.5))))
    stack("Metal1", upper, x, y, 0.84, 0.84)


# row, under Cb3 and Cb2
for x in (cb3.box.left + 1.5, cb3.box.left + 18.0, cb3.box.right - 3.0, cb2.box.right - 10.0):
    tie(x, cb3.box.top + 0.6)
    box("Metal5", x - 0.42, cb3.box.top - 0.3, x + 0.42, cb3.box.top + 0.6)

# Q1 and the left end of the row, on a Metal3 line to Cb3
x, y = c1_plate.center().x, q1[1].box.bottom - 1.7
tie(x, y, "Metal3")
path("Metal3", 0.6, (x, y), (cb3.box.left + 0.3, y))
stack("Metal3", "Metal5", cb3.box.left + 0.3, y)
x3 = row[0].box.left + 1.0
tie(x3, row[0].box.bottom - 1.0, "Metal3")
path("Metal3", 0.6, (x3, row[0].box.bottom - 1.0), (x3, y))

# mirror 1 above Cb1
x, y = m1.row[0].box.left + 5.5, cb1.box.top + 0.6
tie(x, y)
box("Metal5", x - 0.42, cb1.box.top - 0.3, x + 0.42, y)

# mode switch, both ends
x, y = qm.box.right + 1.0, qm.box.top + 0.55
tie(x, y)
box("Metal5", min(x, gnd_x) - 0.42, y - 0.42, max(x, gnd_x) + 0.42, y + 0.42)
x, y = cb2.box.left - 1.25, qc.e.center().y
tie(x, y)
box("Metal5", cb3.bot.right - 0.3, y - 0.42, x + 0.42, y + 0.42)

# stage 2 beside Cb4 and mirror 2, on the Metal2 line from Qr's emitter
for x, y in ((tie_x, cb4.box.top - 1.0), (tie_x, cb4.box.bottom + 0.8), (m2.row[0].box.right + 1.2, ties),
             (m2.row[-1].box.left - 1.2, ties)):
    tie(x, y, "Metal2")

# PORTS
for name, metal, x, y in (("in", "TopMetal2", 0.5, in_y), ("e1", "TopMetal2", 0.5, e1_port.center().y),
                          ("n1", "TopMetal2", n1_x, -0.5), ("ret", "TopMetal2", middle(ret_port), -0.5),
                          ("n2", "TopMetal2", middle(n2_port), -0.5), ("e4", "TopMetal2", edge - 0.5, e4_port.center().y),
                          ("c5", "TopMetal2", edge - 0.5, c5_port.center().y), ("vout", "TopMetal2", edge - 0.5, vout_y),
                          ("out", "TopMetal2", edge - 0.5, out_port.center().y), ("vcc", "TopMetal2", middle(trunk), bottom + 0.5),
                          ("vss", "Metal5", (cp1.box.right + cp2.box.left) / 2, bottom + 0.5),
                          ("vss2", "Metal5", edge - 0.3, vss2_port.center().y),
                          ("iref1", "TopMetal1", middle(iref1), bottom + 0.5), ("iref2", "TopMetal1", middle(iref2), bottom + 0.5),
                          ("low_gain", "Metal3", 0.3, low_gain_port.center().y)):
    label(metal, name, x, y)

# OUTPUT
size = top.dbbox()
top.transform(pya.DTrans(0, -size.bottom))
os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
print(f"route ret {ret_route:.1f} um, {ret_plate.width():.1f} um wide, Metal5 to TopMetal2 over Rm")
print(f"route e1 {e1_route:.1f} um, {e1_port.height():.1f} um wide, TopMetal2")
print(f"route e4 {e4_route:.1f} um, {e4_port.height():.1f} um wide, TopMetal2")
print(f"core {size.width():.1f} x {size.height():.1f} um")
print(f"wrote {OUT}")
