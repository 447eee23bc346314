# ------------------------------------------------------------------------------
# loupe_trim.py
# Drawn trim core, DAC array and followers
# ------------------------------------------------------------------------------
# Every transistor lies in one of three places: the common-centroid array of
# unit-sized PMOS (DAC units, unit line diode, sense copy, dummies) whose
# vertical poly stripes form the shared gate pg, the follower strip at the
# centre of the array, and two device rows below it. Each row sends its
# terminals up on met1 into a channel of met2 tracks, one per net, and nets
# that reach more than one channel meet on a met3 spine, at the left edge or,
# for the bit lines and the outputs, inside the follower strip.

import os
import sys

import klayout.db as db

# ---------------------------------------------------------------- device sizes
# (finger width, length, fingers); one table row per schematic device

UNIT        = (1.0, 8.0)           # DAC unit, also the diode and sense fingers
DIODE       = 100                  # xudiode fingers in the array
SENSE       = 16                   # xsense fingers in the array
FOLLOWER    = (10.0, 2.5, 2)       # xfolp, xfoln, lvt
REFERENCE   = (1.0, 2.0, 4)        # xref
FIXED       = (1.0, 2.0, 6)        # xfixp, xfixn
LINE_TAP    = (1.0, 2.0, 2)        # xtap
MIRROR_IN   = (1.0, 4.0, 2)        # xnin
MIRROR_OUT  = (1.0, 4.0, 8)        # xnout
MIRROR_REF  = (1.0, 4.0, 1)        # xnref
KICK        = (0.42, 4.0, 1)       # xkick
LOGIC       = (0.42, 0.5, 1)       # xkickp, xkickn, the switch and cal drivers
SWITCH      = (0.42,) * 7          # xswp, xswn per bit, and xswh
SWITCH_L    = 0.5
MIM         = (4.0, 4.0)           # xcsense

# ---------------------------------------------------------------- layers

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
    "met2.label": (69, 5), "met3.label": (70, 5),
}

# ---------------------------------------------------------------- pitches
# Source and drain regions are 0.6 um wide, so every contact column keeps
# 0.215 um to its gate and every met1 riser clears its neighbour.

SD          = 0.60                 # source or drain region width
UNIT_DRAIN  = 0.30                 # array drain, kept small for the bit lines
UNIT_SOURCE = 0.40                 # array source, wide enough to end an island
PAD         = 0.68                 # gate pad and its gap, left of a diffusion
ISLAND_GAP  = 1.00                 # between device islands in a row
TAP_W       = 0.41
TAP_GAP     = 0.60                 # diffusion to tap
TRACK_W     = 0.30
TRACK_PITCH = 0.50
RISER_W     = 0.26
SPINE_W     = 0.34
SPINE_PITCH = 0.80
GRID        = 0.005

NET_ORDER = (["outp", "vdd", "outn", "vss", "bit6", "pg", "sense", "bit5", "nb", "ib",
              "kick", "inp", "inn", "half", "cal", "calb"]
             + ["bit%d" % i for i in range(4, -1, -1)]
             + ["gatep%d" % i for i in range(7)]
             + ["gaten%d" % i for i in range(7)]
             + ["code%d" % i for i in range(7)])
# Signal nets keep an empty track to either side
QUIET = ("outp", "outn", "inp", "inn")
PORTS = (["vdd", "vss", "inp", "inn"] + ["code%d" % i for i in range(7)]
         + ["cal", "ib", "outp", "outn"])

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("loupe_trim")
index = {name: layout.layer(*number) for name, number in LAYERS.items()}


def snap(value):
    return round(value / GRID) * GRID


def rect(layer, x0, y0, x1, y1):
    top.shapes(index[layer]).insert(db.DBox(snap(min(x0, x1)), snap(min(y0, y1)),
                                            snap(max(x0, x1)), snap(max(y0, y1))))


def square(layer, x, y, size):
    x, y = snap(x), snap(y)
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(layer, text, x, y):
    top.shapes(index[layer]).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))


def licon_column(x, y0, y1, count=0):
    """Contacts down a source or drain region, with its li1 strip."""
    count = count or max(1, int((y1 - y0 - 0.12 + 0.17) / 0.34))
    first = (y0 + y1) / 2 - (count - 1) * 0.17
    for k in range(count):
        square("licon", x, first + 0.34 * k, 0.17)
    rect("li", x - 0.165, first - 0.165, x + 0.165, first + 0.34 * (count - 1) + 0.165)


