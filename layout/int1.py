# int1 layout
#
# Run from the project's root:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/int1.py
# Devices are rows of the kit's PCells with their pins brought out on Metal2, one horizontal Metal3
# track per net in the channel between two rows, and one vertical Metal4 trunk per net at the sides.

import math
import os
import sys

import pya

# Device table, sizes in um
# mos: drain gate source w l ng m; cmim: top bottom; rppd: the two ends; inv: output input
DEVICES = """
MPD    pmos ib     ib     vdd        10     1   2   2
MPB1   pmos vbn    ib     vdd        10     1   2   2
MND    nmos vbn    vbn    vss        10     2   2   2
MPB2   pmos vbnc   ib     vdd        10     1   2   2
MNBC   nmos vbnc   vbnc   nrn        40     1   8   1
MNB3   nmos vbpc   vbn    vss        10     2   2   2
MPBC   pmos vbpc   vbpc   nrp        40   0.5   8   1
R1     rppd vdd    vcmx   -         0.5  19.3   1   1
R2     rppd vcmx   vcm    -         0.5  9.65   1   1
R3     rppd vcm    vss    -         0.5 28.95   1   1
CCM1   cmim vcmx   vss    -        25.8  25.8   1   1
CCM2   cmim vcm    vss    -        25.8  25.8   1   1
M1     nmos fp     xp     tail      180     1  36   1
M2     nmos fn     xn     tail      180     1  36   1
M3     nmos tail   vbn    vss        10     2   2  52
M4     pmos fp     ib     vdd        10     1   2  40
M5     pmos fn     ib     vdd        10     1   2  40
M6     pmos outp   vbpc   fp        280   0.5  56   1
M7     pmos outn   vbpc   fn        280   0.5  56   1
M8     nmos outp   vbnc   sp        256     1  64   1
M9     nmos outn   vbnc   sn        256     1  64   1
M10    nmos sp     vcmfb  vss        10     2   2   7
M11    nmos sn     vcmfb  vss        10     2   2   7
M12    nmos sp     vbn    vss        10     2   2   1
M13    nmos sn     vbn    vss        10     2   2   1
CC1    cmim outp   vcmfb  -         8.9   8.9   1   1
CC2    cmim outn   vcmfb  -         8.9   8.9   1   1
CR1    cmim cpt    cpb    -         8.9   8.9   1   1
CR2    cmim cnt    cnb    -         8.9   8.9   1   1
MC1N   nmos cpt    p1     vcm         1  0.13   1   1
MC1P   pmos cpt    p1b    vcm         2  0.13   1   1
MC2    nmos cpb    p1     vbn         1  0.13   1   1
MC3N   nmos cnt    p1     vcm         1  0.13   1   1
MC3P   pmos cnt    p1b    vcm         2  0.13   1   1
MC4    nmos cnb    p1     vbn         1  0.13   1   1
MC5N   nmos cpt    p2     outp        4  0.13   1   1
MC5P   pmos cpt    p2b    outp        8  0.13   1   1
MC6N   nmos cnt    p2     outn        4  0.13   1   1
MC6P   pmos cnt    p2b    outn        8  0.13   1   1
MC7    nmos cpb    p2     vcmfb       4  0.13   1   1
MC8    nmos cnb    p2     vcmfb       4  0.13   1   1
CS1    cmim tp     bp     -        4.74  4.74   1  25
CS2    cmim tn     bn     -        4.74  4.74   1  25
CD1    cmim tp     dp     -        4.74  4.74   1  24
CD2    cmim tn     dn     -        4.74  4.74   1  24
CT0P   cmim tp     up0    -       1.145 1.145   1   1
CT0N   cmim tn     un0    -       1.145 1.145   1   1
CT1P   cmim tp     up1    -       1.145 1.145   1   2
CT1N   cmim tn     un1    -       1.145 1.145   1   2
CT2P   cmim tp     up2    -       1.145 1.145   1   4
CT2N   cmim tn     un2    -       1.145 1.145   1   4
CT3P   cmim tp     up3    -       1.145 1.145   1   8
CT3N   cmim tn     un3    -       1.145 1.145   1   8
CT4P   cmim tp     up4    -       1.145 1.145   1  16
CT4N   cmim tn     un4    -       1.145 1.145   1  16
CK1    cmim tp     vss    -       1.145 1.145   1   1
CK2    cmim tn     vss    -       1.145 1.145   1   1
CI1    cmim xp     outp   -        37.8  37.8   1   4
CI2    cmim xn     outn   -        37.8  37.8   1   4
S1N    nmos bp     p1d    inp        16  0.13   2   1
S1P    pmos bp     p1db   inp        32  0.13   4   1
S2N    nmos bn     p1d    inn        16  0.13   2   1
S2P    pmos bn     p1db   inn        32  0.13   4   1
S3N    nmos tp     p1     vcmx        8  0.13   1   1
S3P    pmos tp     p1b    vcmx       16  0.13   2   1
S4N    nmos tn     p1     vcmx        8  0.13   1   1
S4P    pmos tn     p1b    vcmx       16  0.13   2   1
S5N    nmos tp     p2     xp          8  0.13   1   1
S5P    pmos tp     p2b    xp         32  0.13   4   1
S6N    nmos tn     p2     xn          8  0.13   1   1
S6P    pmos tn     p2b    xn         32  0.13   4   1
S7N    nmos bp     p2d    vrefl       8  0.13   1   1
S7P    pmos bp     p2db   vrefl      16  0.13   2   1
S14N   nmos bn     p2d    vrefl       8  0.13   1   1
S14P   pmos bn     p2db   vrefl      16  0.13   2   1
S8N    nmos dp     dacp   vrefh       8  0.13   1   1
S8P    pmos dp     dacpb  vrefh      16  0.13   2   1
S9N    nmos dp     dacn   vrefl       8  0.13   1   1
S9P    pmos dp     dacnb  vrefl      16  0.13   2   1
S10N   nmos dn     dacp   vrefl       8  0.13   1   1
S10P   pmos dn     dacpb  vrefl      16  0.13   2   1
S11N   nmos dn     dacn   vrefh       8  0.13   1   1
S11P   pmos dn     dacnb  vrefh      16  0.13   2   1
S12N   nmos dp     p1d    vrefl       8  0.13   1   1
S12P   pmos dp     p1db   vrefl      16  0.13   2   1
S13N   nmos dn     p1d    vrefl       8  0.13   1   1
S13P   pmos dn     p1db   vrefl      16  0.13   2   1
I0     inv  trimb0 trim0  -           -     -   1   1
I1     inv  trimb1 trim1  -           -     -   1   1
I2     inv  trimb2 trim2  -           -     -   1   1
I3     inv  trimb3 trim3  -           -     -   1   1
I4     inv  trimb4 trim4  -           -     -   1   1
ST0PN  nmos up0    trim0  dp        0.5  0.13   1   1
ST0PP  pmos up0    trimb0 dp          1  0.13   1   1
SU0P   nmos up0    trimb0 vrefl     0.5  0.13   1   1
ST0NN  nmos un0    trim0  dn        0.5  0.13   1   1
ST0NP  pmos un0    trimb0 dn          1  0.13   1   1
SU0N   nmos un0    trimb0 vrefl     0.5  0.13   1   1
ST1PN  nmos up1    trim1  dp        0.5  0.13   1   2
ST1PP  pmos up1    trimb1 dp          1  0.13   1   2
SU1P   nmos up1    trimb1 vrefl     0.5  0.13   1   2
ST1NN  nmos un1    trim1  dn        0.5  0.13   1   2
ST1NP  pmos un1    trimb1 dn          1  0.13   1   2
SU1N   nmos un1    trimb1 vrefl     0.5  0.13   1   2
ST2PN  nmos up2    trim2  dp        0.5  0.13   1   4
ST2PP  pmos up2    trimb2 dp          1  0.13   1   4
SU2P   nmos up2    trimb2 vrefl     0.5  0.13   1   4
ST2NN  nmos un2    trim2  dn        0.5  0.13   1   4
ST2NP  pmos un2    trimb2 dn          1  0.13   1   4
SU2N   nmos un2    trimb2 vrefl     0.5  0.13   1   4
ST3PN  nmos up3    trim3  dp        0.5  0.13   1   8
ST3PP  pmos up3    trimb3 dp          1  0.13   1   8
SU3P   nmos up3    trimb3 vrefl     0.5  0.13   1   8
ST3NN  nmos un3    trim3  dn        0.5  0.13   1   8
ST3NP  pmos un3    trimb3 dn          1  0.13   1   8
SU3N   nmos un3    trimb3 vrefl     0.5  0.13   1   8
ST4PN  nmos up4    trim4  dp        0.5  0.13   1  16
ST4PP  pmos up4    trimb4 dp          1  0.13   1  16
SU4P   nmos up4    trimb4 vrefl     0.5  0.13   1  16
ST4NN  nmos un4    trim4  dn        0.5  0.13   1  16
ST4NP  pmos un4    trimb4 dn          1  0.13   1  16
SU4N   nmos un4    trimb4 vrefl     0.5  0.13   1  16
I5     inv  rstb   rst    -           -     -   1   1
SR1N   nmos xp     rst    vcmx        8  0.13   1   1
SR1P   pmos xp     rstb   vcmx       16  0.13   2   1
SR2N   nmos xn     rst    vcmx        8  0.13   1   1
SR2P   pmos xn     rstb   vcmx       16  0.13   2   1
SR3N   nmos outp   rst    vcm         8  0.13   1   1
SR3P   pmos outp   rstb   vcm        16  0.13   2   1
SR4N   nmos outn   rst    vcm         8  0.13   1   1
SR4P   pmos outn   rstb   vcm        16  0.13   2   1
SR5    pmos fp     rstb   fn          4  0.13   1   1
SR6    nmos vcmfb  rst    vbn         1  0.13   1   1
MNBT   nmos nrn    vbnc   vss         6     2   1   1
MPBT   pmos nrp    vbpc   vdd        12     1   3   1
CL1    cmim lp     vss    -        37.8  37.8   1   1
CL2    cmim ln     vss    -        37.8  37.8   1   1
SL1N   nmos lp     p1     outp       16  0.13   2   1
SL1P   pmos outp   p1b    lp         32  0.13   4   1
SL2N   nmos ln     p1     outn       16  0.13   2   1
SL2P   pmos outn   p1b    ln         32  0.13   4   1
"""

