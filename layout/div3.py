"""Draw the divide-by-3 of cells/div3.sp with the kit's PCells into build/gds/div3.gds."""
import os
import re
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path += [KIT, os.path.join(KIT, "pycell4klayout-api/source/python")]
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join("build", "gds", "div3.gds")

# LAYERS
GATPOLY, CONT, NWELL = (5, 0), (6, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
TOPVIA1, TOPMETAL1 = (125, 0), (126, 0)
M3PIN, M3TEXT = (30, 2), (30, 25)

PORTS = ["vcc", "gnd", "inp", "inn", "en", "outp", "outn", "vbn_cml"]

# TRACKS
# Every net that leaves its channel has a track of its own; local nets share tracks where their spans
# leave room. A channel's tracks are sorted so that the stubs are short, the edge-setting nets' stubs
# counting more, with NET_ORDER breaking ties. Pairs lie side by side on one span.
NET_ORDER = ["gnd", "vbl", "inp", "inn", "qa_p", "qa_n", "mb_p", "mb_n", "or_p", "or_n", "outp", "outn",
             "ma_p", "ma_n", "qb_p", "qb_n", "nor_p", "nor_n", "vref", "en", "enb_h", "en_h", "vbn_cml", "vcc"]
PAIRS = [("inp", "inn"), ("qa_p", "qa_n"), ("mb_p", "mb_n"), ("or_p", "or_n"), ("outp", "outn"),
         ("ma_p", "ma_n"), ("qb_p", "qb_n"), ("nor_p", "nor_n")]
WIDE = {"vcc": 2.0, "gnd": 2.0}
EDGE = {"inp", "inn", "qa_p", "qa_n", "mb_p", "mb_n", "or_p", "or_n", "outp", "outn"}
EDGE_WEIGHT = 4
TRACK_W, TRACK_GAP = 0.2, 0.5
PAIR_GAP = 1.5                            # between a pair's two sides
SIGNAL_GAP = 1.0                          # between a pair and its other neighbours
ROW_CLEAR = 1.0
STUB_W = 0.2                              # Metal2 and Metal4 from a terminal to its track
LANE_GAP = 2.0                            # between two local nets on one track
LINK_GAP = 2.0                            # between two straps

# Pairs whose n side takes the lower track, by channel and p side, to even out their neighbours.
TWIST = {(2, "qa_p"), (3, "mb_p"), (3, "or_p")}

# Extra track length (um) by channel and net for the lighter side of a matched net, set from the
# extraction (layout/caps.py). It goes to the left first, as far as the block's edge allows. Both
# sides of mb carry some, to bring mb within 0.5 fF of QA, whose edges it balances.
TRIM = {(3, "mb_n"): 6.0, (3, "mb_p"): 10.6, (3, "or_p"): 2.0, (6, "outp"): 2.1}

# PLACEMENT
# One list a row, bottom up. An entry is a flat instance name (an m=2 resistor is NAME#1 and NAME#2)
# with its options: c, b, e = "up" or "down" for an HBT's terminal, flip to swap a resistor's ends.
# Slave A, the OR and master B are stacked so that QA lies in channels 2 to 4 and mb in 3 and 4.
# The NOR sits beside master B, so that qa_p reaches it on channel 3, and the vref resistors beside
# slave B, so that both sides of QA and mb reach them on channel 4. The tails of slave A, the OR and
# master B return to ground on channel 2 alone (master B's emitter resistor sits in the OR's row).
# The masters' clock bases go up and the slaves' down, so the clock keeps to channels 1 and 4.
UP = {"e": "up"}
HOLD = {"e": "up", "b": "up"}
DOWN_OUT = {"e": "up", "c": "down"}
FLIP = {"flip": True}


def latch(prefix, edge, outputs_down=False, tail_resistor=True, clock_up=False):
    clocks = ["xqc1a", "xqc2a", "xqc2b", "xqc1b"] if edge else ["xqc1", "xqc2"]
    clock = HOLD if clock_up else UP
    out = DOWN_OUT if outputs_down else UP
    hold = DOWN_OUT if outputs_down else HOLD
    loads = FLIP if outputs_down else {}
    return ([(prefix + "xqt", {})] + ([(prefix + "xre", {})] if tail_resistor else [])
            + [(prefix + q, clock) for q in clocks]
            + [(prefix + "xqd1", out), (prefix + "xqd2", out), (prefix + "xqh1", hold), (prefix + "xqh2", hold),
               (prefix + "xrp", loads), (prefix + "xrn", loads)])


def or_stage():
    """Pairs A, the loads and the offset, pairs D, so that or_p and or_n stay short; the tails outside."""
    def tails(side):
        names = [f"xqt{side}1", f"xrt{side}1", f"xqt{side}2", f"xrt{side}2"]
        return [("xor." + n, UP if n.startswith("xq") else FLIP) for n in names]

    def pairs(side, opts):
        return [(f"xor.xq{side}{k}", opts) for k in ("1a", "2a", "2b", "1b")]

    middle = [("xor.xrp#1", {}), ("xor.xrp#2", {}), ("xor.xqo1", UP), ("xor.xrto1", FLIP),
              ("xor.xqo2", UP), ("xor.xrto2", FLIP), ("xor.xrn#1", {}), ("xor.xrn#2", {})]
    return [("xmb.xre", FLIP)] + tails("a") + pairs("a", UP) + middle + pairs("d", HOLD) + tails("d")


FOLLOWER_SHIFT = 16.0                     # the followers under the OR's straps
ROWS = [
    [("ptap", {})] + latch("xma.", False, clock_up=True),
    latch("xsa.", True),
    or_stage(),
    latch("xmb.", True, outputs_down=True, tail_resistor=False, clock_up=True)
    + [("xctp", {}), ("xctn", {})]
    + [("xnor.xqt", UP), ("xnor.xre", FLIP), ("xnor.xqa", UP), ("xnor.xqb", UP), ("xnor.xqr", UP),
       ("xnor.xrp", {}), ("xnor.xrn", {})],
    latch("xsb.", False) + [("refs", {})],
    [("gap", {"width": FOLLOWER_SHIFT}), ("xqtp", {}), ("xrtp", {}), ("xqfp1", UP), ("xqfn1", UP),
     ("xqfp2", UP), ("xqfn2", UP), ("xqtn", {}), ("xrtn", {}), ("gap", {"width": 2.0}),
     ("xmen", {}), ("xminn", {}), ("xmpd", {}), ("xmpass", {}), ("gap", {"width": 2.0}),
     ("xmpu", {}), ("ntap", {}), ("xminp", {}), ("xmpasp", {})],
    [("xcvb", {}), ("xcref", {})],
]
REFS = ["xr1", "xr2", "xr3", "xr4"]       # the long vref resistors, turned and stacked, ends down
GAP = 0.6
X0 = 2.0
CELLS = {}
NPN_SHARE = 0.6                           # side by side HBTs: their pSD merges, rings 0.4 um apart


# NETLIST
def read_netlist(path):
    """Flat devices of the div3 subcircuit: {name: (model, nets, params)}."""
    subckts, current = {}, None
    for raw in open(path):
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt":
            current = subckts[words[1]] = {"ports": words[2:], "devices": []}
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None and words[0][0] in "Xx":
            nets = [w for w in words[1:] if "=" not in w]
            params = dict(w.split("=") for w in words[1:] if "=" in w)
            current["devices"].append((words[0].lower(), nets[-1], nets[:-1], params))
    flat = {}

    def expand(name, prefix, nets):
        cell = subckts[name]
        local = dict(zip(cell["ports"], nets))
        for inst, model, pins, params in cell["devices"]:
            pins = [local.get(p, prefix + p) for p in pins]
            if model in subckts:
                expand(model, prefix + inst + ".", pins)
            else:
                flat[prefix + inst] = (model, pins, params)

    expand("div3", "", subckts["div3"]["ports"])
    for name in [n for n, d in flat.items() if d[2].get("m", "1") != "1"]:
        model, pins, params = flat.pop(name)
        for k in range(int(params["m"])):
            flat[f"{name}#{k + 1}"] = (model, pins, {p: v for p, v in params.items() if p != "m"})
    return flat


def um(value):
    return float(re.sub(r"u$", "", value))


# DRAWING
class Block:
    """The top cell. Without draw, only terminals and outlines are gathered."""

    def __init__(self, layout, draw):
        self.layout, self.draw = layout, draw
        self.top = layout.cell("div3") if draw else None
        self.terminals = []          # (net, x, y, direction, pad level)
        self.cells = CELLS
        self.keepout = []            # Metal5 outside the links

    def box(self, layer, x1, y1, x2, y2):
        if self.draw:
            self.top.shapes(self.layout.layer(*layer)).insert(
                pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def via(self, level, x, y, lower=True):
        """Via LEVEL with square landings on both of its metals (lower=False: the upper only)."""
        self.square(VIA[level], x, y, 0.095)
        for metal in (level, level + 1) if lower else (level + 1,):
            if metal <= 4:
                self.square(METAL[metal], x, y, 0.2)
        if level == 4:
            self.square(METAL[5], x, y, 0.2)

    def kit_cell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            self.cells[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.cells[key]

    def pcell(self, name, params, x, y, rot=0):
        cell = self.kit_cell(name, params)
        trans = pya.DCplxTrans(1, rot, False, x, y)
        if self.draw:
            self.top.insert(pya.DCellInstArray(cell.cell_index(), trans))
        return cell.dbbox().transformed(trans)

    def term(self, net, x, y, direction, level):
        self.terminals.append((net, x, y, direction, level))


def npn(block, x, y, nets, opts):
    """npn13G2 with its emitter at (x, y). C goes up from the centre; B and E go down on Metal4
    unless opts send them up by Metal2 columns at the left (B) and right (E)."""
    box = block.pcell("npn13G2", {"Nx": 1}, x, y)
    c, b, e = nets
    if opts.get("c") == "down":
        block.box(METAL[1], x - 0.75, y + 0.98, x - 0.45, y + 1.28)
        block.square(VIA[1], x - 0.6, y + 1.13, 0.095)
        block.box(METAL[2], x - 0.8, y + 1.03, x - 0.4, y + 1.43)
        block.term(c, x - 0.6, y + 1.13, "down", 2)
    else:
        # the landing keeps 0.26 um from the emitter's Metal2
        block.box(METAL[1], x - 0.2, y + 0.98, x + 0.2, y + 1.28)
        block.square(VIA[1], x, y + 1.13, 0.095)
        block.box(METAL[2], x - 0.2, y + 1.03, x + 0.2, y + 1.43)
        block.term(c, x, y + 1.13, "up", 2)
    if opts.get("b") == "up":
        block.square(METAL[1], x - 0.6, y - 1.14, 0.15)
        block.square(VIA[1], x - 0.6, y - 1.14, 0.095)
        block.box(METAL[2], x - 1.6, y - 1.26, x - 0.45, y - 1.02)
        block.term(b, x - 1.45, y - 1.14, "up", 2)
    else:
        # moved below the bar, away from the emitter's Metal2
        block.square(METAL[1], x + 0.6, y - 1.25, 0.15)
        block.square(VIA[1], x + 0.6, y - 1.25, 0.095)
        block.box(METAL[2], x + 0.4, y - 1.55, x + 0.8, y - 1.15)
        block.term(b, x + 0.6, y - 1.25, "down", 2)
    if opts.get("e") == "up":
        block.box(METAL[2], x + 0.9, y - 0.15, x + 1.6, y + 0.15)
        block.term(e, x + 1.45, y, "up", 2)
    else:
        block.term(e, x, y, "down", 2)
    return box


def rppd(block, x, y, nets, params, opts):
    """rppd with its body from (x, y) upwards: the first net at the bottom end, which goes down,
    and the second at the top, which goes up (flip swaps them)."""
    w, length = um(params["w"]), um(params["l"])
    box = block.pcell("rppd", {"w": params["w"], "l": params["l"], "b": 0}, x, y)
    low, high = (nets[1], nets[0]) if opts.get("flip") else (nets[0], nets[1])
    block.square(METAL[1], x + w / 2, y - 0.28, 0.15)
    block.term(low, x + w / 2, y - 0.28, "down", 1)
    block.square(METAL[1], x + w / 2, y + length + 0.28, 0.15)
    block.term(high, x + w / 2, y + length + 0.28, "up", 1)
    return box


def rppd_turned(block, x, y, nets, params):
    """rppd turned to run along x from (x, y); both ends go down."""
    w, length = um(params["w"]), um(params["l"])
    box = block.pcell("rppd", {"w": params["w"], "l": params["l"], "b": 0}, x, y, rot=270)
    for net, tx in ((nets[0], x - 0.28), (nets[1], x + length + 0.28)):
        block.square(METAL[1], tx, y - w / 2, 0.15)
        block.term(net, tx, y - w / 2, "down", 1)
    return box


def mos(block, cell, x, y, nets, params):
    """Thick-oxide MOS from (x, y): strips alternate drain (up) and source (down); the fingers'
    gates are joined below the active area to a contact at the left, which goes down."""
    ng = int(params.get("ng", 1))
    w, length = um(params["w"]), um(params["l"])
    finger = w / ng
    box = block.pcell(cell, {"w": params["w"], "l": params["l"], "ng": ng}, x, y)
    d, g, s = nets[0], nets[1], nets[2]
    pitch = length + 0.38
    for k in range(ng + 1):
        sx = x + 0.15 + k * pitch
        if k % 2 == 0:
            ty = y + max(finger - 0.2, finger / 2)
            block.box(METAL[1], sx - 0.15, ty - 0.2, sx + 0.15, ty + 0.2)
            block.term(d, sx, ty, "up", 1)
        else:
            ty = y + min(0.2, finger / 2)
            block.box(METAL[1], sx - 0.15, ty - 0.2, sx + 0.15, ty + 0.2)
            block.term(s, sx, ty, "down", 1)
    gx = x - 0.75
    for k in range(ng):
        fx = x + 0.34 + k * pitch
        block.box(GATPOLY, fx, y - 0.6, fx + length, y)
    block.box(GATPOLY, gx, y - 0.6, x + 0.34 + (ng - 1) * pitch + length, y - 0.3)
    block.box(GATPOLY, gx - 0.25, y - 0.7, gx + 0.25, y - 0.2)
    block.square(CONT, gx, y - 0.45, 0.08)
    block.square(METAL[1], gx, y - 0.45, 0.2)
    block.term(g, gx, y - 0.45, "down", 1)
    return pya.DBox(box.left - 1.0, box.bottom - 0.2, box.right, box.top)


def cmim(block, x, y, nets, params):
    """MIM from (x, y): the bottom plate (second net) by a Metal5 tab below it, the top plate by
    TopMetal1 to a Metal5 island at its right; both leave on Metal4, downwards."""
    w = um(params["w"])
    box = block.pcell("cmim", {"w": params["w"], "l": params["l"]}, x, y)
    top, bottom = nets[0], nets[1]
    bx = x + w / 2
    block.box(METAL[5], bx - 0.4, y - 0.6, bx + 0.4, y - 1.8)
    block.via(4, bx, y - 1.4)
    block.term(bottom, bx, y - 1.4, "down", 4)
    ix = x + w + 2.4
    block.box(TOPMETAL1, min(x - 0.06, x + w - 1.0), y - 0.06, ix + 1.0, y + max(1.8, w + 0.06))
    block.box(METAL[5], ix - 0.6, y + 0.3, ix + 0.6, y + 1.5)
    block.square(TOPVIA1, ix, y + 0.9, 0.21)
    block.via(4, ix, y + 0.55)
    block.term(top, ix, y + 0.55, "down", 4)
    outline = pya.DBox(box.left, box.bottom - 1.4, ix + 2.2, max(box.top, y + 1.8))
    block.keepout.append(outline)
    return outline


def tap(block, cell, x, y, net):
    box = block.pcell(cell, {"w": "1u", "l": "1u"}, x, y)
    block.term(net, x + 0.5, y + 0.5, "up", 1)
    return box


def place(block, devices, row, x, y):
    """One row from x along the centre line y; returns the row's outline."""
    outline, boxes, previous = pya.DBox(), [], None
    for name, opts in row:
        before, previous = previous, devices[name][0] if name in devices else None
        if name == "gap":
            x += opts["width"]
            boxes.append(pya.DBox())
            continue
        if name == "refs":
            params = devices[REFS[0]][2]
            pitch = um(params["w"]) + 1.4
            top = y + 2 * pitch
            group = pya.DBox()
            for k, ref in enumerate(REFS):
                group += rppd_turned(block, x + 0.4 + 1.2 * k, top - k * pitch, devices[ref][1], params)
            outline += group
            boxes.append(group)
            x = group.right + GAP
            continue
        if name in ("ptap", "ntap"):
            box = tap(block, name + "1", x + 0.3, y - 0.5, "gnd" if name == "ptap" else "vcc")
            outline += box
            boxes.append(box)
            x = box.right + GAP
            continue
        model, nets, params = devices[name]
        if model == "npn13G2":
            if before == "npn13G2":
                x -= NPN_SHARE
            box = npn(block, x + 3.35, y - 0.225, nets[:3], opts)
        elif model == "rppd":
            box = rppd(block, x + 0.2, y - um(params["l"]) / 2, nets[:2], params, opts)
        elif model == "cap_cmim":
            box = cmim(block, x + 0.6, y - um(params["l"]) / 2, nets[:2], params)
        else:
            cell = "nmosHV" if "nmos" in model else "pmosHV"
            ng = int(params.get("ng", 1))
            finger = um(params["w"]) / ng
            box = mos(block, cell, x + 1.3, y - finger / 2, nets, params)
        outline += box
        boxes.append(box)
        x = box.right + GAP
    return outline, boxes


def nwell_over(block, row, boxes):
    """One n-well over the row's pmos and the ntap between them."""
    names = [name for name, _ in row]
    first, last = names.index("xmpu"), names.index("xmpasp")
    region = pya.DBox()
    for box in boxes[first:last + 1]:
        region += box
    block.box(NWELL, region.left - 0.4, region.bottom - 0.4, region.right + 0.2, region.top + 0.4)


def draw(path):
    devices = read_netlist(path)
    placed = {name for row in ROWS for name, _ in row} | set(REFS)
    missing = sorted(set(devices) - placed)
    if missing:
        raise SystemExit(f"layout/div3.py: not placed: {' '.join(missing)}")

    # A dry pass gives each row's outline and the nets that end in each channel.
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.create_cell("div3")
    dry = Block(layout, draw=False)
    heights, channels, extent, pull = [], [set() for _ in range(len(ROWS) + 1)], {}, {}
    for r, row in enumerate(ROWS):
        start = len(dry.terminals)
        outline, _ = place(dry, devices, row, X0, 0.0)
        heights.append((outline.bottom, outline.top))
        for net, x, _, direction, _ in dry.terminals[start:]:
            c = r + (direction == "up")
            channels[c].add(net)
            lo, hi = extent.get((c, net), (x, x))
            extent[(c, net)] = (min(lo, x), max(hi, x))
            pull[(c, net)] = pull.get((c, net), 0) + (1 if direction == "up" else -1)

    def ordered(nets):
        local = sorted(n for n in nets if n not in NET_ORDER)
        return local + [n for n in NET_ORDER if n in nets]

    def lanes(c):
        """Local nets share a track where their spans leave room; every other net has its own."""
        nets = ordered(channels[c])
        local = sorted((n for n in nets if n not in NET_ORDER), key=lambda n: extent[(c, n)])
        packed = []
        for net in local:
            lo = extent[(c, net)][0]
            lane = next((k for k in packed if extent[(c, k[-1])][1] + LANE_GAP < lo), None)
            if lane is None:
                packed.append([net])
            else:
                lane.append(net)
        units = [[lane] for lane in packed]
        for net in (n for n in nets if n in NET_ORDER):
            partner = next((b for a, b in PAIRS if a == net), None)
            if partner in nets:
                units.append([[partner], [net]] if (c, net) in TWIST else [[net], [partner]])
            elif not any(b == net and a in nets for a, b in PAIRS):
                units.append([[net]])

        def weight(unit):
            members = [n for lane in unit for n in lane]
            height = sum(max(WIDE.get(n, TRACK_W) for n in lane) + TRACK_GAP for lane in unit)
            return -sum(pull_of(c, n) * (EDGE_WEIGHT if n in EDGE else 1) for n in members) / height

        return [lane for unit in sorted(units, key=weight) for lane in unit]

    def pull_of(c, net):
        """Terminals that reach the track from below less those from above, a strap counted as one."""
        chans = [k for k in range(len(channels)) if net in channels[k]]
        return pull.get((c, net), 0) + (c > chans[0]) - (c < chans[-1])

    SIDES = [set(pair) for pair in PAIRS]
    PAIRED = {net for pair in PAIRS for net in pair}

    # CHANNELS
    track_y, rows_y = [], []
    y = 0.0
    for c in range(len(ROWS) + 1):
        tracks, cursor = {}, y + ROW_CLEAR
        order = lanes(c)
        for lane, above in zip(order, order[1:] + [[None]]):
            width = max(WIDE.get(net, TRACK_W) for net in lane)
            for net in lane:
                tracks[net] = (cursor + width / 2, width)
            cursor += width + (PAIR_GAP if {lane[0], above[0]} in SIDES
                               else SIGNAL_GAP if {lane[0], above[0]} & PAIRED else TRACK_GAP)
        track_y.append(tracks)
        y = cursor - TRACK_GAP + ROW_CLEAR
        if c < len(ROWS):
            bottom, top = heights[c]
            rows_y.append(y - bottom)
            y += top - bottom

    block = Block(layout, draw=True)
    for r, row in enumerate(ROWS):
        _, boxes = place(block, devices, row, X0, rows_y[r])
        if any(name == "ntap" for name, _ in row):
            nwell_over(block, row, boxes)

    # STUBS
    spans = {}
    for net, x, y, direction, level in block.terminals:
        r = [i for i, ry in enumerate(rows_y)
             if heights[i][0] + ry - 0.01 <= y <= heights[i][1] + ry + 0.01][0]
        c = r + (direction == "up")
        ty = track_y[c][net][0]
        if direction == "up":
            if level == 1:
                block.via(1, x, y)
            block.box(METAL[2], x - STUB_W / 2, y, x + STUB_W / 2, ty)
            block.via(2, x, ty)
        else:
            for lv in range(level, 4):
                block.via(lv, x, y, lower=(lv == 1))
            block.box(METAL[4], x - STUB_W / 2, y, x + STUB_W / 2, ty)
            block.via(3, x, ty)
        lo, hi = spans.get((c, net), (x, x))
        spans[(c, net)] = (min(lo, x), max(hi, x))

    # LINKS
    # A net in more than one channel is joined by a Metal5 link at the first x, scanning out from
    # the middle of its spans, where no Metal4 stub crosses its tracks and no other link runs.
    stubs = {}
    for net, x, y, direction, level in block.terminals:
        if direction == "down":
            r = [i for i, ry in enumerate(rows_y) if heights[i][0] + ry - 0.01 <= y <= heights[i][1] + ry + 0.01][0]
            stubs.setdefault(r, []).append((x, track_y[r][net][0], y))
    links = []
    for net in ordered({n for ch in channels for n in ch}):
        chans = [c for c in range(len(channels)) if net in channels[c]]
        if len(chans) < 2:
            continue
        ys = [track_y[c][net][0] for c in chans]
        width = WIDE.get(net, TRACK_W)
        centre = sum(sum(spans[(c, net)]) / 2 for c in chans) / len(chans)
        for step in range(4000):
            lx = round(centre + (step // 2 + 1) * 0.1 * (1 if step % 2 else -1), 2)
            if lx < 0.5:
                continue
            clear = width / 2 + 0.5
            if any(abs(sx - lx) < clear and min(ty, sy) - 0.3 <= yc <= max(ty, sy) + 0.3
                   for c in chans for (sx, ty, sy) in stubs.get(c, []) for yc in [track_y[c][net][0]]):
                continue
            if any(abs(ox - lx) < (ow + width) / 2 + LINK_GAP and not (max(ys) < olo - 0.5 or min(ys) > ohi + 0.5)
                   for ox, ow, olo, ohi in links):
                continue
            if any(k.left - 0.5 < lx + width / 2 and lx - width / 2 < k.right + 0.5
                   and k.bottom < max(ys) and min(ys) < k.top for k in block.keepout):
                continue
            break
        links.append((lx, width, min(ys), max(ys)))
        block.box(METAL[5], lx - width / 2, min(ys) - 0.2, lx + width / 2, max(ys) + 0.2)
        for c, ty in zip(chans, ys):
            half = max(0.2, width / 2)
            block.box(METAL[4], lx - half, ty - 0.2, lx + half, ty + 0.2)
            block.box(METAL[5], lx - half, ty - 0.2, lx + half, ty + 0.2)
            for dx in ([0.0] if width < 1 else [-0.6, 0.0, 0.6]):
                block.square(VIA[3], lx + dx, ty, 0.095)
                block.square(VIA[4], lx + dx, ty, 0.095)
            lo, hi = spans[(c, net)]
            spans[(c, net)] = (min(lo, lx - width / 2), max(hi, lx + width / 2))

    # TRACKS
    for a, b in PAIRS:
        for c in range(len(channels)):
            if (c, a) in spans and (c, b) in spans:
                lo = min(spans[(c, a)][0], spans[(c, b)][0])
                hi = max(spans[(c, a)][1], spans[(c, b)][1])
                spans[(c, a)] = spans[(c, b)] = (lo, hi)
    for (c, net), (lo, hi) in spans.items():
        ty, width = track_y[c][net]
        extra = TRIM.get((c, net), 0.0)
        left = min(extra, max(0.0, lo - 1.0))
        lo, hi = lo - left, hi + extra - left
        block.box(METAL[3], lo - 0.3, ty - width / 2, hi + 0.3, ty + width / 2)

    # PORTS
    for net in PORTS:
        c = min(c for c in range(len(channels)) if (c, net) in spans)
        lo, _ = spans[(c, net)]
        ty, width = track_y[c][net]
        block.box(M3PIN, lo - 0.3, ty - width / 2, lo + 0.3, ty + width / 2)
        text = pya.DText(net, pya.DTrans(lo, ty))
        block.top.shapes(layout.layer(*M3PIN)).insert(text)
        block.top.shapes(layout.layer(*M3TEXT)).insert(text)

    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    options = pya.SaveLayoutOptions()
    options.select_cell(block.top.cell_index())
    layout.write(OUT, options)
    box = block.top.dbbox()
    print(f"div3: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2, "
          f"{len(block.terminals)} terminals, {len(links)} links -> {OUT}")


if __name__ == "__main__":
    os.chdir(ROOT)
    draw(os.path.join("cells", "div3.sp"))
