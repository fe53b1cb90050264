"""Three of the kit's layout rules, checked over every part of a drawn cell as the rule text
states them (the kit's design rules, sections 5.16 Metal1, 5.17 Metaln and 7.2 Latch-up).

The kit's KLayout deck, run with its full rule set, passes both kinds of miss this module finds:
it applies LU.b to whole active shapes, so a 70 um finger with one end beside a tie passes
however far its other end lies, and its M1.e and Mn.e report nothing for two wide lines side by
side over 3 um, 0.21 um apart on Metal1 and 0.225 um apart on Metal2 and Metal4. The layout
script calls misses() on the core it has drawn, and writes no GDS if there is one.

    LU.b  every part of N+ active outside NWell lies within 20 um of a substrate tie (p+ active
          outside NWell); reach grows in 0.5 um octagon steps, as the deck grows it
    M1.e  Metal1 lines of which one is wider than 0.3 um keep 0.22 um apart where they run side
          by side for more than 1.0 um
    Mn.e  the same on Metal2 to Metal5, with 0.39 um and 0.24 um
"""
import klayout.db as db

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METALS = {"M1": (8, 0), "M2": (10, 0), "M3": (30, 0), "M4": (50, 0), "M5": (67, 0)}

TIE_REACH = 20.0
REACH_STEP = 0.5
# (wider than, space, run) in um
WIDE_SPACE = {"M1": (0.3, 0.22, 1.0), "M2": (0.39, 0.24, 1.0), "M3": (0.39, 0.24, 1.0),
              "M4": (0.39, 0.24, 1.0), "M5": (0.39, 0.24, 1.0)}


def _region(cell, layer):
    layout = cell.layout()
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def _um(layout, value):
    return int(round(value / layout.dbu))


def beyond_ties(cell):
    """Parts of N+ active outside NWell farther than TIE_REACH from every substrate tie."""
    layout = cell.layout()
    activ, psd, nwell = (_region(cell, layer) for layer in (ACTIV, PSD, NWELL))
    ties = (activ & psd) - nwell
    n_active = (activ - psd) - nwell
    reach = ties
    for _ in range(int(round(TIE_REACH / REACH_STEP))):
        reach = reach.sized(_um(layout, REACH_STEP), 1)
    return n_active - reach


def close_beside_wide(cell, metal):
    """Edge pairs closer than the rule's space over more than its run, one edge on a wide line."""
    layout = cell.layout()
    wider, space, run = WIDE_SPACE[metal]
    lines = _region(cell, METALS[metal])
    half = _um(layout, wider / 2)
    wide_edges = lines.sized(-half).sized(half).edges()
    pairs = lines.space_check(_um(layout, space), False, db.Metrics.Projection, None, _um(layout, run) + 1, None)
    found = db.EdgePairs()
    for pair in pairs.each():
        if any((db.Edges([edge]) & wide_edges).length() > 0 for edge in (pair.first, pair.second)):
            found.insert(pair)
    return found


def misses(cell):
    """One line a rule with misses: the rule, their count and up to three places in um."""
    lines = []

    def place(box):
        centre = box.center()
        return f"({centre.x * cell.layout().dbu:g}, {centre.y * cell.layout().dbu:g})"

    far = beyond_ties(cell)
    if not far.is_empty():
        places = [place(polygon.bbox()) for polygon in far.each()]
        lines.append(f"LU.b: {len(places)} parts of N+ active beyond {TIE_REACH:g} um of a tie at {', '.join(places[:3])}")
    for metal in METALS:
        pairs = close_beside_wide(cell, metal)
        if not pairs.is_empty():
            places = [place(pair.bbox()) for pair in pairs.each()]
            wider, space, _ = WIDE_SPACE[metal]
            name = "M1.e" if metal == "M1" else f"M{metal[1]}.e (Mn.e)"
            lines.append(f"{name}: {len(places)} spaces under {space:g} um beside a line wider than {wider:g} um "
                         f"at {', '.join(places[:3])}")
    return lines
