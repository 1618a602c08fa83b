# kradc stage-1 MDAC core layout

import os
import sys
from functools import partial

# device table, mirroring cells/kradc_mdac1_core.spice with the kradc_sw and kradc_ota it places
# Each entry is (kind, name, drain, gate, source, w, l, fingers), w being the total width in um.
SAMPLE = [("nmos", f"XS{side}{k}", f"B{side}{k}", f"GATE{side}", f"IN{side}", 16, 0.13, 2)
          for side in "PN" for k in range(1, 5)]
CALIBRATE = [(kind, f"X{kind[0].upper()}O{side}{k}", f"B{side}{k}", strobe, f"SIDE{side}", w, l, 1)
             for side in "PN" for k in range(1, 5)
             for kind, strobe, w, l in (("nmos", "SAMP", 4.5, 0.3), ("pmos", "SAMPB", 9, 0.15))]
REFERENCE = [dev for k in range(1, 4) for dev in (
    ("pmos", f"XRP{k}", f"BP{k}", f"SPB{k}", "VREFP", 8, 0.13, 1),
    ("nmos", f"XRN{k}", f"BP{k}", f"SN{k}", "VREFN", 5, 0.2, 1),
    ("pmos", f"XQP{k}", f"BN{k}", f"SNB{k}", "VREFP", 8, 0.13, 1),
    ("nmos", f"XQN{k}", f"BN{k}", f"SP{k}", "VREFN", 5, 0.2, 1))]


def switch(name, a, b, on, onb, size=1.0):
    """The two devices of kradc_sw."""
    return [("nmos", name + "N", a, on, b, 10 * size, 0.3, 1), ("pmos", name + "P", a, onb, b, 20 * size, 0.15, 2)]


FLIPS = switch("XFP", "BP4", "OUTP", "P2", "P2B") + switch("XFN", "BN4", "OUTN", "P2", "P2B")
SWITCHES = FLIPS + [dev for k in range(1, 4) for dev in switch(f"XZ{k}", f"BP{k}", f"BN{k}", f"SZ{k}", f"SZB{k}")]
OTA_SWITCHES = (switch("XTP", "SUMP", "VCMI", "P1E", "P1EB", 0.5) + switch("XTN", "SUMN", "VCMI", "P1E", "P1EB", 0.5)
                + switch("XRS", "OUTP", "OUTN", "P1", "P1B", 0.25))

# the top-plate switches are drawn upside down beside the input pair, so that the summing nodes stay
# in the one channel between the array and the pair
FLIPPED = {"XTPN", "XTPP", "XTNN", "XTNP"}

# kradc_ota size=2 cside=5.73u lpair=0.2u; the input pair is split in four for a common centroid
OTA_SIZE = 2
OTA_CSIDE = 5.73
OTA_WPAIR = 60
OTA_LPAIR = 0.2
OTA = [
    ("nmos", "XM0", "tail", "VBN", "VSS", 120 * OTA_SIZE, 1.0, 10 * OTA_SIZE),
    ("nmos", "XM1", "x1", "SUMN", "tail", OTA_WPAIR * OTA_SIZE, OTA_LPAIR, 10 * OTA_SIZE),
    ("nmos", "XM2", "x2", "SUMP", "tail", OTA_WPAIR * OTA_SIZE, OTA_LPAIR, 10 * OTA_SIZE),
    ("nmos", "XM3", "OUTN", "VBCN", "x1", 60 * OTA_SIZE, 0.5, 10 * OTA_SIZE),
    ("nmos", "XM4", "OUTP", "VBCN", "x2", 60 * OTA_SIZE, 0.5, 10 * OTA_SIZE),
    ("pmos", "XM5", "OUTN", "VBCP", "y1", 100 * OTA_SIZE, 0.3, 10 * OTA_SIZE),
    ("pmos", "XM6", "OUTP", "VBCP", "y2", 100 * OTA_SIZE, 0.3, 10 * OTA_SIZE),
    ("pmos", "XM7", "y1", "VBP", "VDD", 40 * OTA_SIZE, 0.4, 2 * OTA_SIZE),
    ("pmos", "XM8", "y2", "VBP", "VDD", 40 * OTA_SIZE, 0.4, 2 * OTA_SIZE),
    ("pmos", "XM9", "y1", "cmfb", "VDD", 160 * OTA_SIZE, 0.4, 8 * OTA_SIZE),
    ("pmos", "XM10", "y2", "cmfb", "VDD", 160 * OTA_SIZE, 0.4, 8 * OTA_SIZE),
]
OTA_PAIR_SPLIT = 4
CMFB = [dev for name, a, phase, b in (
    ("XS1", "sap", "1", "VCMO"), ("XS2", "sbp", "1", "VBP"), ("XS3", "san", "1", "VCMO"), ("XS4", "sbn", "1", "VBP"),
    ("XS5", "sap", "2", "OUTP"), ("XS6", "sbp", "2E", "cmfb"), ("XS7", "san", "2", "OUTN"), ("XS8", "sbn", "2E", "cmfb"))
    for dev in (("nmos", name + "N", a, "P" + phase, b, 1, 0.3, 1),
                ("pmos", name + "P", a, f"ota_p{phase.lower()}b", b, 2, 0.15, 1))]