PORTS = ("vdd vss inp inn vrefh vrefl p1 p1b p1d p1db p2 p2b p2d p2db dacp dacpb dacn dacnb rst "
         "trim0 trim1 trim2 trim3 trim4 ib outp outn").split()

# Series pieces of each divider resistor, drawn as equal units
SEGMENTS = {"R1": 2, "R2": 1, "R3": 3}

# Widest drawn finger, um, and most fingers in one drawn unit (a PCell sharing its diffusions)
FINGER_MAX = {"nmos": 20.0, "pmos": 20.0}
UNIT_FINGERS = 2

# Unit-capacitor array per side: rows and columns of Cs and fixed Cdac units between two rows of
# trim units, with a dummy ring outside
ARRAY_ROWS = 7
ARRAY_COLUMNS = 7
ARRAY_PITCH = 7.0
ARRAY_UNIT = 4.74
CENTRE_GAP = 3.0

# Trim rows: every trim bit and the parked fill are minimum units at one pitch, spanning the array's
# columns, with dummies at the outer end
TRIM_UNIT = 1.145
TRIM_SLOTS = 16
TRIM_DUMMIES = 2
TRIM_PITCH = 3.04

# Nets whose trunks run on the right; the rest run on the left
RIGHT = set("""ln inn xn outn fn sn tn bn dn un0 un1 un2 un3 un4 cnt cnb vss p1b p1db p2b p2db dacn dacnb
vrefl trimb0 trimb1 trimb2 trimb3 trimb4 rstb vbnc vbpc vcm""".split())

