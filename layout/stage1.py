import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from netlist import NetlistError, expand, microns, read, value  # noqa: E402

NETLISTS = ["cells/stage1.spice", "cells/ota.spice", "cells/tgate.spice"]
MODELS = {"sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos"}

# DRAWING CHOICES
# Switch fingers are the layout's own choice and the tgate's ng is not followed, because
# LVS joins parallel fingers.
FINGER_MAX = 12  # switch fingers, so that a switch fits beside a capacitor row
ONE_FINGER = {"xsup", "xsxp"}  # PMOS halves kept as one finger, with a tie strip above and below
# The open join switch lies across C2 from c2tp to the summing node, and its facing Metal1
# stripes alone coupled 1.23 fF. Its stripes take Metal1 and contacts on their top micron only,
# so that they face each other there alone at any width. The diffusion carries the rest, which
# adds series resistance that a capacitance-only extraction does not show.
SHORT_CONTACT = {"xsjp"}
CONTACTED = 1.0  # contacted length of each stripe of a short-contact switch

# SWITCH PAIRS
# P half to N half. The tgate's a is the inner net and faces the arrays.
SWITCHES = {
    "xsup": "xsun",
    "xsxp": "xsxn",  # always off, a copy of the unity switch to the other output
    "xsjp": "xsjn",
    "xs0inp": "xs0inn",
    "xs0cmp": "xs0cmn",
    "xs0tpp": "xs0tpn",
    "xs0tnp": "xs0tnn",
    "xs0rpp": "xs0rpn",
    "xs0rnp": "xs0rnn",
    "xs1fbp": "xs1fbn",
    "xs1cmp": "xs1cmn",
    "xs1o2p": "xs1o2n",
    "xs2fbp": "xs2fbn",
    "xs2cmp": "xs2cmn",
}

# OTA PAIRS
# P half to N half, mirrored about the axis
OTA_PAIRS = {
    "xm1": "xm2",
    "xm3": "xm4",
    "xm5": "xm6",
    "xm7a": "xm8a",
    "xm7b": "xm8b",
    "xm9": "xm10",
    "xm11": "xm12",
    "xshp": "xshn",
    "xsrp": "xsrn",
    "xspp": "xspn",
    "xsap1": "xsan1",
    "xsbp1": "xsbn1",
    "xsap2": "xsan2",
    "xsbp2": "xsbn2",
    "xsap3": "xsan3",
    "xmc1": "xmc2",  # the CMFB pair is mirrored in place but not in its nets
    "xkp": "xkn",
    "xskp": "xskn",
    "xkbp": "xkbn",
    "xsbp": "xsbn",
}

# on the axis, in this order
OTA_SINGLES = ["xmb0", "xmb1", "xmbp", "xmb2", "xmsf", "xmsd", "xmb5", "xmb3", "xmbcn", "xmb4", "xmrc",
               "xmr", "xmt", "xmct", "xmdc", "xmd", "xilo", "xihi", "xilr", "xihr"]

OTA_CAPS = {"xchp": "xchn", "xcsp": "xcsn", "xccp": "xccn", "xcrp": "xcrn"}
RZ = ("xrzp", "xrzn")  # rsil nulling resistors

# SIZES FROM THE NETLISTS
subckts = read(NETLISTS)
for name in ("stage1", "ota", "tgate"):
    if name not in subckts:
        raise NetlistError(f"no .subckt {name} in {', '.join(NETLISTS)}")
stage = subckts["stage1"]
ota_instances = [device for device in stage.devices.values() if device.model == "ota"]
if len(ota_instances) != 1:
    raise NetlistError(f"{stage.where}: stage1 must hold exactly one ota, not {len(ota_instances)}")
OTA_NAME = ota_instances[0].name
ota = expand(subckts["ota"], ota_instances[0])

# The layout names the OTA's inner nets as ota.spice does, so none may equal a net of the stage.
stage_nets = set(stage.ports) | {net for device in stage.devices.values() for net in device.nets}
inner_nets = {net for device in subckts["ota"].devices.values() for net in device.nets} - set(subckts["ota"].ports)
if inner_nets & stage_nets:
    raise NetlistError(f"inner nets of the ota also named in stage1: {', '.join(sorted(inner_nets & stage_nets))}")

placed = set()  # paths of the netlist devices that have a place


def find(devices, name, models, path):
    if name not in devices:
        raise NetlistError(f"layout/stage1.py places {path}, which is not in {', '.join(NETLISTS)}")
    device = devices[name]
    if device.model not in models:
        raise NetlistError(f"{device.where}: {path} is a {device.model}, which layout/stage1.py does not draw there")
    return device


def mark(path):
    if path in placed:
        raise NetlistError(f"layout/stage1.py places {path} twice")
    placed.add(path)


def take(devices, name, models, path):
    device = find(devices, name, models, path)
    mark(path)
    return device


