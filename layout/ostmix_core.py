import os
import re
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
sys.path.insert(0, os.path.join(KIT, "libs.tech/klayout/python"))
sys.path.insert(0, os.path.join(KIT, "libs.tech/klayout/python/pycell4klayout-api/source/python"))
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

from ostmix import layout_rules  # noqa: E402
from ostmix.wires import Network, cuts, read_itf, strip  # noqa: E402

# Matched devices and the IF degeneration, as in circuits/ostmix_core.sp
IF_COUNT = 32
Q_COUNT = 8
I_COUNT = 16
DEGENERATION_W = 80.0
DEGENERATION_L = 0.5
BYPASS_COUNT = 6
BYPASS_SIDE = 70.7

# Tail sinks, each split into equal slices. Magic extracts one device a gate finger, and every
# extracted device slows the whole-mixer transients, so keep the fingers few and long.
TAIL_SLICES = 10
TAIL_W = 1400.0
TAIL_FINGERS = 20
MIRROR_FINGER_W = 20.0

# DC current of one tail sink at tt (circuits/ostmix_core.sp), for the drop of its drain run
TAIL_CURRENT = 6.69e-3

# Wiring budgets in ohm (IF emitter path a side, from the emitters through the degeneration
# to the bypass; the 60 GHz nets; the quad bases)
BUDGETS = {"e": 0.2, "out": 0.5, "m": 0.5, "c": 0.5, "ilo": 2.0, "qlo": 2.0}

OUTPUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/ostmix_core.gds"

COLUMNS = 16
assert I_COUNT % (COLUMNS // 4) == 0 and Q_COUNT % (COLUMNS // 4) == 0 and IF_COUNT % (COLUMNS // 2) == 0
assert BYPASS_COUNT % 2 == 0 and TAIL_FINGERS % TAIL_SLICES == 0 and TAIL_SLICES % 2 == 0
assert BYPASS_SIDE ** 2 <= 5625.0, "MIM.g: one cmim holds at most 5625 um2"

# Typical sheet and via resistance from the kit's interconnect file
# (libs.tech/parasitics/itf/sg13g2_typ.itf: RPSQ 0.110 ohm/sq on Metal1, 0.088 on Metal2 to
# Metal5, 0.018 on TopMetal1; RPV 9 ohm a cut on Via1 to Via4, 2.2 on TopVia1). The rppd's own
# contacts are not counted, since its model carries them (rzspec in resistors_mod.lib).
SHEETS, VIA_OHMS = read_itf(open(os.path.join(KIT, "libs.tech/parasitics/itf/sg13g2_typ.itf")).read())


# Layers from the kit's layer map
def kit_layers():
    text = open(os.path.join(KIT, "libs.tech/klayout/tech/sg13g2.lyp")).read()
    found = {}
    for name, layer, datatype in re.findall(r"<name>([\w.]+)</name>\s*<source>(\d+)/(\d+)", text):
        found[name] = (int(layer), int(datatype))
    return found


LAYERS = kit_layers()
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("ostmix_core")


def layer(name, purpose="drawing"):
    return layout.layer(*LAYERS[f"{name}.{purpose}"])


METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4", "Metal5": "TopVia1"}


def grid(value):
    return round(value / 0.005) * 0.005


def box(name, x0, y0, x1, y1, purpose="drawing"):
    x0, x1 = sorted((grid(x0), grid(x1)))
    y0, y1 = sorted((grid(y0), grid(y1)))
    top.shapes(layer(name, purpose)).insert(db.DBox(x0, y0, x1, y1))


def via_count(name, x0, y0, x1, y1, draw=False):
    """The number of cuts that vias() puts in a box, without drawing them."""
    return vias(name, x0, y0, x1, y1, draw)


def vias(name, x0, y0, x1, y1, draw=True):
    """Fill a box with as many cuts as fit at the kit's pitch, and return their number."""
    size, space, margin = (0.42, 0.42, 0.42) if name == "TopVia1" else (0.19, 0.22, 0.05)
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))

    def fit(length, space):
        return int((length - 2 * margin + space) // (size + space))

    columns, rows = fit(x1 - x0, space), fit(y1 - y0, space)
    # Arrays of three by three or more need the wider pitch (Vn.b1).
    if name != "TopVia1" and min(columns, rows) >= 3:
        space = 0.29
        columns, rows = fit(x1 - x0, space), fit(y1 - y0, space)
    assert columns > 0 and rows > 0, (name, x0, y0, x1, y1)
    left = grid((x0 + x1 - columns * size - (columns - 1) * space) / 2)
    bottom = grid((y0 + y1 - rows * size - (rows - 1) * space) / 2)
    for i in range(columns if draw else 0):
        for j in range(rows):
            x, y = left + i * (size + space), bottom + j * (size + space)
            box(name, x, y, x + size, y + size)
    return columns * rows


def stack(x0, y0, x1, y1, low, high):
    """Metal on every level from low to high over one box, with cuts between. Returns the
    resistance of the cuts in series."""
    levels = METALS[METALS.index(low):METALS.index(high) + 1]
    for name in levels:
        box(name, x0, y0, x1, y1)
    return sum(cuts(vias(VIAS[name], x0, y0, x1, y1), VIA_OHMS[VIAS[name]]) for name in levels[:-1])


def label(net, metal, x, y, port):
    purpose = "pin" if port else "drawing"
    if port:
        box(metal, x - 0.1, y - 0.1, x + 0.1, y + 0.1, "pin")
    top.shapes(layer(metal, purpose)).insert(db.DText(net, db.DTrans(db.DVector(grid(x), grid(y)))))


def sheet(*metals):
    return [SHEETS[name] for name in metals]


# Kit PCells, one variant each
cells = {}


def pcell(name, **parameters):
    key = (name, tuple(sorted(parameters.items())))
    if key not in cells:
        cell = layout.create_cell(name, "SG13_dev", parameters)
        assert cell is not None, key
        assert not cell.bbox().empty(), key
        cells[key] = cell
    return cells[key]


def place(cell, x, y, rotation=0, mirror=False):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(rotation, mirror, db.DVector(grid(x), grid(y)))))


def um(value):
    return f"{value:g}u"


# Core outline: ground rails at the edges, the sinks' drain runs just inside them
EDGE = 100.0
RUN = (84.0, 96.0)
GROUND_STRIPS = []


def ground_strip(y, x0=-EDGE, x1=EDGE):
    place(pcell("ptap1", w=um(x1 - x0), l=um(0.8)), x0, y)
    box("Metal1", x0 + 0.14, y + 0.1, x1 - 0.14, y + 0.7)
    GROUND_STRIPS.append(y)


# npn arrays. Every column holds one device of its array, repeated down the rows, and three
# vertical straps in bands of its own: the emitter on Metal2 (the PCell's own pad), the base
# on Metal3 on one side and the collector on Metal2 on the other. The straps of a column run
# on into the gaps between the arrays, where each upper array's emitters meet the lower array's
# collectors in the same column, so that the signal currents run down the columns. The bases,
# the outputs and the m nets also join horizontal bars.
PITCH_X = 6.7
PITCH_Y = 7.5
EMITTER_BAND = (-0.925, 0.925)
COLLECTOR_BAND = (2.15, 2.95)
BASE_BAND = (-2.95, -2.35)
COLLECTOR_REACH = (0.2, 2.6)
BASE_REACH = (-2.6, -0.2)
CELL_TOP, CELL_BOTTOM = 3.78, -3.33
EMITTER_CUTS = 8