def poly_contact(x, y):
    rect("poly", x - 0.165, y - 0.165, x + 0.165, y + 0.165)
    square("licon", x, y, 0.17)
    square("npc", x, y, 0.37)
    square("li", x, y, 0.33)


# ---------------------------------------------------------------- channels
# A channel collects terminals and is drawn once every spine is known. A
# terminal is a riser (mcon at y, met1 up or down to the track) or, without
# y, a via2 from met3 above.

class Channel:
    def __init__(self):
        self.terminals = []
        self.tracks = {}
        self.base = 0.0

    def add(self, x, net, y=None):
        self.terminals.append((x, net, y))

    def nets(self):
        present = {terminal[1] for terminal in self.terminals}
        return [net for net in NET_ORDER if net in present]

    def height(self, tracks):
        return 0.5 + (tracks - 1) * TRACK_PITCH + 0.6

    def place(self, base, tracks=0):
        self.base = base
        slots = []
        for net in self.nets():
            if slots and (net in QUIET or slots[-1] in QUIET):
                slots.append(None)
            slots.append(net)
        if tracks and len(slots) > tracks:
            sys.exit("channel at %.2f um needs %d tracks, %d allowed" % (base, len(slots), tracks))
        for k, net in enumerate(slots):
            if net:
                self.tracks[net] = base + 0.5 + k * TRACK_PITCH
        return base + self.height(max(tracks, len(slots)))

    def draw(self, spines):
        for x, net, y in self.terminals:
            track = self.tracks[net]
            if y is None:
                square("via2", x, track, 0.2)
                continue
            square("mcon", x, y, 0.17)
            rect("met1", x - RISER_W / 2, min(y - 0.145, track - 0.16),
                 x + RISER_W / 2, max(y + 0.145, track + 0.16))
            square("via1", x, track, 0.15)
        for net, track in self.tracks.items():
            xs = [terminal[0] for terminal in self.terminals if terminal[1] == net]
            if net in spines:
                xs.append(spines[net])
                square("via2", spines[net], track, 0.2)
            rect("met2", min(xs) - 0.2, track - TRACK_W / 2, max(xs) + 0.2, track + TRACK_W / 2)


# ---------------------------------------------------------------- device islands

def island(x, y, width, length, nets, gate, channel):
    """A row of fingers sharing diffusion, gates tied by a poly bar to a pad
    at the left, or for two fingers and two gate nets, one pad each side;
    returns the right edge of the island."""
    fingers = len(nets) - 1
    left = x + PAD
    right = left + (fingers + 1) * SD + fingers * length
    rect("diff", left, y, right, y + width)
    bar = y + width + 0.25
    for k, net in enumerate(nets):
        centre = left + k * (SD + length) + SD / 2
        licon_column(centre, y, y + width)
        channel.add(centre, net, y + width / 2)
        if k < fingers:
            gate_x = left + (k + 1) * SD + k * length
            rect("poly", gate_x, y - 0.13, gate_x + length, bar + 0.33)
    if isinstance(gate, str):
        rect("poly", x, bar, right - SD, bar + 0.33)
        pads = [(x + 0.165, gate)]
    else:
        rect("poly", x, bar, left + SD + length, bar + 0.33)
        rect("poly", right - SD - length, bar, right + PAD, bar + 0.33)
        pads = [(x + 0.165, gate[0]), (right + PAD - 0.165, gate[1])]
        right += PAD
    for pad_x, net in pads:
        poly_contact(pad_x, bar + 0.165)
        channel.add(pad_x, net, bar + 0.165)
    return right


