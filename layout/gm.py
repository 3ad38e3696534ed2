"""Draws the gm transconductor from the kit's PCells into build/gm/gm.gds (run with $PYTHON_EXE)."""

import os
import sys
from collections import namedtuple
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get('PDK_ROOT', '/opt/pdk')) / 'ihp-sg13g2/libs.tech/klayout'
os.environ['KLAYOUT_PATH'] = str(KIT)
sys.path[:0] = [str(KIT / 'python'), str(KIT / 'python/pycell4klayout-api/source/python')]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

SCHEMATIC = ROOT / 'design/gm.sp'
GDS = ROOT / 'build/gm/gm.gds'
PORTS = 'vdd vss inp inn outp outn vcm vbp vbn vb1 vb2'.split()

# Placement plan

# Rows run from the bottom up. A name listed n times is split into n equal parallel
# pieces, so the counts below must divide the width (and be a multiple of ng).
# Dummy(name, l) is a piece the size of name's with every terminal on its bulk, and
# l (um) shortens it. Wells follow the bulk net: neighbouring PMOS pieces on one bulk
# share an n-well.
Dummy = namedtuple('Dummy', 'like l', defaults=[None])

PLAN = [
    # CMFB degeneration halves, cross-quad over two rows
    [Dummy('xda1', 10), 'xda1', 'xda2', Dummy('xda2', 10)],
    [Dummy('xdb2', 10), 'xdb2', 'xdb1', Dummy('xdb1', 10)],

    # M7 sink lower devices and their reference, common centroid over two rows
    # A mirror and its reference are cut into fingers of one width. With the reference
    # whole and the sinks in 0.75 um fingers, the narrow-width shift of the fingers took
    # the code-8 K of the extracted cell to 1.28.
    [Dummy('xs7pb', 10), 'xs7pb', 'xs7nb', 'xrdb', 'xrdb', 'xs7nb', 'xs7pb', Dummy('xs7pb', 10)],
    [Dummy('xs7nb', 10), 'xs7nb', 'xs7pb', 'xrdb', 'xrdb', 'xs7pb', 'xs7nb', Dummy('xs7nb', 10)],

    # long followers
    ['xm5p', 'xrf', 'xm5n'],

    # M7 sinks and the I2 line's upper diode
    [Dummy('xs7p'), 'xs7p', 'xs7n', 'xrd', 'xrd', 'xs7n', 'xs7p',
     'xs7p', 'xs7n', 'xrd', 'xrd', 'xs7n', 'xs7p', Dummy('xs7p'), 'xrs'],

    # M2/M3 lower devices
    [Dummy('xm2pb', 10), 'xm2pb', 'xm3pb', 'xm3nb', 'xm2nb', Dummy('xm2nb', 10)],

    # M2/M3 upper devices, followers, unit sinks
    [Dummy('xm2p'), 'xm2p', 'xm3p', 'xm2n', 'xm3n', 'xm3n', 'xm2n', 'xm3p', 'xm2p', Dummy('xm2p'),
     'xm4p', 'xm4n', 'xs2p', 'xs3p', 'xs2n', 'xs3n', 'xrepsink'],

    # CMFB pairs and tails
    ['xtas', 'xtar', Dummy('xsa'), 'xsa', 'xra', 'xrb', 'xsb', Dummy('xsb'), 'xtbr', 'xtbs'],

    # input pair and degeneration in wells sp and sn, output loads, CMFB mirror
    [Dummy('xinp'), 'xinp', 'xdegp', 'xinn', 'xdegn', 'xdegn', 'xinn', 'xdegp', 'xinp', Dummy('xinp'),
     'xrep', 'xlp', 'xcp', 'xcn', 'xln', 'xmx', 'xmm'],

    # tail sources, I1 and I2 copies, I2 line
    [Dummy('xtailp'), 'xtailp', 'xtailn', 'xtailp', 'xtailn', 'xtailp', 'xtailpf',
     'xtailn', 'xtailp', 'xtailn', 'xtailp', Dummy('xtailp'),
     Dummy('xi1p'), 'xi1p', 'xi2p', 'xi2pb', 'xi2pc', 'xi2pd',
     'xi2nd', 'xi2nc', 'xi2nb', 'xi2n', 'xi1n', Dummy('xi1n')],
    [Dummy('xtailn'), 'xtailn', 'xtailp', 'xtailn', 'xtailp', 'xtailn', 'xtailnf',
     'xtailp', 'xtailn', 'xtailp', 'xtailn', Dummy('xtailn'),
     'xr2a', 'xr2b', 'xr2c', 'xr2d'],

    # M6/M7 in wells ap and an, clamps in the output wells
    [Dummy('xm7p'), 'xm7p', 'xm7pb', 'xm6p', 'xm7pc', 'xm7pd', Dummy('xm7p'), 'xclp'],
    [Dummy('xm7n'), 'xm7n', 'xm7nb', 'xm6n', 'xm7nc', 'xm7nd', Dummy('xm7n'), 'xcln'],

    # capacitors
    ['xcbp', 'xcdp', 'xccp', 'xccn', 'xcdn', 'xcbn'],
]

