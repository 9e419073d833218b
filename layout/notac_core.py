# notac_core layout: the OTA (notac_ota) with C1, Cf, Cl and the az, cff and cfr switches,
# built from the kit's PCells (library SG13_dev) with hand-placed wires.
# Run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/notac_core.py
# Writes build/layout/notac_core.gds (not committed).
#
# Floorplan (y up):
#   ptap strip (vss)                                        y ~ 0.6
#   NMOS row, activ tops aligned, poly gate bar on top      y ~ 2 .. 17.4
#   landing pads (Via1 + Via2) of every NMOS terminal       y = 18.6
#   routing channel: one Metal2 track a net                 y = 19.3 .. 34.7
#   PMOS row, activ bottoms aligned, poly gate bar below    y = 35.8 .. 45.8
#   ntap strips (vdd and tail wells), vdd on Metal2        y ~ 47.3
#   band: Metal4 lines vss, out, s, p                       y = 50.5 .. 55
#   Cl (one MIM) and the C1/Cf array with its dummy ring    y > 61
# PMOS terminals reach their tracks on Metal1 (down), NMOS terminals on Metal3 (up), so the two
# never cross. Risers to the capacitors are Metal3 lines left of both rows.
import os
import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "layout", "notac_core.gds")

ly = pya.Layout()
ly.dbu = 0.001
top = ly.create_cell("notac_core")


def g(v):
    """snap to the 5 nm grid"""
    return round(v / 0.005) * 0.005


LAY = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
       "TGO": (44, 0), "M1": (8, 0), "V1": (19, 0), "M2": (10, 0), "V2": (29, 0), "M3": (30, 0),
       "V3": (49, 0), "M4": (50, 0), "V4": (66, 0), "M5": (67, 0), "TV1": (125, 0), "TM1": (126, 0)}
PIN = {"M1": (8, 2), "M2": (10, 2), "M3": (30, 2), "M4": (50, 2), "M5": (67, 2)}
L = {k: ly.layer(*v) for k, v in LAY.items()}


def box(layer, x1, y1, x2, y2):
    top.shapes(L[layer]).insert(pya.DBox(g(min(x1, x2)), g(min(y1, y2)), g(max(x1, x2)), g(max(y1, y2))))


def label(layer, text, x, y):
    """port label: a pin box and its text on the pin purpose of a metal"""
    li = ly.layer(*PIN[layer])
    top.shapes(li).insert(pya.DBox(g(x - 0.1), g(y - 0.1), g(x + 0.1), g(y + 0.1)))
    top.shapes(li).insert(pya.DText(text, pya.DTrans(g(x), g(y))))


def cut(layer, x, y, s):
    box(layer, x - s / 2, y - s / 2, x + s / 2, y + s / 2)