# inv_1 for P1 and P2, inv_4 for P2E
INVERTERS = [dev for number, phase, size in ((1, "1", 1), (2, "2", 1), (3, "2E", 4)) for dev in (
    ("nmos", f"XINV{number}N", f"ota_p{phase.lower()}b", "P" + phase, "VSS", 0.74 * size, 0.13, size),
    ("pmos", f"XINV{number}P", f"ota_p{phase.lower()}b", "P" + phase, "VDD", 1.12 * size, 0.13, size))]
OTA_CAPS = [("XCCP", "OUTP", "cmfb"), ("XCCN", "OUTN", "cmfb"), ("XCSP", "sap", "sbp"), ("XCSN", "san", "sbn")]

# keep these spines nearest the devices
# Each output sits beside its own flip plate, and the VSS spine shields the two sides from each other.
# The Cs plates follow, each CMFB-side plate beside its own output-side plate or the other side's
# CMFB-side plate.
NEAR = ["OUTP", "BP4", "VSS", "BN4", "OUTN", "cmfb", "x2", "y2", "x1", "y1", "BP1", "BN1", "BP2", "BN2", "BP3", "BN3",
        "san", "sbn", "sbp", "sap"]

# run the long analog spines on Metal5, farther from the Metal3 tracks that they cross
HIGH = {"OUTP", "OUTN", "BP4", "BN4", "cmfb"}

# reach these strips from the gate side, so that the PMOS cascode sources and the load drains share
# the channel below their row, away from the output stubs above it
UNDER = {"XM5": {"y1"}, "XM6": {"y2"}, "XM7": {"y1"}, "XM8": {"y2"}, "XM9": {"y1"}, "XM10": {"y2"}}

# order the tracks in a channel, the most negative nearest its own devices
# The outputs' stubs then stay short beside the cascode sources, and the two sides of each OTA node
# lie on neighbouring tracks, so that their stubs match.
# Keep the OTA's clock complements, and the other side's output-side plate, off the tracks beside a
# CMFB-side Cs plate. An edge that reaches such a plate while it floats changes the charge that Cs
# brings back to the CMFB node, and the other side's output makes that charge follow the residue.
ENDS = {"SUMN": -9, "SUMP": -9, "OUTN": -6, "OUTP": -6, "VDD": -5, "VSS": -5, "ota_p1b": -4, "ota_p2b": -4,
        "ota_p2eb": -4, "x1": -3, "x2": -3, "y1": -2, "y2": -2, "cmfb": -1, "san": 1, "sbn": 2, "sbp": 3,
        "sap": 4, "VCMI": 5}