# Geometry (um)

GRID = 0.005
PAD = 0.30
STACK_PAD = 0.40
WIRE = 0.20
TRACK = 0.60
DEVICE_GAP = 1.0
ISLAND_GAP = 3.0
TAP_WIDTH = 1.0
TAP_TO_DEVICE = 0.9
ROW_GAP = 3.0

LAYERS = {
    'Activ': (1, 0), 'GatPoly': (5, 0), 'Cont': (6, 0), 'NWell': (31, 0),
    'Metal1': (8, 0), 'Via1': (19, 0), 'Metal2': (10, 0), 'Via2': (29, 0),
    'Metal3': (30, 0), 'Via3': (49, 0), 'Metal4': (50, 0), 'Via4': (66, 0),
    'Metal5': (67, 0), 'TopVia1': (125, 0), 'TopMetal1': (126, 0),
    'Metal3.text': (30, 25), 'Metal4.text': (50, 25),
}

Device = namedtuple('Device', 'name nets model w l ng')
Piece = namedtuple('Piece', 'name model w l nets')


def fail(message):
    sys.exit(f'gm.py: {message}')


def micron(value):
    scale = {'u': 1.0, 'n': 1e-3, 'p': 1e-6}
    return float(value[:-1]) * scale[value[-1]] if value[-1] in scale else float(value) * 1e6


def param(value):
    return f'{value:.3f}'.rstrip('0').rstrip('.') + 'u'


def snap(value):
    return round(value / GRID) * GRID


# Schematic

def read_schematic(path):
    lines = []
    for line in path.read_text().splitlines():
        line = line.strip()
        if line.startswith('+') and lines:
            lines[-1] += ' ' + line[1:]
        elif line and not line.startswith('*'):
            lines.append(line)

    devices = {}
    for line in lines:
        if not line.lower().startswith('x'):
            continue
        words = line.split()
        params = dict(word.split('=') for word in words if '=' in word)
        name, *nets, model = [word for word in words if '=' not in word]
        devices[name] = Device(name, nets, model, micron(params['w']), micron(params['l']),
                               int(params.get('ng', 1)))
    return devices


def is_mos(model):
    return model in ('sg13_lv_nmos', 'sg13_lv_pmos')


def row_kind(row, devices):
    models = {devices[entry.like if isinstance(entry, Dummy) else entry].model for entry in row}
    if len(models) > 1 and not models <= {'sg13_lv_nmos'} and not models <= {'sg13_lv_pmos'}:
        fail('a row mixes ' + ' and '.join(sorted(models)))
    return models.pop()


def pieces_of(devices):
    counts = {}
    for row in PLAN:
        for entry in row:
            name = entry.like if isinstance(entry, Dummy) else entry
            if name not in devices:
                fail(f'{name} is in the plan but not in {SCHEMATIC.name}')
            if not isinstance(entry, Dummy):
                counts[name] = counts.get(name, 0) + 1

    missing = sorted(set(devices) - set(counts))
    if missing:
        fail('not placed: ' + ' '.join(missing))

    sizes = {}
    for name, count in counts.items():
        device = devices[name]
        if not is_mos(device.model) and device.model != 'cap_cmim':
            fail(f'{name}: no drawing for {device.model}')
        if not is_mos(device.model):
            if count != 1:
                fail(f'{name}: capacitors are not split')
            sizes[name] = (device.w, device.l)
            continue
        width = device.w / count
        if count % device.ng or abs(width - snap(width)) > 1e-9:
            fail(f'{name}: {count} pieces do not divide w={device.w}u ng={device.ng}')

        # The PCell leaves a finger under 0.3 um without contacts unless it is on a 10 nm step.
        if width < 0.15 or (width < 0.3 and abs(width - round(width, 2)) > 1e-9):
            fail(f'{name}: pieces of w={width:g}u would be drawn without contacts')
        sizes[name] = (snap(width), device.l)
    return sizes


def row_pieces(row, devices, sizes):
    pieces = []
    for entry in row:
        if isinstance(entry, Dummy):
            like = devices[entry.like]
            width, length = sizes[entry.like]
            bulk = like.nets[3]
            pieces.append(Piece('dummy', like.model, width, entry.l or length, [bulk] * 4))
        else:
            device = devices[entry]
            width, length = sizes[entry]
            pieces.append(Piece(entry, device.model, width, length, device.nets))
    return pieces


# Drawing