# (collector, base, emitter) of each device
I_DEVICES = {"xqi1": ("out_p", "ilo_p", "m_p"), "xqi2": ("out_n", "ilo_n", "m_p"),
             "xqi3": ("out_n", "ilo_p", "m_n"), "xqi4": ("out_p", "ilo_n", "m_n")}
Q_DEVICES = {"xqq1": ("m_p", "qlo_p", "c_p"), "xqq2": ("m_n", "qlo_n", "c_p"),
             "xqq3": ("m_n", "qlo_p", "c_n"), "xqq4": ("m_p", "qlo_n", "c_n")}
IF_DEVICES = {"xqif_p": ("c_p", "ifb_p", "e_p"), "xqif_n": ("c_n", "ifb_n", "e_n")}

# Column plans. Each device sits in four columns (two for the IF pair) with its centroid in the
# middle of the array, and the right half mirrors the left with the p and n nets of m, c and
# out swapped. Every emitter column of the upper array lands on a collector column of the same
# net below it.
I_PLAN = ["xqi1", "xqi3", "xqi4", "xqi2", "xqi2", "xqi4", "xqi3", "xqi1",
          "xqi3", "xqi1", "xqi2", "xqi4", "xqi4", "xqi2", "xqi1", "xqi3"]
Q_PLAN = ["xqq1", "xqq2", "xqq2", "xqq1", "xqq1", "xqq2", "xqq2", "xqq1",
          "xqq3", "xqq4", "xqq4", "xqq3", "xqq3", "xqq4", "xqq4", "xqq3"]
IF_PLAN = ["xqif_p"] * 8 + ["xqif_n"] * 8
for upper, lower, upper_devices, lower_devices in ((I_PLAN, Q_PLAN, I_DEVICES, Q_DEVICES),
                                                   (Q_PLAN, IF_PLAN, Q_DEVICES, IF_DEVICES)):
    assert all(upper_devices[a][2] == lower_devices[b][0] for a, b in zip(upper, lower))


def column_x(k):
    return (k - (COLUMNS - 1) / 2) * PITCH_X


def at(k, span):
    """A band of column k in core coordinates. The left half is drawn mirrored, so that the
    core is a mirror image about its middle with the p and n nets swapped."""
    side = -1 if k < COLUMNS // 2 else 1
    a, b = side * span[0], side * span[1]
    return column_x(k) + min(a, b), column_x(k) + max(a, b)