# hold the summing nodes against the input pair, so that only their two drops cross the gate tracks
HUG = {"SUMP", "SUMN"}

# keep an extra slot between the two sides of these nets
APART = ({"OUTP", "OUTN"}, {"SUMP", "SUMN"})

# unit capacitor array, one active row between dummies, P and N sets on a common centroid
UNIT_SIDE = 6.27
ARRAY_ORDER = ["P1", "N1", "N2", "P2", "P3", "N3", "N4", "P4"]

# summing node drops, in the gaps between array columns and clear of the pair's gate stubs
DROPS = {"SUMP": 54.5, "SUMN": 69.1}

PORTS = ("VDD VSS INP INN GATEP GATEN SIDEP SIDEN SAMP SAMPB OUTP OUTN VCMI VCMO VREFP VREFN "
         "SP1 SP2 SP3 SPB1 SPB2 SPB3 SN1 SN2 SN3 SNB1 SNB2 SNB3 SZ1 SZ2 SZ3 SZB1 SZB2 SZB3 "
         "P1 P1B P1E P1EB P2 P2B P2E VBN VBCN VBCP VBP").split()

PDK = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path += [PDK, os.path.join(PDK, "pycell4klayout-api/source/python")]
import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
          "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0), "TopMetal2": (134, 0),
          "NWell": (31, 0), "Metal4.pin": (50, 2), "Metal4.text": (50, 25), "Metal5.pin": (67, 2),
          "Metal5.text": (67, 25)}
TRACK = 0.8
STUB = 0.2



def start():
    """Begin an empty layout."""
    global layout, top, layer, pcells, tracks, reach, stubs
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("kradc_mdac1_core")
    layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
    pcells, tracks, reach, stubs = {}, {}, {}, []


def um(value):
    return int(round(value * 1000))


def rect(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", params)
    return pcells[key]


def place(cell, x, y):
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(um(x), um(y))))