def sizes(device, keys, path):
    extra = set(device.params) - set(keys)
    missing = set(keys) - set(device.params)
    if extra or missing:
        raise NetlistError(f"{device.where}: {path} must give exactly {', '.join(keys)}")
    return [device.params[key] for key in keys]


def mos_size(device, path):
    w, l, ng = sizes(device, ("w", "l", "ng"), path)
    count = value(ng, device.where)
    if count != count.to_integral_value() or count < 1:
        raise NetlistError(f"{device.where}: {path} has ng={ng}")
    return MODELS[device.model], microns(w, device.where), microns(l, device.where), int(count)


def side_of(device, path):
    w, l = sizes(device, ("w", "l"), path)
    if value(w, device.where) != value(l, device.where):
        raise NetlistError(f"{device.where}: {path} is drawn as a square, but has w={w} l={l}")
    return microns(w, device.where)


def halves(size_of, p_name, n_name):
    p_size, n_size = size_of(p_name), size_of(n_name)
    if p_size[:-1] != n_size[:-1]:
        raise NetlistError(f"{p_name} and {n_name} are drawn as one mirrored pair, but their sizes differ")
    return p_size[:-1] + (p_size[-1], n_size[-1])


def ota_mos(name):
    path = f"{OTA_NAME}.{name}"
    device = take(ota, name, MODELS, path)
    return mos_size(device, path) + (device.nets,)


def ota_pair(p_name):
    """kind, w, l, ng, P-half nets and N-half nets (drain, gate, source, bulk)"""
    return halves(ota_mos, p_name, OTA_PAIRS[p_name])


def ota_cap(p_name):
    def one(name):
        path = f"{OTA_NAME}.{name}"
        device = take(ota, name, {"cap_cmim"}, path)
        return side_of(device, path), device.nets
    return halves(one, p_name, OTA_CAPS[p_name])


def ota_resistor(p_name, n_name):
    def one(name):
        path = f"{OTA_NAME}.{name}"
        device = take(ota, name, {"rsil"}, path)
        w, l = sizes(device, ("w", "l"), path)
        return microns(w, device.where), microns(l, device.where), device.nets
    return halves(one, p_name, n_name)


def switch_half(name, kind):
    """The tgate's transistor of one kind, with the instance's nets and sizes."""
    instance = find(stage.devices, name, {"tgate"}, name)
    devices = expand(subckts["tgate"], instance)
    found = [device for device in devices.values() if MODELS.get(device.model) == kind]
    if len(found) != 1 or len(devices) != 2:
        raise NetlistError(f"{subckts['tgate'].where}: the layout draws a tgate as one NMOS and one PMOS")
    path = f"{name}.{found[0].name}"
    mark(path)
    return mos_size(found[0], path)[:3] + (found[0].nets,)


