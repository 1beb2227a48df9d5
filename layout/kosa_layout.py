# Block layouts of kosa_trim, kosa_lpf and kosa_sqdiv, drawn with the kit's PCells
import os
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

POLY, CONT, PSD, NWELL = (5, 0), (6, 0), (14, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
TOP_VIA, TOP_METAL = (125, 0), (126, 0)
TEXT = {1: (8, 25), 2: (10, 25), 3: (30, 25)}


def fail(message):
    # Print the message and exit with a number, because klayout exits 0 on sys.exit with a string.
    print(f"kosa_layout: {message}", file=sys.stderr)
    sys.exit(1)


# helpers, all coordinates in nm

def um(nm):
    return f"{nm / 1000:g}u"


def place(top, device, x, y, **params):
    pcell = top.layout().create_cell(device, "SG13_dev", params)
    if pcell is None:
        fail(f"no PCell {device} in SG13_dev")
    top.insert(db.CellInstArray(pcell.cell_index(), db.Trans(x, y)))


def box(top, layer, x1, y1, x2, y2):
    top.shapes(top.layout().layer(*layer)).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def cut(top, level, x, y):
    box(top, VIA[level], x - 95, y - 95, x + 95, y + 95)


def via(top, level, x, y):
    """One via with a 290 nm pad on the metal below and above."""
    cut(top, level, x, y)
    box(top, METAL[level], x - 145, y - 145, x + 145, y + 145)
    box(top, METAL[level + 1], x - 145, y - 145, x + 145, y + 145)


def stack(top, x, y):
    """Metal2 up to Metal5, with 400 nm pads on Metal3 and Metal4 for their minimum area."""
    for level in (2, 3, 4):
        via(top, level, x, y)
    for level in (3, 4):
        box(top, METAL[level], x - 200, y - 200, x + 200, y + 200)


def contact(top, x, y):
    """One contact with its Metal1 pad; the poly or diffusion under it is drawn apart."""
    box(top, CONT, x - 80, y - 80, x + 80, y + 80)
    box(top, METAL[1], x - 80, y - 130, x + 80, y + 130)


def gate_contacts(top, x1, x2, y1, y2, middle, step=400):
    """Poly pad from y1 to y2 with a row of contacts along x1 to x2, centred on middle."""
    box(top, POLY, x1, y1, x2, y2)
    x = x1 + 120
    while x + 160 <= x2 - 70:
        box(top, CONT, x, middle - 80, x + 160, middle + 80)
        x += step


def label(top, level, name, x, y):
    top.shapes(top.layout().layer(*TEXT[level])).insert(db.Text(name, x, y))


# kosa_trim, output mirror with its 5-bit trim

TRIM_PITCH = 720
TRIM_ROWS = 117
TRIM_CENTRE = TRIM_ROWS // 2
TRIM_UNIT_W, TRIM_UNIT_L = 500, 12000
TRIM_POLY_X = (340, 12340)
TRIM_S_PAD, TRIM_D_PAD = (70, 230), (12450, 12610)
TRIM_BOTTOM, TRIM_TOP = -370, (TRIM_ROWS - 1) * TRIM_PITCH + TRIM_UNIT_W + 370

TRIM_TRACK = {"TO": 12900, "D4": 13400, "D3": 13900, "D2": 14400, "D1": 14900, "D0": 15400}
RING_LEFT, RING_RIGHT = -1600, 15900
RING_BOTTOM, RING_TOP = TRIM_BOTTOM - 1530, TRIM_TOP + 1500

SWITCH_X = 17500
SWITCH_PITCH = 2400
SLOT_BITS = [3, 1, 0, 2, 4]
SWITCH_W = [300, 300, 300, 500, 1000]


def trim_groups():
    """Group of each array row: pairs mirrored about the centre, each group spread along the column."""
    pairs = {"D4": 8, "D3": 4, "D2": 2, "D1": 1}
    free = list(range(1, TRIM_CENTRE))
    chosen = {}
    for name, count in pairs.items():
        for index in range(count):
            ideal = (index + 0.5) * (TRIM_CENTRE - 1) / count + 0.5
            slot = min(free, key=lambda k: (abs(k - ideal), k))
            free.remove(slot)
            chosen[slot] = name
    rows = {TRIM_CENTRE: "D0"}
    for k in range(1, TRIM_CENTRE):
        rows[TRIM_CENTRE - k] = rows[TRIM_CENTRE + k] = chosen.get(k, "TO")
    return rows


def trim_array(top):
    rows = trim_groups()

    for row in range(TRIM_ROWS):
        place(top, "pmos", 0, row * TRIM_PITCH, w=um(TRIM_UNIT_W), l=um(TRIM_UNIT_L), ng="1")

    # one gate plate for every unit and both dummies
    box(top, POLY, TRIM_POLY_X[0], TRIM_BOTTOM, TRIM_POLY_X[1], TRIM_TOP)
    box(top, PSD, -180, TRIM_BOTTOM - 30, 12860, TRIM_TOP + 30)

    # gate contacts, dummies tied to VCP at both ends
    for y1, y2, pad in ((-300, -140, (-350, 0)), (TRIM_TOP - 230, TRIM_TOP - 70, (TRIM_TOP - 370, TRIM_TOP - 20))):
        for x in range(440, TRIM_POLY_X[1] - 230, 340):
            box(top, CONT, x, y1, x + 160, y2)
        box(top, METAL[1], TRIM_S_PAD[0], y1 - 50, TRIM_D_PAD[1], y2 + 50)
        box(top, METAL[1], TRIM_S_PAD[0], pad[0], TRIM_S_PAD[1], pad[1])
        box(top, METAL[1], TRIM_D_PAD[0], pad[0], TRIM_D_PAD[1], pad[1])
    label(top, 1, "VCP", 6000, -220)

    # sources to the left tie strip
    box(top, METAL[1], RING_LEFT + 80, TRIM_PITCH, TRIM_S_PAD[1], (TRIM_ROWS - 2) * TRIM_PITCH + TRIM_UNIT_W)

    # drains to their tracks
    span = {}
    for row in range(1, TRIM_ROWS - 1):
        name, y = rows[row], row * TRIM_PITCH
        x = TRIM_TRACK[name]
        box(top, METAL[1], TRIM_D_PAD[0], y + 120, x + 150, y + 380)
        cut(top, 1, x, y + 250)
        span.setdefault(name, []).append(y + 250)
    return span


def trim_ring(top):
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


def trim_slot(top, bit, y):
    x = SWITCH_X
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
    cut(top, 1, x + 955, y + 150)
    box(top, METAL[2], x + 750, y - 30, x + 1160, y + 330)
    cut(top, 2, x + 955, y + 150)
    track = TRIM_TRACK[f"D{bit}"]
    box(top, METAL[3], track - 150, y + 20, x + 1110, y + 280)
    cut(top, 2, track, y + 150)

    # steered current to TO
    box(top, METAL[1], x, y, x + 300, y + 300)
    cut(top, 1, x + 150, y + 150)
    box(top, METAL[2], x + 20, y, x + 280, y + 800)
    cut(top, 2, x + 150, y + 650)
    box(top, METAL[3], TRIM_TRACK["TO"] - 150, y + 520, x + 310, y + 780)
    cut(top, 2, TRIM_TRACK["TO"], y + 650)

    # dump to the VSS rail, inverter source to the VDD rail and the tie
    box(top, METAL[1], x + 1610, y, x + 1910, y + 300)
    cut(top, 1, x + 1760, y + 150)
    box(top, METAL[1], x + 2400, y, x + 2700, y + 300)
    cut(top, 1, x + 2550, y + 150)
    box(top, METAL[1], x + 4480, y, x + 5530, y + 300)
    return [y + 150, y + 650]


def trim_switches(top):
    x = SWITCH_X
    base = [TRIM_CENTRE * TRIM_PITCH + (slot - 2) * SWITCH_PITCH for slot in range(len(SLOT_BITS))]
    reach = {}
    for slot, bit in enumerate(SLOT_BITS):
        dk, to = trim_slot(top, bit, base[slot])
        reach[f"D{bit}"] = [dk]
        reach.setdefault("TO", []).append(to)

    low, high = base[0] - 920, base[-1] + 1860
    box(top, METAL[2], x + 1630, low + 260, x + 1890, high + 20)
    cut(top, 1, x + 1760, high - 130)
    box(top, METAL[1], x + 1600, high - 260, x + 5530, high)
    box(top, METAL[2], x + 2420, low - 20, x + 2680, high - 260)
    cut(top, 1, x + 2550, low + 130)
    box(top, METAL[1], RING_RIGHT + 80, low, x + 2710, low + 260)

    place(top, "ptap1", x + 5200, low - 180, w="0.5u", l=um(high - low + 360))
    label(top, 1, "VSS", x + 5450, base[2] + 1200)
    box(top, NWELL, RING_RIGHT, low - 300, x + 3520, high + 300)
    for y in base:
        box(top, PSD, x - 180, y - 300, x + 3390, y + 600)
    return reach


def trim_tracks(top, span, reach):
    for name, x in TRIM_TRACK.items():
        ys = span[name] + reach[name]
        box(top, METAL[2], x - 120, min(ys) - 400, x + 120, max(ys) + 400)
    label(top, 2, "TO", TRIM_TRACK["TO"], TRIM_CENTRE * TRIM_PITCH + 250)


def draw_trim(top):
    span = trim_array(top)
    trim_ring(top)
    reach = trim_switches(top)
    trim_tracks(top, span, reach)
    box(top, NWELL, RING_LEFT - 240, RING_BOTTOM - 240, RING_RIGHT + 1240, RING_TOP + 240)


# kosa_lpf, log device and its copies on VCP, start-up injector
# Every row holds A B C B A in two-finger units (A the log device, B the copy to
# IFB, C the sense copy) between two dummy fingers, so all three centroids coincide.

LPF_PITCH = 12380
LPF_UNITS = "ABCBA"
LPF_COLUMNS = 2 * len(LPF_UNITS) + 3
LPF_ROWS = 25
LPF_WIDTH = (LPF_COLUMNS - 1) * LPF_PITCH + 300
LPF_DRAINS = {"A": "VCP", "B": "IFB", "C": "SN"}
LPF_OUTER = (0, LPF_COLUMNS - 1)
LPF_TRACKS = {"IFB": 200, "VDD": 700, "SN": 1200}
LPF_TRUNKS = {"IFB": LPF_WIDTH + 780, "SN": LPF_WIDTH + 1580}
LPF_GAPS = {"tracks": 1400, "bar": 620, "tap": 3200}
LPF_MIDDLE_TAP = 11

INJ_X, INJ_Y = 83900, -4000
VCP_X, J1_X, J2_X = INJ_X + 150, INJ_X + 1530, INJ_X + 2910
SN_RAIL = -5000
SENSE_X, SENSE_Y = 28280, -7000
SENSE_STEP = 49200
LPF_TIE_Y = -8800
SINK_X, SINK_Y = 38280, -21600
VBN_X = 29800


def lpf_column_x(j):
    return 150 + LPF_PITCH * j


def lpf_column_net(j):
    if j in LPF_OUTER or j % 2 == 1:
        return "VDD"
    return LPF_DRAINS[LPF_UNITS[j // 2 - 1]]


LPF_VCP_COLUMNS = [j for j in range(LPF_COLUMNS) if lpf_column_net(j) == "VCP"]


def lpf_column(top, j, y1, y2):
    box(top, METAL[1], lpf_column_x(j) - 80, y1, lpf_column_x(j) + 80, y2)


def lpf_row_positions():
    gaps = ["tap" if r == LPF_MIDDLE_TAP else "tracks" if r % 2 == 0 else "bar" for r in range(LPF_ROWS - 1)]
    rows = [0]
    for gap in gaps:
        rows.append(rows[-1] + 500 + LPF_GAPS[gap])
    return rows, gaps


def lpf_row(top, y):
    place(top, "pmos", 0, y, w="0.5u", l="12u", ng="1")
    for unit in range(len(LPF_UNITS)):
        place(top, "pmos", LPF_PITCH * (1 + 2 * unit), y, w="1u", l="12u", ng="2")
    place(top, "pmos", LPF_PITCH * (LPF_COLUMNS - 2), y, w="0.5u", l="12u", ng="1")


def lpf_gate_strap(top, edge, direction, far=250):
    """Short poly bridges over the source and drain gaps join the working fingers, and pads
    carry the contacts to VCP and, on the dummies, to VDD. Each bridge laps 300 nm onto both
    fingers, because a joint at the finger edge alone is narrower than the minimum poly width."""
    pad = max(far, 460)

    def poly(x1, x2, reach):
        box(top, POLY, x1, edge + direction * 70, x2, edge + direction * reach)

    for j in range(2, LPF_COLUMNS - 2):
        poly(LPF_PITCH * (j - 1) + 12040, LPF_PITCH * j + 640, pad if j in LPF_VCP_COLUMNS else far)
    poly(0, 500, pad)
    poly(LPF_WIDTH - 500, LPF_WIDTH, pad)
    for j in LPF_VCP_COLUMNS + list(LPF_OUTER):
        contact(top, lpf_column_x(j), edge + direction * 310)


def lpf_track_zone(top, bottom, shared):
    """Three Metal2 tracks above a row; the columns of both rows of a pair run through."""
    for net, offset in LPF_TRACKS.items():
        y = bottom + offset
        left = min(lpf_column_x(j) for j in range(LPF_COLUMNS) if lpf_column_net(j) == net) - 250
        right = LPF_TRUNKS[net] + 250 if net in LPF_TRUNKS else LPF_WIDTH
        box(top, METAL[2], left, y - 145, right, y + 145)
        if net in LPF_TRUNKS:
            via(top, 2, LPF_TRUNKS[net], y)
    for j in range(LPF_COLUMNS):
        net = lpf_column_net(j)
        if shared:
            lpf_column(top, j, bottom - 250, bottom + LPF_GAPS["tracks"] + 250)
        elif net in LPF_TRACKS:
            lpf_column(top, j, bottom - 250, bottom + LPF_TRACKS[net])
        if net in LPF_TRACKS:
            via(top, 1, lpf_column_x(j), bottom + LPF_TRACKS[net])


def lpf_tap_strip(top, y):
    place(top, "ntap1", 0, y, w=um(LPF_WIDTH), l="1u")
    box(top, METAL[1], 70, y + 30, 500, y + 970)
    box(top, METAL[1], LPF_WIDTH - 500, y + 30, LPF_WIDTH - 70, y + 970)


def lpf_array(top):
    rows, gaps = lpf_row_positions()
    for y in rows:
        lpf_row(top, y)

    for r, gap in enumerate(gaps):
        above, below = rows[r] + 500, rows[r + 1]
        if gap == "tracks":
            lpf_track_zone(top, above, True)
        elif gap == "bar":
            lpf_gate_strap(top, above, +1, LPF_GAPS["bar"] - 70)
            for j in LPF_VCP_COLUMNS + list(LPF_OUTER):
                lpf_column(top, j, rows[r] + 250, rows[r + 1] + 250)
        else:
            # ntap strip between the two halves, VCP carried over it on Metal2
            lpf_gate_strap(top, above, +1)
            lpf_gate_strap(top, below, -1)
            lpf_tap_strip(top, above + 1100)
            for j in LPF_OUTER:
                lpf_column(top, j, rows[r] + 250, rows[r + 1] + 250)
            for j in LPF_VCP_COLUMNS:
                x = lpf_column_x(j)
                lpf_column(top, j, rows[r] + 250, above + 700)
                lpf_column(top, j, below - 700, rows[r + 1] + 250)
                via(top, 1, x, above + 700)
                via(top, 1, x, below - 700)
                box(top, METAL[2], x - 145, above + 700, x + 145, below - 700)

    # bottom edge, under row 0
    lpf_gate_strap(top, 0, -1)
    lpf_tap_strip(top, -2100)
    for j in LPF_VCP_COLUMNS:
        lpf_column(top, j, -440, 250)
    for j in LPF_OUTER:
        lpf_column(top, j, -1500, 250)

    # top edge, tracks for the last row alone
    last = rows[-1] + 500
    lpf_track_zone(top, last, False)
    lpf_tap_strip(top, last + 1700)
    for j in LPF_OUTER:
        lpf_column(top, j, rows[-1] + 250, last + 2000)

    # one well over the array, pSD over each half
    box(top, NWELL, -600, -2450, LPF_WIDTH + 600, last + 2950)
    box(top, PSD, -180, -300, LPF_WIDTH + 180, rows[LPF_MIDDLE_TAP] + 800)
    box(top, PSD, -180, rows[LPF_MIDDLE_TAP + 1] - 300, LPF_WIDTH + 180, rows[-1] + 800)

    # IFB and SN trunks at the right
    zones = [rows[r] + 500 for r, gap in enumerate(gaps) if gap == "tracks"] + [last]
    ifb = LPF_TRUNKS["IFB"]
    ifb_y = LPF_TRACKS["IFB"]
    box(top, METAL[3], ifb - 150, zones[0] + ifb_y - 145, ifb + 150, zones[-1] + ifb_y + 145)
    label(top, 3, "IFB", ifb, zones[0] + ifb_y)
    sn = LPF_TRUNKS["SN"]
    box(top, METAL[3], sn - 150, SN_RAIL - 145, sn + 150, zones[-1] + LPF_TRACKS["SN"] + 145)
    label(top, 1, "VDD", 10000, -1600)


def lpf_injector(top):
    """XMj1 and XMj2 share J1, with VCP brought down from a gate pad under row 0."""
    place(top, "pmos", INJ_X, INJ_Y, w="0.5u", l="1u", ng="1")
    place(top, "pmos", INJ_X + 1380, INJ_Y, w="0.5u", l="1u", ng="1")
    box(top, NWELL, INJ_X - 600, INJ_Y - 800, INJ_X + 3900, -2300)

    # VCP
    box(top, POLY, VCP_X - 150, -460, VCP_X + 150, -100)
    contact(top, VCP_X, -310)
    box(top, METAL[1], VCP_X - 80, -750, VCP_X + 80, -180)
    via(top, 1, VCP_X, -750)
    box(top, METAL[2], VCP_X - 145, -3050, VCP_X + 145, -750)
    via(top, 1, VCP_X, -3050)
    box(top, METAL[1], VCP_X - 80, INJ_Y + 250, VCP_X + 80, -3050)
    label(top, 2, "VCP", VCP_X, -1600)

    # gates on SN
    box(top, POLY, INJ_X + 340, INJ_Y - 470, INJ_X + 2720, INJ_Y - 180)
    gate_x = INJ_X + 840
    contact(top, gate_x, INJ_Y - 320)
    box(top, METAL[1], gate_x - 80, SN_RAIL, gate_x + 80, INJ_Y - 190)
    via(top, 1, gate_x, SN_RAIL)

    # J1 pad, which also meets the Metal1 minimum area
    box(top, METAL[1], J1_X - 80, INJ_Y, J1_X + 80, INJ_Y + 650)
    label(top, 1, "J1", J1_X, INJ_Y + 250)


def lpf_sense(top):
    """XMsn2 and XMsn1 in series sink SN, on one gate strap from VBN, XMsn1's drain on the SN rail."""
    second = SENSE_X + SENSE_STEP
    place(top, "nmos", SENSE_X, SENSE_Y, w="0.3u", l="48u", ng="1")
    place(top, "nmos", second, SENSE_Y, w="0.3u", l="48u", ng="1")

    # SM, from XMsn2's drain to XMsn1's source
    box(top, METAL[1], SENSE_X + 48450, SENSE_Y + 20, second + 230, SENSE_Y + 280)
    label(top, 1, "SM", SENSE_X + 48800, SENSE_Y + 150)

    drain = second + 48530
    box(top, METAL[1], drain - 80, SENSE_Y + 150, drain + 80, SN_RAIL)
    via(top, 1, drain, SN_RAIL)
    box(top, METAL[2], INJ_X + 600, SN_RAIL - 150, LPF_TRUNKS["SN"] + 145, SN_RAIL + 150)
    via(top, 2, LPF_TRUNKS["SN"], SN_RAIL)
    label(top, 2, "SN", 120000, SN_RAIL)

    # The poly strap runs under J2's Metal1, so contacts stay left of it.
    box(top, POLY, SENSE_X + 340, SENSE_Y - 450, second + 48340, SENSE_Y - 180)
    for x in range(32000, 73000, 10000):
        contact(top, x, SENSE_Y - 300)
    box(top, METAL[1], 29600, SENSE_Y - 430, 74000, SENSE_Y - 170)
    via(top, 1, VBN_X, SENSE_Y - 300)


def lpf_ties(top):
    """Substrate ties for XMsn and the sinks, split where J2 passes and joined on Metal2."""
    place(top, "ptap1", 28000, LPF_TIE_Y, w="57.9u", l="1u")
    place(top, "ptap1", 87700, LPF_TIE_Y, w="47.9u", l="1u")
    via(top, 1, 85300, LPF_TIE_Y + 500)
    via(top, 1, 88300, LPF_TIE_Y + 500)
    box(top, METAL[2], 85300, LPF_TIE_Y + 355, 88300, LPF_TIE_Y + 645)
    box(top, METAL[1], SENSE_X + 70, LPF_TIE_Y + 800, SENSE_X + 230, SENSE_Y + 150)
    label(top, 1, "VSS", 50000, LPF_TIE_Y + 500)


def lpf_sinks(top):
    """XMj3 and XMj4 share their drain J2, which runs straight up to XMj2."""
    place(top, "nmos", SINK_X, SINK_Y, w="12u", l="48u", ng="1")
    place(top, "nmos", SINK_X + 48380, SINK_Y, w="12u", l="48u", ng="1")
    for x in (SINK_X + 150, SINK_X + 96910):
        box(top, METAL[1], x - 80, SINK_Y + 11800, x + 80, LPF_TIE_Y + 800)
    box(top, METAL[1], J2_X - 150, SINK_Y + 11800, J2_X + 150, INJ_Y + 250)
    label(top, 1, "J2", J2_X, -6000)

    # VBN strap under both sinks, up to XMsn on Metal2
    box(top, POLY, SINK_X + 340, SINK_Y - 530, SINK_X + 96720, SINK_Y - 180)
    for x in range(40000, 135000, 10000):
        contact(top, x, SINK_Y - 380)
    box(top, METAL[1], 29600, SINK_Y - 510, 134000, SINK_Y - 250)
    via(top, 1, VBN_X, SINK_Y - 380)
    box(top, METAL[2], VBN_X - 145, SINK_Y - 380, VBN_X + 145, SENSE_Y - 300)
    label(top, 1, "VBN", 60000, SINK_Y - 380)


def draw_lpf(top):
    lpf_array(top)
    lpf_injector(top)
    lpf_sense(top)
    lpf_ties(top)
    lpf_sinks(top)


# kosa_sqdiv, translinear squarer/divider
# Loop columns carry dummies at both ends, with A and B in common centroid.

SQDIV_PITCH = 3400
SQDIV_COLUMNS = ["dummy", "A", "B", "B", "A", "dummy"]
CASCODE_Y = 1600
GN_BAR = (1180, 1420)
SQDIV_TIE_Y = CASCODE_Y + 6500
PMOS_Y = -4200
SOURCE_Y = -9500
SOURCES_X = [1000, 7000, 13000]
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


def sqdiv_column(c):
    return c * SQDIV_PITCH


def sqdiv_loop(top):
    """Mc and Md below, the cascodes Mcc and Mdc above, gates joined between the rows."""
    for c, branch in enumerate(SQDIV_COLUMNS):
        x = sqdiv_column(c)
        place(top, "nmos", x, 0, w="1u", l="2u", ng="1")
        place(top, "nmos", x + 1000, CASCODE_Y, w="6u", l="1u", ng="1")
        gate_contacts(top, x + 1340, x + 2340, 1100, 1500, 1300)

        if branch == "dummy":
            box(top, METAL[1], x + 70, GN_BAR[0], x + 2610, GN_BAR[1])
            for strip in (70, 2450):
                box(top, METAL[1], x + strip, 1000, x + strip + 160, GN_BAR[0])
            for strip in (1070, 2450):
                box(top, METAL[1], x + strip, GN_BAR[1], x + strip + 160, CASCODE_Y)
                box(top, METAL[1], x + strip, CASCODE_Y + 6000, x + strip + 160, SQDIV_TIE_Y + 300)
            continue

        # cascode drain of branch A is GN itself
        if branch == "A":
            box(top, METAL[1], x + 1070, GN_BAR[1] - 10, x + 1230, CASCODE_Y)

        # jumper from the lower drain to the cascode source, on to its track
        track = CASCODE_Y + 1200 if branch == "A" else CASCODE_Y + 600
        via(top, 1, x + 2530, 800)
        via(top, 1, x + 2530, track)
        box(top, METAL[2], x + 2430, 800, x + 2630, track)

    # GN bar over every active column
    box(top, METAL[1], sqdiv_column(1) + 340, GN_BAR[0], sqdiv_column(4) + 2340, GN_BAR[1])
    label(top, 1, "GN", sqdiv_column(2) + 1700, (GN_BAR[0] + GN_BAR[1]) // 2)

    # GC and DC tracks over the cascodes, VCP above them
    for name, y, first, last in (("DC", CASCODE_Y + 600, 2, 3), ("GC", CASCODE_Y + 1200, 1, 4)):
        box(top, METAL[2], sqdiv_column(first) + 2385, y - 100, sqdiv_column(last) + 2675, y + 100)
        label(top, 2, name, sqdiv_column(2) + 3400, y)
    for c in (2, 3):
        via(top, 1, sqdiv_column(c) + 1150, CASCODE_Y + 2100)
    box(top, METAL[2], sqdiv_column(2) + 1005, CASCODE_Y + 2000, sqdiv_column(3) + 1295, CASCODE_Y + 2200)
    label(top, 2, "VCP", sqdiv_column(2) + 2400, CASCODE_Y + 2100)

    # substrate tie above the loop, VSS
    place(top, "ptap1", LEFT_SPINE[0], SQDIV_TIE_Y, w=um(RIGHT_SPINE[1] - LEFT_SPINE[0]), l="0.6u")
    label(top, 1, "VSS", sqdiv_column(3), SQDIV_TIE_Y + 300)


def sqdiv_branches(top):
    """Ma and Mb under their columns, sources joined straight up to Mc and Md."""
    for c, branch in enumerate(SQDIV_COLUMNS):
        x = sqdiv_column(c)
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
    box(top, METAL[2], sqdiv_column(1) + 5, -900, sqdiv_column(4) + 295, -700)
    label(top, 2, "A", sqdiv_column(2) + 1700, -800)
    box(top, METAL[2], sqdiv_column(2) + 5, B_Y - 100, B_TAP_X + 145, B_Y + 100)
    label(top, 2, "B", sqdiv_column(3) + 1700, B_Y)

    # NFB from the Mb drains to the far side of the return mirror
    box(top, METAL[2], sqdiv_column(2) + 2385, NFB_Y - 100, NFB_X + 145, NFB_Y + 100)
    label(top, 2, "NFB", sqdiv_column(2) + 4000, NFB_Y)


def sqdiv_sources(top):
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
    box(top, METAL[2], sqdiv_column(2) + 50, SOURCE_Y + 2000, sqdiv_column(2) + 250, B_Y)

    place(top, "ntap1", 0, SOURCE_Y - 1600, w=um(sqdiv_column(5) + 2680), l="1u")
    label(top, 1, "VDD", SOURCES_X[1], SOURCE_Y - 1100)

    # one well and one p+ implant over both PMOS rows
    box(top, NWELL, -800, SOURCE_Y - 2000, sqdiv_column(5) + 3300, PMOS_Y + 2100)
    box(top, PSD, -180, SOURCE_Y - 300, sqdiv_column(5) + 2860, PMOS_Y + 1800)


def sqdiv_regulator(top):
    """Mf beside the loop, drain on B, gate NG."""
    x, y = 22000, -2000
    place(top, "nmos", x, y, w="1u", l="1u", ng="1")
    gate_contacts(top, x + 340, x + 1340, y + 1100, y + 1490, y + 1335)
    box(top, METAL[1], x + 410, y + 1210, x + 1270, y + 1470)
    label(top, 1, "NG", x + 840, y + 1340)
    via(top, 1, x + 1530, B_Y)
    box(top, METAL[1], RIGHT_SPINE[0], y + 50, x + 230, y + 300)


def sqdiv_miller(top):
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


def sqdiv_mirror(top):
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


def sqdiv_spines(top, low):
    """VSS spines on both sides, from the upper tie down to the lower one."""
    for x1, x2 in (LEFT_SPINE, RIGHT_SPINE):
        box(top, METAL[1], x1, low + 80, x2, SQDIV_TIE_Y + 300)
    box(top, METAL[1], LEFT_SPINE[0], MIRROR_Y + 3000, LEFT_SPINE[1], low + 80)


def sqdiv_unused(top):
    """VBN reaches the cell as a port but feeds no device here."""
    box(top, METAL[1], 24000, 4200, 24600, 4800)
    label(top, 1, "VBN", 24300, 4500)


def draw_sqdiv(top):
    sqdiv_loop(top)
    sqdiv_branches(top)
    sqdiv_sources(top)
    sqdiv_regulator(top)
    sqdiv_miller(top)
    low = sqdiv_mirror(top)
    sqdiv_spines(top, low)
    sqdiv_unused(top)


# cell, drawing and picture width in pixels
CELLS = {
    "kosa_trim": (draw_trim, 320),
    "kosa_lpf": (draw_lpf, 480),
    "kosa_sqdiv": (draw_sqdiv, 400),
}


def build(name, draw):
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    draw(layout.create_cell(name))

    os.makedirs(os.path.join(ROOT, "build", "gds"), exist_ok=True)
    gds = os.path.join(ROOT, "build", "gds", f"{name}.gds")
    layout.write(gds)
    return gds


def picture(gds, png, width, tech):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(tech, "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    extent = view.active_cellview().cell.dbbox()
    view.save_image(png, width, int(width * extent.height() / extent.width()))


def main():
    if not os.environ.get("PDK_ROOT"):
        fail("PDK_ROOT is not set")
    tech = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech")
    if db.Library.library_by_name("SG13_dev") is None:
        fail("PCell library SG13_dev is not loaded, set KLAYOUT_PATH to the kit's klayout directory")

    # klayout -rd cells=kosa_trim,kosa_lpf selects a subset
    names = [name for name in globals().get("cells", "").split(",") if name] or list(CELLS)
    unknown = [name for name in names if name not in CELLS]
    if unknown:
        fail(f"unknown cell {', '.join(unknown)}, expected one of {', '.join(CELLS)}")

    for name in names:
        draw, width = CELLS[name]
        gds = build(name, draw)
        picture(gds, os.path.join(ROOT, "doc", f"{name}_layout.png"), width, tech)
        print(f"{name}: {os.path.relpath(gds, ROOT)}")


if __name__ == "__main__":
    main()