def stack(x, y):
    """Contacts from li1 up to a met3 line at one point."""
    square("mcon", x, y, 0.17)
    square("via1", x, y, 0.15)
    square("via2", x, y, 0.2)
    rect("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    rect("met2", x - 0.15, y - 0.19, x + 0.15, y + 0.19)


def island_width(width, length, nets, gate):
    fingers = len(nets) - 1
    pads = 1 if isinstance(gate, str) else 2
    return pads * PAD + (fingers + 1) * SD + fingers * length + ISLAND_GAP


def finger_nets(drain, source, fingers):
    return [source if k % 2 == 0 else drain for k in range(fingers + 1)]


def device_row(x, y, devices, channel, kind):
    """Islands left to right with the body tap strip below them."""
    tap_y = y
    y = tap_y + TAP_W + TAP_GAP
    start = x
    x += 1.2
    top_edge = y
    for device in devices:
        if isinstance(device, float):
            x = max(x, device)
            continue
        width, length, nets, gate = device
        right = island(x, y, width, length, nets, gate, channel)
        top_edge = max(top_edge, y + width + 0.25 + 0.33)
        x = right + ISLAND_GAP
    end = x - ISLAND_GAP + 0.3

    rect("tap", start, tap_y, end, tap_y + TAP_W)
    for k in range(int((end - start - 0.3) / 0.5)):
        square("licon", start + 0.3 + 0.5 * k, tap_y + TAP_W / 2, 0.17)
    rect("li", start + 0.15, tap_y + 0.04, end - 0.15, tap_y + TAP_W - 0.04)
    body, tap_implant, diff_implant = (("vdd", "nsdm", "psdm") if kind == "p"
                                       else ("vss", "psdm", "nsdm"))
    rect("li", start + 0.15, tap_y + 0.04, start + 0.48, y + 0.5)
    channel.add(start + 0.315, body, y + 0.3)
    middle = tap_y + TAP_W + TAP_GAP / 2
    rect(tap_implant, start - 0.125, tap_y - 0.125, end + 0.125, middle)
    rect(diff_implant, start - 0.125, middle, end + 0.125, top_edge)
    if kind == "p":
        rect("nwell", start - 0.18, tap_y - 0.18, end + 0.18, top_edge + 0.2)
    return top_edge, end


# ---------------------------------------------------------------- common-centroid map
# Sixteen active rows of sixteen unit slots. The inner eight columns hold the
# DAC: bit 6 in columns 0, 2, 5 and 7, bit 5 in 1 and 6, bit 4 in the lower
# half of column 3 and the upper half of 4, and the lower bits in the rest of
# columns 3 and 4, each row mirrored through the centre. Bit 0 and the
# half-step unit take the two slots next to the centre. The outer columns
# hold the unit line diode, the sense copy and spare units.

def dac_slot(row, column):
    if column in (0, 2, 5, 7):
        return "bit6"
    if column in (1, 6):
        return "bit5"
    if (column == 3) == (row < 8):
        return "bit4"
    pair = min(row, 15 - row)
    if pair == 7:
        return "bit0" if row < 8 else "half"
    return {3: "bit1", 1: "bit2", 5: "bit2"}.get(pair, "bit3")


SPARE = {(0, 2), (0, 3), (1, 2), (1, 3), (2, 2), (2, 3),
         (15, 12), (15, 13), (14, 12), (14, 13), (13, 12), (13, 13)}


def slot_net(row, column):
    if 4 <= column < 12:
        return dac_slot(row, column - 4)
    if (row, column) in SPARE:
        return "spare"
    if (row % 2 == 0 and column == 0) or (row % 2 == 1 and column == 15):
        return "sense"
    return "pg"


def check_map():
    counts = {}
    for row in range(16):
        for column in range(16):
            net = slot_net(row, column)
            counts[net] = counts.get(net, 0) + 1
            mirror = slot_net(15 - row, 15 - column)
            if net != mirror and {net, mirror} != {"bit0", "half"}:
                sys.exit("array map is not centrosymmetric at %d, %d" % (row, column))
    wanted = {"bit%d" % i: 2 ** i for i in range(7)}
    wanted.update(pg=DIODE, sense=SENSE, half=1)
    for net, count in wanted.items():
        if counts.get(net) != count:
            sys.exit("array map holds %s units of %s" % (counts.get(net), net))


# ---------------------------------------------------------------- floorplan

check_map()
channels = []
unit_w, unit_l = UNIT
island_w = 2 * UNIT_DRAIN + UNIT_SOURCE + 2 * unit_l
cell_pitch = TAP_W + TAP_GAP + island_w + TAP_GAP
half_w = TAP_W + 4 * cell_pitch
SPINE_SLOTS = 40
origin = SPINE_SLOTS * SPINE_PITCH + 1.0

# Follower strip between the two halves of the array
left_x0 = origin
strip_x0 = left_x0 + half_w + 0.18 + 1.27
_, fl, fn = FOLLOWER
order = "".join("AB" if k % 2 == 0 else "BA" for k in range(fn))
groups = []
for letter in order:
    if groups and groups[-1][0] == letter:
        groups[-1][1] += 1
    else:
        groups.append([letter, 1])
strip_w = sum((n + 1) * SD + n * fl + 0.36 for _, n in groups) + 1.27 * (len(groups) - 1)
right_x0 = strip_x0 + strip_w + 1.27 + 0.18
array_right = right_x0 + half_w
strip_centre = strip_x0 + strip_w / 2

# Bottom row: NMOS mirror, start-up and the NMOS half of every driver
channel_n = Channel()
channels.append(channel_n)
w, l, f = MIRROR_OUT
half = f // 2
devices = [(w, l, finger_nets("pg", "vss", half), "nb"),
           (MIRROR_IN[0], MIRROR_IN[1], finger_nets("nb", "vss", MIRROR_IN[2]), "nb"),
           (MIRROR_REF[0], MIRROR_REF[1], finger_nets("sense", "vss", MIRROR_REF[2]), "nb"),
           (w, l, finger_nets("pg", "vss", f - half), "nb"),
           (LOGIC[0], LOGIC[1], ["kick", "vss"], "sense"),
           (KICK[0], KICK[1], ["pg", "vss"], "kick")]
for bit in range(7):
    devices.append((LOGIC[0], LOGIC[1], ["gaten%d" % bit, "vss"], "code%d" % bit))
    devices.append((LOGIC[0], LOGIC[1], ["gatep%d" % bit, "vss"], "gaten%d" % bit))
devices.append((LOGIC[0], LOGIC[1], ["calb", "vss"], "cal"))
row_top, n_end = device_row(origin, 0.0, devices, channel_n, "n")

# ---------------------------------------------------------------- start-up capacitor
# Bottom plate on vss, top plate (sense) on met4 down to a met3 landing that
# keeps 1.2 um from the bottom plate.

cap_w, cap_l = MIM
cap_x = n_end + 3.0
cap_y = row_top
rect("met3", cap_x - 1.0, cap_y - 0.14, cap_x + cap_w + 0.14, cap_y + cap_l + 0.14)
rect("capm", cap_x, cap_y, cap_x + cap_w, cap_y + cap_l)
rect("met4", cap_x, cap_y, cap_x + cap_w + 2.2, cap_y + cap_l)
count_x = int((cap_w - 0.6) / 0.4) + 1
count_y = int((cap_l - 0.6) / 0.4) + 1
for i in range(count_x):
    for j in range(count_y):
        square("via3", cap_x + 0.4 + 0.4 * i, cap_y + 0.4 + 0.4 * j, 0.2)
landing_x = cap_x + cap_w + 0.14 + 1.3
rect("met3", landing_x, cap_y, landing_x + 0.8, cap_y + cap_l)
square("via3", landing_x + 0.4, cap_y + cap_l - 0.4, 0.2)
channel_n.add(cap_x - 0.6, "vss")
channel_n.add(landing_x + 0.4, "sense")

row_base = channel_n.place(row_top)

# Second row: drivers, then the switches and fixed sources centred under the
# follower strip, so outp and outn stay short, then the reference
channel_p = Channel()
channels.append(channel_p)
w, l, f = FIXED
half = f // 2
devices = [(LOGIC[0], LOGIC[1], ["kick", "vdd"], "sense")]
for bit in range(7):
    devices.append((LOGIC[0], LOGIC[1], ["gaten%d" % bit, "vdd"], "code%d" % bit))
    devices.append((LOGIC[0], LOGIC[1], ["gatep%d" % bit, "vdd"], "gaten%d" % bit))
devices.append((LOGIC[0], LOGIC[1], ["calb", "vdd"], "cal"))
switches = [(SWITCH[bit], SWITCH_L, ["outp", "bit%d" % bit, "outn"],
             ("gatep%d" % bit, "gaten%d" % bit)) for bit in range(6, -1, -1)]
switches.append((SWITCH[0], SWITCH_L, ["outp", "half"], "calb"))
centre_group = ([(w, l, finger_nets("outp", "vdd", half), "ib"),
                 (w, l, finger_nets("outn", "vdd", half), "ib")]
                + switches
                + [(w, l, finger_nets("outn", "vdd", f - half), "ib"),
                   (w, l, finger_nets("outp", "vdd", f - half), "ib")])
devices.append(strip_centre - sum(island_width(*device) for device in centre_group) / 2)
devices += centre_group
devices += [(REFERENCE[0], REFERENCE[1], finger_nets("ib", "vdd", REFERENCE[2]), "ib"),
            (LINE_TAP[0], LINE_TAP[1], finger_nets("nb", "vdd", LINE_TAP[2]), "ib")]
row_top, p_end = device_row(origin, row_base + 0.3, devices, channel_p, "p")
p_well_top = row_top + 0.2
row_base = channel_p.place(row_top)

# ---------------------------------------------------------------- unit array
# Rows 0 and 17 are dummies; rows 1 to 16 carry the map. Each island holds
# two units around a shared vdd source, drains outward. Dummy islands are
# tied to pg on every terminal, so LVS drops them.

def island_x(column):
    half_x0 = left_x0 if column < 8 else right_x0
    pair = (column % 8) // 2
    return half_x0 + TAP_W + TAP_GAP + pair * cell_pitch


tap_columns = [half_x0 + k * cell_pitch for half_x0 in (left_x0, right_x0) for k in range(5)]
stripes = []
for column in range(0, 16, 2):
    x = island_x(column)
    stripes.append((x + UNIT_DRAIN, x + UNIT_DRAIN + unit_l))
    stripes.append((x + UNIT_DRAIN + UNIT_SOURCE + unit_l, x + island_w - UNIT_DRAIN))

# ---------------------------------------------------------------- followers
# Fingers alternate A B B A across the strip. Every group sits in its own
# n-well tied to its source, so the bulk follows the output. The wells stop
# short of the gate pads, because their junction loads the output.

def followers(centre, channel):
    fw = FOLLOWER[0]
    diff_bottom = centre - fw / 2
    diff_top = diff_bottom + fw
    left = strip_x0 + 0.18
    for letter, count in groups:
        source, gate = ("outp", "inp") if letter == "A" else ("outn", "inn")
        nets = finger_nets("vss", source, count)
        right = island(left - PAD, diff_bottom, fw, fl, nets, gate, channel)
        tap_top = diff_bottom - 0.4
        rect("tap", left, tap_top - TAP_W, right, tap_top)
        for k, net in enumerate(nets):
            if net == source:
                middle = left + k * (SD + fl) + SD / 2
                square("licon", middle, tap_top - TAP_W / 2, 0.17)
                rect("li", middle - 0.165, tap_top - TAP_W / 2 - 0.165, middle + 0.165,
                     diff_bottom + 0.2)
        rect("psdm", left - 0.125, diff_bottom - 0.2, right + 0.125, diff_top + 0.125)
        rect("nsdm", left - 0.125, tap_top - TAP_W - 0.125, right + 0.125, diff_bottom - 0.2)
        rect("lvtn", left - 0.2, diff_bottom - 0.2, right + 0.2, diff_top + 0.2)
        rect("nwell", left - 0.18, tap_top - TAP_W - 0.18, right + 0.18, diff_top + 0.18)
        left = right + 0.36 + 1.27


# Rows
# Bits 6, 5 and 4 own whole or half columns of drains. Each column is one met3
# line, far above the poly stripes, and a met4 bar under the first active row
# joins a bit's columns to its spine, so these drains need no track in any
# row. Every channel but the centre one has the same height, so each row
# keeps its mirror distance from the centre.

ARRAY_TRACKS = 4
CENTRE_TRACKS = 16
COLUMN_NETS = ("bit6", "bit5", "bit4")


def drain_x(column):
    x = island_x(column - column % 2)
    return x + UNIT_DRAIN / 2 if column % 2 == 0 else x + island_w - UNIT_DRAIN / 2


column_lines = {}
for column in range(16):
    rows = [row for row in range(16) if slot_net(row, column) in COLUMN_NETS]
    nets = {slot_net(row, column) for row in rows}
    if len(nets) > 1:
        sys.exit("column %d mixes %s" % (column, sorted(nets)))
    if rows:
        column_lines[drain_x(column)] = (nets.pop(), max(rows) + 1)

array_bottom = row_base
column_tops = {}
centre_row = 8
for row in range(18):
    channel = Channel()
    channels.append(channel)
    y = row_base
    for column in range(0, 16, 2):
        x = island_x(column)
        if row in (0, 17):
            drains = ("spare", "spare")
        else:
            drains = (slot_net(row - 1, column), slot_net(row - 1, column + 1))
        regions = [(x + UNIT_DRAIN / 2, drains[0]), (x + island_w / 2, "vdd"),
                   (x + island_w - UNIT_DRAIN / 2, drains[1])]
        if drains == ("spare", "spare"):
            rect("li", x, y + 0.1, x + island_w, y + unit_w - 0.1)
            for centre in (regions[0][0], regions[-1][0]):
                licon_column(centre, y, y + unit_w)
            regions = [(regions[1][0], "pg")]
        rect("diff", x, y, x + island_w, y + unit_w)
        for centre, net in regions:
            licon_column(centre, y, y + unit_w, 1 if net.startswith("bit") else 0)
            if net in COLUMN_NETS:
                stack(centre, y + unit_w / 2)
            else:
                channel.add(centre, net, y + unit_w / 2)
    top_diff = y + unit_w
    for tap_x in tap_columns:
        channel.add(tap_x + TAP_W / 2, "vdd", top_diff - 0.5)
    if row == 0:
        for x0, x1 in stripes:
            poly_contact((x0 + x1) / 2, top_diff + 0.45)
            channel.add((x0 + x1) / 2, "pg", top_diff + 0.45)
        bars = {net: top_diff + 0.5 + 1.1 * k for k, net in enumerate(COLUMN_NETS)}
    column_tops[row] = y + unit_w / 2
    if row == centre_row:
        followers(top_diff + channel.height(CENTRE_TRACKS) / 2, channel)
        row_base = channel.place(top_diff, CENTRE_TRACKS)
    else:
        row_base = channel.place(top_diff, ARRAY_TRACKS)
    if row == 17:
        array_top = top_diff

for x, (net, last) in column_lines.items():
    rect("met3", x - 0.2, bars[net] - 0.2, x + 0.2, column_tops[last] + 0.2)
    square("via3", x, bars[net], 0.2)

# Stripes, taps, wells and implants of the two halves
for x0, x1 in stripes:
    rect("poly", x0, array_bottom - 0.13, x1, array_top + 0.13)
for tap_x in tap_columns:
    rect("tap", tap_x, array_bottom, tap_x + TAP_W, array_top)
    rect("li", tap_x + 0.04, array_bottom + 0.04, tap_x + TAP_W - 0.04, array_top - 0.04)
    y = array_bottom + 0.3
    while y < array_top - 0.2:
        square("licon", tap_x + TAP_W / 2, y, 0.17)
        y += 0.5
    rect("nsdm", tap_x - TAP_GAP / 2, array_bottom - 0.125, tap_x + TAP_W + TAP_GAP / 2,
         array_top + 0.125)
for half_x0 in (left_x0, right_x0):
    for k in range(4):
        x = half_x0 + TAP_W + TAP_GAP / 2 + k * cell_pitch
        rect("psdm", x, array_bottom - 0.125, x + island_w + TAP_GAP, array_top + 0.125)
    rect("nwell", half_x0 - 0.18, p_well_top - 0.5, half_x0 + half_w + 0.18, array_top + 0.18)
rect("nwell", origin - 0.18, p_well_top - 1.0, max(p_end, array_right) + 0.18, p_well_top)

# ---------------------------------------------------------------- spines and tracks

reach = {}
for channel in channels:
    for net in channel.nets():
        reach.setdefault(net, []).append(channel)
spine_nets = [net for net in NET_ORDER if len(reach.get(net, [])) > 1 or net in bars]
centre_nets = ["outp"] + ["bit%d" % bit for bit in range(6, -1, -1)] + ["half", "outn"]
field = [net for net in spine_nets if net not in centre_nets]
spines = {net: 0.5 + SPINE_PITCH * k for k, net in enumerate(field)}
step = (strip_w - 1.0) / (len(centre_nets) - 1)
spines.update({net: strip_x0 + 0.5 + step * k for k, net in enumerate(centre_nets)})
if len(field) > SPINE_SLOTS:
    sys.exit("spine field holds %d nets, %d needed" % (SPINE_SLOTS, len(field)))

# Bars of the column nets
for net, y in bars.items():
    xs = [x for x, (name, _) in column_lines.items() if name == net] + [spines[net]]
    rect("met4", min(xs) - 0.2, y - 0.2, max(xs) + 0.2, y + 0.2)
    square("via3", spines[net], y, 0.2)

for channel in channels:
    channel.draw(spines)
for net, x in spines.items():
    ys = [channel.tracks[net] for channel in reach[net]] + ([bars[net]] if net in bars else [])
    rect("met3", x - SPINE_W / 2, min(ys) - 0.2, x + SPINE_W / 2, max(ys) + 0.2)

# Port labels on the spine, or on the one track of a local net
for net in PORTS:
    if net in spines:
        label("met3.label", net, spines[net], reach[net][0].tracks[net])
    else:
        channel = reach[net][0]
        xs = [terminal[0] for terminal in channel.terminals if terminal[1] == net]
        label("met2.label", net, (min(xs) + max(xs)) / 2, channel.tracks[net])

output = sys.argv[1] if len(sys.argv) > 1 else "build/gds/loupe_trim.gds"
os.makedirs(os.path.dirname(output), exist_ok=True)
layout.write(output)