def switch_pair(p_name, kind):
    kind, w, l, p_nets, n_nets = halves(lambda name: switch_half(name, kind), p_name, SWITCHES[p_name])
    ng = 1 if p_name in ONE_FINGER and kind == "pmos" else -(-w // FINGER_MAX)
    return kind, w, l, int(ng), p_nets, n_nets


# C0, C1 and C2 units, by top and bottom plate, in the netlist's order
unit_pool = {}
unit_sides = set()
for device in stage.devices.values():
    if device.model == "cap_cmim":
        unit_pool.setdefault(tuple(device.nets), []).append(device.name)
        unit_sides.add(side_of(device, device.name))
if len(unit_sides) != 1:
    raise NetlistError(f"the arrays draw one unit size, and stage1's capacitors have {len(unit_sides)}")
UNIT = unit_sides.pop()  # cap_cmim unit side


def take_unit(nets):
    names = unit_pool.get(nets)
    if not names:
        raise NetlistError(f"the arrays place more units across {' and '.join(nets)} than stage1 holds")
    name = names.pop(0)
    take(stage.devices, name, {"cap_cmim"}, name)


def check_every_device_placed():
    expected = {f"{OTA_NAME}.{name}" for name in ota}
    for device in stage.devices.values():
        if device.model == "tgate":
            expected |= {f"{device.name}.{name}" for name in subckts["tgate"].devices}
        elif device.model != "ota":
            expected.add(device.name)
    missing = expected - placed
    if missing:
        raise NetlistError(f"layout/stage1.py has no place for {', '.join(sorted(missing))}")


def um(number):
    return f"{number:.3f}".rstrip("0").rstrip(".")


# WIRING
# nets of the P half and their N-half partners
MIRROR = {}
PAIRED = [("xp", "xn"), ("o1p", "o1n"), ("o2p", "o2n"), ("vip", "vin"), ("c0p", "c0n"),
                     ("c1p", "c1n"), ("c2p", "c2n"), ("c2tp", "c2tn"), ("d1p", "d1n"), ("s1p", "s1n"),
                     ("e1p", "e1n"), ("zp", "zn"), ("hp", "hn"), ("rap", "ran"), ("rbp", "rbn"),
                     ("kp", "kn"), ("jp", "jn"), ("tap9", "tap3"), ("vrefp", "vrefn")]
for p_net, n_net in PAIRED:
    MIRROR[p_net], MIRROR[n_net] = n_net, p_net
P_NETS = {p_net for p_net, _ in PAIRED}

PITCH = 17.0
GAP = 4.0  # between devices
TAP_GAP = 0.8  # device to its tie strip
TAP_TAIL = 1.6  # tie strip beyond the device, for its own via
TRACK = 0.6  # Metal3 track pitch in a channel
COLUMN = 0.8  # Metal4 trunk pitch in a bundle
NEAR_WIDTH = 40 * COLUMN  # bundle between the arrays and the switches

# trunks: innermost first; xp stays inside every switch and control line
# xp couples more to o1p than to o1n outside the bundle, so the o1n trunk is placed three
# columns nearer xp than o1p (s1p is only a spacer) to even out the two.
NEAR = ["xp", "c0p", "c1p", "o1n", "c2p", "s1p", "o1p"]  # the outputs have a trunk on each side
DRAINS = ("d1p", "d1n")  # the input pair's drains, which cross the axis in the pair's channel
FAR_ONE = ["c2tp"]
FAR_TWO = ["avss", "avdd", "vcm", "tap3", "tap9", "vrefp", "vrefn", "s1u", "s1u_b", "join", "join_b",
           "c0in", "c0in_b", "c0cm", "c0cm_b", "c0tp", "c0tp_b", "c0tn", "c0tn_b", "c0rp", "c0rp_b",
           "c0rn", "c0rn_b", "c1fb", "c1fb_b", "c1cm", "c1cm_b", "c1o2", "c1o2_b", "c2fb", "c2fb_b",
           "c2cm", "c2cm_b"]
# the summing nodes and C2's top plates take the lowest tracks, for the shortest stubs
LOW = {"xp": 0, "xn": 0, "c2tp": 1, "c2tn": 1}
# The OTA's clocks and its own inverter outputs swing rail to rail. By name they fell beside ct
# and md, the CMFB amplifier's nodes, and 21 fF from cm2_b to ct kicked the common mode by 65 mV
# at each CMFB clock edge. In the OTA's rows they take the lowest tracks, in this order, with a
# grounded shield above them, and their trunks are the outermost of the near bundle.
SWINGING = ["cm_preset", "clamp", "cm1", "cm2", "cm2_b", "s1u", "cc_lo"]
# A near net that both halves share has one trunk, on the P side, so these trunks are placed
# outside the mirrored ones, where no mirrored trunk has one beside it on one side only. A bias
# net comes first, next to the mirrored trunks, and the clocks come last.
SHARED = ["bp", "vctrl", "vcn", "vcp", "nld", "nlr", "tail", "ct"]
# md, the CMFB amplifier's output, sets the common-mode loop's second pole. Its trunk runs on the
# axis, so that its tracks stay as short as its devices allow.
AXIS = ["md"]
LABELS = {"vctrl": "xota_vctrl", "d1p": "xota_d1p", "d1n": "xota_d1n"}

# LAYERS
ly = pya.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
top = ly.create_cell("stage1")
GATPOLY = ly.layer(5, 0)
CONT = ly.layer(6, 0)
M1 = ly.layer(8, 0)
M1_PIN = ly.layer(8, 2)
VIA1 = ly.layer(19, 0)
M2 = ly.layer(10, 0)
VIA2 = ly.layer(29, 0)
M3 = ly.layer(30, 0)
M3_PIN = ly.layer(30, 2)
M3_TEXT = ly.layer(30, 25)
VIA3 = ly.layer(49, 0)
M4 = ly.layer(50, 0)
VIA4 = ly.layer(66, 0)
M5 = ly.layer(67, 0)
TOPVIA1 = ly.layer(125, 0)
TM1 = ly.layer(126, 0)
NWELL = ly.layer(31, 0)

cache = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in cache:
        cache[key] = ly.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
    return cache[key]


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(layer).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(cell, layer, x, y, half):
    box(cell, layer, x - half, y - half, x + half, y + half)


def shapes_of(cell, layer):
    found = []
    it = cell.begin_shapes_rec(layer)
    while not it.at_end():
        found.append(it.shape().dbbox().transformed(it.dtrans()))
        it.next()
    return sorted(found, key=lambda b: b.left)


# VIA STACKS
def via1(x, y):
    square(top, VIA1, x, y, 0.095)
    box(top, M1, x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    box(top, M2, x - 0.1, y - 0.145, x + 0.1, y + 0.145)


def stack(x, y, upper):
    """Vias from Metal2 up to Metal4, Metal5 or TopMetal1 at one point."""
    for metal, via, half in ((M2, VIA2, 0.2), (M3, VIA3, 0.2), (M4, VIA4, 0.2), (M5, TOPVIA1, 0.31)):
        square(top, metal, x, y, half)
        if metal == upper:
            return
        square(top, via, x, y, 0.21 if via == TOPVIA1 else 0.095)


# DEVICES
tapped = {}


def mos(kind, w, l, ng, jog=False, short=False):
    """The device with its gates strapped below, a tie strip under it, and its terminals:
    ("sd", i) for the i-th diffusion stripe, "g" and "b", each a point that takes a Via1.
    A short device has Metal1 and contacts on the top of its stripes only."""
    key = (kind, w, l, ng, jog, short)
    if key in tapped:
        return tapped[key]
    device = pcell("nmosHV" if kind == "nmos" else "pmosHV", w=f"{um(w)}u", l=f"{um(l)}u", ng=ng)
    finger = w / ng
    dbox = device.dbbox()
    suffix = ("_jog" if jog else "") + ("_short" if short else "")
    cell = ly.create_cell(f"{kind}_{um(w)}_{um(l)}_{ng}{suffix}".replace(".", "p"))
    cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans()))
    terms = []
    stripes = [b for b in shapes_of(device, M1) if b.height() > 0.5]
    if short and finger > CONTACTED:
        # Whole contacts only, with Metal1 ending 0.06 um below the lowest one kept.
        kept = [c for c in shapes_of(device, CONT) if c.bottom >= finger - CONTACTED]
        end = min(c.bottom for c in kept) - 0.06
        cut = pya.Region()
        for stripe in stripes:
            cut.insert(pya.DBox(stripe.left - 0.1, stripe.bottom - 0.1, stripe.right + 0.1, end).to_itype(ly.dbu))
        cell.flatten(False)
        for layer in (M1, M1_PIN):
            trimmed = pya.Region(cell.shapes(layer)) - cut
            cell.shapes(layer).clear()
            cell.shapes(layer).insert(trimmed)
        contacts = pya.Region(cell.shapes(CONT)).outside(cut)
        cell.shapes(CONT).clear()
        cell.shapes(CONT).insert(contacts)
    for index, stripe in enumerate(stripes):
        terms.append((("sd", index), stripe.center().x, finger - 0.35))
    # A switch's inner stripe takes its via 0.9 um further in, away from the outer net's stub.
    if jog:
        x = stripes[-1].center().x
        box(cell, M1, x, finger - 0.495, x + 1.005, finger - 0.205)
        terms[-1] = (terms[-1][0], x + 0.9, finger - 0.35)

    # gates out below the channel, joined on Metal1
    gates = [b for b in shapes_of(device, GATPOLY)]
    for gate in gates:
        box(cell, GATPOLY, gate.left, 0, gate.right, -0.84)
        square(cell, CONT, gate.center().x, -0.66, 0.08)
    box(cell, M1, -0.7, -0.8, gates[-1].center().x + 0.2, -0.52)
    terms.append(("g", -0.55, -0.66))

    tap = pcell("ptap1" if kind == "nmos" else "ntap1", w=f"{dbox.width() + TAP_TAIL:.2f}u", l="1u")
    tap_box = tap.dbbox()
    tap_x = dbox.right + TAP_TAIL - 0.42
    y = dbox.bottom - TAP_GAP - tap_box.top
    cell.insert(pya.DCellInstArray(tap.cell_index(), pya.DTrans(dbox.left - tap_box.left, y)))
    terms.append(("b", tap_x, y + 0.5))
    # Fingers over 16u get a second strip above, because LU.a and LU.b allow 20u to a tie.
    if w / ng > 16:
        cell.insert(pya.DCellInstArray(tap.cell_index(), pya.DTrans(dbox.left - tap_box.left, dbox.top + TAP_GAP - tap_box.bottom)))
        terms.append(("b", tap_x, dbox.top + TAP_GAP - tap_box.bottom + 0.5))
    if kind == "pmos":
        cell.shapes(NWELL).insert(cell.dbbox().enlarged(1.0, 1.0))
    tapped[key] = (cell, terms)
    return tapped[key]


