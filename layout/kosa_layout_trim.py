# kosa_trim: output mirror with its 5-bit trim, drawn with the kit's PCells
import os

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TECH = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech")

POLY, CONT, PSD, NWELL = (5, 0), (6, 0), (14, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0)}
VIA = {1: (19, 0), 2: (29, 0)}
TEXT = {1: (8, 25), 2: (10, 25)}


# helpers, all coordinates in nm

def um(nm):
    return f"{nm / 1000:g}u"


def place(top, device, x, y, **params):
    pcell = top.layout().create_cell(device, "SG13_dev", params)
    top.insert(db.CellInstArray(pcell.cell_index(), db.Trans(x, y)))


def box(top, layer, x1, y1, x2, y2):
    top.shapes(top.layout().layer(*layer)).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via(top, level, x, y):
    box(top, VIA[level], x - 95, y - 95, x + 95, y + 95)


def label(top, level, name, x, y):
    top.shapes(top.layout().layer(*TEXT[level])).insert(db.Text(name, x, y))


# unit array geometry

PITCH = 720
ROWS = 117
CENTRE = ROWS // 2
UNIT_W, UNIT_L = 500, 12000
POLY_X = (340, 12340)
S_PAD, D_PAD = (70, 230), (12450, 12610)
BOTTOM, TOP = -370, (ROWS - 1) * PITCH + UNIT_W + 370

TRACK = {"TO": 12900, "D4": 13400, "D3": 13900, "D2": 14400, "D1": 14900, "D0": 15400}
RING_LEFT, RING_RIGHT = -1600, 15900
RING_BOTTOM, RING_TOP = BOTTOM - 1530, TOP + 1500

BLOCK_X = 17500
ROW_PITCH = 2400
SLOT_BITS = [3, 1, 0, 2, 4]
SWITCH_W = [300, 300, 300, 500, 1000]


def groups():
    """Group of each array row: pairs mirrored about the centre, each group spread along the column."""
    pairs = {"D4": 8, "D3": 4, "D2": 2, "D1": 1}
    free = list(range(1, CENTRE))
    chosen = {}
    for name, count in pairs.items():
        for index in range(count):
            ideal = (index + 0.5) * (CENTRE - 1) / count + 0.5
            slot = min(free, key=lambda k: (abs(k - ideal), k))
            free.remove(slot)
            chosen[slot] = name
    rows = {CENTRE: "D0"}
    for k in range(1, CENTRE):
        rows[CENTRE - k] = rows[CENTRE + k] = chosen.get(k, "TO")
    return rows


def draw_array(top):
    rows = groups()

    for row in range(ROWS):
        place(top, "pmos", 0, row * PITCH, w=um(UNIT_W), l=um(UNIT_L), ng="1")

    # one gate plate for every unit and both dummies
    box(top, POLY, POLY_X[0], BOTTOM, POLY_X[1], TOP)
    box(top, PSD, -180, BOTTOM - 30, 12860, TOP + 30)

    # gate contacts, dummies tied to VCP at both ends
    for y1, y2, pad in ((-300, -140, (-350, 0)), (TOP - 230, TOP - 70, (TOP - 370, TOP - 20))):
        for x in range(440, POLY_X[1] - 230, 340):
            box(top, CONT, x, y1, x + 160, y2)
        box(top, METAL[1], S_PAD[0], y1 - 50, D_PAD[1], y2 + 50)
        box(top, METAL[1], S_PAD[0], pad[0], S_PAD[1], pad[1])
        box(top, METAL[1], D_PAD[0], pad[0], D_PAD[1], pad[1])
    label(top, 1, "VCP", 6000, -220)

    # sources to the left tie strip
    box(top, METAL[1], RING_LEFT + 80, PITCH, S_PAD[1], (ROWS - 2) * PITCH + UNIT_W)

    # drains to their tracks
    span = {}
    for row in range(1, ROWS - 1):
        name, y = rows[row], row * PITCH
        x = TRACK[name]
        box(top, METAL[1], D_PAD[0], y + 120, x + 150, y + 380)
        via(top, 1, x, y + 250)
        span.setdefault(name, []).append(y + 250)
    return span


def draw_ring(top):
    width = RING_RIGHT + 1000 - RING_LEFT
    height = RING_TOP - RING_BOTTOM - 2600
    place(top, "ntap1", RING_LEFT, RING_BOTTOM, w=um(width), l="1u")
    place(top, "ntap1", RING_LEFT, RING_TOP - 1000, w=um(width), l="1u")
    place(top, "ntap1", RING_LEFT, RING_BOTTOM + 1300, w="1u", l=um(height))
    place(top, "ntap1", RING_RIGHT, RING_BOTTOM + 1300, w="1u", l=um(height))

    # corners
    for x in (RING_LEFT, RING_RIGHT):
        box(top, METAL[1], x + 80, RING_BOTTOM + 180, x + 920, RING_BOTTOM + 1700)
        box(top, METAL[1], x + 80, RING_TOP - 1700, x + 920, RING_TOP - 180)
    label(top, 1, "VDD", RING_LEFT + 500, 20000)