# Trunks nearest the core, in order, with empty places (None) beside the high-impedance nets; each
# trim plate's trunk lies between two static trim controls
NEAREST = {
    "left": ["vdd", "tp", None, "vcmx", None, "xp", None, "outp", None, "fp", None, "vrefh", "trim0", "up0", "trim1", "up1", "trim2",
             "up2", "trim3", "up3", "trim4", "up4", "rst"],
    "right": ["vss", "tn", None, "vcm", None, "xn", None, "outn", None, "fn", None, "vrefl", "trimb0", "un0", "trimb1", "un1", "trimb2",
              "un2", "trimb3", "un3", "trimb4", "un4", "rstb"],
}

# Twin nets of the two sides, for mirrored placement and trunk order
TWIN = dict(pair.split("/") for pair in """xp/xn tp/tn fp/fn outp/outn sp/sn bp/bn dp/dn inp/inn cpt/cnt
cpb/cnb dacp/dacn dacpb/dacnb lp/ln up0/un0 up1/un1 up2/un2 up3/un3 up4/un4""".split())
TWIN.update({second: first for first, second in list(TWIN.items())})

# Nets whose tracks lie between two supply tracks (the trim plates, which are held only weakly while
# their bit is off), and between two empty tracks (the top plates, the virtual grounds, and the OTA's
# inner and output nets)
SHIELDED = {"tp": None, "xp": None, "tn": None, "xn": None, "fp": None, "fn": None, "outp": None,
            "outn": None}
SHIELDED.update({f"up{bit}": "vdd" for bit in range(5)})
SHIELDED.update({f"un{bit}": "vss" for bit in range(5)})

# GDS layers
L = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "psd": (14, 0), "nwell": (31, 0),
     "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "via3": (49, 0), "m4": (50, 0),
     "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0), "m4pin": (50, 2),
     "m4text": (50, 25)}

STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"

TRACK_PITCH = 600
TRACK_WIDTH = 280
TRUNK_PITCH = 600
CHANNEL_MARGIN = 1200
ROW_GAP = 340
DEVICE_GAP = 1500


def nm(um):
    return int(round(um * 1000))


def snap(value, grid=5):
    return int(round(value / grid)) * grid


class Device:
    def __init__(self, line):
        fields = line.split()
        self.name, self.kind = fields[0], fields[1]
        self.pins = [pin for pin in fields[2:5] if pin != "-"]
        self.w = None if fields[5] == "-" else float(fields[5])
        self.l = None if fields[6] == "-" else float(fields[6])
        self.ng, self.m = int(fields[7]), int(fields[8])


class Pin:
    def __init__(self, net, x, y, up):
        self.net, self.x, self.y, self.up = net, x, y, up


class Row:
    def __init__(self, name):
        self.name = name
        self.cell = None
        self.pins = []
        self.bottom = 0
        self.top = 0
        self.left = 0
        self.right = 0
        self.spines = []


# Layout and kit cells
layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("int1")
layers = {key: layout.layer(*value) for key, value in L.items()}
pcells = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        cell = layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
        if cell is None:
            sys.exit(f"the kit has no PCell {name}")
        pcells[key] = cell
    return pcells[key]


stdlib = pya.Layout()
stdlib.read(os.path.expandvars(STDCELLS))


def stdcell(name):
    found = layout.cell(name)
    if found is None:
        found = layout.create_cell(name)
        found.copy_tree(stdlib.cell(name))
    return found


def shapes_of(cell, key):
    """Boxes of one layer in a cell and its children, without repeats."""
    seen = []
    for found in cell.begin_shapes_rec(layers[key]):
        box = found.shape().bbox().transformed(found.trans())
        if box not in seen:
            seen.append(box)
    return seen