def mos_nets(d, g, s, b):
    def net(role):
        if role == "g":
            return g
        if role == "b":
            return b
        return s if role[1] % 2 == 0 else d
    return net


units = {}


def mim(side):
    """A cap_cmim with a tab for each plate above it: bottom plate (Metal5) on the left,
    top plate (TopMetal1, down to Metal5 beside the bottom plate) on the right."""
    if side in units:
        return units[side]
    cell = ly.create_cell(f"mim_{um(side)}".replace(".", "p"))
    cell.insert(pya.DCellInstArray(pcell("cmim", w=f"{um(side)}u", l=f"{um(side)}u").cell_index(), pya.DTrans()))
    box(cell, M5, 0.5, side, 1.5, side + 2.6)
    box(cell, TM1, side - 2.14, side - 1.0, side - 0.5, side + 3.0)
    terms = [("bottom", 1.0, side + 2.2, M5), ("top", side - 1.32, side + 2.2, TM1)]
    units[side] = (cell, terms)
    return units[side]


# PLACEMENT
def place(cell, x, y, mirror=False, insert=True):
    box_ = cell.dbbox()
    if mirror:
        trans = pya.DTrans(pya.DTrans.M90, x + box_.right, y - box_.bottom)
    else:
        trans = pya.DTrans(x - box_.left, y - box_.bottom)
    if insert:
        top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    return trans


