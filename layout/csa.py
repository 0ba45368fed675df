import os
import sys

KIT = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout"
sys.path += [KIT + "/python", KIT + "/python/pycell4klayout-api/source/python"]
os.environ.setdefault("KLAYOUT_PATH", KIT)

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401

SCHEMATIC = "spice/csa.spice"
LABELS = ["in", "y", "vdd", "vss", "ib", "pz", "x"]
TRUNK = {"vdd": 3.0, "vss": 3.0}

LAYERS = {"poly": (5, 0), "cont": (6, 0), "nwell": (31, 0), "m1": (8, 0), "v1": (19, 0),
          "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0), "m4": (50, 0),
          "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0), "m4_text": (50, 25)}
METALS = ["m1", "m2", "m3", "m4", "m5"]

# devices left to right in groups; a pmos group shares one well
BOTTOM = [
    # rf chain beside its reference, same length and orientation, with its input end against the
    # input device next to the pre-charge follower that also drives in
    ["xrf_ref", "xpz", "xrf1", "xrf2", "xrf3", "xrf4", "xrf5", "xrf6", "xrf7", "xrf8", "xprecharge"],
    # input fingers with a dummy at each end, and cf against them
    ["xinput"], ["xcf"],
    # then the signal path in order, so that the fold node stays short
    ["xincasc"],
    # the reference and its five copies are single fold fingers, so they sit against the fold
    ["xfold", "xref", "xcopy1", "xcopy2", "xcopy3", "xcopy4", "xcopy5", "xpref", "xrf_src"],
    # xpcasc and xfollow have their bulk on fold and on y, so each has a well of its own
    ["xpcasc"], ["xncasc"], ["xfollow"], ["xcomp"],
    # sinks beside their diode, ratios as finger counts of one unit
    ["xshunt", "xfollow_sink", "xsink", "xnref_sink", "xshift_sink", "xncasc_ref"],
    ["xfollow_src", "xdetect_load", "xlevel_src", "xlevel_on"],
    ["xnref", "xnpull1", "xnpull2", "xincasc_ref", "xvin_ref", "xdetect", "xlevel", "xlevel_off"],
    ["xpcasc_ref"],
]
TOP = [
    # reference, copy and fold resistors in one row, so that their ratio tracks
    ["xrref", "xrcopy1", "xrcopy2", "xrcopy3", "xrcopy4", "xrcopy5", "xrpcasc1", "xrpcasc2", "xrfold"],
    ["xrshift", "xrncasc", "xrincasc"],
    # bias filters, each resistor beside its capacitor
    ["xlpfold", "xcfold", "xlpsink", "xcsink", "xlppcasc", "xcpcasc", "xlpncasc", "xcncasc",
     "xlpincasc", "xcincasc", "xlprf", "xcrf", "xlpfollow", "xcfollow"],
]

layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
top = layout.create_cell("csa")
upper = layout.create_cell("csa_filters")
target = top
drops = []
pmos = set()


def um(text):
    return float(text.rstrip("u"))


def box(name, x0, y0, x1, y1):
    target.shapes(layer[name]).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def via(name, x, y):
    box(name, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def column(x, y, low, high):
    # a 0.21 x 0.7 pad on every metal from low to high, one via between each pair
    levels = METALS[METALS.index(low):METALS.index(high) + 1]
    for metal in levels:
        box(metal, x - 0.105, y, x + 0.105, y + 0.7)
    for metal in levels[:-1]:
        via("v" + metal[1], x, y + 0.35)


def drop(net, x, y, low):
    # the lower row rises on metal3 and the upper row falls on metal5 to a metal4 trunk
    high = "m3" if target is top else "m5"
    if low != high:
        column(x, y, low, high)
    drops.append((net, x, y + 0.35, target is top))


def pcell(name, params, x, y):
    cell = layout.create_cell(name, "SG13_dev", params)
    target.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
    return cell


def shapes(cell, name, x):
    # some PCell shapes are drawn twice, so boxes are taken once by their corner
    found = []
    iterator = cell.begin_shapes_rec(layer[name])
    while not iterator.at_end():
        found.append(iterator.shape().dbbox().transformed(iterator.dtrans()).moved(x, 0))
        iterator.next()
    unique = {(round(b.left, 3), round(b.bottom, 3)): b for b in found}
    return [unique[key] for key in sorted(unique)]


def parse():
    devices, inside = {}, False
    for line in open(SCHEMATIC):
        line = line.split("$")[0].strip()
        if line.startswith(".subckt csa"):
            inside = True
        elif line.startswith(".ends"):
            inside = False
        elif inside and line.startswith("x"):
            words = line.split()
            nets = [w for w in words[1:] if "=" not in w]
            params = dict(w.split("=") for w in words if "=" in w)
            devices[words[0]] = {"nets": nets[:-1], "model": nets[-1], "params": params}
    return devices


def mos(device, x, dummies=0):
    drain, gate, source, bulk = device["nets"]
    kind = "pmos" if "pmos" in device["model"] else "nmos"
    fingers = int(device["params"]["ng"]) + 2 * dummies
    finger = um(device["params"]["w"]) / int(device["params"]["ng"])
    cell = pcell(kind, {"w": f"{finger * fingers:.4g}u", "l": device["params"]["l"], "ng": fingers}, x, 0)
    strips = [b for b in shapes(cell, "m1", x) if b.width() < 0.2]
    gates = shapes(cell, "poly", x)
    net = [source if k % 2 == 0 else drain for k in range(len(strips))]
    if dummies:
        # the outer strips of the dummies and every odd strip are source, the even ones between drain
        net = [drain if k % 2 == 0 and 0 < k < fingers else source for k in range(len(strips))]

    # straps across wide fingers, a pad and a drop of its own on each narrow one
    free = list(range(len(strips)))
    if finger >= 2:
        for which, y0 in ((source, finger - 1.0), (drain, 0.3)):
            members = [k for k in range(len(strips)) if net[k] == which]
            for k in members:
                box("m1", strips[k].center().x - 0.105, y0, strips[k].center().x + 0.105, y0 + 0.7)
                via("v1", strips[k].center().x, y0 + 0.35)
            box("m2", strips[members[0]].left - 0.1, y0, strips[members[-1]].right + 0.1, y0 + 0.7)
            drop(which, strips[members[0]].center().x, y0, "m2")
            free.remove(members[0])
    else:
        for k, b in enumerate(strips):
            drop(net[k], b.center().x, b.bottom, "m1")

    # gate bar under the fingers, contacted along its length
    bottom = min(g.bottom for g in gates)
    driven = gates[dummies:len(gates) - dummies]
    inner = [strips[k].center().x for k in free if strips[k].left > driven[0].right]
    gx = inner[0] if finger >= 2 and inner else strips[-1].right + 0.6
    left, right = driven[0].left, max(driven[-1].right, gx + 0.3)
    box("poly", left, bottom - 0.45, right, bottom + 0.02)
    box("m1", left, bottom - 0.43, right, bottom - 0.17)
    for k in range(int((right - left - 0.2) / 0.4)):
        box("cont", left + 0.1 + 0.4 * k, bottom - 0.38, left + 0.26 + 0.4 * k, bottom - 0.22)
    via("v1", gx, bottom - 0.3)
    box("m2", gx - 0.35, bottom - 0.43, gx + 0.35, bottom - 0.17)
    via("v2", gx, bottom - 0.3)
    box("m3", gx - 0.145, bottom - 0.43, gx + 0.145, bottom - 0.17)
    drops.append((gate, gx, bottom - 0.3, True))

    # dummy gates go to their own outer strip over the top of the row
    for g, b in ((gates[0], strips[0]), (gates[-1], strips[-1]))[:2 * dummies]:
        c = g.center().x
        box("poly", c - 0.15, finger + 0.16, c + 0.15, finger + 0.55)
        box("cont", c - 0.08, finger + 0.30, c + 0.08, finger + 0.46)
        box("m1", min(c - 0.13, b.left), finger + 0.25, max(c + 0.13, b.right), finger + 0.51)
        box("m1", b.left, finger - 0.1, b.right, finger + 0.51)

    # body tie strip under the gate bar
    tie_left = x - 0.3
    pcell("ntap1" if kind == "pmos" else "ptap1", {"w": f"{right + 0.2 - tie_left:.2f}u", "l": "1u"}, tie_left, -2.4)
    box("m1", x - 0.75, -2.3, tie_left + 0.5, -1.5)
    drop(bulk, x - 0.6, -2.25, "m1")
    return right + 0.6, finger


def resistor(device, x):
    # the body terminal is the substrate, which the rows' ptap strips tie to vss
    one, two = device["nets"][:2]
    width, length = um(device["params"]["w"]), um(device["params"]["l"])
    pcell(device["model"], {"w": device["params"]["w"], "l": device["params"]["l"], "b": "0"}, x, 0)
    box("m1", x + 0.02, -0.2, x + 0.48, -0.83)
    drop(one, x + 0.25, -0.83, "m1")
    box("m1", x + 0.02, length + 0.13, x + width + 1.0, length + 0.43)
    drop(two, x + width + 0.9, length - 0.27, "m1")
    return x + width + 2.5


def capacitor(device, x):
    plate, base = device["nets"]
    side = um(device["params"]["w"])
    count = int(device["params"].get("m", 1))
    units = round(count ** 0.5)
    if units * units != count:
        sys.exit(f"csa.py: m={count} is no square array of capacitor units")
    pitch = side + 1.2
    for i in range(units):
        for j in range(units):
            pcell("cmim", {"w": f"{side:.4g}u", "l": f"{side:.4g}u"}, x + i * pitch, j * pitch)
            if i:
                box("tm1", x + i * pitch - 2.2, j * pitch + side / 2 - 2, x + i * pitch + 1.0, j * pitch + side / 2 + 2)
            if j:
                box("tm1", x + i * pitch + side / 2 - 2, j * pitch - 2.2, x + i * pitch + side / 2 + 2, j * pitch + 1.0)
    span = units * pitch - 1.2

    # top plate leaves on topmetal1 for a metal5 island beside the plate
    mid = side / 2
    box("tm1", x + span - 3.0, mid - 1.0, x + span + 4.0, mid + 1.0)
    box("tv1", x + span + 2.79, mid - 0.21, x + span + 3.21, mid + 0.21)
    box("m5", x + span + 2.5, mid - 0.5, x + span + 3.5, mid + 0.5)

    # in the lower row both plates step down to metal3 drops, in the upper row they leave on metal5
    if target is top:
        box("m5", x + 1.0, span + 0.5, x + 3.0, span + 2.5)
        for name in ("v4", "v3"):
            via(name, x + 2.0, span + 2.0)
            via(name, x + span + 3.0, mid)
        box("m4", x + 1.6, span + 1.6, x + 2.4, span + 2.4)
        box("m4", x + span + 2.6, mid - 0.4, x + span + 3.4, mid + 0.4)
        box("m3", x + 1.85, span + 1.6, x + 2.15, span + 2.4)
        box("m3", x + span + 2.85, mid - 0.4, x + span + 3.15, mid + 0.4)
        drops.append((base, x + 2.0, span + 2.0, True))
        drops.append((plate, x + span + 3.0, mid, True))
    else:
        box("m5", x + 1.0, -0.5, x + 3.0, -1.5)
        drops.append((base, x + 2.0, -1.0, False))
        drops.append((plate, x + span + 3.0, mid, False))
    return x + span + 5.0, span + 2.5


def row(groups, devices, cell):
    global target
    target = cell
    x, height = 0.0, 0.0
    for group in groups:
        start = x
        for name in group:
            device = devices.pop(name)
            if device["model"] == "cap_cmim":
                x, tall = capacitor(device, x + 1.0)
            elif device["model"] in ("rppd", "rhigh"):
                x, tall = resistor(device, x + 1.0), 0.0
            else:
                # ntap strips carry nBuLay, which needs 1.5 um between pieces
                gap = 2.0 if name in pmos else 1.5
                x, tall = mos(device, x + gap, dummies=1 if name == "xinput" else 0)
            height = max(height, tall)
        if group[0] in pmos:
            box("nwell", start + 0.3, -2.9, x + 0.3, height + 0.5)
        x += 3.0
    return height


def trunks(channel):
    spans = {}
    for net, x, y, lower in drops:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))

    # left-edge packing: nets whose spans do not overlap share a track
    place, tracks, y = {}, [], channel
    for net in ("vss", "vdd"):
        place[net] = y + TRUNK[net] / 2
        y += TRUNK[net] + 1.5
    for net, (low, high) in sorted(spans.items(), key=lambda item: item[1][0]):
        if net in place:
            continue
        track = next((t for t in tracks if t["end"] + 2.0 < low), None)
        if track is None:
            track = {"y": y + 0.25}
            tracks.append(track)
            y += 1.2
        track["end"] = high
        place[net] = track["y"]

    return place, spans, y


def wire(place, spans, shift):
    for net, (low, high) in spans.items():
        half = TRUNK.get(net, 0.5) / 2
        box("m4", low - 0.5, place[net] - half, high + 0.5, place[net] + half)
        if net in LABELS:
            top.shapes(layer["m4_text"]).insert(db.DText(net, db.DTrans(db.DVector(low, place[net]))))
    for net, x, y, lower in drops:
        if lower:
            box("m3", x - 0.145, y, x + 0.145, place[net] + 0.25)
            via("v3", x, place[net])
        else:
            box("m5", x - 0.15, y + shift, x + 0.15, place[net] - 0.25)
            via("v4", x, place[net])


def main(path):
    global target
    devices = parse()
    pmos.update(name for name, d in devices.items() if "pmos" in d["model"])
    height = row(BOTTOM, devices, top)
    row(TOP, devices, upper)
    if devices:
        sys.exit(f"csa.py: not placed: {sorted(devices)}")
    target = top
    channel = height + 4.0
    place, spans, end = trunks(channel)
    shift = end + 5.0
    wire(place, spans, shift)
    top.insert(db.DCellInstArray(upper.cell_index(), db.DTrans(0, shift)))
    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
