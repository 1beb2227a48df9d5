# kosa_sqdiv: translinear squarer/divider, drawn with the kit's PCells
import os

import klayout.db as db

try:
    ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
except NameError:
    ROOT = os.getcwd()
TECH = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech")

POLY, CONT, PSD, NWELL = (5, 0), (6, 0), (14, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
TOP_VIA, TOP_METAL = (125, 0), (126, 0)
TEXT = {1: (8, 25), 2: (10, 25), 3: (30, 25)}


# helpers, all coordinates in nm

def um(nm):
    return f"{nm / 1000:g}u"


def place(top, device, x, y, **params):
    pcell = top.layout().create_cell(device, "SG13_dev", params)
    top.insert(db.CellInstArray(pcell.cell_index(), db.Trans(x, y)))


def box(top, layer, x1, y1, x2, y2):
    top.shapes(top.layout().layer(*layer)).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via(top, level, x, y):
    """One via with a 290 nm pad on the metal below and above."""
    box(top, VIA[level], x - 95, y - 95, x + 95, y + 95)
    box(top, METAL[level], x - 145, y - 145, x + 145, y + 145)
    box(top, METAL[level + 1], x - 145, y - 145, x + 145, y + 145)


def stack(top, x, y):
    """Metal2 up to Metal5, with 400 nm pads on Metal3 and Metal4 for their minimum area."""
    for level in (2, 3, 4):
        via(top, level, x, y)
    for level in (3, 4):
        box(top, METAL[level], x - 200, y - 200, x + 200, y + 200)


def gate_contacts(top, x1, x2, y1, y2, middle, step=400):
    """Poly pad from y1 to y2 with a row of contacts along x1 to x2, centred on middle."""
    box(top, POLY, x1, y1, x2, y2)
    x = x1 + 120
    while x + 160 <= x2 - 70:
        box(top, CONT, x, middle - 80, x + 160, middle + 80)
        x += step


def label(top, level, name, x, y):
    top.shapes(top.layout().layer(*TEXT[level])).insert(db.Text(name, x, y))


# loop columns, dummies at both ends, A and B in common centroid

PITCH = 3400
COLUMNS = ["dummy", "A", "B", "B", "A", "dummy"]
TOP_Y = 1600
BAR = (1180, 1420)
TIE_Y = TOP_Y + 6500
PMOS_Y = -4200
SOURCE_Y = -9500
MIRROR_Y = -21000
MIRROR_PITCH = 1220
MIRROR_ROWS = ["dummy", "nd", "ns", "ns", "nd", "dummy"]
LEFT_SPINE = (-1800, -1500)
RIGHT_SPINE = (21000, 21300)
NFB_X = 34100
NFB_Y = -3450
B_Y = -1500
MILLER = (24700, -2200)
B_TAP_X = MILLER[0] - 300


def column(c):
    return c * PITCH


def draw_loop(top):
    """Mc and Md below, the cascodes Mcc and Mdc above, gates joined between the rows."""
    for c, branch in enumerate(COLUMNS):
        x = column(c)
        place(top, "nmos", x, 0, w="1u", l="2u", ng="1")
        place(top, "nmos", x + 1000, TOP_Y, w="6u", l="1u", ng="1")
        gate_contacts(top, x + 1340, x + 2340, 1100, 1500, 1300)

        if branch == "dummy":
            box(top, METAL[1], x + 70, BAR[0], x + 2610, BAR[1])
            for strip in (70, 2450):
                box(top, METAL[1], x + strip, 1000, x + strip + 160, BAR[0])
            for strip in (1070, 2450):
                box(top, METAL[1], x + strip, BAR[1], x + strip + 160, TOP_Y)
                box(top, METAL[1], x + strip, TOP_Y + 6000, x + strip + 160, TIE_Y + 300)
            continue

        # cascode drain of branch A is GN itself
        if branch == "A":
            box(top, METAL[1], x + 1070, BAR[1] - 10, x + 1230, TOP_Y)

        # jumper from the lower drain to the cascode source, on to its track
        track = TOP_Y + 1200 if branch == "A" else TOP_Y + 600
        via(top, 1, x + 2530, 800)
        via(top, 1, x + 2530, track)
        box(top, METAL[2], x + 2430, 800, x + 2630, track)

    # GN bar over every active column
    box(top, METAL[1], column(1) + 340, BAR[0], column(4) + 2340, BAR[1])
    label(top, 1, "GN", column(2) + 1700, (BAR[0] + BAR[1]) // 2)

    # GC and DC tracks over the cascodes, VCP above them
    for name, y, first, last in (("DC", TOP_Y + 600, 2, 3), ("GC", TOP_Y + 1200, 1, 4)):
        box(top, METAL[2], column(first) + 2385, y - 100, column(last) + 2675, y + 100)
        label(top, 2, name, column(2) + 3400, y)
    for c in (2, 3):
        via(top, 1, column(c) + 1150, TOP_Y + 2100)
    box(top, METAL[2], column(2) + 1005, TOP_Y + 2000, column(3) + 1295, TOP_Y + 2200)
    label(top, 2, "VCP", column(2) + 2400, TOP_Y + 2100)

    # substrate tie above the loop, VSS
    place(top, "ptap1", LEFT_SPINE[0], TIE_Y, w=um(RIGHT_SPINE[1] - LEFT_SPINE[0]), l="0.6u")
    label(top, 1, "VSS", column(3), TIE_Y + 300)


def draw_branches(top):
    """Ma and Mb under their columns, sources joined straight up to Mc and Md."""
    for c, branch in enumerate(COLUMNS):
        x = column(c)
        place(top, "pmos", x, PMOS_Y, w="1.5u", l="2u", ng="1")
        gate_contacts(top, x + 340, x + 2340, PMOS_Y - 490, PMOS_Y - 100, PMOS_Y - 335)
        if branch == "dummy":
            for strip in (70, 2450):
                box(top, METAL[1], x + strip, PMOS_Y - 220, x + strip + 160, PMOS_Y)
            continue
        box(top, METAL[1], x + 70, PMOS_Y + 1500, x + 230, 0)
        if branch == "A":
            box(top, METAL[1], x + 2450, PMOS_Y - 220, x + 2610, PMOS_Y)
            via(top, 1, x + 150, -800)
        else:
            via(top, 1, x + 150, B_Y)
            via(top, 1, x + 2530, NFB_Y)

    # gates, Ma drain and dummies on one VSS bar
    box(top, METAL[1], LEFT_SPINE[0], PMOS_Y - 470, RIGHT_SPINE[1], PMOS_Y - 210)

    # A and B tracks between the NMOS and the PMOS rows
    box(top, METAL[2], column(1) + 5, -900, column(4) + 295, -700)
    label(top, 2, "A", column(2) + 1700, -800)
    box(top, METAL[2], column(2) + 5, B_Y - 100, B_TAP_X + 145, B_Y + 100)
    label(top, 2, "B", column(3) + 1700, B_Y)

    # NFB from the Mb drains to the far side of the return mirror
    box(top, METAL[2], column(2) + 2385, NFB_Y - 100, NFB_X + 145, NFB_Y + 100)
    label(top, 2, "NFB", column(2) + 4000, NFB_Y)


SOURCES_X = [1000, 7000, 13000]


def draw_sources(top):
    """The three 100 nA node-B sources on VBP, VDD tie below them."""
    for x in SOURCES_X:
        place(top, "pmos", x, SOURCE_Y, w="8u", l="2u", ng="2")
        gate_contacts(top, x + 340, x + 2340, SOURCE_Y + 4100, SOURCE_Y + 4490, SOURCE_Y + 4335)
        gate_contacts(top, x + 2720, x + 4720, SOURCE_Y + 4100, SOURCE_Y + 4490, SOURCE_Y + 4335)
        for strip in (70, 4830):
            box(top, METAL[1], x + strip, SOURCE_Y - 700, x + strip + 160, SOURCE_Y)
        via(top, 1, x + 2530, SOURCE_Y + 2000)
    box(top, METAL[1], SOURCES_X[0] + 340, SOURCE_Y + 4210, SOURCES_X[-1] + 4720, SOURCE_Y + 4470)
    label(top, 1, "VBP", SOURCES_X[1] + 2530, SOURCE_Y + 4340)
    box(top, METAL[2], SOURCES_X[0] + 2385, SOURCE_Y + 1900, SOURCES_X[-1] + 2675, SOURCE_Y + 2100)

    # B riser along the column 2 source line
    box(top, METAL[2], column(2) + 50, SOURCE_Y + 2000, column(2) + 250, B_Y)

    place(top, "ntap1", 0, SOURCE_Y - 1600, w=um(column(5) + 2680), l="1u")
    label(top, 1, "VDD", SOURCES_X[1], SOURCE_Y - 1100)

    # one well and one p+ implant over both PMOS rows
    box(top, NWELL, -800, SOURCE_Y - 2000, column(5) + 3300, PMOS_Y + 2100)
    box(top, PSD, -180, SOURCE_Y - 300, column(5) + 2860, PMOS_Y + 1800)


def draw_regulator(top):
    """Mf beside the loop, drain on B, gate NG."""
    x, y = 22000, -2000
    place(top, "nmos", x, y, w="1u", l="1u", ng="1")
    gate_contacts(top, x + 340, x + 1340, y + 1100, y + 1490, y + 1335)
    box(top, METAL[1], x + 410, y + 1210, x + 1270, y + 1470)
    label(top, 1, "NG", x + 840, y + 1340)
    via(top, 1, x + 1530, B_Y)
    box(top, METAL[1], RIGHT_SPINE[0], y + 50, x + 230, y + 300)


def draw_miller(top):
    """XCc beside Mf, bottom plate on B, top plate on NFB."""
    x, y = MILLER
    place(top, "cmim", x, y, w="3.65u", l="3.65u")

    # bottom plate from the end of the B track
    stack(top, B_TAP_X, B_Y)

    # top plate drops onto the NFB track just below the cap
    drop = x + 1825
    box(top, TOP_METAL, drop - 820, NFB_Y - 820, drop + 820, y + 1100)
    box(top, TOP_VIA, drop - 210, NFB_Y - 210, drop + 210, NFB_Y + 210)
    box(top, METAL[5], drop - 310, NFB_Y - 310, drop + 310, NFB_Y + 310)
    stack(top, drop, NFB_Y)


def draw_mirror(top):
    """Iout return pair XMnd and XMns, one gate plate on IFB, dummies tied to it."""
    y0 = MIRROR_Y
    rows = len(MIRROR_ROWS)
    top_y = y0 + (rows - 1) * MIRROR_PITCH + 1000
    for row in range(rows):
        place(top, "nmos", 0, y0 + row * MIRROR_PITCH, w="1u", l="32u", ng="1")
    box(top, POLY, 340, y0 - 460, 32340, top_y + 460)

    # gate bars below and above, dummies joined to them
    for bar in ((y0 - 440, y0 - 180), (top_y + 180, top_y + 440)):
        x = 540
        while x + 160 <= 32140:
            box(top, CONT, x, bar[0] + 50, x + 160, bar[1] - 50)
            x += 2000
        box(top, METAL[1], 70, bar[0], 32610, bar[1])
    for strip in (70, 32450):
        box(top, METAL[1], strip, y0 - 180, strip + 160, y0)
        box(top, METAL[1], strip, top_y - 1000, strip + 160, top_y + 180)

    # sources to the VSS spine
    box(top, METAL[1], 70, y0 + MIRROR_PITCH, 230, y0 + 4 * MIRROR_PITCH + 1000)
    box(top, METAL[1], LEFT_SPINE[0], y0 + 3000, 230, y0 + 3300)

    # drains, IFB on the diode rows, NFB on the middle pair
    box(top, METAL[1], 32450, y0 + 2 * MIRROR_PITCH + 1000, 32610, y0 + 3 * MIRROR_PITCH)
    box(top, METAL[1], 32450, y0 + 3400, NFB_X + 145, y0 + 3700)
    via(top, 1, NFB_X, y0 + 3550)
    box(top, METAL[2], NFB_X - 100, y0 + 3550, NFB_X + 100, NFB_Y)
    for y in (y0 - 310, y0 + MIRROR_PITCH + 500, y0 + 4 * MIRROR_PITCH + 500, top_y + 310):
        via(top, 1, 32530, y)
    box(top, METAL[2], 32430, y0 - 310, 32630, top_y + 310)
    label(top, 2, "IFB", 32530, y0 + 2500)

    # substrate tie between the well and the mirror
    place(top, "ptap1", LEFT_SPINE[0], top_y + 1100, w=um(33500 - LEFT_SPINE[0]), l="0.5u")
    return top_y + 1100


def draw_spines(top, low):
    """VSS spines on both sides, from the upper tie down to the lower one."""
    for x1, x2 in (LEFT_SPINE, RIGHT_SPINE):
        box(top, METAL[1], x1, low + 80, x2, TIE_Y + 300)
    box(top, METAL[1], LEFT_SPINE[0], MIRROR_Y + 3000, LEFT_SPINE[1], low + 80)


def draw_unused(top):
    """VBN reaches the cell as a port but feeds no device here."""
    box(top, METAL[1], 24000, 4200, 24600, 4800)
    label(top, 1, "VBN", 24300, 4500)


def build():
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell("kosa_sqdiv")

    draw_loop(top)
    draw_branches(top)
    draw_sources(top)
    draw_regulator(top)
    draw_miller(top)
    low = draw_mirror(top)
    draw_spines(top, low)
    draw_unused(top)

    os.makedirs(os.path.join(ROOT, "build", "gds"), exist_ok=True)
    gds = os.path.join(ROOT, "build", "gds", "kosa_sqdiv.gds")
    layout.write(gds)
    return gds


def picture(gds, png):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(TECH, "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    box = view.active_cellview().cell.dbbox()
    width = 400
    view.save_image(png, width, int(width * box.height() / box.width()))


if __name__ == "__main__" or True:
    gds = build()
    picture(gds, os.path.join(ROOT, "doc", "kosa_sqdiv_layout.png"))