class Canvas:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = 'sg13g2'
        self.top = self.layout.create_cell('gm')
        self.layer = {name: self.layout.layer(*pair) for name, pair in LAYERS.items()}
        self.pcells = {}

    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.layer[layer]).insert(
            db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def wire(self, layer, x0, y0, x1, y1):
        half = WIRE / 2
        self.box(layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)

    def via(self, lower, cut, upper, x, y, size=PAD):
        self.square(lower, x, y, size)
        self.square(cut, x, y, 0.19)
        self.square(upper, x, y, size)

    def text(self, layer, name, x, y):
        self.top.shapes(self.layer[layer]).insert(db.DText(name, db.DTrans(db.DVector(x, y))))

    def pcell(self, kind, params):
        key = (kind, tuple(sorted(params.items())))
        if key not in self.pcells:
            cell = self.layout.create_cell(kind, 'SG13_dev', params)
            if cell is None:
                fail(f'the kit has no PCell {kind}')
            self.pcells[key] = cell
        return self.pcells[key]

    def place(self, cell, x, y):
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(snap(x), snap(y)))))

    def shapes(self, cell, layer):
        region = db.Region(cell.begin_shapes_rec(self.layer[layer])).merged()
        boxes = [polygon.bbox().to_dtype(self.layout.dbu) for polygon in region.each()]
        return sorted(boxes, key=lambda box: box.left)


def draw_mos(canvas, piece, x, y):
    """Places one single-finger MOS with its Activ at (x, y); returns terminals, Activ and pad top."""
    kind = 'nmos' if piece.model.endswith('nmos') else 'pmos'
    cell = canvas.pcell(kind, {'w': param(piece.w), 'l': param(piece.l), 'ng': 1})
    activ = canvas.shapes(cell, 'Activ')[0]
    gate = canvas.shapes(cell, 'GatPoly')[0]
    strips = canvas.shapes(cell, 'Metal1')
    dx, dy = x - activ.left, y - activ.bottom
    canvas.place(cell, dx, dy)

    drain, gate_net, source, _ = piece.nets
    terminals = []
    for strip, net in ((strips[0], source), (strips[-1], drain)):
        tx = snap(dx + strip.center().x)
        ty = snap(dy + (strip.top - PAD / 2 if strip.height() >= PAD else strip.center().y))
        terminals.append((tx, ty, net))

    # gate contact above the channel
    gx = snap(dx + gate.center().x)
    gy = snap(dy + gate.top + 0.25)
    canvas.box('GatPoly', dx + gate.left, dy + gate.top - 0.1, dx + gate.right, gy + 0.2)
    canvas.square('Cont', gx, gy, 0.16)
    terminals.append((gx, gy, gate_net))
    return terminals, db.DBox(x, y, x + activ.width(), y + activ.height()), gy + PAD / 2


def draw_mos_row(canvas, pieces, x0, base):
    pmos = pieces[0].model.endswith('pmos')
    islands = []
    for piece in pieces:
        bulk = piece.nets[3]
        if not pmos:
            bulk = 'vss'
        if islands and islands[-1][0] == bulk:
            islands[-1][1].append(piece)
        else:
            islands.append((bulk, [piece]))

    terminals, top = [], base
    device_y = base + TAP_WIDTH + TAP_TO_DEVICE
    x = x0
    for bulk, members in islands:
        left = x
        cursor = left + 1.4
        well_top = device_y
        for piece in members:
            found, activ, pad_top = draw_mos(canvas, piece, cursor, device_y)
            terminals += found
            top = max(top, pad_top + 0.1)
            well_top = max(well_top, activ.top + 0.31)
            cursor = snap(activ.right + DEVICE_GAP)
        right = snap(cursor - DEVICE_GAP + 0.8)

        # well tie strip under the devices
        tap = canvas.pcell('ntap1' if pmos else 'ptap1', {'w': param(right - left - 1.0), 'l': param(TAP_WIDTH)})
        canvas.place(tap, left + 0.5, base)
        terminals.append((snap(left + 0.85), snap(base + TAP_WIDTH / 2), bulk))
        if pmos:
            canvas.box('NWell', left, base - 0.5, right, well_top)
        x = right + ISLAND_GAP
    return terminals, top


