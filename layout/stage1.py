import os
import pya

# SIZES
# tgate: (wn, wp) in um, one half; the N half is the mirror image
SWITCHES = {
    "su":  (36, 36),
    "sj":  (12, 12),
    "s0in": (6, 10), "s0cm": (6, 10), "s0tp": (6, 10), "s0tn": (6, 10), "s0rp": (6, 10), "s0rn": (6, 10),
    "s1fb": (12, 20), "s1cm": (6, 6), "s1o2": (12, 36),
    "s2fb": (12, 20), "s2cm": (6, 6),
}
SWITCH_L = 0.45

OTA_PAIRS = [  # P-side name, N-side name, kind, w, l, ng
    ("xm1", "xm2", "pmos", 48, 0.5, 4),
    ("xm3", "xm4", "pmos", 24, 0.5, 2),
    ("xm5", "xm6", "nmos", 10, 0.5, 2),
    ("xm7a", "xm8a", "nmos", 15, 1.5, 2),
    ("xm7b", "xm8b", "nmos", 10.5, 1.5, 1),
    ("xm9", "xm10", "nmos", 48, 0.7, 4),
    ("xm11", "xm12", "pmos", 160, 1.0, 16),
    ("xshp", "xshn", "nmos", 16, 0.45, 2),
    ("xsrp", "xsrn", "nmos", 1, 0.45, 1),
    ("xspp", "xspn", "nmos", 1, 0.45, 1),
    ("xsap1", "xsan1", "nmos", 1, 0.45, 1),
    ("xsbp1", "xsbn1", "nmos", 1, 0.45, 1),
    ("xsap2", "xsan2", "nmos", 1, 0.45, 1),
    ("xsbp2", "xsbn2", "nmos", 1, 0.45, 1),
    ("xmc1", "xmc2", "pmos", 16, 0.5, 1),
]
OTA_SINGLES = [  # on the axis
    ("xmt", "pmos", 64, 1.0, 8),
    ("xmb0", "nmos", 2, 1.0, 1), ("xmb1", "nmos", 2, 1.0, 1),
    ("xmbp", "pmos", 4, 1.0, 1), ("xmb2", "pmos", 4, 1.0, 1),
    ("xmsf", "pmos", 3, 0.5, 1), ("xmsd", "pmos", 1, 1.5, 1),
    ("xmb5", "nmos", 1, 1.0, 1), ("xmb3", "pmos", 4, 1.0, 1),
    ("xmbcn", "nmos", 1, 3.0, 1), ("xmb4", "pmos", 4, 1.0, 1),
    ("xmrc", "nmos", 1.25, 0.5, 1), ("xmr", "nmos", 3, 1.5, 1),
    ("xmct", "pmos", 8, 1.0, 1), ("xmdc", "nmos", 1.25, 0.5, 1),
    ("xmd", "nmos", 3, 1.5, 1),
    ("xilo", "nmos", 1, 0.45, 1), ("xihi", "pmos", 2, 0.45, 1),
]
OTA_CAPS = [  # P-side, N-side, side in um
    ("xccp", "xccn", 22.4), ("xchp", "xchn", 31.6),
    ("xcsp", "xcsn", 8.0), ("xcrp", "xcrn", 8.0),
]
RZ = (1.0, 130.0)  # rsil w, l

UNIT = 12.85  # cap_cmim unit side, 0.25 pF
PITCH = 17.0
GAP = 4.0  # between devices
TAP_GAP = 0.8  # device to its tie strip

# LAYERS
ly = pya.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
top = ly.create_cell("stage1")
lib = pya.Library.library_by_name("SG13_dev")
M2 = ly.layer(10, 0)
M2_PIN = ly.layer(10, 2)
M2_TEXT = ly.layer(10, 25)
NWELL = ly.layer(31, 0)
M4 = ly.layer(50, 0)

cache = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in cache:
        cache[key] = ly.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
    return cache[key]


def place(cell, x, y, mirror=False):
    box = cell.bbox()
    if mirror:
        trans = pya.DTrans(pya.DTrans.M90, x + box.right * ly.dbu, y - box.bottom * ly.dbu)
    else:
        trans = pya.DTrans(x - box.left * ly.dbu, y - box.bottom * ly.dbu)
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    return cell.dbbox().width(), cell.dbbox().height()


tapped = {}


def mos(kind, w, l, ng):
    """The device with a tap strip under its full width, in one cell."""
    key = (kind, w, l, ng)
    if key in tapped:
        return tapped[key]
    device = pcell("nmosHV" if kind == "nmos" else "pmosHV", w=f"{w}u", l=f"{l}u", ng=ng)
    box = device.dbbox()
    cell = ly.create_cell(f"{kind}_{w}_{l}_{ng}".replace(".", "p"))
    tap = pcell("ptap1" if kind == "nmos" else "ntap1", w=f"{box.width():.2f}u", l="1u")
    tap_box = tap.dbbox()
    cell.insert(pya.DCellInstArray(tap.cell_index(), pya.DTrans(box.left - tap_box.left, box.bottom - TAP_GAP - tap_box.top)))
    cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans()))
    # Fingers over 16u get a second strip above, because LU.a and LU.b allow 20u to a tie.
    if w / ng > 16:
        cell.insert(pya.DCellInstArray(tap.cell_index(), pya.DTrans(box.left - tap_box.left, box.top + TAP_GAP - tap_box.bottom)))
    if kind == "pmos":
        cell.shapes(NWELL).insert(cell.dbbox().enlarged(1.0, 1.0))
    tapped[key] = cell
    return cell