def box(cell, key, x1, y1, x2, y2):
    cell.shapes(layers[key]).insert(pya.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(cell, key, x, y, half):
    box(cell, key, x - half, y - half, x + half, y + half)


def via_stack(cell, x, y, lowest, highest):
    """Vias from metal `lowest` up to metal `highest` at one point, with landing pads."""
    for level in range(lowest, highest):
        square(cell, ("via1", "via2", "via3", "via4")[level - 1], x, y, 95)
        if level > lowest:
            box(cell, f"m{level}", x - 150, y - 250, x + 150, y + 250)


devices = {}
for text in DEVICES.strip().splitlines():
    device = Device(text)
    devices[device.name] = device
placed = set()


def fingers(name):
    """(finger width in nm, fingers in a unit, count of units) of one MOS device as drawn."""
    device = devices[name]
    finger = device.w / device.ng
    pieces = math.ceil(finger / FINGER_MAX[device.kind] - 1e-9)
    group = max(count for count in range(1, UNIT_FINGERS + 1) if device.ng % count == 0)
    return nm(finger / pieces) // 5 * 5, group, device.m * pieces * device.ng // group


def units(name, mirror=False):
    width, group, count = fingers(name)
    placed.add(name)
    return [(name, width, group, mirror)] * count


def dummies(name):
    """One finger of a device's size at each end of its row, every terminal on the well's supply."""
    device = devices[name]
    supply = "vss" if device.kind == "nmos" else "vdd"
    width, group, _ = fingers(name)
    dummy = Device(f"D{name} {device.kind} {supply} {supply} {supply} {group * width / 1000:g} {device.l:g} "
                   f"{group} 1")
    devices[dummy.name] = dummy
    placed.add(dummy.name)
    return [(dummy.name, width, group, False)], [(dummy.name, width, group, True)]


def interdigitated(first, second, middle=(), lines=1):
    """Two matched devices in ABBA order, over `lines` rows (BAAB on every second one), and a shared
    middle group split over the rows' centres."""
    a, b = units(first), units(second)
    if len(a) != len(b) or len(a) % lines:
        sys.exit(f"{first} and {second} do not split into {lines} equal rows")
    inner = [unit for name in middle for unit in units(name)]
    orders = []
    share = len(a) // lines
    for line in range(lines):
        order = []
        for index in range(line * share, (line + 1) * share):
            pair = [a[index], b[index]] if (index + line) % 2 == 0 else [b[index], a[index]]
            order += pair
        centre = inner[line * len(inner) // lines:(line + 1) * len(inner) // lines]
        half = len(order) // 2 - (len(order) // 2) % 2
        order = order[:half] + centre + order[half:]
        # Sources outermost, so that neighbouring units of the two devices meet on their shared net
        orders.append([(name, width, group, True) for name, width, group, _ in order])
    return orders


def mos_row(name, kind, order):
    """One row of single-finger transistors, sources and drains up, gates down, tap strip on top."""
    row = Row(name)
    row.cell = layout.create_cell(f"row_{name}")
    cell = row.cell
    x = 0
    height = 0
    for position, (device_name, width, group, mirror) in enumerate(order):
        device = devices[device_name]
        if device.kind != kind:
            sys.exit(f"{device_name} is no {kind}")
        instance = pcell(kind, w=f"{group * width / 1000:g}u", l=f"{device.l:g}u", ng=group)
        activ = pya.Box()
        for found in shapes_of(instance, "activ"):
            activ += found
        shift = pya.Trans(x - activ.left, -activ.bottom)
        cell.insert(pya.CellInstArray(instance.cell_index(), shift))
        strips = sorted({found.transformed(shift) for found in shapes_of(instance, "m1")},
                        key=lambda found: found.left)
        gates = sorted({found.transformed(shift) for found in shapes_of(instance, "poly")},
                       key=lambda found: found.left)

        # Drain and source up, swapped in the mirrored half of a row
        drain, gate_net, source = device.pins
        ends = (source, drain) if mirror else (drain, source)
        for index, strip in enumerate(strips):
            net = ends[index % 2]
            centre = strip.center().x
            box(cell, "m1", centre - 145, strip.top - 350, centre + 145, strip.top)
            box(cell, "via1", centre - 95, strip.top - 240, centre + 95, strip.top - 50)
            row.pins.append(Pin(net, centre, strip.top - 290, True))

        # Gate contacts below the channel, gates down
        for gate in gates:
            centre = gate.center().x
            half = max(gate.width(), 300) // 2
            box(cell, "poly", centre - half, -475, centre + half, -175)
            box(cell, "poly", gate.left, -475, gate.right, gate.bottom + 10)
            box(cell, "cont", centre - 80, -405, centre + 80, -245)
            box(cell, "m1", centre - 145, -510, centre + 145, -180)
            box(cell, "via1", centre - 95, -420, centre + 95, -230)
            row.pins.append(Pin(gate_net, centre, -180, False))

        height = max(height, activ.height())
        x += activ.width() + ROW_GAP
        following = order[position + 1:position + 2]
        if following and following[0][0] != device_name:
            x += DEVICE_GAP - ROW_GAP
    right = x - ROW_GAP

    # Tap strips across the row, fed from both ends: one above, and one below the gate contacts of a
    # tall row, so that every diffusion lies within the latch-up distance of a tap
    supply = "vss" if kind == "nmos" else "vdd"
    taps = [(height + 700, True)] + ([(-1400, False)] if height > 15000 else [])
    for tap_bottom, up in taps:
        box(cell, "activ", -1000, tap_bottom, right + 1000, tap_bottom + 360)
        box(cell, "m1", -1000, tap_bottom, right + 1000, tap_bottom + 360)
        for position in range(-900, right + 900 - 160, 400):
            box(cell, "cont", position, tap_bottom + 100, position + 160, tap_bottom + 260)
        for position in (-600, right + 600):
            box(cell, "via1", position - 95, tap_bottom + 85, position + 95, tap_bottom + 275)
            row.pins.append(Pin(supply, position, tap_bottom + 35 if up else tap_bottom + 325, up))
        if kind == "nmos":
            box(cell, "psd", -1100, tap_bottom - 100, right + 1100, tap_bottom + 460)
    low = min(tap_bottom for tap_bottom, _ in taps)
    high = height + 700
    if kind == "nmos":
        row.top, row.bottom = high + 460, min(-510, low - 100)
    else:
        box(cell, "psd", -180, -300, right + 180, height + 300)
        box(cell, "nwell", -1500, min(-310, low - 300), right + 1500, high + 660)
        row.top, row.bottom = high + 660, min(-510, low - 300)
    row.left, row.right = -1500, right + 1500
    return row


def resistor_row(name, names):
    """Divider resistors as equal series units; each unit's lower end down, upper end up."""
    row = Row(name)
    row.cell = layout.create_cell(f"row_{name}")
    cell = row.cell
    x = 0
    length = 0
    for device_name in names:
        device = devices[device_name]
        placed.add(device_name)
        count = SEGMENTS.get(device_name, 1)
        piece = device.l / count
        instance = pcell("rppd", w=f"{device.w:g}u", l=f"{piece:g}u", b=0)
        ends = [device.pins[0]] + [f"{device_name.lower()}_{index}" for index in range(1, count)]
        ends += [device.pins[1]]
        for index in range(count):
            cell.insert(pya.CellInstArray(instance.cell_index(), pya.Trans(x, 0)))
            lower, upper = (ends[index], ends[index + 1]) if index % 2 == 0 else (ends[index + 1], ends[index])
            centre = x + nm(device.w) // 2
            top_end = nm(piece)
            box(cell, "via1", centre - 95, -375, centre + 95, -185)
            row.pins.append(Pin(lower, centre, -135, False))
            box(cell, "via1", centre - 95, top_end + 185, centre + 95, top_end + 375)
            row.pins.append(Pin(upper, centre, top_end + 135, True))
            x += nm(device.w) + 1400
            length = max(length, top_end)
    row.left, row.right = -700, x - 700
    row.bottom, row.top = -610, length + 610
    return row


def logic_row(name, names):
    """Kit inverters side by side on shared rails, fed from the left."""
    row = Row(name)
    row.cell = layout.create_cell(f"row_{name}")
    cell = row.cell
    inverter = stdcell("sg13g2_inv_1")
    for index, device_name in enumerate(names):
        placed.add(device_name)
        output, data = devices[device_name].pins
        x = index * 1440
        cell.insert(pya.CellInstArray(inverter.cell_index(), pya.Trans(x, 0)))
        box(cell, "via1", x + 370, 1590, x + 560, 1780)
        row.pins.append(Pin(data, x + 465, 1540, True))
        box(cell, "via1", x + 875, 2400, x + 1065, 2590)
        row.pins.append(Pin(output, x + 970, 2350, True))
    box(cell, "m1", -2400, -220, 0, 220)
    box(cell, "m1", -2400, 3560, 0, 4000)
    box(cell, "via1", -1995, -95, -1805, 95)
    row.pins.append(Pin("vss", -1900, -145, True))
    box(cell, "via1", -1095, 3685, -905, 3875)
    row.pins.append(Pin("vdd", -1000, 3635, True))
    row.left, row.right = -2400, len(names) * 1440 + 240
    row.bottom, row.top = -240, 4170
    return row


def plate_contact(cell, row, net, x, y):
    """A bottom plate's landing, down to Metal2 and down into the channel."""
    via_stack(cell, x, y, 2, 5)
    row.pins.append(Pin(net, x, y + 145, False))


def top_contact(cell, row, net, x, y):
    """A Metal5 island under the top plate's TopMetal1, down to Metal2."""
    box(cell, "m5", x - 310, y - 310, x + 310, y + 310)
    square(cell, "topvia1", x, y, 210)
    via_stack(cell, x, y, 2, 5)
    row.pins.append(Pin(net, x, y + 145, False))


def cap_block(cell, row, name, x, mirror=False):
    """All units of one capacitor on a common plate pair, top-plate contact outside; returns the right edge."""
    device = devices[name]
    placed.add(name)
    size_x, size_y = nm(device.w), nm(device.l)
    across = math.ceil(math.sqrt(device.m))
    high = math.ceil(device.m / across)
    instance = pcell("cmim", w=f"{device.w:g}u", l=f"{device.l:g}u")
    left = x + (0 if mirror else 1900)
    for index in range(device.m):
        column, line = index % across, index // across
        cell.insert(pya.CellInstArray(instance.cell_index(),
                                      pya.Trans(left + column * (size_x + 1200), line * (size_y + 1200))))
    right = left + across * size_x + (across - 1) * 1200
    height = high * size_y + (high - 1) * 1200
    box(cell, "m5", left - 600, -600, right + 600, height + 600)
    top_net, bottom_net = device.pins
    if mirror:
        box(cell, "tm1", left - 600, -600, right + 1900 + 600, height + 600)
        top_contact(cell, row, top_net, right + 1900 - 630 + 600, 1000)
        plate_contact(cell, row, bottom_net, right + 300, -300)
    else:
        box(cell, "tm1", x, -600, right + 600, height + 600)
        top_contact(cell, row, top_net, x + 630, 1000)
        plate_contact(cell, row, bottom_net, left - 300, -300)
    row.top = max(row.top, height + 600)
    return right + 600 + (1900 if mirror else 0)


def caps_row(name, names):
    row = Row(name)
    row.cell = layout.create_cell(f"row_{name}")
    x = 0
    for index, device_name in enumerate(names):
        x = cap_block(row.cell, row, device_name, x, mirror=2 * index >= len(names)) + 2500
    row.left, row.right = 0, x - 2500
    row.bottom = -600
    return row


def paired(members):
    """Pairs of units for point-symmetric slots: each device's pairs spread evenly, the pairs of odd
    units in the middle; returns the pairs and a unit left over for the centre slot."""
    counts = {device.name: device.m // 2 for device in members if device.m >= 2}
    odd = [device for device in sorted(members, key=lambda device: -device.m) if device.m % 2]
    spread = sorted(((index + 0.5) / count, name) for name, count in counts.items() for index in range(count))
    sequence = [(devices[name], devices[name]) for _, name in spread]
    middle = len(sequence) // 2
    sequence[middle:middle] = list(zip(odd[0::2], odd[1::2]))
    return sequence, odd[-1] if len(odd) % 2 else None


def array_plan(top_net):
    """Slot contents of one side's array. Cs and Cdac units by row and column, in snake order with each
    pair's second unit point-symmetric about the side's centre; trim units by trim row (0 below, 1 above)
    and position from the centre line outwards, each pair's second unit in the other trim row."""
    members = [device for device in devices.values()
               if device.kind == "cmim" and device.pins[0] == top_net and device.w < 10]
    placed.update(device.name for device in members)
    large = [device for device in members if device.w == ARRAY_UNIT]
    small = [device for device in members if device.w == TRIM_UNIT]
    if len(large) + len(small) != len(members):
        sys.exit(f"{top_net}: array units of another size")

    # Cs and fixed Cdac
    sequence, centre = paired(large)
    plan = [[None] * ARRAY_COLUMNS for _ in range(ARRAY_ROWS)]
    if 2 * len(sequence) + (centre is not None) != ARRAY_ROWS * ARRAY_COLUMNS:
        sys.exit(f"{top_net}: {sum(device.m for device in large)} units do not fill the array")
    for index, (first, second) in enumerate(sequence):
        line, column = index // ARRAY_COLUMNS, index % ARRAY_COLUMNS
        if line % 2:
            column = ARRAY_COLUMNS - 1 - column
        plan[line][column] = first
        plan[ARRAY_ROWS - 1 - line][ARRAY_COLUMNS - 1 - column] = second
    if centre is not None:
        plan[ARRAY_ROWS // 2][ARRAY_COLUMNS // 2] = centre

    # Trim bits and the parked fill
    sequence, left_over = paired(small)
    if left_over is not None or len(sequence) != TRIM_SLOTS:
        sys.exit(f"{top_net}: {sum(device.m for device in small)} trim units do not fill two trim rows")
    trim = [[None] * TRIM_SLOTS for _ in range(2)]
    for position, (first, second) in enumerate(sequence):
        trim[0][position] = first
        trim[1][TRIM_SLOTS - 1 - position] = second
    return {"main": plan, "trim": trim}


def array_row(name, plans, kind, line=0):
    """One row of the capacitor array, both sides: a dummy row, a row of Cs and Cdac units, or a trim row.

    Dummy units are shorted: their bottom plates join the Metal5 island under the row's own top plate.
    Only the dummy rows and the first row of Cs and Cdac take their top plate down to the tracks; a
    TopMetal1 spine joins the active rows, so that no top-plate track runs beside the bottom plates'
    tracks."""
    row = Row(name)
    row.cell = layout.create_cell(f"row_{name}")
    cell = row.cell
    pitch = nm(ARRAY_PITCH)
    unit = nm(ARRAY_UNIT)
    small = nm(TRIM_UNIT)
    gap = nm(CENTRE_GAP)
    edge = ARRAY_COLUMNS * pitch + unit + gap // 2
    height = small if kind == "trim" else unit
    middle_y = snap(height / 2)
    for side, (top_net, plan) in enumerate(plans):
        sign = -1 if side == 0 else 1

        # Slots from the centre line outwards, the dummies last
        slots = []
        if kind == "trim":
            for position in range(TRIM_SLOTS + TRIM_DUMMIES):
                device = plan["trim"][line][position] if position < TRIM_SLOTS else None
                offset = gap // 2 + position * nm(TRIM_PITCH) + small // 2
                slots.append((offset, small, device.pins[1] if device else None))
        else:
            for column in range(ARRAY_COLUMNS - 1, -2, -1):
                device = plan["main"][line][column] if kind == "main" and column >= 0 else None
                offset = (ARRAY_COLUMNS - 1 - column) * pitch + unit // 2 + gap // 2
                slots.append((offset, unit, device.pins[1] if device else None))

        # Units, each with its plate contact at the outer lower corner
        for offset, size, net in slots:
            instance = pcell("cmim", w=f"{size / 1000:g}u", l=f"{size / 1000:g}u")
            corner = (snap(sign * offset - size / 2), snap(middle_y - size / 2))
            cell.insert(pya.CellInstArray(instance.cell_index(), pya.Trans(*corner)))
            if net:
                contact_x = corner[0] - 300 if side == 0 else corner[0] + size + 300
                plate_contact(cell, row, net, contact_x, corner[1] - 300)
        inner = sign * (slots[0][0] - slots[0][1] // 2)
        dummies_inner = sign * (slots[-TRIM_DUMMIES][0] - slots[-TRIM_DUMMIES][1] // 2)
        outer = sign * (slots[-1][0] + slots[-1][1] // 2)
        island = sign * (edge + 2300)

        # Top plates joined by a TopMetal1 strip of the least width through the units' centres, clear of
        # most of their plate rims, since what the strip overlaps of a rim adds to the unit. On a trim
        # row the strip runs over the innermost unit's rim too, as over every other trim unit's.
        strip_net = "vss" if kind == "dummy" else top_net
        strip_end = inner - sign * 600 if kind == "trim" else inner + sign * 600
        box(cell, "tm1", island + sign * 630, middle_y - 820, strip_end, middle_y + 820)

        # Dummy plates joined to the island
        if kind == "dummy":
            box(cell, "m5", inner - sign * 600, middle_y - 600, outer + sign * 600, middle_y + 600)
        joined = dummies_inner if kind == "trim" else outer
        box(cell, "m5", island, middle_y - 600, joined, middle_y + 600)
        if kind == "dummy" or (kind == "main" and line == 0):
            top_contact(cell, row, strip_net, island, middle_y)
        else:
            box(cell, "m5", island - 310, middle_y - 310, island + 310, middle_y + 310)
            square(cell, "topvia1", island, middle_y, 210)
        if kind != "dummy":
            row.spines.append((island - 630, island + 1010) if side == 0 else (island - 1010, island + 630))
    row.strip_top = middle_y + 820
    row.left = -(edge + 3500)
    row.right = -row.left
    row.bottom, row.top = -600, height + 600
    return row


# Floorplan, bottom to top
rows = []
rows.append(resistor_row("divider", ["R1", "R3", "R2"]))
rows.append(logic_row("logic", [d.name for d in devices.values() if d.kind == "inv"]))


def mirrored(order):
    """The right half of a row drawn mirrored."""
    return [(name, width, group, index >= len(order) / 2) for index, (name, width, group, _) in enumerate(order)]


# Tail and sinks over two rows, the matched sinks side by side in the middle and the tail split
# around them. M10 and M11 have seven units each, so the second row places their last three about
# a common centroid with M12 and M13 between them.
tail = units("M3")
sinks = {name: units(name) for name in ("M10", "M11", "M12", "M13")}
middles = [["M10", "M11", "M11", "M10", "M10", "M11", "M11", "M10"],
           ["M10", "M11", "M11", "M12", "M10", "M13", "M10", "M11"]]
for line, middle in enumerate(middles):
    half = tail[line * len(tail) // 2:(line + 1) * len(tail) // 2]
    order = half[:len(half) // 2] + [sinks[name].pop() for name in middle] + half[len(half) // 2:]
    rows.append(mos_row(f"sinks_{line}", "nmos", mirrored(order)))
if any(sinks.values()):
    sys.exit("sink units left over")

# The matched pairs over two rows each, dummy fingers at the ends
left_dummy, right_dummy = dummies("M8")
for line, order in enumerate(interdigitated("M8", "M9", lines=2)):
    rows.append(mos_row(f"cascodes_n_{line}", "nmos", left_dummy + order + right_dummy))
left_dummy, right_dummy = dummies("M6")
for line, order in enumerate(interdigitated("M6", "M7", middle=("SR5",), lines=2)):
    rows.append(mos_row(f"cascodes_p_{line}", "pmos", left_dummy + order + right_dummy))
left_dummy, right_dummy = dummies("M4")
for line, order in enumerate(interdigitated("M4", "M5", middle=("MPD",), lines=2)):
    rows.append(mos_row(f"sources_{line}", "pmos", left_dummy + order + right_dummy))
left_dummy, right_dummy = dummies("M1")
for line, order in enumerate(interdigitated("M1", "M2", lines=2)):
    rows.append(mos_row(f"pair_{line}", "nmos", left_dummy + order + right_dummy))
rows.append(caps_row("integrating", ["CI1", "CI2"]))

# The other capacitors in one row, twins at mirrored places
others = [device for device in devices.values() if device.kind == "cmim" and device.name not in placed
          and device.pins[0] not in ("tp", "tn")]
sides, centre = [], []
while others:
    device = others.pop(0)
    mapped = [TWIN.get(net, net) for net in device.pins]
    other = next((o for o in others if o.pins == mapped and (o.w, o.l, o.m) == (device.w, device.l, device.m)), None)
    if other is None:
        centre.append(device.name)
    else:
        others.remove(other)
        sides.append((device.name, other.name))
rows.insert(-1, caps_row("small_caps", [a for a, _ in sides] + centre + [b for _, b in reversed(sides)]))

# Switches in mirrored rows: each device of one side with its twin of the other side at the mirrored
# place, devices that serve both sides in the middle
def twin_of(device, candidates):
    mapped = [TWIN.get(net, net) for net in device.pins]
    for other in candidates:
        same_size = (other.w, other.l, other.ng, other.m) == (device.w, device.l, device.ng, device.m)
        if same_size and other.pins[1] == mapped[1] and {other.pins[0], other.pins[2]} == {mapped[0], mapped[2]}:
            return other
    return None


for kind in ("nmos", "pmos"):
    rest = [device for name, device in devices.items() if device.kind == kind and name not in placed]
    pairs, middle = [], []
    while rest:
        device = rest.pop(0)
        other = twin_of(device, rest)
        if other is None or other is device:
            middle.append(device)
        else:
            rest.remove(other)
            pairs.append((device, other))
    groups, used = [[]], 0
    for device, other in pairs:
        width, group, count = fingers(device.name)
        span = 2 * count * group * (width // 1000 + 1500)
        if groups[-1] and used + span > 150000:
            groups.append([])
            used = 0
        groups[-1].append((device, other))
        used += span
    for number, group in enumerate(groups):
        left = [unit for device, _ in group for unit in units(device.name)]
        right = [unit for _, other in reversed(group) for unit in units(other.name, mirror=True)]
        centre = [unit for device in middle for unit in units(device.name)] if number == len(groups) - 1 else []
        rows.append(mos_row(f"switches_{kind}_{number}", kind, left + centre + right))

plans = [("tp", array_plan("tp")), ("tn", array_plan("tn"))]
stack = [("dummy", 0), ("trim", 0)] + [("main", line) for line in range(ARRAY_ROWS)] + [("trim", 1), ("dummy", 0)]
for number, (kind, line) in enumerate(stack):
    rows.append(array_row(f"array_{number}", plans, kind, line))

missing = [name for name in devices if name not in placed]
if missing:
    sys.exit(f"not placed: {' '.join(missing)}")

# Rows centred on x = 0
for row in rows:
    row.shift = snap(-(row.left + row.right) / 2, 10)
    for pin in row.pins:
        pin.x += row.shift
core_left = min(row.left + row.shift for row in rows)
core_right = max(row.right + row.shift for row in rows)

# Trunk of each net at the sides, nearest nets first
nets = sorted({pin.net for row in rows for pin in row.pins})
trunk = {}
for side, direction, edge in (("left", -1, core_left), ("right", 1, core_right)):
    order = [net for net in NEAREST[side] if net is None or net in nets]
    ordered = set(net for both in NEAREST.values() for net in both)
    left_rest = [net for net in nets if net not in RIGHT and net not in ordered]
    right_rest = [net for net in nets if net in RIGHT and net not in ordered]
    paired = [net for net in left_rest if TWIN.get(net) in right_rest]
    if side == "left":
        order += paired + [net for net in left_rest if net not in paired]
    else:
        twins = [TWIN[net] for net in paired]
        order += twins + [net for net in right_rest if net not in twins]
    for index, net in enumerate(order):
        if net is not None:
            trunk[net] = edge + direction * (2000 + index * TRUNK_PITCH)


def pack(pins):
    """Tracks for the pins that reach one side of a channel: [(net, x1, x2)] per track."""
    spans = {}
    for pin in pins:
        low, high = spans.get(pin.net, (trunk[pin.net], trunk[pin.net]))
        spans[pin.net] = (min(low, pin.x), max(high, pin.x))
    tracks = []
    for net in [net for net in SHIELDED if net in spans]:
        low, high = spans.pop(net)
        shield = SHIELDED[net]
        guard = (shield, min(low, trunk[shield]), max(high, trunk[shield])) if shield else (None, low, high)
        # Neighbours share a supply guard; two empty tracks part two spaced nets
        if shield and tracks and tracks[-1][0][0] == shield and not tracks[-1][0][3]:
            previous = tracks[-1][0]
            tracks[-1][0] = (shield, min(previous[1], guard[1]), max(previous[2], guard[2]), False)
        else:
            tracks.append([guard + (False,)])
        tracks += [[(net, low, high, True)], [guard + (False,)]]
    for net, (low, high) in sorted(spans.items(), key=lambda item: item[1][0]):
        for track in tracks:
            if max(item[2] for item in track) + 200 + TRACK_PITCH < low:
                track.append((net, low, high, True))
                break
        else:
            tracks.append([(net, low, high, True)])
    return tracks


# Channels and rows stacked upwards
y = 0
track_y = {}
for index in range(len(rows) + 1):
    below = rows[index - 1].pins if index > 0 else []
    above = rows[index].pins if index < len(rows) else []
    lower = pack([pin for pin in below if pin.up])
    upper = pack([pin for pin in above if not pin.up])
    if index > 0:
        y += rows[index - 1].top
    y += CHANNEL_MARGIN
    for number, track in enumerate(lower + upper):
        level = y + number * TRACK_PITCH
        for net, low, high, reached in track:
            if net is None:
                continue
            box(top, "m3", low - 200, level - TRACK_WIDTH // 2, high + 200, level + TRACK_WIDTH // 2)
            track_y.setdefault(net, []).append(level)
            for pin in (below if number < len(lower) else above):
                if reached and pin.net == net and (pin.up == (number < len(lower))):
                    square(top, "via2", pin.x, level, 95)
                    pin.track = level
            square(top, "via3", trunk[net], level, 95)
    y += max(len(lower) + len(upper) - 1, 0) * TRACK_PITCH + CHANNEL_MARGIN
    if index < len(rows):
        rows[index].base = y - rows[index].bottom
        y = rows[index].base

# Rows in place, with their pins' drops
for row in rows:
    top.insert(pya.CellInstArray(row.cell.cell_index(), pya.Trans(row.shift, row.base)))
    for pin in row.pins:
        start = row.base + pin.y
        end = pin.track + 145 if pin.up else pin.track - 145
        box(top, "m2", pin.x - 100, start, pin.x + 100, end)

# Top-plate spines of the array's active rows
for side in range(2):
    spined = [row for row in rows if row.spines]
    low, high = spined[0].spines[side]
    box(top, "tm1", low + spined[0].shift, spined[0].base, high + spined[0].shift, spined[-1].base + spined[-1].strip_top)

# Trunks, with the ports labelled at their upper ends
for net, levels in track_y.items():
    x = trunk[net]
    box(top, "m4", x - TRACK_WIDTH // 2, min(levels) - 200, x + TRACK_WIDTH // 2, max(max(levels) + 200, min(levels) + 800))
for net in PORTS:
    if net not in track_y:
        sys.exit(f"port {net} has no pin")
    x, level = trunk[net], max(track_y[net])
    box(top, "m4pin", x - TRACK_WIDTH // 2, level - 200, x + TRACK_WIDTH // 2, level + 200)
    top.shapes(layers["m4text"]).insert(pya.Text(net, pya.Trans(x, level)))

output = os.environ.get("INT1_GDS", "build/layout/int1.gds")
os.makedirs(os.path.dirname(output), exist_ok=True)
layout.write(output)
bbox = top.bbox()
mims = sum(1 for _ in top.begin_shapes_rec(layout.layer(36, 0)))
print(f"int1: {bbox.width() / 1000:.1f} x {bbox.height() / 1000:.1f} um, {len(rows)} rows, {mims} MIM, written to {output}")