class Row:
    """Items on one baseline, with a channel of Metal3 tracks above them."""

    def __init__(self, name):
        self.name = name
        self.items = []  # (cell, x, mirror, terms with nets)

    def add(self, cell, x, terms, mirror=False):
        self.items.append((cell, x, mirror, terms))
        return cell.dbbox().width()

    def pair(self, cell, x, terms, p_net, n_net):
        """P half at -x, N half at +x, both touching the axis from outside x."""
        width = cell.dbbox().width()
        self.add(cell, -x - width, [(t[0], t[1], t[2], p_net(t[0])) + t[3:] for t in terms])
        self.add(cell, x, [(t[0], t[1], t[2], n_net(t[0])) + t[3:] for t in terms], mirror=True)
        return width


rows = []


def new_row(name):
    rows.append(Row(name))
    return rows[-1]


def mos_pair(row, x, kind, w, l, ng, nets, n_nets, jog=False, short=False):
    cell, terms = mos(kind, w, l, ng, jog, short)
    return row.pair(cell, x, terms, mos_nets(*nets), mos_nets(*n_nets))


def dummy(kind):
    rail = "avss" if kind == "nmos" else "avdd"
    return (rail,) * 4


# OTA RESISTORS
row = new_row("rz")
rz_w, rz_l, rz_p, rz_n = ota_resistor(*RZ)
resistor = pcell("rsil", w=f"{um(rz_w)}u", l=f"{um(rz_l)}u")
rz_cell = ly.create_cell("rz")
rz_cell.insert(pya.DCellInstArray(resistor.cell_index(), pya.DTrans(pya.DTrans.R90, 0, 0)))
rz_terms = [(index, pad.center().x, pad.center().y) for index, pad in enumerate(shapes_of(rz_cell, M1))]
row.pair(rz_cell, GAP, rz_terms, lambda end: rz_p[end], lambda end: rz_n[end])

# OTA CAPACITORS
def plates(nets):
    return lambda role: nets[0] if role == "top" else nets[1]


for names in (("xchp", "xcsp"), ("xccp", "xcrp")):
    row = new_row(names[0])
    x = GAP
    for name in names:
        side, p_nets, n_nets = ota_cap(name)
        cell, terms = mim(side)
        x += row.pair(cell, x, terms, plates(p_nets), plates(n_nets)) + GAP

# OTA BIAS AND CMFB ON THE AXIS
# in rows of at most 110 um, each row centred
singles = {name: ota_mos(name) for name in OTA_SINGLES}
bias_rows, members = [], []
for name in OTA_SINGLES:
    cell, terms = mos(*singles[name][:4])
    if members and sum(mos(*singles[m][:4])[0].dbbox().width() + GAP for m in members) + cell.dbbox().width() > 110:
        bias_rows.append(members)
        members = []
    members.append(name)
bias_rows.append(members)
for members in bias_rows:
    row = new_row(members[0])
    cells = [mos(*singles[m][:4]) for m in members]
    x = -(sum(c.dbbox().width() for c, _ in cells) + GAP * (len(cells) - 1)) / 2
    for name, (cell, terms) in zip(members, cells):
        net = mos_nets(*singles[name][4])
        x += row.add(cell, x, [t + (net(t[0]),) for t in terms]) + GAP

# OTA PAIRS
# one dummy finger outside each group
PAIR_ROWS = [["xm7a", "xm7b"], ["xm5", "xskp", "xsbp"], ["xsrp", "xspp", "xsap1", "xsbp1", "xsap2", "xsbp2"],
             ["xshp"], ["xm9"], ["xm11"], ["xmc1", "xkp", "xkbp", "xsap3"], ["xm3"]]
for members in PAIR_ROWS:
    row = new_row(members[0])
    x = GAP / 2
    for name in members:
        kind, w, l, ng, p_nets, n_nets = ota_pair(name)
        x += mos_pair(row, x, kind, w, l, ng, p_nets, n_nets) + GAP
    mos_pair(row, x, kind, w / ng, l, 1, dummy(kind), dummy(kind))

