# ==========================================================================
# ota.py                   Drawn core, folded cascode with its CMFB
# ==========================================================================

import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20),   "diff":  (65, 20),   "tap":   (65, 44),   "poly":  (66, 20),
    "licon": (66, 44),   "npc":   (95, 20),   "nsdm":  (93, 44),   "psdm":  (94, 20),
    "lvtn":  (125, 44),  "li":    (67, 20),   "mcon":  (67, 44),   "m1":    (68, 20),
    "via1":  (68, 44),   "m2":    (69, 20),   "via2":  (69, 44),   "m3":    (70, 20),
    "via3":  (70, 44),   "m4":    (71, 20),   "capm":  (89, 44),
}
TEXT = {"m1": 68, "m2": 69, "m3": 70, "m4": 71}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("ota")
index = {name: layout.layer(*number) for name, number in LAYERS.items()}


# ==========================================================================
# Shapes
# ==========================================================================

def grid(value):
    return int(round(value * 200)) * 5


def box(layer, x1, y1, x2, y2):
    top.shapes(index[layer]).insert(db.Box(grid(min(x1, x2)), grid(min(y1, y2)),
                                           grid(max(x1, x2)), grid(max(y1, y2))))


def cuts(layer, x1, y1, x2, y2, size, space):
    # centred array that fits the box
    pitch = size + space
    nx = max(1, int((x2 - x1 + space) / pitch + 1e-6))
    ny = max(1, int((y2 - y1 + space) / pitch + 1e-6))
    x0 = (x1 + x2 - nx * pitch + space) / 2
    y0 = (y1 + y2 - ny * pitch + space) / 2
    for i in range(nx):
        for j in range(ny):
            box(layer, x0 + i * pitch, y0 + j * pitch,
                x0 + i * pitch + size, y0 + j * pitch + size)


def hwire(layer, x1, x2, y, width):
    box(layer, x1, y - width / 2, x2, y + width / 2)


def vwire(layer, x, y1, y2, width):
    box(layer, x - width / 2, y1, x + width / 2, y2)