def draw_slot(top, bit, y):
    x = BLOCK_X
    place(top, "pmos", x, y, w=um(SWITCH_W[bit]), l="0.13u", ng="1")
    place(top, "pmos", x + 1100, y, w="0.3u", l="0.13u", ng="1")
    place(top, "pmos", x + 2400, y, w="0.3u", l="0.13u", ng="1")
    place(top, "nmos", x + 3900, y, w="0.3u", l="0.13u", ng="1")

    # gate pads, TB below the steering switch, T above the others
    box(top, POLY, x + 255, y - 460, x + 555, y - 160)
    box(top, CONT, x + 325, y - 390, x + 485, y - 230)
    for gate in (1505, 2805, 4305):
        box(top, POLY, x + gate - 150, y + 460, x + gate + 150, y + 760)
        box(top, CONT, x + gate - 80, y + 530, x + gate + 80, y + 690)
    box(top, METAL[1], x + 1375, y + 480, x + 4435, y + 740)
    label(top, 1, f"T{bit}", x + 3500, y + 610)

    # inverter output to the steering gate
    box(top, METAL[1], x + 2980, y, x + 4130, y + 300)
    box(top, METAL[1], x + 2980, y - 440, x + 3140, y)
    box(top, METAL[1], x + 275, y - 440, x + 3140, y - 180)

    # shared drain, then up to the bit's track
    box(top, METAL[1], x + 580, y, x + 1330, y + 300)
    via(top, 1, x + 955, y + 150)
    box(top, METAL[2], x + 750, y - 30, x + 1160, y + 330)
    via(top, 2, x + 955, y + 150)
    track = TRACK[f"D{bit}"]
    box(top, METAL[3], track - 150, y + 20, x + 1110, y + 280)
    via(top, 2, track, y + 150)

    # steered current to TO
    box(top, METAL[1], x, y, x + 300, y + 300)
    via(top, 1, x + 150, y + 150)
    box(top, METAL[2], x + 20, y, x + 280, y + 800)
    via(top, 2, x + 150, y + 650)
    box(top, METAL[3], TRACK["TO"] - 150, y + 520, x + 310, y + 780)
    via(top, 2, TRACK["TO"], y + 650)

    # dump to the VSS rail, inverter source to the VDD rail and the tie
    box(top, METAL[1], x + 1610, y, x + 1910, y + 300)
    via(top, 1, x + 1760, y + 150)
    box(top, METAL[1], x + 2400, y, x + 2700, y + 300)
    via(top, 1, x + 2550, y + 150)
    box(top, METAL[1], x + 4480, y, x + 5530, y + 300)
    return [y + 150, y + 650]


def draw_switches(top):
    x = BLOCK_X
    base = [CENTRE * PITCH + (slot - 2) * ROW_PITCH for slot in range(len(SLOT_BITS))]
    reach = {}
    for slot, bit in enumerate(SLOT_BITS):
        dk, to = draw_slot(top, bit, base[slot])
        reach[f"D{bit}"] = [dk]
        reach.setdefault("TO", []).append(to)

    low, high = base[0] - 920, base[-1] + 1860
    box(top, METAL[2], x + 1630, low + 260, x + 1890, high + 20)
    via(top, 1, x + 1760, high - 130)
    box(top, METAL[1], x + 1600, high - 260, x + 5530, high)
    box(top, METAL[2], x + 2420, low - 20, x + 2680, high - 260)
    via(top, 1, x + 2550, low + 130)
    box(top, METAL[1], RING_RIGHT + 80, low, x + 2710, low + 260)

    place(top, "ptap1", x + 5200, low - 180, w="0.5u", l=um(high - low + 360))
    label(top, 1, "VSS", x + 5450, base[2] + 1200)
    box(top, NWELL, RING_RIGHT, low - 300, x + 3520, high + 300)
    for y in base:
        box(top, PSD, x - 180, y - 300, x + 3390, y + 600)
    return reach


def draw_tracks(top, span, reach):
    for name, x in TRACK.items():
        ys = span[name] + reach[name]
        box(top, METAL[2], x - 120, min(ys) - 400, x + 120, max(ys) + 400)
    label(top, 2, "TO", TRACK["TO"], CENTRE * PITCH + 250)


def build():
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell("kosa_trim")

    span = draw_array(top)
    draw_ring(top)
    reach = draw_switches(top)
    draw_tracks(top, span, reach)
    box(top, NWELL, RING_LEFT - 240, RING_BOTTOM - 240, RING_RIGHT + 1240, RING_TOP + 240)

    os.makedirs(os.path.join(ROOT, "build", "gds"), exist_ok=True)
    gds = os.path.join(ROOT, "build", "gds", "kosa_trim.gds")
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
    extent = view.active_cellview().cell.dbbox()
    width = 320
    view.save_image(png, width, int(width * extent.height() / extent.width()))


if __name__ == "__main__":
    gds = build()
    picture(gds, os.path.join(ROOT, "doc", "kosa_trim_layout.png"))
