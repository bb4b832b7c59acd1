"""Helpers for the GDS fault scripts of tests/faults/ (not a fault itself).

Run by `$PYTHON_EXE <script> COPY.gds` (the klayout module) with this
folder on PYTHONPATH, or by `klayout -b -r <script>` with FAULT_GDS=COPY.gds
and this folder on KLAYOUT_PYTHONPATH.

A fault script edits a copy of a built, flat GDS in place. It finds its
target by net labels, layers and geometry relative to them, never by a
fixed coordinate, and stops with `fail(...)` (exit 1) when it cannot find
it: a fault that damages nothing must not pass as caught.
"""
import sys

import klayout.db as db

# SKY130 GDS layers (layer, datatype), as crates/kit/src/layers.rs has them
NWELL, DIFF, TAP, POLY, POLY_RES, LICON = (64, 20), (65, 20), (65, 44), (66, 20), (66, 13), (66, 44)
NPC, NSDM, PSDM, RPM = (95, 20), (93, 44), (94, 20), (86, 20)
LI, MCON, MET1, VIA, MET2, VIA2, MET3, VIA3, CAPM, MET4 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (89, 44), (71, 20)
BOUNDARY = (235, 4)
LABELS = {LI: [(67, 5), (67, 16)], MET1: [(68, 5), (68, 16)], MET2: [(69, 5), (69, 16)], MET3: [(70, 5), (70, 16)], MET4: [(71, 5), (71, 16)]}
# kit rules used to size a drawn edit (nm), as crates/kit/src/rules.rs has them
GRID = 5
DIFF_SPACE = 270  # difftap.3
MET2_SPACE = 140  # m2.2
VIA3_W = 200  # via3.1
MET3_ENC_VIA3_END = 90  # via3.5
MET4_ENC_VIA3 = 65  # m4.3
CAPM_ENC_VIA3 = 140  # capm.4


def fail(msg):
    print(f"fault script: {msg}", file=sys.stderr)
    sys.exit(1)