def via1(x, y):
    box("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    box("m1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    box("m2", x - 0.16, y - 0.16, x + 0.16, y + 0.16)


def via2(x, y):
    box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box("m2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    box("m3", x - 0.3, y - 0.3, x + 0.3, y + 0.3)


def via3(x, y):
    box("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box("m3", x - 0.3, y - 0.3, x + 0.3, y + 0.3)
    box("m4", x - 0.3, y - 0.3, x + 0.3, y + 0.3)


def label(layer, x, y, name, port=True):
    top.shapes(layout.layer(TEXT[layer], 5)).insert(db.Text(name, grid(x), grid(y)))
    if port:
        pin = layout.layer(TEXT[layer], 16)
        top.shapes(pin).insert(db.Box(grid(x - 0.1), grid(y - 0.1), grid(x + 0.1), grid(y + 0.1)))
        top.shapes(pin).insert(db.Text(name, grid(x), grid(y)))


def mirror(x):
    return (x, -x)


# ==========================================================================
# Devices
# ==========================================================================

def sd_column(x, y1, y2):
    cuts("licon", x - 0.085, y1 + 0.1, x + 0.085, y2 - 0.1, 0.17, 0.17)
    box("li", x - 0.165, y1 + 0.02, x + 0.165, y2 - 0.02)
    cuts("mcon", x - 0.085, y1 + 0.06, x + 0.085, y2 - 0.06, 0.17, 0.19)
    box("m1", x - 0.16, y1, x + 0.16, y2)


def island(xs, y0, w, l, up=(), down=()):
    # Gates listed in up or down run 0.7 um past the diffusion to a head or
    # a comb; the others stop at the endcap. Returns the gate centres.
    box("diff", xs[0] - 0.3, y0, xs[-1] + 0.3, y0 + w)
    for x in xs:
        sd_column(x, y0, y0 + w)
    gates = [(a + b) / 2 for a, b in zip(xs, xs[1:])]
    for number, x in enumerate(gates):
        high = y0 + w + (0.7 if number in up else 0.2)
        low = y0 - (0.7 if number in down else 0.2)
        box("poly", x - l / 2, low, x + l / 2, high)
    return gates


def head(x, y, l):
    # 0.3 um of bare poly keeps the contact clear of the diffusion
    half = max(l, 0.37) / 2
    box("poly", x - half, y - 0.2, x + half, y + 0.2)
    box("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    box("npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    box("li", x - 0.165, y - 0.165, x + 0.165, y + 0.165)
    box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    box("m1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)


def comb(x1, x2, y):
    box("poly", x1, y - 0.2, x2, y + 0.2)
    cuts("licon", x1 + 0.1, y - 0.085, x2 - 0.1, y + 0.085, 0.17, 0.33)
    box("npc", x1 + 0.05, y - 0.185, x2 - 0.05, y + 0.185)
    box("li", x1 + 0.05, y - 0.165, x2 - 0.05, y + 0.165)
    cuts("mcon", x1 + 0.1, y - 0.085, x2 - 0.1, y + 0.085, 0.17, 0.33)
    box("m1", x1, y - 0.16, x2, y + 0.16)


def implant(kind, x1, y1, x2, y2, lvt=False):
    box("nsdm" if kind == "n" else "psdm", x1 - 0.13, y1 - 0.13, x2 + 0.13, y2 + 0.13)
    if lvt:
        box("lvtn", x1 - 0.3, y1 - 0.3, x2 + 0.3, y2 + 0.3)


def tap_ring(x1, y1, x2, y2, kind):
    # Metal 1 only on the two sides, so that metal 1 columns can cross the
    # top and bottom over the li.
    sides = [(x1, y2 - 0.5, x2, y2), (x1, y1, x2, y1 + 0.5),
             (x1, y1, x1 + 0.5, y2), (x2 - 0.5, y1, x2, y2)]
    for side in sides:
        box("tap", *side)
        box("li", *side)
        implant(kind, *side)
    for ya in (y1, y2 - 0.5):
        cuts("licon", x1 + 0.1, ya + 0.165, x2 - 0.1, ya + 0.335, 0.17, 0.33)
    for xa in (x1, x2 - 0.5):
        cuts("licon", xa + 0.165, y1 + 0.7, xa + 0.335, y2 - 0.7, 0.17, 0.33)
        cuts("mcon", xa + 0.165, y1 + 0.7, xa + 0.335, y2 - 0.7, 0.17, 0.33)
        box("m1", xa, y1, xa + 0.5, y2)


def mim(x1, y1):
    # 7 um x 7 um cap_mim_m3_1
    box("capm", x1, y1, x1 + 7, y1 + 7)
    box("m3", x1 - 0.2, y1 - 0.2, x1 + 7.2, y1 + 7.2)
    cuts("via3", x1 + 0.4, y1 + 0.4, x1 + 6.6, y1 + 6.6, 0.2, 0.8)
    box("m4", x1, y1, x1 + 7, y1 + 7)


# ==========================================================================
# PMOS in one n-well
# ==========================================================================
# Rows are placed top down at fixed y. Metal 2 runs along the rows, metal 3
# runs down the cell, and every p/n pair of nets sits at x and -x.

EDGE  = 22.5
RING  = 21.45
PRING = 13.9
TRUNK = {"fold": 10.5, "out": 6.5, "in": 1.5, "vbn": 12.5, "vdd": 21.2}

box("nwell", -21.75, -29.7, 21.75, -0.5)
tap_ring(-RING, -29.4, RING, -0.8, "n")

# Folding sources, p and n units alternating
p1_top, p1_w = -3.2, 10.0
p1_xs = [-19.5 + 1.5 * i for i in range(27)]
p1_gates = island(p1_xs, p1_top - p1_w, p1_w, 1.0, up=range(1, 25), down=(0, 25))
implant("p", p1_xs[0] - 0.3, p1_top - p1_w, p1_xs[-1] + 0.3, p1_top)
comb(p1_gates[1] - 0.5, p1_gates[24] + 0.5, p1_top + 0.5)
via1(-17.5, p1_top + 0.5)
hwire("m2", -EDGE, -17.34, p1_top + 0.5, 0.5)
label("m2", -EDGE + 0.2, p1_top + 0.5, "vbp")

# Dummies tied to vdd
for side in (1, -1):
    head(side * p1_gates[-1], p1_top - p1_w - 0.5, 1.0)
    box("m1", side * 19.66, -14.0, side * 17.84, -13.4)
    for x in (side * 19.5, side * 18.0):
        vwire("m1", x, -14.0, p1_top - p1_w, 0.32)

p1_bus = {"foldp": -5.2, "foldn": -8.2, "vdd": -11.2}
for y in p1_bus.values():
    hwire("m2", -19.8, 19.8, y, 1.0)
hwire("m2", -RING, RING, p1_bus["vdd"], 1.0)
for number, x in enumerate(p1_xs):
    if number % 2 or number in (0, 26):
        via1(x, p1_bus["vdd"])
    else:
        via1(x, p1_bus["foldp" if number % 4 == 2 else "foldn"])
for x in mirror(TRUNK["vdd"]):
    via1(x, p1_bus["vdd"])
    via2(x, p1_bus["vdd"])

# Cascodes, units in the order p n p n
p2_top, p2_w = -15.2, 12.0
p2_units = ((-6.75, "p"), (-2.25, "n"), (2.25, "p"), (6.75, "n"))
p2_gates = []
for centre, _ in p2_units:
    p2_gates += island([centre - 1.5, centre, centre + 1.5], p2_top - p2_w, p2_w, 1.0, down=(0, 1))
implant("p", -8.55, p2_top - p2_w, 8.55, p2_top, lvt=True)
comb(p2_gates[0] - 0.5, p2_gates[-1] + 0.5, p2_top - p2_w - 0.5)
via1(-7.8, p2_top - p2_w - 0.5)
hwire("m2", -EDGE, -7.64, p2_top - p2_w - 0.5, 0.5)
label("m2", -EDGE + 0.2, p2_top - p2_w - 0.5, "vbpc")

p2_bus = {"outp": -16.7, "foldp": -19.7, "foldn": -22.7, "outn": -25.7}
hwire("m2", -6.91,  2.41, p2_bus["outp"],  1.0)
hwire("m2", -10.8,  3.91, p2_bus["foldp"], 1.0)
hwire("m2", -3.91,  10.8, p2_bus["foldn"], 1.0)
hwire("m2", -2.41,  6.91, p2_bus["outn"],  1.0)
for centre, side in p2_units:
    via1(centre, p2_bus["out" + side])
    via1(centre - 1.5, p2_bus["fold" + side])
    via1(centre + 1.5, p2_bus["fold" + side])


# ==========================================================================
# NMOS in one p-tap ring
# ==========================================================================
# The ring is narrower than the n-well so that every n-diffusion stays
# within the kit's 15 um latch-up distance of a p-tap.

tap_ring(-PRING, -90.0, PRING, -31.2, "p")
label("m1", -PRING + 0.25, -60.0, "vss")

# Input pair, ABBA over BAAB
# Each row's gate lines lie on its far side from the other row, the inner
# fingers' net on the near line. The dummies' gates are tied to their own
# S/D, so that they are shorted and drop out of the comparison.
n1_top, n2_top, pair_w = -36.5, -49.0, 10.0
pair_xs = [-4.5 + 1.5 * i for i in range(7)]
pair_rows = (
    # top     step  S/D nets                                                     gate nets
    (n1_top,   1,   ("foldn", "foldn", "tail", "foldp", "tail", "foldn", "foldn"), ("inp", "inn", "inn", "inp")),
    (n2_top,  -1,   ("foldp", "foldp", "tail", "foldn", "tail", "foldp", "foldp"), ("inn", "inp", "inp", "inn")),
)
pair_trunk = {"inp": -TRUNK["in"], "inn": TRUNK["in"]}

for top_y, step, nets, inputs in pair_rows:
    upper = step > 0
    edge = top_y if upper else top_y - pair_w
    inner, outer = (1, 2, 3, 4), (0, 5)
    gates = island(pair_xs, top_y - pair_w, pair_w, 1.0,
                   up=inner if upper else outer, down=outer if upper else inner)
    implant("n", -4.8, top_y - pair_w, 4.8, top_y, lvt=True)

    # Dummies
    dummy_y = top_y - pair_w - 0.5 if upper else top_y + 0.5
    for x in (gates[0], gates[-1]):
        head(x, dummy_y, 1.0)
        box("m1", x - 0.91, dummy_y - 0.3, x + 0.91, dummy_y + 0.3)
        for column in (x - 0.75, x + 0.75):
            vwire("m1", column, dummy_y, top_y - pair_w if upper else top_y, 0.32)

    # Gate lines
    line = {inputs[1]: edge + step * 1.45, inputs[0]: edge + step * 2.45}
    for x, net in zip(gates[1:5], inputs):
        head(x, edge + step * 0.5, 1.0)
        vwire("m1", x, edge + step * 0.34, line[net] + step * 0.25, 0.32)
        via1(x, line[net])
    hwire("m2", -1.8, 1.8, line[inputs[1]], 0.5)
    hwire("m2", -2.55, 2.55, line[inputs[0]], 0.5)
    for net, y in line.items():
        via2(pair_trunk[net], y)

    # Tail fingers beside the pair
    tail_top = top_y - pair_w + 5.0 if upper else top_y
    tail_edge = tail_top if upper else tail_top - 5.0
    vbn_y = edge + step * 3.45
    for side in (1, -1):
        xs = sorted([side * 6.5, side * 8.0])
        gate = island(xs, tail_top - 5.0, 5.0, 1.0, up=(0,) if upper else (), down=() if upper else (0,))[0]
        implant("n", xs[0] - 0.3, tail_top - 5.0, xs[-1] + 0.3, tail_top)
        head(gate, tail_edge + step * 0.5, 1.0)
        vwire("m1", gate, tail_edge + step * 0.34, vbn_y + step * 0.16, 0.32)
        via1(gate, vbn_y)
        via2(side * TRUNK["vbn"], vbn_y)
    hwire("m2", -12.8, 12.8, vbn_y, 0.5)

    # Row buses
    bus = {"tail":  tail_top - (4.0 if upper else 1.0),
           "foldp": top_y - (4.5 if upper else 5.5),
           "foldn": top_y - (1.5 if upper else 8.5)}
    foldp_xs = [x for x, net in zip(pair_xs, nets) if net == "foldp"]
    foldn_xs = [x for x, net in zip(pair_xs, nets) if net == "foldn"]
    hwire("m2", -6.66, 6.66, bus["tail"], 1.0)
    hwire("m2", -10.8, max(foldp_xs) + 0.16, bus["foldp"], 1.0)
    hwire("m2", min(foldn_xs) - 0.16, 10.8, bus["foldn"], 1.0)
    for x, net in zip(pair_xs, nets):
        via1(x, bus[net])
    for x in mirror(6.5):
        via1(x, bus["tail"])
    via2(-TRUNK["fold"], bus["foldp"])
    via2(TRUNK["fold"], bus["foldn"])

hwire("m2", -EDGE, -12.8, n1_top + 3.45, 0.5)
label("m2", -EDGE + 0.2, n1_top + 3.45, "vbn")
for x in mirror(TRUNK["vbn"]):
    vwire("m3", x, n2_top - pair_w - 3.75, n1_top + 3.75, 0.6)

# Tail sources on vss, tail drains joined across the rows
vss_mid = (n1_top - pair_w + n2_top) / 2
hwire("m2", -PRING, PRING, vss_mid, 0.5)
for x in mirror(8.0):
    vwire("m1", x, n2_top - 5.0, n1_top - pair_w + 5.0, 0.32)
    via1(x, vss_mid)
for x in mirror(PRING - 0.25):
    via1(x, vss_mid)
for x in mirror(6.5):
    vwire("m1", x, n2_top - 5.0, n1_top - pair_w + 5.0, 0.32)

# NMOS cascodes
n3_top, n3_w = -64.0, 6.0
for side in (-1, 1):
    island(sorted(side * x for x in (2.0, 3.0, 4.0)), n3_top - n3_w, n3_w, 0.5, down=(0, 1))
implant("n", -4.3, n3_top - n3_w, 4.3, n3_top)
comb(-4.0, 4.0, n3_top - n3_w - 0.5)
via1(-3.8, n3_top - n3_w - 0.5)
hwire("m2", -EDGE, -3.64, n3_top - n3_w - 0.5, 0.5)
label("m2", -EDGE + 0.2, n3_top - n3_w - 0.5, "vbnc")
for side in (-1, 1):
    hwire("m2", side * 6.8, side * 2.84, -65.5, 1.0)
    hwire("m2", side * 4.16, side * 1.84, -68.5, 1.0)
    via1(side * 3.0, -65.5)
    via2(side * TRUNK["out"], -65.5)
    for x in (2.0, 4.0):
        via1(side * x, -68.5)

# CMFB sinks
n4_top, n4_w = -72.0, 8.0
island([-3.0, -1.5, 0.0, 1.5, 3.0], n4_top - n4_w, n4_w, 1.0, down=(0, 1, 2, 3))
implant("n", -3.3, n4_top - n4_w, 3.3, n4_top)
comb(-2.75, 2.75, n4_top - n4_w - 0.5)
hwire("m2", -PRING, PRING, -76.5, 1.0)
for x in (-3.0, 0.0, 3.0):
    via1(x, -76.5)
for x in mirror(PRING - 0.25):
    via1(x, -76.5)
for side in (-1, 1):
    hwire("m2", side * 3.3, side * 1.34, -73.5, 1.0)
    via1(side * 1.5, -73.5)
    via2(side * 3.0, -73.5)
    via2(side * 3.0, -68.5)
    vwire("m3", side * 3.0, -73.8, -68.2, 0.6)

# ctrl carries a label so that the extracted netlist keeps the name by
# which the benches reach it.
via1(0.0, n4_top - n4_w - 0.5)
via2(0.0, n4_top - n4_w - 0.5)
vwire("m3", 0.0, -82.55, n4_top - n4_w - 0.2, 0.6)
label("m3", 0.0, -81.5, "ctrl", port=False)


# ==========================================================================
# CMFB switches and capacitors
# ==========================================================================
# The PMOS switch row repeats the NMOS row's order of nets, so each metal 1
# column runs through both rows and joins the halves of its transmission
# gates. Gates drop between the columns to the clock lines, which run as
# complementary pairs across both switch groups and the output and input
# trunks.

# A 1.2 um pitch leaves metal 1 spacing between a column and a gate drop.
# The clock lines run phi2, phi1, phi1_b, phi2_b from the top, each pair
# centred between the NMOS and PMOS gate heads, so that an NMOS gate's drop
# is as long as the PMOS gate's rise beside it. ctrl floats in hold and a
# femtofarad more from one clock of a pair than from the other moves the
# output common mode by about 9 mV, so ctrl must couple alike to both.
# The drop and the rise at one x end on different lines and never meet.
pitch = 1.2
CLOCK_END = 8.6
columns = {-6: "ctrl", -5: "rbp", -4: "vbcm", -2: "outp", -1: "rtp", 0: "vcm",
           1: "rtn", 2: "outn", 4: "vbcm", 5: "rbn", 6: "ctrl"}
clock = {-6: "phi1", -5: "phi2", -2: "phi1", -1: "phi2", 0: "phi2", 1: "phi1", 4: "phi2", 5: "phi1"}
track = {
    "ctrl":     -82.25,   "vcm":      -83.25,   "rb":       -84.25,   "out":      -85.25,
    "rt":       -86.25,   "phi2":     -91.47,   "phi1":     -92.22,   "phi1_b":   -92.92,
    "phi2_b":   -93.67,   "ctrl_low": -99.75,   "vbcm":     -100.75,
}
s1_top, s2_top, switch_w = -87.5, -96.8, 0.84

# Switch rows
for top_y, length, kind in ((s1_top, 0.15, "n"), (s2_top, 0.35, "p")):
    upper = kind == "p"
    for group in ((-6, -5, -4), (-2, -1, 0, 1, 2), (4, 5, 6)):
        xs = [pitch * position for position in group]
        island(xs, top_y - switch_w, switch_w, length,
               up=range(len(xs)) if upper else (), down=() if upper else range(len(xs)))
    implant(kind, -7.5, top_y - switch_w, 7.5, top_y, lvt=True)
    for position, phase in clock.items():
        x = pitch * (position + 0.5)
        name = phase + "_b" if upper else phase
        if upper:
            head(x, top_y + 0.5, length)
            vwire("m1", x, top_y + 0.5, track[name] + 0.16, 0.32)
        else:
            head(x, top_y - switch_w - 0.5, length)
            vwire("m1", x, track[name] - 0.16, top_y - switch_w - 0.5, 0.32)
        via1(x, track[name])

# The clock lines stop short of the sense capacitors, so that none passes
# under a ctrl plate, and their ports sit at the lines' left ends.
for name in ("phi1", "phi1_b", "phi2", "phi2_b"):
    hwire("m2", -CLOCK_END, CLOCK_END, track[name], 0.5)
    label("m2", -CLOCK_END + 0.2, track[name], name)

# Columns, from the highest to the lowest track each one reaches
reach = {"ctrl": ("ctrl", "ctrl_low"), "vbcm": (None, "vbcm"), "vcm": ("vcm", None),
         "rbp":  ("rb", None),  "rbn":  ("rb", None),
         "outp": ("out", None), "outn": ("out", None),
         "rtp":  ("rt", None),  "rtn":  ("rt", None)}
for position, net in columns.items():
    x = pitch * position
    high, low = reach[net]
    y1 = track[low] - 0.16 if low else s2_top - switch_w
    y2 = track[high] + 0.16 if high else s1_top
    vwire("m1", x, y1, y2, 0.32)
    for end in (high, low):
        if end:
            via1(x, track[end])

hwire("m2", -7.5, 7.5, track["ctrl"], 0.5)
via2(0.0, track["ctrl"])
hwire("m2", -EDGE, EDGE, track["vcm"], 0.5)
label("m2", -EDGE + 0.2, track["vcm"], "vcm")
hwire("m2", -EDGE, EDGE, track["vbcm"], 0.5)
label("m2", -EDGE + 0.2, track["vbcm"], "vbcm")
hwire("m2", -19.0, 19.0, track["ctrl_low"], 0.5)

# Switch n-well, fed from the vdd trunks
box("nwell", -9.4, -99.2, 9.4, -95.0)
tap_ring(-9.1, -98.9, 9.1, -95.3, "n")
for side in (-1, 1):
    via1(side * 8.85, -97.2)
    hwire("m2", side * 8.85, side * TRUNK["vdd"], -97.2, 0.5)
    via2(side * TRUNK["vdd"], -97.2)
    vwire("m3", side * TRUNK["vdd"], -97.5, p1_bus["vdd"] + 0.3, 0.6)
label("m3", -TRUNK["vdd"], -60.0, "vdd")

# Capacitors and trunks, one side at a time
for side, tag in ((-1, "p"), (1, "n")):
    refresh_x = -17.5 if side < 0 else 10.5
    mim(refresh_x, -89.5)
    mim(refresh_x, -98.4)

    # Bottom plates are reached outboard, because the kit keeps via2 out
    # from under capm.
    box("m3", refresh_x - 0.2, -100.1, refresh_x + 7.2, -91.2)
    box("m3", side * 17.5, track["rb"] - 0.3, side * 18.8, track["rb"] + 0.3)
    hwire("m2", side * 19.0, side * 5.84, track["rb"], 0.5)
    via2(side * 18.5, track["rb"])
    box("m3", side * 17.5, -100.1, side * 18.8, -99.4)
    via2(side * 18.5, track["ctrl_low"])

    # Refresh top plate
    hwire("m2", side * 8.8, side * 1.04, track["rt"], 0.5)
    via2(side * 8.5, track["rt"])
    via3(side * 8.5, track["rt"])
    hwire("m4", side * 10.6, side * 8.2, track["rt"], 0.7)

    # Output trunk, past every clock line to the sense capacitor
    hwire("m2", side * 6.8, side * 2.24, track["out"], 0.5)
    via2(side * TRUNK["out"], track["out"])
    via3(side * TRUNK["out"], -96.5)
    hwire("m4", side * 10.6, side * 6.2, -96.5, 0.7)
    vwire("m3", side * TRUNK["out"], -96.85, p2_bus["out" + tag] + 0.3, 0.6)
    via2(side * TRUNK["out"], p2_bus["out" + tag])
    label("m3", side * TRUNK["out"], -40.0, "out" + tag)

    # Input trunk to the bottom edge
    vwire("m3", side * TRUNK["in"], -102.0, n1_top + 2.75, 0.6)
    label("m3", side * TRUNK["in"], -101.7, "in" + tag)

    # Folding trunk from the top edge
    vwire("m3", side * TRUNK["fold"], n2_top - 8.8, 0.0, 0.6)
    via2(side * TRUNK["fold"], p1_bus["fold" + tag])
    via2(side * TRUNK["fold"], p2_bus["fold" + tag])
    label("m3", side * TRUNK["fold"], -0.3, "fold" + tag)

layout.write(sys.argv[1])