def npn(k, y):
    """One device with its collector and base brought out to their bands and up to their
    strap metals. Returns the resistance of the collector's and the base's cuts."""
    x = column_x(k)
    place(pcell("npn13G2", Nx=1), x, y, *((2, True) if k < COLUMNS // 2 else (0, False)))
    x0, x1 = at(k, (0.925, COLLECTOR_BAND[0]))
    box("Metal1", x0, y + 1.01, x1, y + 1.6)
    x0, x1 = at(k, (BASE_BAND[1], -0.975))
    box("Metal1", x0, y - 1.6, x1, y - 1.02)
    collector = stack(at(k, COLLECTOR_BAND)[0], y + COLLECTOR_REACH[0], at(k, COLLECTOR_BAND)[1], y + COLLECTOR_REACH[1],
                      "Metal1", "Metal2")
    base = stack(at(k, BASE_BAND)[0], y + BASE_REACH[0], at(k, BASE_BAND)[1], y + BASE_REACH[1], "Metal1", "Metal3")
    return collector, base


BAND_METAL = {"e": "Metal2", "c": "Metal2", "b": "Metal3"}


def band(k, which, y0, y1, span=None):
    x0, x1 = at(k, span or {"e": EMITTER_BAND, "c": COLLECTOR_BAND, "b": BASE_BAND}[which])
    box(BAND_METAL[which], x0, y0, x1, y1)
    return x0, x1


ARRAYS = {}


def array(name, y, plan, devices, rows):
    ys = [y - r * PITCH_Y for r in range(rows)]
    via_ohms = {}
    for k, device in enumerate(plan):
        for row in ys:
            via_ohms["c"], via_ohms["b"] = npn(k, row)
        band(k, "e", ys[-1] - 0.785, ys[0] + 0.77)
        band(k, "c", ys[-1] + COLLECTOR_REACH[0], ys[0] + COLLECTOR_REACH[1])
        band(k, "b", ys[-1] + BASE_REACH[0], ys[0] + BASE_REACH[1])
    via_ohms["e"] = cuts(EMITTER_CUTS, VIA_OHMS["Via1"])
    ARRAYS[name] = {"ys": ys, "plan": plan, "devices": devices, "vias": via_ohms}
    return ys


# Horizontal bars on Metal5, most with TopMetal1 over them, and TopMetal1 stubs from the bars'
# outer ends to the ports on the core's edge, the p net's on the left and the n net's on the
# right
ARRAY_SPAN = (column_x(0) - COLLECTOR_BAND[1], column_x(COLUMNS - 1) + COLLECTOR_BAND[1])
BARS = {}
STUBS = {}


def bar(net, y0, y1, x0=ARRAY_SPAN[0], x1=ARRAY_SPAN[1], top_metal=True):
    box("Metal5", x0, y0, x1, y1)
    count = 0
    if top_metal:
        box("TopMetal1", x0, y0, x1, y1)
        count = vias("TopVia1", x0, y0, x1, y1)
    BARS[net] = (x0, x1, y0, y1, count)


def stub_out(net, low=None, high=None):
    """The stub may reach up and down past its own bar, from a little further out, where the
    bars on its side of the core have ended."""
    side = -1 if net.endswith("_p") else 1
    x0, x1, y0, y1, _ = BARS[net]
    inner = x0 if side < 0 else x1
    low = y0 if low is None else low
    high = y1 if high is None else high
    box("TopMetal1", inner, y0, side * EDGE, y1)
    box("TopMetal1", inner + side * 2.0, low, side * EDGE, high)
    STUBS[net] = {"x": inner, "length": EDGE - abs(inner), "width": high - low}
    label(net, "TopMetal1", side * (EDGE - 0.5), (y0 + y1) / 2, True)


def tap(x0, x1, strap, y0, y1):
    """Cuts from a strap up to the bar over it; returns their resistance in series."""
    return stack(x0, y0, x1, y1, strap, "Metal5")


TAPS = {}

# I quad, from row 0 at y = 0 down. Its output and base bars are TopMetal1 laid over the array,
# one over each row, ilo_p, out_p, out_n and ilo_n from the top, so that every collector and
# base strap is tapped part way along its own column. Each bar runs on to its side of the core
# as the port, and widens there where the bars of the other side have ended.
I_ROWS = I_COUNT // (COLUMNS // 4)
Q_ROWS = Q_COUNT // (COLUMNS // 4)
IF_ROWS = IF_COUNT // (COLUMNS // 2)
BAR_GAP = 2.5
M_BAR = 3.0
BASE_BAR = 3.0
OVER_BARS = {"ilo": 2.6, "out": 5.0}
STUB_WIDTHS = {"ilo": 5.0, "out": 10.0}
QLO_BAR = 2.0
QLO_STUB = 4.0
Q_TAP_LENGTH = 4.0
GAP_CLEARANCE = 2.0
I_BARS = ["ilo_p", "out_p", "out_n", "ilo_n"]
Q_BARS = ["qlo_p", "qlo_n"]
assert len(I_BARS) == I_ROWS and len(Q_BARS) == Q_ROWS

i_rows = array("i", 0.0, I_PLAN, I_DEVICES, I_ROWS)
ground_strip(i_rows[0] + 5.36)
core_top = i_rows[0] + 9.0
def over_row(net, y, width, stub):
    """A TopMetal1 bar over one row of an array, from the far end of the array to the port stub
    on its own side. The output stubs widen away from the base rows."""
    side = -1 if net.endswith("_p") else 1
    x0, x1 = (-ARRAY_SPAN[1] - 2.0, ARRAY_SPAN[1]) if side < 0 else (ARRAY_SPAN[0], ARRAY_SPAN[1] + 2.0)
    box("TopMetal1", x0, y - width / 2, x1, y + width / 2)
    BARS[net] = (ARRAY_SPAN[0], ARRAY_SPAN[1], y - width / 2, y + width / 2, None)
    y0, y1 = y - stub / 2, y + stub / 2
    if net.startswith("out"):
        y0, y1 = (y + width / 2 - stub, y + width / 2) if side < 0 else (y - width / 2, y - width / 2 + stub)
    box("TopMetal1", side * (ARRAY_SPAN[1] + 2.0), y0, side * EDGE, y1)
    STUBS[net] = {"x": side * ARRAY_SPAN[1], "length": EDGE - ARRAY_SPAN[1], "width": y1 - y0}
    label(net, "TopMetal1", side * (EDGE - 0.5), (y0 + y1) / 2, True)


def via_column(x, y0, y1):
    """One column of TopVia1 cuts under a TopMetal1 bar, on a strap as narrow as 0.62 um; the
    bar gives the 0.42 um enclosure and the strap the 0.1 um one."""
    count = int((y1 - y0 - 0.84 + 0.42) // 0.84)
    assert count > 0, (x, y0, y1)
    bottom = grid((y0 + y1 - count * 0.42 - (count - 1) * 0.42) / 2)
    for j in range(count):
        box("TopVia1", x - 0.21, bottom + j * 0.84, x + 0.21, bottom + j * 0.84 + 0.42)
    return count


# Taps stay on their own straps, so that no tap plate lies over the emitter strap beside it.
# Each tap's lower cuts run along its strap beyond the bar, where the strap has no neighbour on
# the upper metals, and only the TopVia1 cuts stay under the bar.
TAP_LENGTH = 6.0
BASE_TAP_LENGTH = 3.0
BASE_TAP = (BASE_BAND[0] - 0.1, BASE_BAND[1])


def collector_tap(k, net):
    y0, y1 = BARS[net][2:4]
    middle = (y0 + y1) / 2
    x0, x1 = at(k, COLLECTOR_BAND)
    low, high = middle - TAP_LENGTH / 2, middle + TAP_LENGTH / 2
    for metal in ("Metal3", "Metal4", "Metal5"):
        box(metal, x0, low, x1, high)
    ohm = sum(cuts(vias(name, x0, low, x1, high), VIA_OHMS[name]) for name in ("Via2", "Via3", "Via4"))
    return ohm + cuts(via_column((x0 + x1) / 2, y0, y1), VIA_OHMS["TopVia1"])


def base_tap(k, net, span=None, length=BASE_TAP_LENGTH):
    y0, y1 = span or BARS[net][2:4]
    middle = (y0 + y1) / 2
    low, high = middle - length / 2, middle + length / 2
    x0, x1 = at(k, BASE_TAP)
    for metal in ("Metal4", "Metal5"):
        box(metal, x0, low, x1, high)
    band_x0, band_x1 = at(k, BASE_BAND)
    box("Metal3", band_x0, low, band_x1, high)
    ohm = sum(cuts(vias(name, band_x0, low, band_x1, high), VIA_OHMS[name]) for name in ("Via3", "Via4"))
    return ohm + cuts(via_column((x0 + x1) / 2, y0, y1), VIA_OHMS["TopVia1"])


for net, y in zip(I_BARS, i_rows):
    over_row(net, y, OVER_BARS[net[:-2]], STUB_WIDTHS[net[:-2]])
for k, device in enumerate(I_PLAN):
    collector, base, _ = I_DEVICES[device]
    TAPS[("i", "c", k)] = collector_tap(k, collector)
    TAPS[("i", "b", k)] = base_tap(k, base)

# Grounded Metal5 shields just beyond the outer rows of the I quad give ilo_p and ilo_n the same
# neighbours, and the one under ilo_n keeps it off the m_p bar.
SHIELD = (3.8, 4.8)
SHIELDS = [(i_rows[0] + SHIELD[0], i_rows[0] + SHIELD[1], i_rows[0] + 5.36),
           (i_rows[-1] - SHIELD[1], i_rows[-1] - SHIELD[0], None)]
for y0, y1, _ in SHIELDS:
    box("Metal5", ARRAY_SPAN[0] - 3.0, y0, ARRAY_SPAN[1] + 3.0, y1)


# Gap between the I and Q quads. Each column's emitter strap runs down on Metal2 and Metal3 to
# a Metal2 jog just over the Q quad, where it meets the collector strap of the device below.
# The m bars only join the columns. They share two tracks and change places in the middle,
# m_p on the upper track on the left and m_n on the right, so that the two halves of the core
# stay mirror images. m_p crosses on Metal5 and m_n under it on Metal4. Below them lie the qlo
# bars, and every base strap runs up to the top of both.
gap_high = i_rows[-1] - SHIELD[1] - 0.8
M_TRACKS = {"upper": (gap_high - M_BAR, gap_high), "lower": (gap_high - 2 * M_BAR - BAR_GAP, gap_high - M_BAR - BAR_GAP)}
CROSS = 1.2


def m_track(net, k):
    return M_TRACKS["upper" if (net == "m_p") == (k < COLUMNS // 2) else "lower"]


(upper_low, upper_high), (lower_low, lower_high) = M_TRACKS["upper"], M_TRACKS["lower"]
box("Metal5", ARRAY_SPAN[0], upper_low, CROSS, upper_high)
RISER = (CROSS - 1.0, CROSS)
box("Metal5", RISER[0], lower_low, RISER[1], upper_high)
box("Metal5", RISER[0], lower_low, ARRAY_SPAN[1], lower_high)
box("Metal5", ARRAY_SPAN[0], lower_low, -CROSS, lower_high)
box("Metal5", CROSS + 0.6, upper_low, ARRAY_SPAN[1], upper_high)
# The m_n bridge on Metal4 starts 0.24 um right of the Metal4 tap of the m_p column beside it,
# since both are wider than 0.39 um and run side by side for the track's 3 um (M4.e).
BRIDGE_LEFT = at(COLUMNS // 2 - 1, EMITTER_BAND)[1] + 0.24
assert -CROSS - 1.0 < BRIDGE_LEFT < -CROSS - 0.8
box("Metal4", BRIDGE_LEFT, lower_low, 2.6, upper_high)
M_CROSS_CUTS = [vias("Via4", BRIDGE_LEFT, lower_low, -CROSS, lower_high), vias("Via4", CROSS + 0.6, upper_low, 2.2, upper_high)]
BARS["m_p"] = (ARRAY_SPAN[0], ARRAY_SPAN[1], upper_low, upper_high, 0)
BARS["m_n"] = (ARRAY_SPAN[0], ARRAY_SPAN[1], upper_low, upper_high, 0)
gap_low = lower_low - GAP_CLEARANCE
q_top = gap_low - 0.3 - CELL_TOP
ground_strip((gap_high + gap_low) / 2 - 0.4)
g1_strip = (gap_high + gap_low) / 2 - 0.4
for y0, y1, strip_y in SHIELDS:
    strip_y = g1_strip if strip_y is None else strip_y
    for side in (-1, 1):
        x0, x1 = sorted((side * (ARRAY_SPAN[1] + 1.0), side * (ARRAY_SPAN[1] + 3.0)))
        box("Metal1", x0, min(y0, strip_y + 0.1), x1, max(y1, strip_y + 0.7))
        stack(x0, y0, x1, y1, "Metal1", "Metal5")
JOG = 1.2
JOINS = {}

q_rows = array("q", q_top, Q_PLAN, Q_DEVICES, Q_ROWS)
for k, device in enumerate(Q_PLAN):
    collector, base, _ = Q_DEVICES[device]
    x0, x1 = band(k, "e", gap_low, i_rows[-1])
    box("Metal3", x0, gap_low, x1, gap_high)
    JOINS[("m", k)] = cuts(vias("Via2", x0, gap_low, x1, gap_high), VIA_OHMS["Via2"])
    band(k, "c", q_rows[0], gap_low + JOG)
    band(k, "c", gap_low, gap_low + JOG, (EMITTER_BAND[0], COLLECTOR_BAND[1]))
    TAPS[("m", k)] = tap(x0, x1, "Metal3", *m_track(collector, k))
    if k == COLUMNS // 2:
        # The m_n bridge under the crossing runs into this column's tap, whose Via4 cuts then
        # join it to the upper track beside the bridge's own.
        assert collector == "m_n" and m_track(collector, k) == M_TRACKS["upper"]
        M_CROSS_CUTS[1] += via_count("Via4", x0, upper_low, x1, upper_high)

# The Q quad's base bars are TopMetal1 laid over its two rows, qlo_p over the upper one and
# qlo_n over the lower, tapped along each base strap as in the I quad. Their ports sit at the
# heights of their rows.
for net, y in zip(Q_BARS, q_rows):
    over_row(net, y, QLO_BAR, QLO_STUB)
for k, device in enumerate(Q_PLAN):
    TAPS[("q", "b", k)] = base_tap(k, Q_DEVICES[device][1], length=Q_TAP_LENGTH)


# Gap between the Q quad and the IF pair: each half's Q emitters and IF collectors on one Metal2
# plate, and the IF base bars, one a half
# The IF base bars keep 1.5 um more from the Q quad's lower base bar than the cell rules ask.
c_high = q_rows[-1] + CELL_BOTTOM - 1.8
C_PLATE = 3.0
for side, net in ((-1, "ifb_p"), (1, "ifb_n")):
    bar(net, c_high - 0.5 - BASE_BAR, c_high - 0.5, *sorted((side * ARRAY_SPAN[1], side * 1.0)))
    stub_out(net)
c_low = c_high - 0.5 - BASE_BAR - 1.0 - C_PLATE
if_top = c_low - 0.3 - CELL_TOP
ground_strip((c_high + c_low) / 2 - 0.4)
for side in (-1, 1):
    inner = at(COLUMNS // 2 - 1 if side < 0 else COLUMNS // 2, EMITTER_BAND)
    outer = at(0 if side < 0 else COLUMNS - 1, COLLECTOR_BAND)
    box("Metal2", min(inner + outer), c_low, max(inner + outer), c_low + C_PLATE)

if_rows = array("if", if_top, IF_PLAN, IF_DEVICES, IF_ROWS)
for k, device in enumerate(IF_PLAN):
    base = IF_DEVICES[device][1]
    band(k, "e", c_low, q_rows[-1])
    band(k, "c", if_rows[0], c_low + 0.5)
    band(k, "b", if_rows[0] + BASE_REACH[0], BARS[base][3])
    TAPS[("if", "b", k)] = tap(*at(k, BASE_BAND), "Metal3", *BARS[base][2:4])


# Degeneration resistors under each half of the IF pair, the emitters landing on the upper
# terminal across its whole width and the lower terminal stacked straight up to the bypass.
# The emitter plate reaches out to the sink's drain run at the edge.
RESISTOR = pcell("rppd", w=um(DEGENERATION_W), l=um(DEGENERATION_L))
plate_top = if_rows[-1] + CELL_BOTTOM - 0.3
ground_strip(plate_top - 2.2)
resistor_y = plate_top - 2.2 - 0.6 - 4.0 - 0.63 - 0.4
TERMINAL = 4.0
D_STACK = 6.0
RESISTORS = {}
for side, emitter, d_net in ((-1, "e_p", "d_p"), (1, "e_n", "d_n")):
    x0 = -DEGENERATION_W - 2.0 if side < 0 else 2.0
    x1 = x0 + DEGENERATION_W
    place(RESISTOR, x0, resistor_y)
    upper = resistor_y + 0.63
    box("Metal1", x0 + 0.02, upper, x1 - 0.02, upper + TERMINAL)
    emitter_cuts = cuts(vias("Via1", x0 + 0.02, upper, x1 - 0.02, upper + TERMINAL), VIA_OHMS["Via1"])
    plate = sorted((side * RUN[1], side * 2.0))
    for metal in ("Metal2", "Metal3", "Metal4"):
        box(metal, plate[0], upper, plate[1], plate_top)
    vias("Via2", plate[0], upper, plate[1], plate_top)
    vias("Via3", plate[0], upper, plate[1], plate_top)
    for k in range(COLUMNS):
        if IF_DEVICES[IF_PLAN[k]][2] == emitter:
            band(k, "e", plate_top, if_rows[-1])

    lower = resistor_y - 0.43
    box("Metal1", x0 + 0.02, lower - D_STACK, x1 - 0.02, lower + 0.3)
    d_ohm = stack(x0 + 0.02, lower - D_STACK, x1 - 0.02, lower, "Metal1", "TopMetal1")
    RESISTORS[side] = {"x": (x0, x1), "emitter_cuts": emitter_cuts, "d_stack": d_ohm, "upper": upper,
                       "lower": lower - D_STACK, "plate": (plate_top, upper)}


# Emitter bypass: two columns of plates side by side. The left caps have d_p on their top
# plates and the right caps d_n, so each d net comes straight down on TopMetal1 from its
# resistor. In every row two bridges cross the middle gap, d_n above and d_p below, each from
# one column's bottom plate to the other column's top plate.
BYPASS = pcell("cmim", w=um(BYPASS_SIDE), l=um(BYPASS_SIDE))
PER_COLUMN = BYPASS_COUNT // 2
GAP = 6.0
CAP_PITCH = BYPASS_SIDE + 3.0
cap_top = RESISTORS[-1]["lower"] - 2.1
cap_bottom = cap_top - BYPASS_SIDE - (PER_COLUMN - 1) * CAP_PITCH
INSET = 2.0
for side in (-1, 1):
    x0 = -GAP - BYPASS_SIDE if side < 0 else GAP
    for r in range(PER_COLUMN):
        place(BYPASS, x0, cap_top - BYPASS_SIDE - r * CAP_PITCH)
    box("Metal5", x0 - 0.6, cap_bottom - 0.6, x0 + BYPASS_SIDE + 0.6, cap_top + 0.6)
    box("TopMetal1", x0 + INSET, cap_bottom + INSET, x0 + BYPASS_SIDE - INSET, RESISTORS[side]["lower"])

BRIDGE_INNER = 4.35
BRIDGES = []
for r in range(PER_COLUMN):
    high = cap_top - r * CAP_PITCH
    low = high - BYPASS_SIDE
    middle = (high + low) / 2
    for side, y0, y1 in ((-1, middle + 1.0, high - 1.0), (1, low + 1.0, middle - 1.0)):
        # side -1: the left bottom plate (d_n) to the right top plate; side 1 the mirror
        box("Metal5", side * (GAP - 0.6), y0, -side * (GAP - 1.2), y1)
        box("TopMetal1", side * BRIDGE_INNER, y0, -side * (GAP + INSET + 0.5), y1)
        count = vias("TopVia1", -4.0, y0, 4.0, y1)
        BRIDGES.append((side, r, count, y1 - y0))


# Tail sinks: slices in two rows, a b a b above and b a b a below, right half mirrored. The
# drain of each slice rises on a Metal2 plate as wide as the slice to two Metal4 and Metal5
# buses, which run out to the drain runs at the edges.
FINGERS = TAIL_FINGERS // TAIL_SLICES
SLICE = pcell("nmosHV", w=um(TAIL_W / TAIL_SLICES), l=um(1.0), ng=FINGERS)
PER_ROW = TAIL_SLICES
FINGER_PITCH = 1.38
FINGER_W = TAIL_W / TAIL_FINGERS
SLICE_WIDTH = FINGERS * FINGER_PITCH + 0.3
SLICE_PITCH = SLICE_WIDTH + 1.6
CENTRE_GAP = 2.0
GATE_BAR = (0.3, 0.66)
DRAIN_BUSES = [(1.3, 7.3), (8.0, 14.0)]
RISER_TOP = FINGER_W + DRAIN_BUSES[-1][1]


def slice_left(i):
    offset = CENTRE_GAP / 2 if i >= PER_ROW // 2 else -CENTRE_GAP / 2
    return (i - PER_ROW / 2) * SLICE_PITCH + (SLICE_PITCH - SLICE_WIDTH) / 2 + offset


def gate_strap(x0, y0, fingers, finger_w):
    """Poly across the gate ends above the active area, one contact a finger."""
    box("GatPoly", x0 + 0.34, y0 + finger_w + 0.18, x0 + fingers * FINGER_PITCH - 0.04, y0 + finger_w + 0.76)
    for k in range(fingers):
        gate = x0 + 0.34 + k * FINGER_PITCH
        box("Cont", gate + 0.42, y0 + finger_w + GATE_BAR[0] + 0.1, gate + 0.58, y0 + finger_w + GATE_BAR[0] + 0.26)


def gate_bar(x0, x1, y0, finger_w):
    box("Metal1", x0, y0 + finger_w + GATE_BAR[0], x1, y0 + finger_w + GATE_BAR[1])
    stack(-0.3, y0 + finger_w + GATE_BAR[0], 0.3, y0 + finger_w + GATE_BAR[1], "Metal1", "Metal3")
    return y0 + finger_w + GATE_BAR[1]


def source_down(centre, y0):
    box("Metal1", centre - 0.08, y0 - 1.5, centre + 0.08, y0 + 0.1)


def drain_up(centre, y0, finger_w, top, plate=None):
    box("Metal1", centre - 0.15, y0, centre + 0.15, y0 + finger_w)
    count = vias("Via1", centre - 0.15, y0 + 0.2, centre + 0.15, y0 + finger_w - 0.2)
    x0, x1 = plate if plate else (centre - 0.15, centre + 0.15)
    box("Metal2", x0, y0, x1, y0 + top)
    return count


TAILS = {"e_p": [], "e_n": []}


def tail_row(y0, order, buses):
    """Gate strap on top, sources down into the ptap strip below, drains up to two buses in the
    given order from the gate up."""
    tracks = {net: (y0 + FINGER_W + low, y0 + FINGER_W + high) for net, (low, high) in zip(buses, DRAIN_BUSES)}
    for i, drain in enumerate(order):
        x0 = slice_left(i)
        mirrored = i >= PER_ROW // 2
        place(SLICE, x0 + SLICE_WIDTH if mirrored else x0, y0, 2 if mirrored else 0, mirrored)
        gate_strap(x0, y0, FINGERS, FINGER_W)
        for k in range(FINGERS + 1):
            centre = x0 + 0.15 + k * FINGER_PITCH
            # Count the diffusions from the slice's outer edge, so that the right half mirrors the left.
            if (FINGERS - k if mirrored else k) % 2 == 0:
                source_down(centre, y0)
                continue
            finger_cuts = drain_up(centre, y0, FINGER_W, RISER_TOP, (x0, x0 + SLICE_WIDTH))
            low, high = tracks[drain]
            riser_cuts = stack(x0, low, x0 + SLICE_WIDTH, high, "Metal2", "Metal4")
            TAILS[drain].append({"x": x0 + SLICE_WIDTH / 2, "y0": y0, "finger_cuts": finger_cuts,
                                 "riser": riser_cuts, "bus": tracks[drain]})
    left, right = slice_left(0), slice_left(PER_ROW - 1) + SLICE_WIDTH
    for net, (low, high) in tracks.items():
        side = -1 if net == "e_p" else 1
        x0, x1 = (-RUN[1], right) if side < 0 else (left, RUN[1])
        box("Metal4", x0, low, x1, high)
        box("Metal5", x0, low, x1, high)
        vias("Via4", max(x0, -RUN[0]), low, min(x1, RUN[0]), high)
    return gate_bar(left - 2.5, right + 2.5, y0, FINGER_W)


half = ["e_p" if k % 2 == 0 else "e_n" for k in range(PER_ROW // 2)]
upper_order = half + [("e_n" if net == "e_p" else "e_p") for net in reversed(half)]
lower_order = [("e_n" if net == "e_p" else "e_p") for net in upper_order]
upper_y0 = cap_bottom - 0.6 - 1.0 - RISER_TOP
lower_y0 = upper_y0 - RISER_TOP - 3.2


# The fingers are 70 um long and the strips below the rows reach only their lower 20 um, so
# each row also has three ptap columns up its height: at both ends and in the centre gap, at
# most 12.3 um from any part of a slice (LU.b: 20 um). Each column stands 1.4 um clear of the
# slices' active area and 0.4 um above its strip (pSD.b: 0.31 um between the implants), and
# joins the strip on Metal1.
TIE_CLEARANCE = 1.4
TIE_WIDTH = 0.8


def tie_columns(y0):
    left, right = slice_left(0), slice_left(PER_ROW - 1) + SLICE_WIDTH
    assert slice_left(PER_ROW // 2) - (slice_left(PER_ROW // 2 - 1) + SLICE_WIDTH) >= 2 * TIE_CLEARANCE + TIE_WIDTH
    column = pcell("ptap1", w=um(TIE_WIDTH), l=um(FINGER_W + 0.5))
    for x in (left - TIE_CLEARANCE - TIE_WIDTH, -TIE_WIDTH / 2, right + TIE_CLEARANCE):
        place(column, x, y0 - 0.7)
        box("Metal1", x + 0.15, y0 - 1.3, x + TIE_WIDTH - 0.15, y0 - 0.5)


trunk_top = tail_row(upper_y0, upper_order, ["e_p", "e_n"])
ground_strip(upper_y0 - 1.9)
tie_columns(upper_y0)
tail_row(lower_y0, lower_order, ["e_n", "e_p"])
ground_strip(lower_y0 - 1.9)
tie_columns(lower_y0)

# Drain runs from the emitter plates down the edges to the lowest bus
run_bottom = lower_y0 + FINGER_W + DRAIN_BUSES[0][0]
for side in (-1, 1):
    x0, x1 = sorted((side * RUN[0], side * RUN[1]))
    for metal in ("Metal2", "Metal3", "Metal4", "Metal5"):
        box(metal, x0, run_bottom, x1, RESISTORS[side]["upper"] + 1.0)
    for name in ("Via2", "Via3", "Via4"):
        vias(name, x0, run_bottom, x1, RESISTORS[side]["upper"] - 0.5)


# Mirror tree: reference and ladder mirror beside the filter
mirror_top = lower_y0 - 8.0
y_m = mirror_top - 22.5
REFERENCE = pcell("nmosHV", w=um(MIRROR_FINGER_W), l=um(1.0), ng=1)
LADDER = pcell("nmosHV", w=um(2 * MIRROR_FINGER_W), l=um(1.0), ng=2)
FILTER_R = pcell("rppd", w=um(1.0), l=um(7.4))
FILTER_C = pcell("cmim", w=um(26.0), l=um(26.0))
place(REFERENCE, -8.0, y_m)
place(LADDER, 6.0, y_m)
gate_strap(-8.0, y_m, 1, MIRROR_FINGER_W)
gate_strap(6.0, y_m, 2, MIRROR_FINGER_W)
source_down(-7.85, y_m)
source_down(6.15, y_m)
source_down(8.91, y_m)
drain_up(-6.47, y_m, MIRROR_FINGER_W, MIRROR_FINGER_W)
drain_up(7.53, y_m, MIRROR_FINGER_W, MIRROR_FINGER_W)
gate_bar(-17.5, 9.5, y_m, MIRROR_FINGER_W)
box("Metal3", -0.3, y_m + MIRROR_FINGER_W + GATE_BAR[0], 0.3, trunk_top)

place(FILTER_R, -12.0, y_m + 4.0)
box("Metal1", -11.98, y_m + 11.53, -11.02, y_m + MIRROR_FINGER_W + GATE_BAR[1])
vias("Via1", -11.98, y_m + 3.57, -11.02, y_m + 3.87)
box("Metal2", -12.0, y_m + 3.47, -6.32, y_m + 3.97)

place(FILTER_C, -45.0, y_m - 5.0)
stack(-17.5, y_m + 19.5, -14.5, y_m + 21.5, "Metal1", "Metal5")
vias("TopVia1", -17.5, y_m + 19.5, -14.5, y_m + 21.5)
box("TopMetal1", -25.0, y_m + 19.5, -14.5, y_m + 21.5)
box("Metal5", -40.0, y_m - 9.0, -24.0, y_m - 5.0)
stack(-40.0, y_m - 9.0, -24.0, y_m - 7.0, "Metal1", "Metal5")

ground_strip(mirror_top)
ground_strip(y_m - 1.9, -13.0)
ground_strip(y_m - 9.0)


# Ground rails join every strip at both edges
for side in (-1, 1):
    box("Metal1", side * EDGE, min(GROUND_STRIPS) + 0.1, side * (EDGE - 1.0), max(GROUND_STRIPS) + 0.7)


# Probed inner nets, labelled where the device terminals meet the route, p and n at mirror
# positions, and the bias and supply ports
centre_p = (column_x(0) + column_x(COLUMNS // 2 - 1)) / 2
for side, suffix in ((-1, "p"), (1, "n")):
    x = side * abs(centre_p)
    label(f"e_{suffix}", "Metal2", x, plate_top - 0.5, False)
    label(f"c_{suffix}", "Metal2", x, c_low + 0.6, False)
    label(f"d_{suffix}", "TopMetal1", x, RESISTORS[side]["lower"] + D_STACK / 2, False)
    label(f"m_{suffix}", "Metal5", x, sum(BARS[f"m_{suffix}"][2:4]) / 2, False)
label("iref", "Metal2", -9.0, y_m + 3.72, True)
label("ilad", "Metal2", 7.53, y_m + 10.0, True)
label("nbias", "Metal1", 3.0, y_m + 20.48, True)
label("gnd", "Metal1", 0.0, max(GROUND_STRIPS) + 0.4, True)
box("Metal1", -EDGE, core_top - 2.0, -EDGE + 2.0, core_top - 1.0)
label("vcc", "Metal1", -EDGE + 1.0, core_top - 1.5, True)



# Wire resistance of every signal path, from the geometry drawn above. Each path is a network
# of squares and cuts, its current is shared equally by the device terminals at each end, and
# the figure is the drop from the mean of one end to the mean of the other per ampere.
M1, M2, M3, M4, M5, TM1 = (SHEETS[name] for name in METALS)
TERMINAL_POINTS = 16
COLLECTOR_LINK = strip(COLLECTOR_BAND[0] - 0.925, 0.59, [M1])
BASE_LINK = strip(-0.975 - BASE_BAND[1], 0.58, [M1])
BAND_WIDTH = {band: x1 - x0 for band, (x0, x1) in (("e", EMITTER_BAND), ("c", COLLECTOR_BAND), ("b", BASE_BAND))}
BAND_SHEET = {"e": [M2], "c": [M2], "b": [M3]}


def strapped(network, tag, ys, which, device_ohm):
    """The devices of one column, each on its own node of the column's strap."""
    width, sheets = BAND_WIDTH[which], BAND_SHEET[which]
    devices = []
    for r, y in enumerate(ys):
        network.add((tag, "device", r), (tag, r), device_ohm)
        devices.append((tag, "device", r))
        if r:
            network.add((tag, r - 1), (tag, r), strip(PITCH_Y, width, sheets))
    return devices


def column(network, tag, ys, which, device_ohm, end_y, wide_from=None, wide=None):
    """The devices of one column on their strap, and the strap on to end_y, at the given
    width past wide_from. Returns the device nodes and the end node."""
    width, sheets = BAND_WIDTH[which], BAND_SHEET[which]
    devices = strapped(network, tag, ys, which, device_ohm)
    near = 0 if end_y > ys[0] else len(ys) - 1
    start = ys[near]
    if wide_from is not None:
        network.add((tag, near), (tag, "wide"), strip(abs(wide_from - start), width, sheets))
        network.add((tag, "wide"), (tag, "end"), strip(abs(end_y - wide_from), wide, sheets))
    else:
        network.add((tag, near), (tag, "end"), strip(abs(end_y - start), width, sheets))
    return devices, (tag, "end")


def bar_line(network, net, points):
    """A horizontal bar through the given x positions: Metal5, and where the bar has it,
    TopMetal1 joined to it by the bar's share of cuts at each position."""
    x0, x1, y0, y1, count = BARS[net]
    xs = sorted(set(points))
    for left, right in zip(xs, xs[1:]):
        network.add((net, "m5", left), (net, "m5", right), strip(right - left, y1 - y0, [M5]))
        if count:
            network.add((net, "tm1", left), (net, "tm1", right), strip(right - left, y1 - y0, [TM1]))
    if count:
        edges = [xs[0]] + [(a + b) / 2 for a, b in zip(xs, xs[1:])] + [xs[-1]]
        for x, left, right in zip(xs, edges, edges[1:]):
            share = max(right - left, 0.84) / (x1 - x0)
            network.add((net, "m5", x), (net, "tm1", x), cuts(max(count * share, 1.0), VIA_OHMS["TopVia1"]))


def port(network, net, points):
    stub = STUBS[net]
    bar_line(network, net, points + [stub["x"]])
    network.add((net, "tm1", stub["x"]), (net, "port"), strip(stub["length"], stub["width"], [TM1]))
    return [(net, "port")]


def tapped_column(network, tag, ys, which, device_ohm, tap_y):
    """The devices of one column on their strap, with the strap's node nearest tap_y."""
    devices = strapped(network, tag, ys, which, device_ohm)
    nearest = min(range(len(ys)), key=lambda r: abs(ys[r] - tap_y))
    return devices, (tag, nearest)


def over_bar(network, net, points):
    """A TopMetal1 bar over an array through the given x positions, and its stub."""
    stub = STUBS[net]
    y0, y1 = BARS[net][2:4]
    xs = sorted(set(points + [stub["x"]]))
    for left, right in zip(xs, xs[1:]):
        network.add((net, "tm1", left), (net, "tm1", right), strip(right - left, y1 - y0, [TM1]))
    network.add((net, "tm1", stub["x"]), (net, "port"), strip(stub["length"], stub["width"], [TM1]))
    return [(net, "port")]


def quad_output(net):
    """Collectors of the I quad to their port: straps, taps, bar and stub."""
    network, sources, points = Network(), [], []
    y0, y1 = BARS[net][2:4]
    for k, device in enumerate(I_PLAN):
        if I_DEVICES[device][0] != net:
            continue
        devices, node = tapped_column(network, ("i", k), i_rows, "c", ARRAYS["i"]["vias"]["c"] + COLLECTOR_LINK,
                                      (y0 + y1) / 2)
        network.add(node, (net, "tm1", column_x(k)), TAPS[("i", "c", k)])
        sources += devices
        points.append(column_x(k))
    return network, sources, over_bar(network, net, points)


def quad_bases(net, name, plan, devices, rows):
    network, sources, points = Network(), [], []
    y0, y1 = BARS[net][2:4]
    for k, device in enumerate(plan):
        if devices[device][1] != net:
            continue
        ends, end = tapped_column(network, (name, k), rows, "b", ARRAYS[name]["vias"]["b"] + BASE_LINK, (y0 + y1) / 2)
        network.add(end, (net, "tm1", column_x(k)), TAPS[(name, "b", k)])
        sources += ends
        points.append(column_x(k))
    return network, sources, over_bar(network, net, points)


def m_path(net):
    network, sources, sinks, points = Network(), [], [], []
    jog = gap_low + JOG / 2
    for k in range(COLUMNS):
        if I_DEVICES[I_PLAN[k]][2] != net:
            continue
        middle = sum(m_track(net, k)) / 2
        emitters, upper = column(network, ("i", k), i_rows, "e", ARRAYS["i"]["vias"]["e"], gap_high)
        network.add(upper, ("g1", k), strip(gap_high - middle, BAND_WIDTH["e"], [M2, M3]))
        network.add(("g1", k), ("jog", k), strip(middle - jog, BAND_WIDTH["e"], [M2, M3])
                    + strip(COLLECTOR_BAND[0] - EMITTER_BAND[0], JOG, [M2]))
        collectors, lower = column(network, ("q", k), q_rows, "c", ARRAYS["q"]["vias"]["c"] + COLLECTOR_LINK, jog)
        network.add(("jog", k), lower, strip(0.1, BAND_WIDTH["c"], [M2]))
        network.add(("g1", k), (net, "m5", column_x(k)), TAPS[("m", k)])
        sources += emitters
        sinks += collectors
        points.append(column_x(k))
    left = sorted(x for x in points if x < 0)
    right = sorted(x for x in points if x > 0)
    for xs in (left, right):
        for a, b in zip(xs, xs[1:]):
            network.add((net, "m5", a), (net, "m5", b), strip(b - a, M_BAR, [M5]))
    rise = upper_high - lower_low
    if net == "m_p":
        crossing = (strip(CROSS - left[-1], M_BAR, [M5]) + strip(rise, RISER[1] - RISER[0], [M5])
                    + strip(right[0] - RISER[0], M_BAR, [M5]))
    else:
        crossing = (strip(-CROSS - left[-1], M_BAR, [M5]) + cuts(M_CROSS_CUTS[0], VIA_OHMS["Via4"])
                    + strip(2.2 + CROSS, rise, [M4]) + cuts(M_CROSS_CUTS[1], VIA_OHMS["Via4"])
                    + strip(right[0] - CROSS - 0.6, M_BAR, [M5]))
    network.add((net, "m5", left[-1]), (net, "m5", right[0]), crossing)
    return network, sources, sinks


def c_path(side):
    net = "c_p" if side < 0 else "c_n"
    network, sources, sinks, points = Network(), [], [], []
    middle = c_low + C_PLATE / 2
    for k in range(COLUMNS):
        if Q_DEVICES[Q_PLAN[k]][2] != net:
            continue
        emitters, upper = column(network, ("q", k), q_rows, "e", ARRAYS["q"]["vias"]["e"], middle)
        collectors, lower = column(network, ("if", k), if_rows, "c", ARRAYS["if"]["vias"]["c"] + COLLECTOR_LINK, middle)
        network.add(upper, ("plate", k), strip(0.5, BAND_WIDTH["e"], [M2]))
        network.add(lower, ("plate", k), strip(COLLECTOR_BAND[0] - EMITTER_BAND[1], C_PLATE, [M2]))
        sources += emitters
        sinks += collectors
        points.append(k)
    for left, right in zip(points, points[1:]):
        network.add(("plate", left), ("plate", right), strip(column_x(right) - column_x(left), C_PLATE, [M2]))
    return network, sources, sinks


def emitter_plate(network, side):
    """The IF emitters of one side on the plate over the degeneration resistor. Returns the
    device nodes, the nodes where the columns meet the plate and the resistor's terminal points."""
    emitter = "e_p" if side < 0 else "e_n"
    resistor = RESISTORS[side]
    top_y, bottom_y = resistor["plate"]
    height = top_y - bottom_y
    sheets = [M2, M3, M4]
    devices, entries = [], []
    x0, x1 = resistor["x"]
    share = (x1 - x0) / TERMINAL_POINTS
    terminals = [x0 + (j + 0.5) * share for j in range(TERMINAL_POINTS)]
    xs = list(terminals) + [-side * -(RUN[0] + RUN[1]) / 2]
    for k in range(COLUMNS):
        if IF_DEVICES[IF_PLAN[k]][2] != emitter:
            continue
        found, end = column(network, ("if", k), if_rows, "e", ARRAYS["if"]["vias"]["e"], top_y)
        network.add(end, ("plate", column_x(k)), strip(height / 2, PITCH_X, sheets))
        devices += found
        entries.append(("plate", column_x(k)))
        xs.append(column_x(k))
    xs = sorted(set(xs))
    for left, right in zip(xs, xs[1:]):
        network.add(("plate", left), ("plate", right), strip(right - left, height, sheets))
    sinks = []
    for j, x in enumerate(terminals):
        network.add(("plate", x), ("upper", j), resistor["emitter_cuts"] * TERMINAL_POINTS
                    + strip(height / 2, share, sheets) + strip(TERMINAL / 2, share, [M1]))
        sinks.append(("upper", j))
    return devices, entries, sinks


def d_path(side):
    """From the resistor's lower terminal through the stack to the bypass plates: the top
    plates of this side's column and, over the bridges, the bottom plates of the other."""
    network = Network()
    resistor = RESISTORS[side]
    x0, x1 = resistor["x"]
    share = (x1 - x0) / TERMINAL_POINTS
    sources = []
    plate_x = sorted((-GAP - BYPASS_SIDE + INSET, -GAP - INSET) if side < 0 else (GAP + INSET, GAP + BYPASS_SIDE - INSET))
    plate_w = plate_x[1] - plate_x[0]
    for j in range(TERMINAL_POINTS):
        x = x0 + (j + 0.5) * share
        network.add(("lower", j), ("stack", j), strip(D_STACK / 2, share, [M1]) + resistor["d_stack"] * TERMINAL_POINTS)
        if j:
            network.add(("stack", j - 1), ("stack", j), strip(share, D_STACK, [TM1]))
        if plate_x[0] <= x <= plate_x[1]:
            network.add(("stack", j), ("top", -1), strip(D_STACK / 2, share, [TM1]))
        sources.append(("lower", j))
    sinks = []
    y = resistor["lower"]
    for r in range(PER_COLUMN):
        centre = cap_top - BYPASS_SIDE / 2 - r * CAP_PITCH
        network.add(("top", r - 1), ("top", r), strip(y - centre, plate_w, [TM1]))
        y = centre
        sinks.append(("top", r))
        bridge = next(b for b in BRIDGES if b[0] == -side and b[1] == r)
        _, _, count, height = bridge
        network.add(("top", r), ("bridge", r), strip(GAP + INSET, height, [TM1]) + cuts(count, VIA_OHMS["TopVia1"])
                    + strip(GAP - 0.6, height, [M5]))
        network.add(("bridge", r), ("bottom", r), strip(BYPASS_SIDE / 2, BYPASS_SIDE, [M5]))
        if r:
            network.add(("bottom", r - 1), ("bottom", r), strip(CAP_PITCH, BYPASS_SIDE + 1.2, [M5]))
        sinks.append(("bottom", r))
    return network, sources, sinks


def sink_run(side):
    """DC path of one tail sink: its drain fingers, risers and buses, the drain run at the edge
    and the emitter plate to the IF columns."""
    emitter = "e_p" if side < 0 else "e_n"
    network = Network()
    devices, entries, _ = emitter_plate(network, side)
    run_x = side * (RUN[0] + RUN[1]) / 2
    run_w = RUN[1] - RUN[0]
    run_sheets = [M2, M3, M4, M5]
    run_points = [RESISTORS[side]["upper"]]
    sources = []
    buses = {}
    for n, drain in enumerate(TAILS[emitter]):
        low, high = drain["bus"]
        segments = 5
        pitch = FINGER_W / segments
        for i in range(segments):
            node = ("finger", n, i)
            network.add(("drain", n, i), node, cuts(drain["finger_cuts"] / segments, VIA_OHMS["Via1"]))
            sources.append(("drain", n, i))
            if i:
                network.add(("finger", n, i - 1), node, strip(pitch, SLICE_WIDTH, [M2]))
        riser = strip((low + high) / 2 - (drain["y0"] + FINGER_W - pitch / 2), SLICE_WIDTH, [M2])
        network.add(("finger", n, segments - 1), ("bus", low, drain["x"]), riser + drain["riser"])
        buses.setdefault(low, {"height": high - low, "xs": []})["xs"].append(drain["x"])
    for low, bus in buses.items():
        xs = sorted(set(bus["xs"] + [run_x]))
        for left, right in zip(xs, xs[1:]):
            network.add(("bus", low, left), ("bus", low, right), strip(right - left, bus["height"], [M4, M5]))
        network.add(("bus", low, run_x), ("run", low), strip(bus["height"] / 2, run_w, run_sheets))
        run_points.append(low)
    ys = sorted(set(run_points))
    for lower, upper in zip(ys, ys[1:]):
        network.add(("run", lower), ("run", upper), strip(upper - lower, run_w, run_sheets))
    network.add(("run", RESISTORS[side]["upper"]), ("plate", run_x), strip(1.0, run_w, run_sheets))
    return network.effective(sources, entries)


rows = []
for side, suffix in ((-1, "p"), (1, "n")):
    network = Network()
    devices, _, terminals = emitter_plate(network, side)
    emitter_side = network.effective(devices, terminals)
    network, sources, sinks = d_path(side)
    rows.append((f"e_{suffix}", "IF emitters to degeneration", emitter_side, None))
    rows.append((f"d_{suffix}", "degeneration to bypass", network.effective(sources, sinks), None))
    rows.append((f"e_{suffix} + d_{suffix}", "IF emitter path, one side", emitter_side + network.effective(sources, sinks), BUDGETS["e"]))
for net in ("out_p", "out_n"):
    network, sources, sinks = quad_output(net)
    rows.append((net, "I collectors to port", network.effective(sources, sinks), BUDGETS["out"]))
# The budgets hold with every Q device conducting. At one LO phase only one device of each Q
# pair does, and that figure is printed beside them.
for net, on in (("m_p", "xqq1"), ("m_n", "xqq3")):
    network, sources, sinks = m_path(net)
    rows.append((net, "I emitters to Q collectors", network.effective(sources, sinks), BUDGETS["m"]))
    phase = [node for node in sinks if Q_PLAN[node[0][1]] == on]
    rows.append((net, f"the same, {on} alone on", network.effective(sources, phase), None))
for side, on in ((-1, "xqq1"), (1, "xqq3")):
    network, sources, sinks = c_path(side)
    net = f"c_{'p' if side < 0 else 'n'}"
    rows.append((net, "Q emitters to IF collectors", network.effective(sources, sinks), BUDGETS["c"]))
    phase = [node for node in sources if Q_PLAN[node[0][1]] == on]
    rows.append((net, f"the same, {on} alone on", network.effective(phase, sinks), None))
for net in ("ilo_p", "ilo_n"):
    network, sources, sinks = quad_bases(net, "i", I_PLAN, I_DEVICES, i_rows)
    rows.append((net, "I bases to port", network.effective(sources, sinks), BUDGETS["ilo"]))
for net in ("qlo_p", "qlo_n"):
    network, sources, sinks = quad_bases(net, "q", Q_PLAN, Q_DEVICES, q_rows)
    rows.append((net, "Q bases to port", network.effective(sources, sinks), BUDGETS["qlo"]))

print("| path | from, to | wire ohm | budget ohm |")
print("|---|---|---|---|")
over = []
for net, what, ohm, budget in rows:
    print(f"| {net} | {what} | {ohm:.3f} | {'' if budget is None else f'{budget:.1f}'} |")
    if budget is not None and ohm > budget:
        over.append(f"{net} {ohm:.3f} ohm (budget {budget} ohm)")
print()
print("| tail sink | drain run ohm | drop at 6.69 mA, mV |")
print("|---|---|---|")
for side, net in ((-1, "e_p"), (1, "e_n")):
    ohm = sink_run(side)
    print(f"| {net} | {ohm:.3f} | {ohm * TAIL_CURRENT * 1e3:.2f} |")

# The tie reach of every part of the sink fingers and the space beside wide lines, which the
# kit's deck does not judge over every part (ostmix/layout_rules.py)
missed = layout_rules.misses(top)

if over or missed:
    if os.path.exists(OUTPUT):
        os.remove(OUTPUT)
    sys.exit("ostmix_core.py: " + "; ".join(([f"over budget: {'; '.join(over)}"] if over else []) + missed)
             + "; no GDS written")

os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)