def snap_down(v):
    return (v // GRID) * GRID


def snap_up(v):
    return -((-v) // GRID) * GRID


class Gds:
    """The one flat cell of a GDS, with its nets extracted by connectivity."""

    def __init__(self, path):
        self.path = path
        self.ly = db.Layout()
        self.ly.read(path)
        tops = self.ly.top_cells()
        if len(tops) != 1:
            fail(f"{path}: {len(tops)} top cells, want one")
        self.top = tops[0]
        if self.top.child_cells() != 0:
            fail(f"{path}: the cell is not flat")
        self._l2n = None

    def li(self, layer):
        return self.ly.layer(layer[0], layer[1])

    def shapes(self, layer):
        return self.top.shapes(self.li(layer))

    def region(self, layer):
        return db.Region(self.shapes(layer))

    def boxes(self, layer):
        """Every shape on `layer` as (shape, box); fails on a non-rectangle."""
        out = []
        for s in self.shapes(layer).each():
            if s.is_text():
                continue
            if s.is_box():
                out.append((s, s.box))
            elif s.is_polygon() or s.is_simple_polygon():
                p = s.polygon
                if not p.is_box():
                    fail(f"a non-rectangular shape on {layer}: {p}")
                out.append((s, p.bbox()))
            elif s.is_path():
                out.append((s, s.path.polygon().bbox()))
        return out

    def add(self, layer, box):
        self.shapes(layer).insert(box)

    def delete(self, shape):
        shape.delete()

    def replace(self, layer, shape, boxes):
        shape.delete()
        for b in boxes:
            self.add(layer, b)

    # ---------------- nets ----------------
    def l2n(self):
        if self._l2n is not None:
            return self._l2n
        ly, top = self.ly, self.top
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
        mk = lambda lay, n: l2n.make_layer(self.li(lay), n)
        diff, tap, poly, licon = mk(DIFF, "diff"), mk(TAP, "tap"), mk(POLY, "poly"), mk(LICON, "licon")
        res = mk(POLY_RES, "polyres")
        metals = {lay: mk(lay, f"m{lay[0]}") for lay in (LI, MET1, MET2, MET3, MET4)}
        mcon, via, via2, via3, capm = mk(MCON, "mcon"), mk(VIA, "via"), mk(VIA2, "via2"), mk(VIA3, "via3"), mk(CAPM, "capm")
        sdiff = diff - poly
        l2n.register(sdiff, "sdiff")
        polyc = poly - res
        l2n.register(polyc, "polyc")
        via3_capm = via3 & capm
        via3_m3 = via3 - capm
        l2n.register(via3_capm, "via3_capm")
        l2n.register(via3_m3, "via3_m3")
        for r in (sdiff, tap, polyc, licon, mcon, via, via2, via3_capm, via3_m3, capm, *metals.values()):
            l2n.connect(r)
        for r in (sdiff, tap, polyc):
            l2n.connect(licon, r)
        l2n.connect(licon, metals[LI])
        l2n.connect(mcon, metals[LI])
        l2n.connect(mcon, metals[MET1])
        l2n.connect(via, metals[MET1])
        l2n.connect(via, metals[MET2])
        l2n.connect(via2, metals[MET2])
        l2n.connect(via2, metals[MET3])
        l2n.connect(via3_m3, metals[MET3])
        l2n.connect(via3_m3, metals[MET4])
        l2n.connect(via3_capm, capm)
        l2n.connect(via3_capm, metals[MET4])
        for lay, texts in LABELS.items():
            for t in texts:
                tl = l2n.make_text_layer(self.li(t), f"t{t[0]}_{t[1]}")
                l2n.connect(metals[lay], tl)
        l2n.extract_netlist()
        self._l2n = l2n
        self._layers = {DIFF: sdiff, TAP: tap, POLY: polyc, LICON: licon, MCON: mcon, VIA: via, VIA2: via2, CAPM: capm, VIA3: via3_m3, **metals}
        self._circuit = l2n.netlist().circuit_by_name(top.name)
        return l2n

    def net(self, name):
        self.l2n()
        n = self._circuit.net_by_name(name)
        if n is None:
            fail(f"no net labelled {name!r} in {self.path}")
        return n

    def net_region(self, name, layer):
        """The shapes of net `name` on `layer` (DIFF: source/drain only)."""
        l2n = self.l2n()
        return l2n.shapes_of_net(self.net(name), self._layers[layer], True)

    def net_at(self, layer, box):
        """The name of the net a shape on `layer` belongs to (None if none)."""
        l2n = self.l2n()
        n = l2n.probe_net(self._layers[layer], box.center())
        return None if n is None else n.expanded_name()

    def gates(self, net):
        """The gates (poly over diffusion) whose poly is on `net`, as boxes."""
        g = self.net_region(net, POLY) & self.region(DIFF)
        return sorted((p.bbox() for p in g.each_merged()), key=lambda b: (b.bottom, b.left))

    def all_gates(self):
        return sorted((p.bbox() for p in (self.region(POLY) & self.region(DIFF)).each_merged()), key=lambda b: (b.bottom, b.left))

    def diff_of(self, gate):
        """The diffusion shape under a gate."""
        hits = [(s, b) for s, b in self.boxes(DIFF) if b.contains(gate.center())]
        if len(hits) != 1:
            fail(f"{len(hits)} diffusion shapes under the gate at {gate}")
        return hits[0]

    def save(self):
        self.ly.write(self.path)


def gds_from_argv():
    """The copy to edit: `$FAULT_GDS` (as `klayout -b -r` runs a script),
    else the one argument (as `$PYTHON_EXE <script> COPY.gds` does)."""
    import os

    if os.environ.get("FAULT_GDS"):
        return Gds(os.environ["FAULT_GDS"])
    if len(sys.argv) != 2:
        fail("usage: <script> COPY.gds (edited in place), or FAULT_GDS=COPY.gds")
    return Gds(sys.argv[1])


# ---------------- shared edits ----------------
def boxes_of_net(g, layer, net):
    """The rectangles on `layer` that belong to `net`."""
    return [(s, b) for s, b in g.boxes(layer) if g.net_at(layer, b) == net]


def bridge(g, layer, a, b, w, space=140, reach=4000):
    """Join a shape of net `a` to one of net `b` on `layer` with a bar of
    width `w`: straight across where that is free, else with both shapes
    extended along their length to a level where it is (as far as
    `reach`). Nothing drawn comes within `space` of another net's shape
    on that layer. The nearest such pair is joined; fails if none."""
    ra, rb = boxes_of_net(g, layer, a), boxes_of_net(g, layer, b)
    if not ra or not rb:
        fail(f"no {layer} shapes on {a} or {b}")
    others = db.Region()
    for s, bx in g.boxes(layer):
        if g.net_at(layer, bx) not in (a, b):
            others.insert(bx)
    others = others.sized(space - 1)
    pairs = []
    for _, p in ra:
        for _, q in rb:
            lo, hi = (p, q) if p.right < q.left else (q, p)
            if lo.right < hi.left:
                pairs.append((hi.left - lo.right, lo, hi))
    pairs.sort(key=lambda t: t[0])
    for _, lo, hi in pairs[:40]:
        y0, y1 = max(lo.bottom, hi.bottom), min(lo.top, hi.top)
        levels = []
        if y1 - y0 >= w:
            levels.append(snap_down((y0 + y1) // 2 - w // 2))
        top, bot = max(lo.top, hi.top), min(lo.bottom, hi.bottom)
        for k in range(0, reach, 10):
            levels += [top - w + k, bot - k]
        for y in levels:
            y = snap_down(y)
            drawn = [db.Box(lo.right, y, hi.left, y + w)]
            for s in (lo, hi):
                if y < s.bottom or y + w > s.top:
                    drawn.append(db.Box(s.left, min(s.bottom, y), s.right, max(s.top, y + w)))
            r = db.Region()
            for d in drawn:
                r.insert(d)
            if (r & others).is_empty():
                for d in drawn:
                    g.add(layer, d)
                return drawn
    fail(f"no free path on {layer} between {a} and {b}")


def rings(g, implant):
    """The closed tap rings of one implant (tap & implant, merged polygons
    with a hole), as (polygon, hole bbox)."""
    out = []
    for p in (g.region(TAP) & g.region(implant)).merged().each():
        if p.holes() > 0:
            hole = db.Polygon([pt for pt in p.each_point_hole(0)]).bbox()
            out.append((p, hole))
    return out


def ring_around(g, implant, gates):
    """The one tap ring of `implant` whose hole holds every box of `gates`."""
    hits = [(p, h) for p, h in rings(g, implant) if all(x.inside(h) for x in gates)]
    if len(hits) != 1:
        fail(f"{len(hits)} {implant} tap rings hold the gates {[str(x) for x in gates]}")
    return hits[0]


def footprint_delete(g, area, layers):
    """Delete every shape on `layers` lying wholly inside `area`; how many."""
    n = 0
    for lay in layers:
        for s, b in g.boxes(lay):
            if b.inside(area):
                s.delete()
                n += 1
    return n


def gate_side(g, gate):
    """Which side of its diffusion a gate's poly reaches further past: 1 the
    top, -1 the bottom (the gate pad's side)."""
    d = g.diff_of(gate)[1]
    polys = [b for _, b in g.boxes(POLY) if b.contains(gate.center()) or b.overlaps(gate)]
    top = max(b.top for b in polys) - d.top
    bot = d.bottom - min(b.bottom for b in polys)
    return 1 if top >= bot else -1


def notch(g, gate, cut):
    """Narrow one finger: cut `cut` nm of its diffusion under `gate` alone,
    on the gate pad's side (the source and drain stay whole)."""
    s, d = g.diff_of(gate)
    if gate.bottom != d.bottom or gate.top != d.top:
        fail(f"the gate {gate} does not span its diffusion {d}")
    side = gate_side(g, gate)
    mid = db.Box(gate.left, d.bottom, gate.right, d.top - cut) if side > 0 else db.Box(gate.left, d.bottom + cut, gate.right, d.top)
    pieces = [db.Box(d.left, d.bottom, gate.left, d.top), mid, db.Box(gate.right, d.bottom, d.right, d.top)]
    g.replace(DIFF, s, [p for p in pieces if not p.empty() and p.width() > 0])


def delete_ring(g, implant, nets):
    """Delete the tap of the one `implant` tap ring around every gate on
    `nets` (the shapes wholly on the ring); how many."""
    gates = [x for n in nets for x in g.gates(n)]
    if not gates:
        fail(f"no gates on {nets}")
    ring, _ = ring_around(g, implant, gates)
    n = 0
    for s, b in g.boxes(TAP):
        if (db.Region(b) - db.Region(ring)).is_empty():
            s.delete()
            n += 1
    if n == 0:
        fail("no tap shape on the ring")
    return n


def unit_area(g, d):
    """A transistor unit's footprint: its diffusion and the poly over it."""
    area = d.dup()
    for _, p in g.boxes(POLY):
        if p.overlaps(d):
            area += p
    return area


def delete_dummy(g, pair_nets, dummy_net, row, side):
    """Delete the dummy unit at one end (`side` "left" or "right") of one
    row (`row`: its index among the rows of the pair's gates, bottom
    first) of a matched pair: every diffusion, poly, contact, li and met1
    shape wholly inside its footprint (its diffusion and the poly over
    it). Fails unless that end unit's gates are on `dummy_net` and lie
    beyond the pair's."""
    rows = row_of([x for n in pair_nets for x in g.gates(n)])
    if row >= len(rows):
        fail(f"the pair has {len(rows)} rows, not {row + 1}")
    pair = rows[row]
    dummies = [x for x in g.gates(dummy_net) if x.bottom == pair[0].bottom]
    if side == "right":
        ends = [x for x in dummies if x.left > max(p.right for p in pair)]
        end = min(ends, key=lambda x: x.left) if ends else None
    else:
        ends = [x for x in dummies if x.right < min(p.left for p in pair)]
        end = max(ends, key=lambda x: x.right) if ends else None
    if end is None:
        fail(f"no {dummy_net} gate {side} of the pair in row {row}")
    _, d = g.diff_of(end)
    n = footprint_delete(g, unit_area(g, d), [DIFF, POLY, LICON, LI, MCON, MET1])
    if n < 2:
        fail(f"only {n} shapes inside the dummy's footprint")
    return d


def centroid_tolerance_nm():
    """The flow's centroid tolerance (the table's layout_check.centroid_tol_nm), as the fault
    manifest's test passes it in `$FAULT_CENTROID_TOL_NM`: read, never
    typed, so a fault sized by it stands where the flow's check stands."""
    import os

    v = os.environ.get("FAULT_CENTROID_TOL_NM")
    if not v:
        fail("FAULT_CENTROID_TOL_NM is not set (the fault manifest's test passes the flow's tolerance)")
    try:
        return float(v)
    except ValueError:
        fail(f"FAULT_CENTROID_TOL_NM={v!r} is not a number")


def _area_centroid(boxes):
    a = sum(b.width() * b.height() for b in boxes)
    x = sum(b.width() * b.height() * (b.left + b.right) / 2 for b in boxes) / a
    y = sum(b.width() * b.height() * (b.bottom + b.top) / 2 for b in boxes) / a
    return a, x, y


def _cut_side(box, cut, side):
    return db.Box(box.left, box.bottom, box.right, box.top - cut) if side > 0 else db.Box(box.left, box.bottom + cut, box.right, box.top)


def centroid_shorten_units(g, a_net, b_net, tol_nm, past):
    """Move A's gate centroid off B's by drawing the leftmost unit of each
    net (the diffusion under its leftmost gate: every finger of it on that
    net, sources and drains with them) shorter by the same depth on the
    gate pad's side: the two areas stay equal and the y shifts cancel, so
    the offset is in x alone, the two units' distance times the cut's
    share of the area; no edge comes nearer another shape. The depth is
    the last grid step whose offset stays within `tol_nm` (past False:
    the twin at the tolerance) or the step after it (past True: one grid
    step past). Returns (depth, offset before, offset after) in nm."""
    ga, gb = g.gates(a_net), g.gates(b_net)
    if not ga or not gb:
        fail(f"no gates on {a_net} or {b_net}")
    units = []
    for net, gs in ((a_net, ga), (b_net, gb)):
        first = min(gs, key=lambda b: (b.left, b.bottom))
        shape, d = g.diff_of(first)
        inside = [x for x in g.all_gates() if x.inside(d)]
        mine = [x for x in gs if x.inside(d)]
        if len(mine) != len(inside) or any(x.bottom != d.bottom or x.top != d.top for x in mine):
            fail(f"the unit of {net} at {d} holds gates of other nets, or gates short of its diffusion")
        units.append((shape, d, mine, gate_side(g, first)))
    (_, da, ua, side), (_, db_, ub, side_b) = units
    if side != side_b or da.height() != db_.height() or sorted(x.width() for x in ua) != sorted(x.width() for x in ub):
        fail(f"the units of {a_net} {da} and {b_net} {db_} differ in fingers, height or pad side")
    # the contacts in each unit keep their enclosure (licon.5c, 60 nm)
    room = []
    for d in (da, db_):
        cuts = [b for _, b in g.boxes(LICON) if b.inside(d)]
        if not cuts:
            fail(f"no contact in the unit at {d}")
        room.append(d.top - max(c.top for c in cuts) if side > 0 else min(c.bottom for c in cuts) - d.bottom)
    room = min(room) - 60

    def offset(cut):
        na = [_cut_side(x, cut, side) if x in ua else x for x in ga]
        nb = [_cut_side(x, cut, side) if x in ub else x for x in gb]
        (aa, ax, ay), (ba, bx, by) = _area_centroid(na), _area_centroid(nb)
        if aa != ba:
            fail(f"the shortened areas differ: {aa} {ba}")
        return ((ax - bx) ** 2 + (ay - by) ** 2) ** 0.5

    before = offset(0)
    if before > tol_nm:
        fail(f"the centroids of {a_net} and {b_net} are already {before} nm apart")
    cut = 0
    while offset(cut + GRID) <= tol_nm:
        cut += GRID
    if past:
        cut += GRID
    if cut == 0:
        fail("the twin at the tolerance would change nothing")
    if cut > room:
        fail(f"a {cut} nm cut leaves a contact short of its enclosure ({room} nm of room)")
    for shape, d, _, _ in units:
        g.replace(DIFF, shape, [_cut_side(d, cut, side)])
    return cut, before, offset(cut)


def row_of(gates):
    """Gates grouped by row (the same diffusion bottom), bottom row first."""
    rows = {}
    for x in gates:
        rows.setdefault(x.bottom, []).append(x)
    return [sorted(rows[k], key=lambda b: b.left) for k in sorted(rows)]


# ---------------- MIM capacitors and poly resistors ----------------
def capm_rows(g):
    """The capm plates grouped in rows (by bottom edge), bottom row first,
    each left to right, as (shape, box, net)."""
    rows = {}
    for s, b in g.boxes(CAPM):
        rows.setdefault(b.bottom, []).append((s, b, g.net_at(CAPM, b)))
    return [sorted(rows[k], key=lambda t: t[1].left) for k in sorted(rows)]


def plate_of(g, capm):
    """The met3 bottom plate under a capm plate (the smallest met3 shape
    holding it)."""
    hits = [(s, b) for s, b in g.boxes(MET3) if capm.inside(b)]
    if not hits:
        fail(f"no met3 plate under the capm at {capm}")
    return min(hits, key=lambda t: t[1].area())


def res_units(g):
    """Every res_high_po body (the poly resistor marker), with the nets of
    the poly beyond its two ends, left to right."""
    out = []
    for _, b in g.boxes(POLY_RES):
        c = b.center().x
        top = g.l2n().probe_net(g._layers[POLY], db.Point(c, b.top + 20))
        bot = g.l2n().probe_net(g._layers[POLY], db.Point(c, b.bottom - 20))
        if top is None or bot is None:
            fail(f"the resistor body at {b} has a bare end")
        out.append((b, top.expanded_name(), bot.expanded_name()))
    return sorted(out, key=lambda t: t[0].left)


def res_chain(g, start):
    """The resistor units of the series chain that starts on net `start`,
    from that end on."""
    units = res_units(g)
    chain, net, used = [], start, set()
    while True:
        nxt = [(i, u) for i, u in enumerate(units) if i not in used and net in (u[1], u[2])]
        if not nxt:
            break
        if len(nxt) > 1:
            fail(f"net {net} reaches {len(nxt)} resistor units")
        i, u = nxt[0]
        used.add(i)
        chain.append(u[0])
        net = u[2] if u[1] == net else u[1]
    if not chain:
        fail(f"no resistor unit on net {start}")
    return chain


def delete_res_unit(g, body, ties_to=None):
    """Delete one res_high_po unit: every poly, marker, contact, li, met1
    and implant shape wholly inside its column (its poly, 200 nm around),
    but the met1 pads of the vias that join it to its neighbours (the links
    stay whole). `ties_to` "right" or "left": also the met1 ties from its
    heads to the ring on that side (a dummy's)."""
    polys = [b for _, b in g.boxes(POLY) if b.overlaps(body)]
    if len(polys) != 1:
        fail(f"{len(polys)} poly shapes over the resistor body at {body}")
    col = polys[0].enlarged(200, 200)
    vias = [b for _, b in g.boxes(VIA)]
    pads = set()
    for v in vias:
        holders = [b for _, b in g.boxes(MET1) if v.inside(b)]
        if holders:
            pads.add(str(min(holders, key=lambda b: b.area())))
    n = 0
    for lay in [POLY, POLY_RES, LICON, LI, MCON, MET1, RPM, PSDM, NPC]:
        for s, b in g.boxes(lay):
            inside = b.inside(col)
            if lay == MET1 and ties_to and not inside and b.bottom >= col.bottom and b.top <= col.top:
                inside = (b.left >= col.left and b.left <= col.right) if ties_to == "right" else (b.right <= col.right and b.right >= col.left)
            if inside and not (lay == MET1 and str(b) in pads):
                s.delete()
                n += 1
    if n < 4:
        fail(f"only {n} shapes of the unit at {body} found")
    return n


def res_unit_shapes(g, body):
    """The shapes of one res_high_po unit, by layer: every poly, marker,
    contact, li, met1 and implant shape wholly inside its column (its poly,
    200 nm around) but the met1 pads of the vias that join it to its
    neighbours (the links)."""
    polys = [b for _, b in g.boxes(POLY) if b.overlaps(body)]
    if len(polys) != 1:
        fail(f"{len(polys)} poly shapes over the resistor body at {body}")
    col = polys[0].enlarged(200, 200)
    pads = set()
    for _, v in g.boxes(VIA):
        holders = [b for _, b in g.boxes(MET1) if v.inside(b)]
        if holders:
            pads.add(str(min(holders, key=lambda b: b.area())))
    out = {}
    for lay in [POLY, POLY_RES, LICON, LI, MCON, MET1, RPM, PSDM, NPC]:
        out[lay] = [(s, b) for s, b in g.boxes(lay) if b.inside(col) and not (lay == MET1 and str(b) in pads)]
    return polys[0], out


def lengthen_res_unit(g, body, extra):
    """Draw one res_high_po unit's body `extra` nm longer (even), centred on
    its own: what spans the body's middle (poly, marker, implants) grows by
    extra/2 at each end; its heads (contacts, li, met1 over them) move out
    by extra/2; the links' vias and pads stay."""
    if extra % (2 * GRID):
        fail(f"{extra} nm is not two grid steps")
    h = extra // 2
    _, shapes = res_unit_shapes(g, body)
    mid = body.center().y
    n = 0
    for lay, items in shapes.items():
        for s, b in items:
            if b.bottom < mid < b.top:
                nb = db.Box(b.left, b.bottom - h, b.right, b.top + h)
            elif b.bottom >= mid:
                nb = b.moved(0, h)
            else:
                nb = b.moved(0, -h)
            g.replace(lay, s, [nb])
            n += 1
    return n


# ---------------- lab1_ota's wiring: met3 trunks joined to met2 levels ----------------
def trunk(g, net):
    """A net's met3 trunk: its tallest met3 shape."""
    t = [(s, b) for s, b in boxes_of_net(g, MET3, net)]
    if not t:
        fail(f"no met3 on {net}")
    return max(t, key=lambda sb: sb[1].height())


def levels_on(g, trunk_box):
    """The y centres of the via2s on a trunk (its met2 levels), bottom first."""
    return sorted({v.center().y for _, v in g.boxes(VIA2) if v.inside(trunk_box)})


def others_near(g, layer, box, nets, space):
    """Shapes on `layer` of nets other than `nets` within `space` of `box`."""
    near = box.enlarged(space - 1, space - 1)
    return [b for _, b in g.boxes(layer) if b.overlaps(near) and g.net_at(layer, b) not in nets]


def bridge_out_gap(kind):
    """lab1_ota's faults on the facing outp/outn met2 tracks (the sinks'
    output level): "short" fills the gap, "one_grid" leaves a one-grid
    overlap, "inside" draws both tracks on to m2.2 apart."""
    if kind not in ("short", "one_grid", "inside"):
        fail(f"no out-gap fault of kind {kind!r}")
    g = gds_from_argv()
    found = []
    for _, a in boxes_of_net(g, MET2, "outp"):
        for _, b in boxes_of_net(g, MET2, "outn"):
            if a.bottom == b.bottom and a.top == b.top and a.right < b.left:
                gap = db.Box(a.right, a.bottom, b.left, a.top)
                if not others_near(g, MET2, gap, ("outp", "outn"), MET2_SPACE):
                    found.append(gap)
    if not found:
        fail("no facing outp/outn met2 tracks with a free gap between them")
    gap = min(found, key=lambda x: (x.bottom, x.width()))
    xa, xb, y0, y1 = gap.left, gap.right, gap.bottom, gap.top
    mid = snap_down((xa + xb) // 2)
    if kind == "short":
        pieces = [db.Box(xa, y0, xb, y1)]
    elif kind == "one_grid":
        pieces = [db.Box(xa, y0, mid + GRID, y1), db.Box(mid, y0, xb, y1)]
    else:
        h = MET2_SPACE // 2
        if mid - h <= xa or mid + h >= xb:
            fail("the gap is too narrow for the inside case")
        pieces = [db.Box(xa, y0, mid - h, y1), db.Box(mid + h, y0, xb, y1)]
    for p in pieces:
        g.add(MET2, p)
    g.save()


def mirror_pads(length, off):
    """lab1_ota's mirror faults: a via3 and a met4 pad on the outp and outn
    trunks, outp's `length` nm tall and `off` nm towards the axis, outn's 10 um
    tall on its trunk."""
    RISE = 2 * 420  # two met2 level pitches (crates/cells/src/wiring.rs)
    g = gds_from_argv()
    (_, tp), (_, tn) = trunk(g, "outp"), trunk(g, "outn")
    if tp.center().x >= tn.center().x:
        fail("outp's trunk is not left of outn's")
    y = levels_on(g, tp)[0] + RISE
    if levels_on(g, tn)[0] + RISE != y:
        fail("the outputs' lowest levels differ")
    for net, t, l, dx in (("outp", tp, length, off), ("outn", tn, 10000, 0)):
        x, w = t.center().x, t.width()
        v = db.Box(x - VIA3_W // 2, y - VIA3_W // 2, x + VIA3_W // 2, y + VIA3_W // 2)
        m3 = db.Box(x - w // 2, y - VIA3_W // 2 - MET3_ENC_VIA3_END, x + w // 2, y + VIA3_W // 2 + MET3_ENC_VIA3_END)
        pad = db.Box(x - w // 2, y - w // 2, x + w // 2, y + w // 2)
        body = db.Box(x - 500 + dx, y - w // 2, x + 500 + dx, y - w // 2 + l)
        if not m3.inside(t):
            fail(f"the via3's met3 pad leaves {net}'s trunk")
        if others_near(g, MET4, body + pad, (net,), 400) or others_near(g, VIA3, v, (), 200):
            fail(f"{net}'s met4 pad would come near other met4 or via3")
        g.add(VIA3, v)
        g.add(MET3, m3)
        g.add(MET4, pad)
        g.add(MET4, body)
    g.save()