def draw_cap_row(canvas, devices, names, x0, base):
    terminals, top = [], base
    x = x0
    for name in names:
        device = devices[name]
        cell = canvas.pcell('cmim', {'w': param(device.w), 'l': param(device.l)})
        mx, my = x + 0.6, base + 0.6
        canvas.place(cell, mx, my)
        upper, lower = device.nets
        stack_y = my + device.l + 2.02

        # top plate: TopMetal1 tab, TopVia1 onto a Metal5 island
        tx = snap(mx + 0.3 * device.w)
        canvas.box('TopMetal1', tx - 0.82, my + device.l - 1.5, tx + 0.82, my + device.l + 2.84)
        canvas.box('Metal5', tx - 0.82, my + device.l + 1.2, tx + 0.82, my + device.l + 2.84)
        canvas.square('TopVia1', tx, stack_y, 0.42)

        # bottom plate: Metal5 tab
        bx = snap(mx + 0.7 * device.w)
        canvas.box('Metal5', bx - PAD / 2, my + device.l + 0.3, bx + PAD / 2, stack_y + PAD / 2)

        # The stack pads carry no wire, so they are drawn at the minimum metal area.
        for sx, net in ((tx, upper), (bx, lower)):
            canvas.square('Via4', sx, stack_y, 0.19)
            canvas.via('Metal4', 'Via3', 'Metal3', sx, stack_y, STACK_PAD)
            canvas.via('Metal3', 'Via2', 'Metal2', sx, stack_y, STACK_PAD)
            terminals.append((sx, snap(stack_y), net))
        top = max(top, my + device.l + 3.0)
        x = snap(x + device.w + 1.2 + 2.0)
    return terminals, top


# Routing

def row_nets(row, devices):
    nets = []
    for entry in row:
        device = devices[entry.like if isinstance(entry, Dummy) else entry]
        if isinstance(entry, Dummy):
            found = [device.nets[3]]
        elif is_mos(device.model):
            found = device.nets[:3] + [device.nets[3] if device.model.endswith('pmos') else 'vss']
        else:
            found = device.nets
        nets += [net for net in found if net not in nets]
    return nets


def route_row(canvas, terminals, top, spines, trunk_ends):
    xs = sorted(x for x, _, _ in terminals)
    for a, b in zip(xs, xs[1:]):
        if b - a < PAD + 0.21:
            fail(f'drops at x={a:.2f} and x={b:.2f} are too close')

    order = []
    for x, _, net in sorted(terminals):
        if net not in order:
            order.append(net)
    trunk_y = {net: snap(top + 0.5 + TRACK * index) for index, net in enumerate(order)}

    for x, y, net in terminals:
        canvas.via('Metal1', 'Via1', 'Metal2', x, y)
        canvas.wire('Metal2', x, y, x, trunk_y[net])
        canvas.via('Metal2', 'Via2', 'Metal3', x, trunk_y[net])

    for net, y in trunk_y.items():
        ends = [x for x, _, name in terminals if name == net]
        if net in spines:
            ends.append(spines[net])
            canvas.via('Metal3', 'Via3', 'Metal4', spines[net], y)
        canvas.wire('Metal3', min(ends), y, max(ends), y)
        trunk_ends.setdefault(net, []).append((min(ends), y))
    return max(trunk_y.values())


def main():
    devices = read_schematic(SCHEMATIC)
    sizes = pieces_of(devices)
    canvas = Canvas()

    seen = {}
    for index, row in enumerate(PLAN):
        for net in row_nets(row, devices):
            seen.setdefault(net, set()).add(index)
    shared = [net for net in seen if len(seen[net]) > 1]
    spines = {net: snap(0.5 + TRACK * index) for index, net in enumerate(shared)}
    x0 = snap(0.5 + TRACK * len(shared) + 1.0)

    base, trunk_ends = 0.5, {}
    for row in PLAN:
        if is_mos(row_kind(row, devices)):
            pieces = row_pieces(row, devices, sizes)
            terminals, top = draw_mos_row(canvas, pieces, x0, base)
        else:
            terminals, top = draw_cap_row(canvas, devices, row, x0, base)
        last = route_row(canvas, terminals, top, spines, trunk_ends)
        base = snap(max(top + ROW_GAP, last + 0.8))

    # spines join each net's trunks
    for net, x in spines.items():
        ys = [y for _, y in trunk_ends[net]]
        canvas.wire('Metal4', x, min(ys), x, max(ys))

    # port labels
    for port in PORTS:
        if port not in trunk_ends:
            fail(f'port {port} has no wire')
        if port in spines:
            ys = [y for _, y in trunk_ends[port]]
            canvas.text('Metal4.text', port, spines[port], snap((min(ys) + max(ys)) / 2))
        else:
            x, y = trunk_ends[port][0]
            canvas.text('Metal3.text', port, x, y)

    # Inner nets are labelled as well, because the extracted netlist names a net only by
    # its label, and the block benches probe the loop's nets by their schematic names.
    for net, ends in trunk_ends.items():
        if net not in PORTS:
            x, y = ends[0]
            canvas.text('Metal3.text', net, x, y)

    GDS.parent.mkdir(parents=True, exist_ok=True)
    canvas.layout.write(str(GDS))
    box = canvas.top.dbbox()
    placed = sum(len(row) for row in PLAN)
    print(f'{GDS.relative_to(ROOT)}: {box.width():.1f} x {box.height():.1f} um, '
          f'{placed} pieces in {len(PLAN)} rows, {len(shared)} spines')


if __name__ == '__main__':
    main()