# input pair as single fingers: A B B A on each side from the axis, so both
# devices have their centroid on the axis; dummies outside
row = new_row("xm1")
kind, w, l, ng, nets, n_nets = ota_pair("xm1")
x = GAP / 2
for order in ("a", "b", "b", "a", "dummy"):
    p_nets = {"a": nets, "b": n_nets, "dummy": dummy(kind)}[order]
    q_nets = {"a": n_nets, "b": nets, "dummy": dummy(kind)}[order]
    x += mos_pair(row, x, kind, w / ng, l, 1, p_nets, q_nets) + GAP

# SWITCHES
# Each switch has its inner net on the stripe next to the arrays and its gate strap on
# the outer side, so that control lines leave outward and never reach xp or xn.
switch_x = 3.5 * PITCH + 1.5 + NEAR_WIDTH + 2.0


def switch_row(row, entries):
    x = switch_x
    for name, kind in entries:
        kind, w, l, ng, p_nets, n_nets = switch_pair(name, kind)
        x += mos_pair(row, x, kind, w, l, ng, p_nets, n_nets, jog=True, short=name in SHORT_CONTACT) + GAP


# The cross switch sits inside the unity switch, so that the xp and xn tracks end at the unity
# switch's inner stripe and never reach its gate line.
switch_row(new_row("su"), [("xsxp", "pmos"), ("xsup", "pmos")])

# C0 AND C1 ARRAY
# Seven columns by six rows: the outer ring is dummies, the inner twenty units are C0 and C1
# of both halves. Each of C0p, C0n, C1p and C1n has its centroid at the array's centre, and
# off the axis every unit faces its partner of the other half.
ARRAY_SWITCHES = [
    [("xsxp", "nmos"), ("xsup", "nmos"), ("xs0inp", "nmos"), ("xs0inp", "pmos")],
    [("xs0cmp", "nmos"), ("xs0cmp", "pmos"), ("xs0tpp", "nmos"), ("xs0tpp", "pmos")],
    [("xs0tnp", "nmos"), ("xs0tnp", "pmos"), ("xs0rpp", "nmos"), ("xs0rpp", "pmos")],
    [("xs0rnp", "nmos"), ("xs0rnp", "pmos"), ("xs1cmp", "nmos"), ("xs1cmp", "pmos")],
    [("xsjp", "nmos"), ("xs1fbp", "nmos"), ("xs1fbp", "pmos")],
    [("xsjp", "pmos"), ("xs1o2p", "nmos"), ("xs1o2p", "pmos")],
]


def array_unit(offset, row_index, rows):
    if row_index in (0, rows - 1) or abs(offset) > 2:
        return "avss", "avss"
    if offset == 0:
        half = "p" if row_index in (1, rows - 2) else "n"
        return "x" + half, "c1" + half
    half = "p" if (offset < 0) == (row_index % 2 == 1) else "n"
    return "x" + half, ("c0" if abs(offset) == 1 else "c1") + half


def cap_row(row, offsets, nets_of):
    cell, terms = mim(UNIT)
    for offset in offsets:
        top_net, bottom_net = nets_of(offset)
        if (top_net, bottom_net) != ("avss", "avss"):
            take_unit((top_net, bottom_net))
        nets = [t[:3] + (top_net if t[0] == "top" else bottom_net,) + t[3:] for t in terms]
        x = offset * PITCH - UNIT / 2
        if offset > 0:
            row.add(cell, x - 0.6, nets, mirror=True)
        else:
            row.add(cell, x - 0.6, nets)


for index, entries in enumerate(ARRAY_SWITCHES):
    row = new_row(f"array{index}")
    cap_row(row, range(-3, 4), lambda offset: array_unit(offset, index, len(ARRAY_SWITCHES)))
    switch_row(row, entries)

# SHIELD
# grounded Metal4 between the C0/C1 array and C2
row = new_row("shield")
shield = ly.create_cell("shield")
box(shield, M4, 0, 0, 7 * PITCH, 4)
row.add(shield, -3.5 * PITCH, [("b", 0.5, 2.0, "avss", M4)])

# C2 GROUP
# six columns by four rows; the middle rows hold C2 of both halves, the rest are dummies
C2_SWITCHES = [[], [("xs2fbp", "nmos"), ("xs2fbp", "pmos")], [("xs2cmp", "nmos"), ("xs2cmp", "pmos")], []]
for index, entries in enumerate(C2_SWITCHES):
    row = new_row(f"c2_{index}")
    inner = 0 < index < len(C2_SWITCHES) - 1

    def c2_nets(offset, inner=inner):
        if not inner:
            return "avss", "avss"
        return ("c2tp", "c2p") if offset < 0 else ("c2tn", "c2n")
    cap_row(row, [-2.5, -1.5, -0.5, 0.5, 1.5, 2.5], c2_nets)
    switch_row(row, entries)

check_every_device_placed()

# crossing of the nets that have a trunk on each side
crossing = new_row("crossing")