def via1(x, y):          # Metal1 pad 0.21 x 0.29 (endcap up/down), Metal2 pad 0.29
    cut("V1", x, y, 0.19)
    box("M1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    box("M2", x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def via2(x, y, tall=False):
    """tall: a Metal2 pad of its own (between Via1 and Via2), 0.3 x 0.5 for M2.d (area)"""
    cut("V2", x, y, 0.19)
    h = 0.25 if tall else 0.145
    box("M2", x - 0.15, y - h, x + 0.15, y + h)
    box("M3", x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def via3(x, y):
    cut("V3", x, y, 0.19)
    box("M3", x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    box("M4", x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def via4_array(x, y, n=2):
    """n x n Via4 on a Metal4/Metal5 pad"""
    p = 0.41
    o = (n - 1) * p / 2
    for i in range(n):
        for j in range(n):
            cut("V4", x - o + i * p, y - o + j * p, 0.19)
    h = o + 0.145
    box("M4", x - h, y - h, x + h, y + h)
    box("M5", x - h, y - h, x + h, y + h)


def pcell(name, params, x, y):
    c = ly.create_cell(name, "SG13_dev", params)
    top.insert(pya.DCellInstArray(c.cell_index(), pya.DTrans(g(x), g(y))))
    return c


# ------------------------------------------------------------------ devices
# (instance, row, w, l, ng, nets of the source/drain strips left to right, gate net, well)
# The input pair XMP1/XMP2 (200u/0.6u, 20 fingers each) is split into 8 devices of 5 fingers,
# A B B A A B B A: common centroid along the row, in one n-well on tail.
A = ("vref2", ["tail", "f1"] * 3)


def DUMMY_PAIR(name):
    """a dummy of the input pair at each end of its row: two fingers of the pair's 10u/0.6u, gate,
    source, drain (and well) on tail, so that the end segments see the same neighbours and sit as
    far from the well's edge as the inner ones; the match drops it (every terminal on one net)"""
    return (name, 20.0, 0.6, 2, ["tail"] * 3, "tail", "tail")


B = ("s", ["tail", "f2"] * 3)
PMOS = [
    # switches and their inverters, next to the s riser (left end)
    ("XAZI.p", 1.2, 0.4, 1, ["vdd", "az_b"], "c_az", "vddL"),
    ("XAZ1.p", 1.2, 0.4, 1, ["s", "azm"], "az_b", "vddL"),
    ("XAZ2.p", 1.2, 0.4, 1, ["azm", "out"], "az_b", "vddL"),
    ("XCFFI.p", 1.2, 0.4, 1, ["vdd", "cff_b"], "c_cff", "vddL"),
    ("XCFRI.p", 1.2, 0.4, 1, ["vdd", "cfr_b"], "c_cfr", "vddL"),
    ("XCFR.p", 1.2, 0.4, 1, ["p", "vref2"], "cfr_b", "vddL"),
] + [DUMMY_PAIR("XDPL")] + [("XMP%s%d" % ("1" if k in "A" else "2", i), 50.0, 0.6, 5,
      (A if k == "A" else B)[1][:6], (A if k == "A" else B)[0], "tail")
      for i, k in enumerate("ABBAABBA")] + [DUMMY_PAIR("XDPR")] + [
    ("XMPT", 16.0, 2.0, 8, ["vdd", "tail"] * 4 + ["vdd"], "pb", "vddR"),
    ("XMPR", 2.0, 2.0, 1, ["vdd", "pb"], "pb", "vddR"),
    ("XMPP", 1.0, 5.0, 1, ["vdd", "cp"], "cp", "vddR"),
    ("XMPC", 2.0, 4.0, 1, ["vdd", "cn"], "pb", "vddR"),
    ("XMBFS", 1.0, 4.0, 1, ["vdd", "ls"], "pb", "vddR"),
    ("XMBL", 2.0, 4.0, 1, ["vdd", "cnb"], "pb", "vddR"),
    ("XMP3", 8.0, 2.0, 2, ["vdd", "t1", "vdd"], "m1", "vddR"),
    ("XMP5", 10.0, 1.0, 2, ["t1", "m1", "t1"], "cp", "vddR"),
    ("XMP6", 10.0, 1.0, 2, ["t2", "out", "t2"], "cp", "vddR"),
    ("XMP4", 8.0, 2.0, 2, ["vdd", "t2", "vdd"], "m1", "vddR"),
]
# the pair's strips: source (tail) first, drains f1 (A) or f2 (B)
for i, d in enumerate(PMOS):
    if d[0].startswith("XMP1") or d[0].startswith("XMP2"):
        f = "f1" if d[0].startswith("XMP1") else "f2"
        PMOS[i] = (d[0], d[1], d[2], d[3], ["tail", f] * 3, d[5], d[6])

WCFD = 0.7               # cff's dummy (spice/notac_core.sp, XCFD)
NMOS = [
    ("XAZI.n", 0.6, 0.45, 1, ["vss", "az_b"], "c_az"),
    ("XAZ1.n", 0.6, 0.45, 1, ["s", "azm"], "c_az"),
    ("XAZ2.n", 0.6, 0.45, 1, ["azm", "out"], "c_az"),
    ("XAZT", 0.6, 0.45, 1, ["azm", "vref2"], "az_b"),
    ("XCFFI.n", 0.6, 0.45, 1, ["vss", "cff_b"], "c_cff"),
    ("XCFF", 4.0, 0.45, 1, ["out", "p"], "c_cff"),
    ("XCFD", WCFD, 0.45, 1, ["p", "p"], "cff_b"),
    ("XCFRI.n", 0.6, 0.45, 1, ["vss", "cfr_b"], "c_cfr"),
    ("XCFR.n", 0.6, 0.45, 1, ["p", "vref2"], "c_cfr"),
    # the sinks side by side, then the cascodes in the same order (f1, f2), then the bias
    ("XMN1", 126.0, 8.0, 9, ["vss", "f1"] * 5, "ib"),
    ("XMN2", 126.0, 8.0, 9, ["vss", "f2"] * 5, "ib"),
    ("XMN2B", 3.5, 8.0, 1, ["f2", "vss"], "ib"),
    ("XMN3", 120.0, 2.0, 8, ["f1", "m1"] * 4 + ["f1"], "cn"),
    ("XMN4", 120.0, 2.0, 8, ["f2", "out"] * 4 + ["f2"], "cnb"),
    ("XMNB", 28.0, 8.0, 2, ["vss", "ib", "vss"], "ib"),
    ("XMNR", 14.0, 8.0, 1, ["vss", "pb"], "ib"),
    ("XMNP", 14.0, 8.0, 1, ["vss", "cp"], "ib"),
    ("XMNC", 0.65, 4.0, 1, ["vss", "cn"], "cn"),
    ("XMBA", 1.1, 8.0, 1, ["vss", "cnb"], "ls"),
    ("XMBF", 3.5, 8.0, 1, ["f2", "ls"], "ls"),
]

# tracks of the channel, top (PMOS side) to bottom (NMOS side)
TRACKS = ["vref2", "s", "tail", "f1", "f2", "ls", "vss", "m1", "t1", "t2", "out", "cnb", "pb",
          "cp", "cn", "ib", "c_az", "az_b", "azm", "c_cff", "cff_b", "c_cfr", "cfr_b", "p"]
Y_TRK_TOP = 34.7
TRK = {n: Y_TRK_TOP - 0.7 * i for i, n in enumerate(TRACKS)}
Y_PTAP = 0.65            # ptap strip centre
YN_TOP = 16.7            # NMOS activ tops
Y_LAND = 17.9            # NMOS landing pads
YP_BOT = 35.8            # PMOS activ bottoms
Y_NTAP = 47.35           # ntap strips centre
X0 = 6.0                 # first device
# OUT's riser and band line are kept apart from S's and P's by vss's: a capacitance from S to OUT
# is a feedback capacitor that each auto-zero half empties, and one from P to OUT moves the floating
# P with OUT; both make the integrator leak toward VREF2 (design notes, "The drawn core's leak")
RISER = {"out": 0.5, "vss": 1.5, "p": 2.5, "s": 3.5}
BAND = {"s": 50.5, "p": 52.0, "vss": 53.5, "out": 55.0}

span = {}                # x extent a net needs on its track


def need(net, x):
    lo, hi = span.get(net, (x, x))
    span[net] = (min(lo, x), max(hi, x))


def strip_x(l, ng):
    pitch = l + 0.38
    return [0.15 + i * pitch for i in range(ng + 1)], [0.34 + i * pitch for i in range(ng)]


def gate_bar(x, fingers, l, y1, y2):
    """poly bar joining the fingers' ends, with the gate contact left of the activ"""
    box("GatPoly", x - 0.62, y1, x + fingers[-1] + l, y2)
    yc = (y1 + y2) / 2
    cut("Cont", x - 0.47, yc, 0.16)
    box("M1", x - 0.6, yc - 0.13, x - 0.34, yc + 0.13)
    return x - 0.47, yc


# ---- NMOS row
x = X0
nmos_ext = [1e9, -1e9, 1e9]
for name, w, l, ng, nets, gnet in NMOS:
    wf = w / ng
    xs, fing = strip_x(l, ng)
    width = ng * (l + 0.38) + 0.3
    y0 = YN_TOP - wf
    pcell("nmosHV", {"w": "%gu" % w, "l": "%gu" % l, "ng": str(ng)}, x, y0)
    gx, gy = gate_bar(x, fing, l, YN_TOP + 0.1, YN_TOP + 0.5)
    # gate: Metal1 up to the landing, Via1 + Via2, Metal3 up to its track
    box("M1", gx - 0.105, gy, gx + 0.105, Y_LAND)
    via1(gx, Y_LAND)
    via2(gx, Y_LAND, True)
    box("M3", gx - 0.1, Y_LAND, gx + 0.1, TRK[gnet] + 0.145)
    via2(gx, TRK[gnet])
    need(gnet, gx)
    for sx, net in zip(xs, nets):
        sx += x
        if net == "vss":     # down to the ptap strip
            box("M1", sx - 0.08, Y_PTAP, sx + 0.08, y0 + 0.1)
        else:
            box("M1", sx - 0.08, YN_TOP - 0.1, sx + 0.08, Y_LAND)
            via1(sx, Y_LAND)
            via2(sx, Y_LAND, True)
            box("M3", sx - 0.1, Y_LAND, sx + 0.1, TRK[net] + 0.145)
            via2(sx, TRK[net])
            need(net, sx)
    nmos_ext = [min(nmos_ext[0], x), max(nmos_ext[1], x + width), min(nmos_ext[2], y0)]
    x += width + 1.2
XN_END = nmos_ext[1]

# ptap strip along the NMOS row, from the vss riser to the row's end
X_VSS2 = XN_END + 2.2    # second vss riser, right of the row's end
box("Activ", RISER["vss"] - 0.3, Y_PTAP - 0.35, X_VSS2 + 0.5, Y_PTAP + 0.35)
box("pSD", RISER["vss"] - 0.4, Y_PTAP - 0.45, X_VSS2 + 0.6, Y_PTAP + 0.45)
box("M1", RISER["vss"] - 0.3, Y_PTAP - 0.3, X_VSS2 + 0.5, Y_PTAP + 0.3)
# Metal2 strap over the strip, joined to its Metal1 every micron: the NMOS row's 59 uA return in
# parallel on both metals, to both risers
box("M2", RISER["vss"] - 0.3, Y_PTAP - 0.5, X_VSS2 + 0.5, Y_PTAP + 0.6)
cx = RISER["vss"] + 1.0
while cx < X_VSS2 - 0.5:
    cut("V1", cx, Y_PTAP, 0.19)
    cx += 1.0
cx = RISER["vss"] - 0.1
while cx < X_VSS2 + 0.3:
    cut("Cont", cx, Y_PTAP, 0.16)
    cx += 0.5
box("TGO", RISER["vss"] - 1.0, Y_PTAP - 0.8, XN_END + 3.5, YN_TOP + 1.0)
label("M1", "vss", X0 - 2.0, Y_PTAP)

# ---- PMOS row
x = X0
wells = {}
prev_well = None
for name, w, l, ng, nets, gnet, well in PMOS:
    wf = w / ng
    xs, fing = strip_x(l, ng)
    width = ng * (l + 0.38) + 0.3
    if prev_well is not None and well != prev_well:
        x += 3.6 - 1.2       # two wells: 0.62 + 1.8 (p-well) + 0.62 between activs, and more
    prev_well = well
    pcell("pmosHV", {"w": "%gu" % w, "l": "%gu" % l, "ng": str(ng)}, x, YP_BOT)
    gx, gy = gate_bar(x, fing, l, YP_BOT - 0.5, YP_BOT - 0.1)
    box("M1", gx - 0.105, TRK[gnet], gx + 0.105, gy)
    via1(gx, TRK[gnet])
    need(gnet, gx)
    for sx, net in zip(xs, nets):
        sx += x
        up = net == ("vdd" if well.startswith("vdd") else well)   # to this well's ntap
        down = net != "vdd"
        if up:
            box("M1", sx - 0.08, YP_BOT + wf - 0.1, sx + 0.08, Y_NTAP)
        if down:
            box("M1", sx - 0.08, TRK[net], sx + 0.08, YP_BOT + 0.1)
            via1(sx, TRK[net])
            need(net, sx)
    lo, hi = wells.get(well, (x, x + width))
    wells[well] = (min(lo, x), max(hi, x + width))
    x += width + 1.2
XP_END = x - 1.2

# n-wells with their ntap strips (the pair's well is tail)
for well, (lo, hi) in wells.items():
    box("NWell", lo - 0.62, YP_BOT - 0.62, hi + 0.62, Y_NTAP + 0.35 + 0.62)
    box("Activ", lo, Y_NTAP - 0.35, hi, Y_NTAP + 0.35)
    box("M1", lo, Y_NTAP - 0.3, hi, Y_NTAP + 0.3)
    cx = lo + 0.2
    while cx < hi - 0.2:
        cut("Cont", cx, Y_NTAP, 0.16)
        cx += 0.5
box("TGO", X0 - 1.5, YP_BOT - 1.0, XP_END + 1.5, Y_NTAP + 1.2)
# vdd: the two vdd wells' strips joined on Metal2 over the tail well's strip
vlo, vhi = wells["vddL"][0], wells["vddR"][1]
box("M2", vlo, Y_NTAP - 0.25, vhi, Y_NTAP + 0.25)
for well in ("vddL", "vddR"):
    lo, hi = wells[well]
    cx = lo + 0.3
    while cx < hi - 0.3:
        cut("V1", cx, Y_NTAP, 0.19)
        cx += 1.0
label("M2", "vdd", vlo + 0.3, Y_NTAP)
# the tail strip reaches its track through the pair's source strips

# ---- risers (Metal3, left of both rows) and the band (Metal4)
for net, rx in RISER.items():
    y_lo = Y_PTAP if net == "vss" else TRK[net]
    box("M3", rx - 0.2, y_lo - 0.145, rx + 0.2, BAND[net] + 0.145)
    if net != "vss" or net in span:      # vss's Metal2 track only where a device strip uses it
        need(net, rx)
        via2(rx, TRK[net])
    via3(rx, BAND[net])
# vss riser foot on the ptap strip
via1(RISER["vss"], Y_PTAP)
via2(RISER["vss"], Y_PTAP, True)

# ---- tracks (Metal2)
for net, (lo, hi) in span.items():
    box("M2", lo - 0.2, TRK[net] - 0.15, hi + 0.2, TRK[net] + 0.15)
for net in ("s", "out", "vref2", "ib", "c_az", "c_cff", "c_cfr"):
    label("M2", net, span[net][0], TRK[net])

# ------------------------------------------------------------------ capacitors
# Unit MIM 11.0 um square: 121 um2, 0.1815 pF of area + 0.0018 pF of perimeter (kit model); the
# size centres the span on the extracted core (doc/design-notes.md, "The drawn core in the channel").
# C1 = 34 units (X, bottom), Cf = 30 units (P, bottom), top plates on S; 8 x 8 with a dummy ring.
A_U = 11.0
PITCH = 12.87            # Metal5 plates 0.6 beyond each MIM, 0.67 apart (M5.f 0.6)
SPINE = 3.5              # MIM to MIM across the centre spine (S on Metal5, 1.0 wide)
XA = 73.6                # left dummy column's MIM
YA = 65.2                # bottom dummy row's MIM
EXT = 3.2                # the ring's Metal5 beyond its MIMs, outwards (TopVia1 landing)


def cx_(c):
    return XA + (c + 1) * PITCH + (SPINE - (PITCH - A_U) if c >= 4 else 0)


def cy_(r):
    return YA + (r + 1) * PITCH


unit = ly.create_cell("cmim", "SG13_dev", {"w": "%gu" % A_U, "l": "%gu" % A_U})
ROWNET = {0: "x", 1: "p", 2: "p", 3: "x", 4: "x", 5: "p", 6: "p", 7: "x"}
SPECIAL = {(1, 0): "x", (6, 7): "x"}


def net_of(r, c):
    if r < 0 or r > 7 or c < 0 or c > 7:
        return "dummy"
    return SPECIAL.get((r, c), ROWNET[r])


for r in range(-1, 9):
    for c in range(-1, 9):
        top.insert(pya.DCellInstArray(unit.cell_index(), pya.DTrans(g(cx_(c)), g(cy_(r)))))

# bottom plates of the interior: Metal5 merged over runs of one net within each half
for r in range(8):
    for half in ((0, 1, 2, 3), (4, 5, 6, 7)):
        run = [half[0]]
        for c in half[1:] + (None,):
            if c is not None and net_of(r, c) == net_of(r, run[-1]):
                run.append(c)
                continue
            box("M5", cx_(run[0]) - 0.6, cy_(r) - 0.6, cx_(run[-1]) + A_U + 0.6, cy_(r) + A_U + 0.6)
            if c is not None:
                run = [c]

# top plates of the interior (S): TopMetal1 bars along each row, across the spine, TopVia1 on it
for r in range(8):
    yc = cy_(r) + A_U / 2
    box("TM1", cx_(0) + 1.0, yc - 1.0, cx_(7) + A_U - 1.0, yc + 1.0)
    xs_ = (cx_(3) + A_U + cx_(4)) / 2
    cut("TV1", xs_, yc, 0.42)
xs_ = (cx_(3) + A_U + cx_(4)) / 2
box("M5", xs_ - 0.5, BAND["s"] - 0.5, xs_ + 0.5, cy_(7) + A_U / 2 + 1.0)
via4_array(xs_, BAND["s"], 1)

# buses under the array (Metal4): X at columns 0 and 7 (out at the top), P at 1 and 6 (down)
for c, net in ((0, "x"), (7, "x"), (1, "p"), (6, "p")):
    bx = cx_(c) + A_U / 2
    if net == "x":
        box("M4", bx - 1.0, cy_(0), bx + 1.0, cy_(8) + A_U + EXT + 2.0)
    else:
        box("M4", bx - 1.0, BAND["p"] - 0.3, bx + 1.0, cy_(7) + A_U)
    for r in range(8):
        if net_of(r, c) == net:
            via4_array(bx, cy_(r) + A_U / 2, 3)
YX = cy_(8) + A_U + EXT + 1.0
box("M4", cx_(0) + A_U / 2 - 1.0, YX - 1.0, cx_(7) + A_U / 2 + 1.0, YX + 1.0)
label("M4", "x", cx_(0) + A_U / 2, YX)

# dummy ring: Metal5 of all dummies joined (open only where the S spine leaves at the bottom),
# each dummy's top plate shorted to its bottom plate through a TopVia1 outside the MIM
x_l, x_r = cx_(-1) - EXT, cx_(8) + A_U + EXT
y_b, y_t = cy_(-1) - EXT, cy_(8) + A_U + EXT
box("M5", x_l, y_b, cx_(-1) + A_U + 0.6, y_t)                    # left column
box("M5", cx_(8) - 0.6, y_b, x_r, y_t)                           # right column
box("M5", x_l, cy_(8) - 0.6, x_r, y_t)                           # top row, across the spine
box("M5", x_l, y_b, cx_(3) + A_U + 0.6, cy_(-1) + A_U + 0.6)     # bottom row, left half
box("M5", cx_(4) - 0.6, y_b, x_r, cy_(-1) + A_U + 0.6)           # bottom row, right half
for r in range(-1, 9):
    for c in range(-1, 9):
        if net_of(r, c) != "dummy":
            continue
        x1, y1 = cx_(c), cy_(r)
        xm, ym = x1 + A_U / 2, y1 + A_U / 2
        if c == -1:
            box("TM1", x1 - 2.2, ym - 1.0, x1 + 1.0, ym + 1.0)
            cut("TV1", x1 - 1.57, ym, 0.42)
        elif c == 8:
            box("TM1", x1 + A_U - 1.0, ym - 1.0, x1 + A_U + 2.2, ym + 1.0)
            cut("TV1", x1 + A_U + 1.57, ym, 0.42)
        elif r == -1:
            box("TM1", xm - 1.0, y1 - 2.2, xm + 1.0, y1 + 1.0)
            cut("TV1", xm, y1 - 1.57, 0.42)
        else:
            box("TM1", xm - 1.0, y1 + A_U - 1.0, xm + 1.0, y1 + A_U + 2.2)
            cut("TV1", xm, y1 + A_U + 1.57, 0.42)

# second vss riser: Metal3 from the strip's right end up to the dummy ring's Metal5 (vss through Cl's
# bottom plate), on Metal4 across to the ring's right margin, outside every MIM
Y_V2 = y_b + 2.0
via1(X_VSS2, Y_PTAP)
via2(X_VSS2, Y_PTAP, True)
box("M3", X_VSS2 - 0.2, Y_PTAP - 0.145, X_VSS2 + 0.2, Y_V2 + 0.145)
via3(X_VSS2, Y_V2)
xv4 = x_r - 1.6
box("M4", min(X_VSS2, xv4) - 0.3, Y_V2 - 0.3, max(X_VSS2, xv4) + 0.3, Y_V2 + 0.3)
via4_array(xv4, Y_V2, 2)

# Cl = 6 pF: one MIM 63.2 um square on OUT (top) and vss (bottom), left of the array
CL = 63.2
XC, YC = 6.0, 62.0
pcell("cmim", {"w": "%gu" % CL, "l": "%gu" % CL}, XC, YC)
box("M5", XC + CL + 0.3, y_b, x_l + 0.3, y_t)                    # Cl's bottom plate to the ring
box("M5", XC - 0.6, BAND["vss"] - 0.5, XC + 1.4, YC)             # vss drop
via4_array(XC + 0.4, BAND["vss"], 2)
xo = XC + CL / 2                                                 # OUT: top plate down to a landing
box("TM1", xo - 1.0, YC - 3.6, xo + 1.0, YC + 1.0)
cut("TV1", xo, YC - 2.9, 0.42)
box("M5", xo - 1.0, BAND["out"] - 0.5, xo + 1.0, YC - 1.3)
via4_array(xo, BAND["out"], 2)

# band lines (Metal4) from the risers to the capacitor drops
box("M4", RISER["vss"] - 0.3, BAND["vss"] - 0.3, XC + 1.0, BAND["vss"] + 0.3)
box("M4", RISER["out"] - 0.3, BAND["out"] - 0.3, xo + 0.5, BAND["out"] + 0.3)
box("M4", RISER["s"] - 0.3, BAND["s"] - 0.3, xs_ + 0.5, BAND["s"] + 0.3)
box("M4", RISER["p"] - 0.3, BAND["p"] - 0.3, cx_(6) + A_U / 2 + 1.0, BAND["p"] + 0.3)

os.makedirs(os.path.dirname(OUT), exist_ok=True)
ly.write(OUT)
print("wrote", OUT, "bbox", top.dbbox(), "NMOS row end", XN_END, "PMOS row end", XP_END)