def via(x, y, bottom, upper):
    place(pcell("via_stack", b_layer=bottom, t_layer=upper, vn_columns=1, vn_rows=1), x, y)

    # widen the pads that a stack passes through, for the least metal area
    order = ["GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
    for name in order[order.index(bottom):order.index(upper) + 1]:
        if name in ("Metal3", "Metal4") or name == "Metal1" and bottom == "GatPoly":
            rect(name, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def boxes(cell, name):
    found = set()
    for item in cell.begin_shapes_rec(layer[name]):
        if not item.shape().is_text():
            box = item.shape().bbox().transformed(item.trans())
            found.add((box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000))
    return sorted(found)


def mos(kind, drain, gate, source, w, l, fingers, x, y, flip, terminals, under=()):
    """Place one MOS with its gate bar on one side and its strips reached from the other."""
    cell = pcell(kind, w=f"{w:g}u", l=f"{l:g}u", ng=fingers)
    active = max(boxes(cell, "Activ"), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
    height = active[3]
    strips = [b for b in boxes(cell, "Metal1") if b[3] - b[1] > 0.5 * height]
    polys = boxes(cell, "GatPoly")
    level = (lambda local: y + height - local) if flip else (lambda local: y + local)
    way = -1 if flip else 1
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(0, flip, um(x), um(y + height if flip else y))))

    # tie the fingers beyond the active area
    rect("GatPoly", x - 0.6, level(-0.48), x + max(b[2] for b in polys), level(-0.18))
    via(x - 0.45, level(-0.33), "GatPoly", "Metal1")
    via(x - 0.45, level(-0.33), "Metal1", "Metal2")
    terminals.append((gate, x - 0.45, level(-0.33), -way))

    # reach every strip, source and drain alternating
    for index, strip in enumerate(strips):
        net = source if index % 2 == 0 else drain
        middle = x + (strip[0] + strip[2]) / 2
        end, side = (strip[1] + 0.15, -way) if net in under else (strip[3] - 0.15, way)
        via(middle, level(end), "Metal1", "Metal2")
        terminals.append((net, middle, level(end), side))
    return x + active[2], y + height + (0.6 if flip else 0.0)


def tap(kind, x, y, terminals):
    size = 1.0 if kind == "ntap1" else 0.78
    place(pcell(kind, w="1u", l="1u") if kind == "ntap1" else pcell(kind), x, y)
    via(x + size / 2, y + size / 2, "Metal1", "Metal2")
    terminals.append(("VDD" if kind == "ntap1" else "VSS", x + size / 2, y + size / 2, 1))
    return x + size, y + size


def row_nets(devices, kind):
    """The nets that a row reaches below and above."""
    below, above = set(), {"VSS" if kind == "nmos" else "VDD"}
    for device_kind, name, drain, gate, source, *_ in devices:
        if name in FLIPPED:
            below |= {drain, source}
            above.add(gate)
        else:
            under = UNDER.get(name, set())
            below |= {gate} | under
            above |= {drain, source} - under
        if device_kind != kind:
            above.add("VDD")
    return below, above


def row(devices, kind, floor, taken, shift=0.0, tap_every=10.0):
    """Place one row of devices, with a tap at least every tap_every um of devices."""
    terminals = []
    y = floor + 1.0
    x, since, highest = shift, tap_every, y
    row_tap = "ptap1" if kind == "nmos" else "ntap1"
    for device_kind, name, drain, gate, source, w, l, fingers in devices:
        if since >= tap_every:
            x, high = tap(row_tap, x + 0.8, y, terminals)
            since, highest = 0.0, max(highest, high)
        island = device_kind != kind
        left = x + (2.0 if island else 1.4)
        x, high = mos(device_kind, drain, gate, source, w, l, fingers, left, y, name in FLIPPED, terminals,
                      UNDER.get(name, ()))
        since += x - left
        highest = max(highest, high)

        # give a PMOS in an NMOS row its own well and tap
        if island:
            x, _ = tap("ntap1", x + 0.6, y, terminals)
            rect("NWell", left - 1.0, y - 1.0, x + 0.4, highest + 0.6)
            x += 1.0
    x, _ = tap(row_tap, x + 0.8, y, terminals)
    if kind == "pmos":
        rect("NWell", shift - 0.5, y - 1.0, x + 0.6, highest + 0.6)
    return terminals, highest + 0.9, x


def unit(x, y, side):
    """Place one MIM unit and return the top of its top plate."""
    cell = pcell("cmim", w=f"{side:g}u", l=f"{side:g}u")
    place(cell, x, y)
    return y + max(box[3] for box in boxes(cell, "TopMetal1"))


def dummy(x, y, outward):
    """Place a dummy unit with its plates shorted through a tab that points outward."""
    unit(x, y, UNIT_SIDE)
    dx, dy = outward
    middle_x, middle_y = x + UNIT_SIDE / 2, y + UNIT_SIDE / 2
    reach_out = UNIT_SIDE / 2 + 2.5
    cx, cy = middle_x + dx * reach_out, middle_y + dy * reach_out
    if dx:
        rect("Metal5", middle_x + dx * 3.0, middle_y - 1.5, cx + dx * 1.1, middle_y + 1.5)
        rect("TopMetal1", middle_x + dx * 3.0, middle_y - 0.82, cx + dx * 0.82, middle_y + 0.82)
    else:
        rect("Metal5", middle_x - 1.5, middle_y + dy * 3.0, middle_x + 1.5, cy + dy * 1.1)
        rect("TopMetal1", middle_x - 0.82, middle_y + dy * 3.0, middle_x + 0.82, cy + dy * 0.82)
    via(cx, cy, "Metal5", "TopMetal1")


def array_nets():
    return {"B" + name for name in ARRAY_ORDER} | {"VSS"}, {"SUMP", "SUMN"}


def clear_of(low, high, taken):
    """The point of a span farthest from the stubs already taken."""
    candidates = [low + step * 0.05 for step in range(int((high - low) / 0.05) + 1)]
    return max(candidates, key=lambda x: min((abs(x - other) for other in taken), default=99.0))


def array(floor, taken):
    """Draw the unit array, its plates reached below and its summing nodes above."""
    pitch, side = 12.0, UNIT_SIDE
    y_low, y_active, y_high = 0.0, 10.5, 25.7
    columns = len(ARRAY_ORDER) + 2
    origin = floor + 4.5
    mine = []

    # surround the active row with shorted dummies
    for column in range(columns):
        dummy(column * pitch, origin + y_low, (0, -1))
        dummy(column * pitch, origin + y_high, (0, 1))
    dummy(0, origin + y_active, (-1, 0))
    dummy((columns - 1) * pitch, origin + y_active, (1, 0))
    for column in range(columns - 1):
        for level in (y_low, y_high):
            rect("Metal5", column * pitch + side, origin + level + 2, (column + 1) * pitch, origin + level + 4)
    for column in (0, columns - 1):
        rect("Metal5", column * pitch + 2, origin + y_low + side, column * pitch + 4, origin + y_high)
    via(2.0, origin - 3.2, "Metal2", "Metal5")
    mine.append(("VSS", 2.0, origin - 3.2, -1))

    # place the active units and take their bottom plates down
    for column, name in enumerate(ARRAY_ORDER, start=1):
        x = column * pitch
        middle = x + side / 2
        plate = unit(x, origin + y_active, side)
        down = clear_of(x + 1.0, x + side - 1.0, taken)
        rect("Metal5", down - 0.3, origin + 8.2, down + 0.3, origin + y_active - 0.5)
        via(down, origin + 8.4, "Metal2", "Metal5")
        mine.append(("B" + name, down, origin + 8.4, -1))

        # join the top plates, P on TopMetal1 and N on TopMetal2
        if name[0] == "P":
            rect("TopMetal1", middle - 0.82, plate - 0.2, middle + 0.82, origin + 23.14)
        else:
            rect("TopMetal1", middle - 0.95, plate - 0.2, middle + 0.95, origin + 18.4)
            via(middle, origin + 18.4, "TopMetal1", "TopMetal2")
    p_columns = [column for column, name in enumerate(ARRAY_ORDER, start=1) if name[0] == "P"]
    n_columns = [column for column, name in enumerate(ARRAY_ORDER, start=1) if name[0] == "N"]
    right = (columns - 1) * pitch + side + 6.0
    rect("TopMetal1", min(p_columns) * pitch + side / 2 - 0.82, origin + 21.5,
         max(p_columns) * pitch + side / 2 + 0.82, origin + 23.14)
    rect("TopMetal2", min(n_columns) * pitch + side / 2 - 1.0, origin + 17.4,
         max(n_columns) * pitch + side / 2 + 1.0, origin + 19.4)

    # drop each summing node between two columns, straight above the input pair
    via(DROPS["SUMP"], origin + 22.32, "Metal2", "TopMetal1")
    via(DROPS["SUMN"], origin + 18.4, "Metal2", "TopMetal2")
    mine += [("SUMP", DROPS["SUMP"], origin + 22.32, 1), ("SUMN", DROPS["SUMN"], origin + 18.4, 1)]
    return mine, origin + y_high + side + 4.2, right + 1.0


def ota_caps_nets():
    return {low for _, _, low in OTA_CAPS}, {high for _, high, _ in OTA_CAPS}


def ota_caps(floor, taken, shift=0.0):
    """Draw the CMFB capacitors, top plates reached above and bottom plates below."""
    pitch, side = 11.0, OTA_CSIDE
    origin = floor + 2.2
    mine = []
    for index, (_, high, low) in enumerate(OTA_CAPS):
        x = shift + index * pitch
        middle = x + side / 2
        plate = unit(x, origin, side)
        rect("Metal5", middle - 0.3, origin - 1.7, middle + 0.3, origin - 0.5)
        via(middle, origin - 1.5, "Metal2", "Metal5")
        rect("TopMetal1", middle - 0.82, plate - 0.2, middle + 0.82, origin + side + 2.2)
        via(middle, origin + side + 2.2, "Metal2", "TopMetal1")
        mine += [(low, middle, origin - 1.5, -1), (high, middle, origin + side + 2.2, 1)]
    return mine, origin + side + 3.5, shift + len(OTA_CAPS) * pitch


def interdigitate(pair, split):
    """Split each input device and place the parts ABBA."""
    first, second = pair
    parts = []
    for index in range(split):
        order = (first, second) if index % 2 == 0 else (second, first)
        for kind, name, drain, gate, source, w, l, fingers in order:
            parts.append((kind, f"{name}_{index}", drain, gate, source, w / split, l, fingers // split))
    return parts


def arrange(lower, both, upper):
    """Order a channel's nets from the band below to the band above, with an empty slot between any two."""
    def near(net):
        return ENDS.get(net, 0), net

    order = []
    for net in sorted(lower, key=near) + sorted(both, key=near) + sorted(upper, key=near, reverse=True):
        order += [None, net, None] if {net, *order[-2:-1]} in APART else [net, None]
    return order[:-1]


def channel(bottom, order):
    """Give each net its Metal3 track and return the tracks and the channel's top."""
    levels = {net: bottom + 0.5 + index * TRACK for index, net in enumerate(order) if net}
    for net, level in levels.items():
        tracks.setdefault(net, []).append(level)
    return levels, bottom + 0.5 + len(order) * TRACK + 0.3


def route(terminals, below, above):
    """Run each terminal's Metal2 stub to its net's track in the channel that it faces."""
    for net, x, y, way in terminals:
        target = (above if way > 0 else below)[net]
        rect("Metal2", x - STUB / 2, y, x + STUB / 2, target)

        # share the via of a stub of the same net that lands too close for a second one
        close = [other for other in reach.get((net, target), []) if 0 < abs(other - x) < 0.4]
        if close:
            rect("Metal2", min(x, close[0]) - STUB / 2, target - 0.1, max(x, close[0]) + STUB / 2, target + 0.1)
        else:
            via(x, target, "Metal2", "Metal3")
        reach.setdefault((net, target), []).append(x)
        stubs.append((x, min(y, target), max(y, target), net))


def check_stubs():
    """Stop on two stubs of different nets that touch."""
    ordered = sorted(stubs)
    for index, (x, low, high, net) in enumerate(ordered):
        for other_x, other_low, other_high, other in ordered[index + 1:]:
            if other_x - x > 0.5:
                break
            if other != net and other_low < high + 0.3 and low < other_high + 0.3:
                raise SystemExit(f"stubs of {net} and {other} touch at x = {x:.2f}, y = {low:.2f}")


def build(shifts):
    """Draw the bands, each moved right by its shift, and their wiring, and return the band widths."""
    # put the devices on the flip plates at the right end, nearest the spines
    plate = [d for d in SAMPLE + CALIBRATE + REFERENCE + SWITCHES if d not in FLIPS]
    plate.sort(key=lambda d: {d[2], d[4]} & {"BP4", "BN4"} != set())
    nmos_switches = [d for d in plate if d[0] == "nmos"]
    pmos_switches = [d for d in plate if d[0] == "pmos"]
    xtp, xtn, xrs = OTA_SWITCHES[0:2], OTA_SWITCHES[2:4], OTA_SWITCHES[4:6]
    xfp, xfn = FLIPS[0:2], FLIPS[2:4]

    # gather every device on the outputs at the right end of its row
    ota_n = ([OTA[0], *xtp] + interdigitate(OTA[1:3], OTA_PAIR_SPLIT)
             + [*xtn, OTA[3], xfn[0], xrs[0], xfp[0], OTA[4]])
    ota_p = [OTA[7], OTA[9], OTA[10], OTA[8], OTA[5], xfn[1], xrs[1], xfp[1], OTA[6]]

    # put the P2E inverter after the CMFB switches, beside the two that it drives
    small = INVERTERS[:4] + CMFB + INVERTERS[4:]
    small_n = [d for d in small if d[0] == "nmos"]
    small_p = [d for d in small if d[0] == "pmos"]
    bands = [(row_nets(devices, kind), partial(row, devices, kind, shift=shifts.get(index, 0.0)))
             for index, (devices, kind) in enumerate(((nmos_switches, "nmos"), (pmos_switches, "pmos")))]
    bands.append((array_nets(), array))
    bands += [(row_nets(devices, kind), partial(row, devices, kind, shift=shifts.get(index, 0.0)))
              for index, (devices, kind) in enumerate(((ota_n, "nmos"), (ota_p, "pmos"), (small_n, "nmos"),
                                                       (small_p, "pmos")), start=3)]
    bands.append((ota_caps_nets(), partial(ota_caps, shift=shifts.get(7, 0.0))))
    widths = []

    # stack the bands, each channel shared by the band below and the band above
    floor, widest, previous = 0.0, 0.0, None
    above_nets = set()
    for (below_nets, next_above), draw in bands:
        shared = above_nets & below_nets - HUG
        below, floor = channel(floor, arrange(above_nets - below_nets, shared, below_nets - shared))
        if previous:
            route(previous, before, below)
        terminals, floor, width = draw(floor, [t[1] for t in previous or []])
        before, previous, above_nets = below, terminals, next_above
        route([t for t in terminals if t[3] < 0], below, None)
        previous = [t for t in terminals if t[3] > 0]
        widest = max(widest, width)
        widths.append(width)
        print(f"placed a band up to y = {floor:.1f} um, {width:.1f} um wide")
    last, floor = channel(floor, arrange(above_nets, set(), set()))
    route(previous, None, last)
    check_stubs()

    # join each net that spans channels, and every port, on a spine at the right
    spined = [net for net in sorted(tracks, key=lambda net: (net not in NEAR, NEAR.index(net) if net in NEAR else 0, net))
              if len(tracks[net]) > 1 or net in PORTS]
    for index, net in enumerate(spined):
        spine = widest + 3.0 + 2 * index * TRACK
        levels = sorted(tracks[net])
        metal = "Metal5" if net in HIGH else "Metal4"
        for level in levels:
            xs = reach[(net, level)]
            rect("Metal3", min(xs) - 0.15, level - 0.15, spine + 0.15, level + 0.15)
            via(spine, level, "Metal3", metal)
        rect(metal, spine - 0.15, levels[0] - 0.3, spine + 0.15, levels[-1] + 0.3)
        if net in PORTS:
            rect(metal + ".pin", spine - 0.15, levels[-1] - 0.15, spine + 0.15, levels[-1] + 0.15)
            top.shapes(layer[metal + ".text"]).insert(db.Text(net, db.Trans(um(spine), um(levels[-1]))))
    for net in sorted(set(tracks) - set(spined)):
        level = tracks[net][0]
        xs = reach[(net, level)]
        rect("Metal3", min(xs) - 0.15, level - 0.15, max(xs) + 0.15, level + 0.15)
    missing = [port for port in PORTS if port not in tracks]
    if missing:
        raise SystemExit(f"ports with no wiring: {missing}")
    print(f"wired {len(tracks)} nets, {len(spined)} of them on spines")
    return widths


def main():
    # draw once to learn the widths, then again with every band but the array flush right
    start()
    widths = build({})
    widest = max(widths)
    start()
    build({index: widest - width for index, width in enumerate(widths) if index != 2})
    path = sys.argv[1] if len(sys.argv) > 1 else "build/gds/kradc_mdac1_core.gds"
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    layout.write(path)
    print(f"wrote {path}, {top.bbox().width() / 1000:.1f} x {top.bbox().height() / 1000:.1f} um")


if __name__ == "__main__":
    main()