def mirrored(cell, x, y):
    """P half at -x, N half at +x, both touching the axis from outside x."""
    width = cell.dbbox().width()
    place(cell, -x - width, y)
    place(cell, x, y, mirror=True)
    return width, cell.dbbox().height()


def label(net, x, y):
    box = pya.DBox(x, y, x + 2, y + 2)
    top.shapes(M2).insert(box)
    top.shapes(M2_PIN).insert(box)
    top.shapes(M2_TEXT).insert(pya.DText(net, x + 1, y + 1))


# OTA ON THE AXIS
# bias and CMFB devices in rows of at most 110 um, each row centred
bias_rows, row = [], []
for name, kind, w, l, ng in OTA_SINGLES:
    cell = mos(kind, w, l, ng)
    if row and sum(c.dbbox().width() + GAP for c in row) + cell.dbbox().width() > 110:
        bias_rows.append(row)
        row = []
    row.append(cell)
bias_rows.append(row)

y = 0.0
for row in bias_rows:
    x = -(sum(c.dbbox().width() for c in row) + GAP * (len(row) - 1)) / 2
    for cell in row:
        width, height = place(cell, x, y)
        x += width + GAP
    y += max(c.dbbox().height() for c in row) + GAP

# input pair as single fingers, A B B A on each side, dummies outside
_, _, kind, w, l, ng = OTA_PAIRS[0]
finger = mos(kind, w / ng, l, 1)
x = GAP / 2
for cell in (finger,) * (ng + 1):
    width, height = mirrored(cell, x, y)
    x += width + GAP
y += height + GAP

# other pairs, one dummy finger outside each device
for p_name, n_name, kind, w, l, ng in OTA_PAIRS[1:]:
    width, height = mirrored(mos(kind, w, l, ng), GAP / 2, y)
    mirrored(mos(kind, w / ng, l, 1), GAP / 2 + width + GAP, y)
    y += height + GAP

for p_name, n_name, side in OTA_CAPS:
    cell = pcell("cmim", w=f"{side}u", l=f"{side}u")
    width, height = mirrored(cell, GAP, y)
    y += height + GAP

resistor = pcell("rsil", w=f"{RZ[0]}u", l=f"{RZ[1]}u")
width, height = mirrored(resistor, GAP, y)
y += height + GAP
ota_top = y

# C0 AND C1 ARRAY
# Seven columns by six rows: the outer ring is dummies, the inner twenty units are
# C0 and C1 of both halves.
unit = pcell("cmim", w=f"{UNIT}u", l=f"{UNIT}u")
cols, rows = 7, 6
array_x = -cols * PITCH / 2
array_y = ota_top + 10
for row in range(rows):
    for col in range(cols):
        place(unit, array_x + col * PITCH, array_y + row * PITCH)

# C2 GROUP BEHIND ITS SHIELD
shield_y = array_y + rows * PITCH + 4
top.shapes(M4).insert(pya.DBox(array_x, shield_y, -array_x, shield_y + 4))
c2_y = shield_y + 10
c2_cols, c2_rows = 6, 4
c2_x = -c2_cols * PITCH / 2
for row in range(c2_rows):
    for col in range(c2_cols):
        place(unit, c2_x + col * PITCH, c2_y + row * PITCH)

# SWITCHES BESIDE THE ARRAYS
switch_x = -array_x + 10
sy = array_y
for name, (wn, wp) in SWITCHES.items():
    nmos = mos("nmos", wn, SWITCH_L, 1)
    pmos = mos("pmos", wp, SWITCH_L, 1)
    width_n, height_n = mirrored(nmos, switch_x, sy)
    width_p, height_p = mirrored(pmos, switch_x + width_n + GAP, sy)
    sy += max(height_n, height_p) + GAP

# LABELS
ports = ("vip vin vcm vrefp vrefn tap3 tap9 o2p o2n o1p o1n s1u s1u_b join join_b "
         "c0in c0in_b c0cm c0cm_b c0tp c0tp_b c0tn c0tn_b c0rp c0rp_b c0rn c0rn_b "
         "c1fb c1fb_b c1cm c1cm_b c1o2 c1o2_b c2fb c2fb_b c2cm c2cm_b "
         "cm1 cm2 cm_preset ibias avdd avss").split()
probes = "xp xn c2tp c2tn c2p c2n xota_vctrl xota_d1p xota_d1n".split()
label_x = array_x - 80
for index, net in enumerate(ports + probes):
    label(net, label_x + (index % 4) * 5, (index // 4) * 5)

out = os.environ.get("STAGE1_GDS", "build/gds/stage1.gds")
os.makedirs(os.path.dirname(out), exist_ok=True)
ly.write(out)
print(f"wrote {out}: {len(cache)} PCell variants")