# TERMINALS
# Every terminal takes a Metal2 stub up to its net's Metal3 track in the channel above its row.
# A net in more than one row also gets a Metal4 trunk in a bundle beside the rows.
for row in rows:
    row.reach = {}  # net -> [(x, y above the row's baseline, layer)]
    for cell, x, mirror, terms in row.items:
        trans = place(cell, x, 0.0, mirror, insert=False)
        for role, tx, ty, net, *layer in terms:
            point = trans * pya.DPoint(tx, ty)
            row.reach.setdefault(net, []).append((point.x, point.y, layer[0] if layer else M1))
crossing.reach = {net: [] for net in FAR_TWO + ["o1p", "o1n"]}

# TRUNKS
rows_of = {}
for row in rows:
    for net in row.reach:
        rows_of.setdefault(net, set()).add(row.name)
trunked = {net for net, names in rows_of.items() if len(names) > 1} | set(FAR_TWO)
near = [net for net in NEAR if net in trunked]
for row in rows:
    for net in row.reach:
        own = net if net in P_NETS or net not in MIRROR else MIRROR[net]
        if net in trunked and own not in near and net not in FAR_TWO + FAR_ONE + AXIS:
            near.append(own)


def shared_order(net):
    listed = SHARED + SWINGING
    return net in SWINGING, listed.index(net) if net in listed else len(SHARED)


near = [net for net in near if net in MIRROR] + sorted((net for net in near if net not in MIRROR), key=shared_order)
assert len(near) <= NEAR_WIDTH / COLUMN, len(near)
far_edge = min(x for row in rows for _, x, _, _ in row.items) - 2.0
trunk_x = {}  # (net, side) -> x, side -1 left, +1 right
for index, net in enumerate(near):
    x = 3.5 * PITCH + 1.5 + index * COLUMN
    trunk_x[(net, -1)] = -x
    if net in MIRROR:
        trunk_x[(MIRROR[net], 1)] = x
for net in AXIS:
    trunk_x[(net, -1)] = 0.0
for index, net in enumerate(FAR_ONE + FAR_TWO):
    x = -far_edge + index * COLUMN
    trunk_x[(net, -1)] = -x
    trunk_x[(MIRROR[net] if net in FAR_ONE else net, 1)] = x


def trunks_of(net):
    return {side: x for (name, side), x in trunk_x.items() if name == net}


# TRACKS
# One track per net, a P net and its partner sharing one where they do not overlap. A net with
# a trunk on each side takes a track on each side, chosen as the mirror of its partner's. Where
# xp and xn need a track each, they take turns at the lower one.
def clash(spans, others):
    return any(not (a > d + 0.8 or c > b + 0.8) for a, b, _ in spans for c, d, *_ in others)


# A net that both halves share is drawn as if each of its points had a partner across the axis,
# so that its track runs over both halves alike. A near one spans from its trunk to the mirror
# of its trunk.
def mirrored_spans(xs, trunks):
    inner = min(abs(x) for x in xs)
    reach = max(abs(x) for x in xs + list(trunks.values()))
    if len(trunks) == 2 and inner > 0.4:
        return [(-reach, -min(inner, trunks[1]), -1), (min(inner, trunks[1]), reach, 1)]
    return [(-reach, reach, 0 if len(trunks) == 2 else next(iter(trunks), None))]


turns = 0
for row in rows:
    row.pieces = {}
    for net, points in row.reach.items():
        xs = [p[0] for p in points]
        trunks = trunks_of(net)
        if row is crossing:
            spans = [(trunks[-1], trunks[1], 0)]
        elif net not in MIRROR:
            spans = mirrored_spans(xs, trunks)
        elif len(trunks) == 2:
            spans = []
            for side in (-1, 1):
                members = [x for x in xs if (x < 0) == (side < 0)]
                if members:
                    ends = members + [trunks[side]]
                    spans.append((min(ends), max(ends), side))
        else:
            ends = xs + list(trunks.values())
            spans = [(min(ends), max(ends), next(iter(trunks), None))]
        row.pieces[net] = spans
    used = []
    row.track = {}
    first = "xp"
    if "xp" in row.pieces and "xn" in row.pieces and clash(row.pieces["xp"], row.pieces["xn"]):
        first = ("xp", "xn")[turns % 2]
        turns += 1
    lanes = []  # (net, side or None, spans)
    for net, spans in row.pieces.items():
        if row is not crossing and len(trunks_of(net)) == 2:
            lanes.extend((net, span[2], [span]) for span in spans)
        else:
            lanes.append((net, None, spans))

    def order(lane):
        net, side, _ = lane
        mirrored = MIRROR.get(net, net) if side == 1 else net
        return LOW.get(net, len(LOW)), min(MIRROR.get(net, net), net), net != first, mirrored

    # Summing nodes get tracks of their own between grounded shields, so that no first-stage
    # node or capacitor plate runs beside them. Nothing else shares these tracks. In the crossing
    # row the outputs do the same, since every control line crosses there beside them, and the
    # edge of s1u on one output alone is sampled onto the summing node as the unity switch opens.
    # Where the input pair's drains cross each other they take the next two tracks, with a shield
    # above, so that each has the other on one side and ground on the other.
    row.shields = []
    groups = [("o1p", "o1n")] if row is crossing else [("xp", "xn")]
    if row is not crossing and all(net in row.pieces for net in DRAINS) and clash(*(row.pieces[net] for net in DRAINS)):
        groups.append(DRAINS)
    for guarded in groups:
        if not any(net in row.pieces for net in guarded):
            continue
        summing = sorted((lane for lane in lanes if lane[0] in guarded), key=order)
        lanes = [lane for lane in lanes if lane[0] not in guarded]
        if not row.shields:
            row.shields.append(0)
            used.append([])
        shield = len(used) - 1
        for net, side, spans in summing:
            if len(used) - 1 == shield or clash(spans, used[-1]):
                used.append([])
            used[-1].extend((a, b) for a, b, _ in spans)
            row.track[(net, side)] = len(used) - 1
        row.shields.append(len(used))
        used.append([])
    used = [[(-1e6, 1e6)] for _ in used]

    swinging = [lane for lane in lanes if lane[0] in SWINGING]
    if swinging and not row.shields:
        lanes = [lane for lane in lanes if lane[0] not in SWINGING]
        for net, side, spans in sorted(swinging, key=lambda lane: (SWINGING.index(lane[0]), order(lane))):
            index = next((index for index, taken in enumerate(used) if not clash(spans, taken)), len(used))
            if index == len(used):
                used.append([])
            used[index].extend((a, b) for a, b, _ in spans)
            row.track[(net, side)] = index
        row.shields.append(len(used))
        used.append([])
        used = [[(-1e6, 1e6)] for _ in used]

    for net, side, spans in sorted(lanes, key=order):
        index = next((index for index, taken in enumerate(used) if not clash(spans, taken)), len(used))
        if index == len(used):
            used.append([])
        used[index].extend((a, b) for a, b, _ in spans)
        row.track[(net, side)] = index
    row.tracks = len(used)

# ROWS BOTTOM UP
track_ys = {}  # (net, side) -> [y]
label_at = {}
y = 0.0
for row in rows:
    for cell, x, mirror, terms in row.items:
        place(cell, x, y, mirror)
    for net, points in row.reach.items():
        for x, ty, layer in points:
            if layer == M1:
                via1(x, y + ty)
            else:
                stack(x, y + ty, layer)
    base = y + max((cell.dbbox().height() for cell, *_ in row.items), default=0.0) + 1.2
    for net, spans in row.pieces.items():
        for a, b, side in spans:
            ty = base + row.track.get((net, side), row.track.get((net, None))) * TRACK + 0.15
            box(top, M3, a - 0.2, ty - 0.15, b + 0.2, ty + 0.15)
            label_at.setdefault(net, (a + 0.05, ty))
            for trunk_side in ((-1, 1) if side == 0 else (side,) if side else ()):
                track_ys.setdefault((net, trunk_side), []).append(ty)
            for x, y0, _ in row.reach[net]:
                if a - 0.01 <= x <= b + 0.01:
                    box(top, M2, x - 0.1, y + y0 - 0.145, x + 0.1, ty + 0.145)
                    square(top, VIA2, x, ty, 0.095)
    for index in row.shields:
        ty = base + index * TRACK + 0.15
        box(top, M3, trunk_x[("avss", -1)] - 0.2, ty - 0.15, trunk_x[("avss", 1)] + 0.2, ty + 0.15)
        for trunk_side in (-1, 1):
            track_ys.setdefault(("avss", trunk_side), []).append(ty)
    y = base + row.tracks * TRACK + 1.5

for (net, side), ys in track_ys.items():
    x = trunk_x[(net, side)]
    box(top, M4, x - 0.15, min(ys) - 0.2, x + 0.15, max(ys) + 0.2)
    for ty in ys:
        square(top, VIA3, x, ty, 0.095)

# LABELS
probes = "xp xn c2tp c2tn c2p c2n vctrl d1p d1n".split()
for net in stage.ports + probes:
    if net not in label_at:
        raise NetlistError(f"{net} has no track in the layout")
    x, ty = label_at[net]
    top.shapes(M3_PIN).insert(pya.DBox(x - 0.1, ty - 0.1, x + 0.1, ty + 0.1))
    top.shapes(M3_TEXT).insert(pya.DText(LABELS.get(net, net), x, ty))

out = os.environ.get("STAGE1_GDS", "build/gds/stage1.gds")
os.makedirs(os.path.dirname(out), exist_ok=True)
ly.write(out)
print(f"wrote {out}: {len(cache)} PCell variants, {len(rows)} rows, {len(near)} near trunks")
