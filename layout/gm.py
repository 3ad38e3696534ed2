"""Draws the gm transconductor from the kit's PCells into build/gm/gm.gds (run with $PYTHON_EXE)."""

import os
import sys
from collections import namedtuple
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get('PDK_ROOT', '/opt/pdk')) / 'ihp-sg13g2/libs.tech/klayout'
os.environ['KLAYOUT_PATH'] = str(KIT)
sys.path[:0] = [str(KIT / 'python'), str(KIT / 'python/pycell4klayout-api/source/python')]

# The kit's PCell library writes preprocessed modules under fixed names in the temporary
# folder and deletes them again, so two drawings started together (the builds of planted
# faults) broke each other's import. Each run gets a folder of its own.
import atexit  # noqa: E402
import shutil  # noqa: E402
import tempfile  # noqa: E402

tempfile.tempdir = tempfile.mkdtemp(prefix='pcells-')
atexit.register(shutil.rmtree, tempfile.tempdir, True)

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

SCHEMATIC = ROOT / 'design/gm.sp'
GDS = ROOT / 'build/gm/gm.gds'
PORTS = 'vdd vss inp inn outp outn vcm vbp vbn vb1 vb2'.split()

# Placement plan

# A group is one matched set, drawn as one segment in each row it spans. A name listed
# n times in a group is split into n equal parallel pieces, so the counts must divide the
# width (and be a multiple of ng). Dummy(name) is a piece of name's width with every
# terminal on its bulk, shortened to DUMMY_LENGTH. Wells follow the bulk net: neighbouring
# PMOS pieces on one bulk share an n-well.
Dummy = namedtuple('Dummy', 'like')


def tail_sources(devices):
    """Unit fingers of the two tails alternate over two rows, trim fingers in the middle."""
    units = devices['xtailp'].ng
    if devices['xtailn'].ng != units:
        fail('xtailp and xtailn have different ng')
    rows = []
    for first, second, trim in (('xtailp', 'xtailn', 'xtailpf'), ('xtailn', 'xtailp', 'xtailnf')):
        fingers = [first if index % 2 == 0 else second for index in range(units)]
        fingers.insert((units + 1) // 2, trim)
        rows.append([Dummy(first)] + fingers + [Dummy(first)])
    return rows


def groups(devices):
    return {
        # cross-quad over two rows
        'CMFB degeneration halves': [
            [Dummy('xda1'), 'xda1', 'xda2', Dummy('xda2')],
            [Dummy('xdb2'), 'xdb2', 'xdb1', Dummy('xdb1')],
        ],

        # Each device has one piece in every row, so the centroids hold whatever the row
        # pitch. A mirror and its reference are cut into fingers of one width. With the
        # reference whole and the sinks in 0.75 um fingers, the narrow-width shift of the
        # fingers took the code-8 K of the extracted cell to 1.28.
        'M7 sinks and reference, lower devices': [
            [Dummy('xs7pb'), 'xs7pb', 'xrdb', 'xs7nb', Dummy('xs7nb')],
            [Dummy('xs7nb'), 'xs7nb', 'xrdb', 'xs7pb', Dummy('xs7pb')],
            [Dummy('xs7nb'), 'xs7nb', 'xrdb', 'xs7pb', Dummy('xs7pb')],
            [Dummy('xs7pb'), 'xs7pb', 'xrdb', 'xs7nb', Dummy('xs7nb')],
        ],

        'M7 sinks and reference, upper devices': [
            [Dummy('xs7p'), 'xs7p', 'xs7n', 'xrd', 'xrd', 'xs7n', 'xs7p',
             'xs7p', 'xs7n', 'xrd', 'xrd', 'xs7n', 'xs7p', Dummy('xs7p')],
        ],
        'M2/M3 lower devices': [[Dummy('xm2pb'), 'xm2pb', 'xm3pb', 'xm3nb', 'xm2nb', Dummy('xm2nb')]],
        'M2/M3 upper devices': [
            [Dummy('xm2p'), 'xm2p', 'xm3p', 'xm2n', 'xm3n', 'xm3n', 'xm2n', 'xm3p', 'xm2p', Dummy('xm2p')],
        ],
        'long followers': [['xm5p', 'xrf', 'xm5n']],
        'loop followers': [['xm4p', 'xm4n']],
        'unit sinks': [['xs2p', 'xs3p', 'xs3p', 'xs2n', 'xs3n', 'xs3n', 'xrs']],
        'replica sink': [['xrepsink'], ['xrepsinkb'], ['xrepsinkc'], ['xrepsinkd']],
        'CMFB pairs and tails': [
            ['xtas', 'xtar', Dummy('xsa'), 'xsa', 'xra', 'xrb', 'xsb', Dummy('xsb'), 'xtbr', 'xtbs'],
        ],

        # input pair and degeneration in wells sp and sn
        'input pair': [
            [Dummy('xinp'), 'xinp', 'xdegp', 'xinn', 'xdegn', 'xdegn', 'xinn', 'xdegp', 'xinp', Dummy('xinp')],
        ],
        'replica': [['xrep', 'xrepb']],
        'output loads and CMFB mirror': [['xlp', 'xcp', 'xcn', 'xln', 'xmx', 'xmm']],
        'tail sources': tail_sources(devices),
        'I1 and I2 copies': [
            [Dummy('xi1p'), 'xi1p', 'xi2p', 'xi2pb', 'xi2pc', 'xi2pd',
             'xi2nd', 'xi2nc', 'xi2nb', 'xi2n', 'xi1n', Dummy('xi1n')],
        ],
        'I2 line': [['xr2a', 'xr2b', 'xr2c', 'xr2d']],

        # M6/M7 in wells ap and an, clamps in the output wells
        'M6/M7 side p': [[Dummy('xm7p'), 'xm7p', 'xm7pb', 'xm6p', 'xm7pc', 'xm7pd', Dummy('xm7p')]],
        'M6/M7 side n': [[Dummy('xm7n'), 'xm7n', 'xm7nb', 'xm6n', 'xm7nc', 'xm7nd', Dummy('xm7n')]],
        'clamps': [['xclp', 'xcln']],

        'follower bypass and CMFB capacitors': [['xcbp', 'xcdp', 'xccp', 'xccn', 'xcdn', 'xcbn', 'xcrp']],
    }


# Rows run from the bottom up and hold their groups left to right. A group of n segments
# is named in n consecutive rows and is drawn at one x in all of them.
ROWS = [
    ['follower bypass and CMFB capacitors'],
    ['CMFB degeneration halves'],
    ['CMFB degeneration halves'],
    ['M7 sinks and reference, lower devices', 'replica sink'],
    ['M7 sinks and reference, lower devices', 'replica sink'],
    ['M7 sinks and reference, lower devices', 'replica sink'],
    ['M7 sinks and reference, lower devices', 'replica sink'],
    ['M2/M3 lower devices'],
    ['long followers'],
    ['unit sinks', 'M7 sinks and reference, upper devices'],
    ['M2/M3 upper devices', 'loop followers', 'CMFB pairs and tails'],
    ['tail sources', 'I2 line', 'replica'],
    ['tail sources', 'output loads and CMFB mirror'],
    ['I1 and I2 copies', 'clamps'],
    ['M6/M7 side p', 'input pair'],
    ['M6/M7 side n'],
]

# Geometry (um)

GRID = 0.005
PAD = 0.30
STACK_PAD = 0.40
WIRE = 0.20
TRACK = 0.55
SPINE_PITCH = 2.2
DEVICE_GAP = 0.30
DUMMY_LENGTH = 2.0
ISLAND_GAP = 2.0
TAP_WIDTH = 1.0
TAP_TO_DEVICE = 0.6
TRACK_CLEARANCE = 0.3
MIN_TRUNK = 0.5
ROW_GAP = 2.2
CAP_GAP = 2.0
X0 = 1.0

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


def device_of(entry, devices):
    name = entry.like if isinstance(entry, Dummy) else entry
    if name not in devices:
        fail(f'{name} is in the plan but not in {SCHEMATIC.name}')
    return devices[name]


def segments_by_row(plan):
    """Checks that each group is named in as many consecutive rows as it has segments."""
    rows = [[] for _ in ROWS]
    for name, segments in plan.items():
        spans = [index for index, row in enumerate(ROWS) if name in row]
        if not spans or spans != list(range(spans[0], spans[0] + len(segments))):
            fail(f'group {name} has {len(segments)} segments but is named in rows {spans}')
        for index, segment in zip(spans, segments):
            rows[index].append((name, segment))
    for index, row in enumerate(ROWS):
        unknown = [name for name in row if name not in plan]
        if unknown or len(set(row)) != len(row):
            fail(f'row {index}: unknown or repeated group in {row}')
        rows[index].sort(key=lambda item: row.index(item[0]))
    return rows


def pieces_of(plan, devices):
    counts = {}
    for segments in plan.values():
        models = set()
        for entry in sum(segments, []):
            models.add(device_of(entry, devices).model)
            if not isinstance(entry, Dummy):
                counts[entry] = counts.get(entry, 0) + 1
        if 'cap_cmim' in models and len(models) > 1:
            fail('a group mixes capacitors and transistors')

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


def segment_pieces(segment, devices, sizes):
    pieces = []
    for entry in segment:
        device = device_of(entry, devices)
        width, length = sizes[device.name]
        if isinstance(entry, Dummy):
            bulk = device.nets[3]
            pieces.append(Piece('dummy', device.model, width, min(length, DUMMY_LENGTH), [bulk] * 4))
        else:
            pieces.append(Piece(entry, device.model, width, length, device.nets))
    return pieces


# Drawing

class Canvas:
    def __init__(self, name='gm'):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = 'sg13g2'
        self.top = self.layout.create_cell(name)
        self.cell = self.top
        self.layer = {name: self.layout.layer(*pair) for name, pair in LAYERS.items()}
        self.pcells = {}

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.layer[layer]).insert(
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
        self.cell.shapes(self.layer[layer]).insert(db.DText(name, db.DTrans(db.DVector(x, y))))

    def pcell(self, kind, params):
        key = (kind, tuple(sorted(params.items())))
        if key not in self.pcells:
            cell = self.layout.create_cell(kind, 'SG13_dev', params)
            if cell is None:
                fail(f'the kit has no PCell {kind}')
            self.pcells[key] = cell
        return self.pcells[key]

    def mos(self, piece):
        kind = 'nmos' if piece.model.endswith('nmos') else 'pmos'
        return self.pcell(kind, {'w': param(piece.w), 'l': param(piece.l), 'ng': 1})

    def place(self, cell, x, y):
        self.cell.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(snap(x), snap(y)))))

    def shapes(self, cell, layer):
        region = db.Region(cell.begin_shapes_rec(self.layer[layer])).merged()
        boxes = [polygon.bbox().to_dtype(self.layout.dbu) for polygon in region.each()]
        return sorted(boxes, key=lambda box: box.left)


def draw_mos(canvas, piece, x, y):
    """Places one single-finger MOS with its Activ at (x, y); returns terminals, Activ and pad top."""
    cell = canvas.mos(piece)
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


def islands_of(canvas, pieces):
    """Splits a segment into islands of one bulk and gives every piece its x from the segment's left."""
    islands = []
    for piece in pieces:
        pmos = piece.model.endswith('pmos')
        bulk = piece.nets[3] if pmos else 'vss'
        if islands and islands[-1]['bulk'] == bulk and islands[-1]['pmos'] == pmos:
            islands[-1]['pieces'].append(piece)
        else:
            islands.append({'bulk': bulk, 'pmos': pmos, 'pieces': [piece]})

    x = 0.0
    for island in islands:
        island['left'] = x
        cursor = x + 1.4
        island['xs'] = []
        for piece in island['pieces']:
            island['xs'].append(cursor)
            cursor = snap(cursor + canvas.shapes(canvas.mos(piece), 'Activ')[0].width() + DEVICE_GAP)
        island['right'] = snap(cursor - DEVICE_GAP + 0.8)
        x = island['right'] + ISLAND_GAP
    return islands


def segment_width(canvas, pieces, devices):
    if pieces[0].model == 'cap_cmim':
        return sum(devices[piece.name].w + 1.2 for piece in pieces) + CAP_GAP * (len(pieces) - 1)
    return islands_of(canvas, pieces)[-1]['right']


def draw_mos_segment(canvas, pieces, x0, base):
    terminals, top = [], base
    device_y = base + TAP_WIDTH + TAP_TO_DEVICE
    for island in islands_of(canvas, pieces):
        left, right = x0 + island['left'], x0 + island['right']
        well_top = device_y
        for piece, x in zip(island['pieces'], island['xs']):
            found, activ, pad_top = draw_mos(canvas, piece, x0 + x, device_y)
            terminals += found
            top = max(top, pad_top + 0.1)
            well_top = max(well_top, activ.top + 0.31)

        # well tie strip under the devices
        pmos = island['pmos']
        tap = canvas.pcell('ntap1' if pmos else 'ptap1', {'w': param(right - left - 1.0), 'l': param(TAP_WIDTH)})
        canvas.place(tap, left + 0.5, base)
        terminals.append((snap(left + 0.85), snap(base + TAP_WIDTH / 2), island['bulk']))
        if pmos:
            canvas.box('NWell', left, base - 0.5, right, well_top)
    return terminals, top


def draw_cap_segment(canvas, devices, pieces, x0, base):
    terminals, top = [], base
    x = x0
    for piece in pieces:
        device = devices[piece.name]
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
        x = snap(x + device.w + 1.2 + CAP_GAP)
    return terminals, top


# Placement

def place_groups(rows, widths, x0):
    """Gives each segment its x: groups follow each other in a row, and a group of several
    rows starts where the fullest of its rows has room and takes the width of its widest segment."""
    cursor = [x0] * len(rows)
    waiting = [[name for name, _ in row] for row in rows]
    spans = {}
    for index, row in enumerate(waiting):
        for name in row:
            spans.setdefault(name, []).append(index)

    origin = {}
    while any(waiting):
        ready = [row[0] for row in waiting
                 if row and all(waiting[index] and waiting[index][0] == row[0] for index in spans[row[0]])]
        if not ready:
            fail('the groups of the plan cross each other')
        name = ready[0]
        x = max(cursor[index] for index in spans[name])
        width = max(widths[index, name] for index in spans[name])
        for index in spans[name]:
            origin[index, name] = x
            cursor[index] = snap(x + width + ISLAND_GAP)
            waiting[index].pop(0)
    return origin


# Routing

def pack(spans, gap):
    """Left-edge assignment: each span takes the lowest lane it fits in after the spans already there."""
    lanes, lane_of = [], {}
    for key, (low, high) in sorted(spans.items(), key=lambda item: item[1]):
        for index, end in enumerate(lanes):
            if low > end + gap:
                break
        else:
            index = len(lanes)
            lanes.append(None)
        lanes[index] = high
        lane_of[key] = index
    return lane_of, len(lanes)


def side(net, nets):
    """+1 for the p half of a net pair (outp with outn) found in nets, -1 for the n half."""
    mate = {'p': 'n', 'n': 'p'}.get(net[-1])
    if mate and net[:-1] + mate in nets:
        return 1 if mate == 'n' else -1
    return 0


def place_spines(terminals):
    """Puts the Metal4 spine of each net met in several rows where its trunks need least
    extension, SPINE_PITCH from every spine over the same rows. At one track apart, the
    spines of g3p and g3n and of d7p and d7n coupled 40 fF each."""
    spans = {}
    for index, row in enumerate(terminals):
        for x, _, net in row:
            low, high = spans.setdefault(net, {}).get(index, (x, x))
            spans[net][index] = (min(low, x), max(high, x))

    right = max(x for row in terminals for x, _, _ in row)
    spines, taken = {}, []
    for net, found in sorted(spans.items(), key=lambda item: -len(item[1])):
        if len(found) < 2:
            continue
        first, last = min(found), max(found)
        ends = sorted({end for span in found.values() for end in span})
        best = min(ends, key=lambda x: sum(max(a - x, 0, x - b) for a, b in found.values()))
        for step in range(round(2 * right / TRACK) + 2):
            x = snap(best + TRACK * ((step + 1) // 2) * (1 if step % 2 else -1))
            clear = all(abs(x - other) > SPINE_PITCH - 1e-6 for other, low, high in taken
                        if low <= last and first <= high)
            if X0 <= x <= right and clear:
                break
        else:
            fail(f'no column for the spine of {net}')
        spines[net] = x
        taken.append((x, first, last))
    return spines


def route_row(canvas, terminals, top, spines, trunk_ends):
    xs = sorted(x for x, _, _ in terminals)
    for a, b in zip(xs, xs[1:]):
        if b - a < PAD + 0.21:
            fail(f'drops at x={a:.2f} and x={b:.2f} are too close')

    # Trunks that do not overlap share a track.
    extent = {}
    for x, _, net in terminals:
        low, high = extent.get(net, (x, x))
        extent[net] = (min(low, x), max(high, x))
    for net, (low, high) in extent.items():
        if net in spines:
            low, high = min(low, spines[net]), max(high, spines[net])

        # A trunk on a spine with one drop under it would be a pad alone, under the Metal3 area.
        middle = (low + high) / 2
        extent[net] = (min(low, snap(middle - MIN_TRUNK / 2)), max(high, snap(middle + MIN_TRUNK / 2)))
    lane_of, lanes = pack(extent, PAD + 0.21)

    # Lanes of p-side nets go low and those of n-side nets high. Coupling between g3p and
    # g3n loads the translinear loops differentially, and 20 fF of it added about half a
    # point to the step overshoot of gm_stability at ff_cold.
    score = [0] * lanes
    for net, lane in lane_of.items():
        score[lane] += side(net, extent)
    order = sorted(range(lanes), key=lambda lane: -score[lane])
    trunk_y = {net: snap(top + TRACK_CLEARANCE + TRACK * order.index(lane)) for net, lane in lane_of.items()}

    for x, y, net in terminals:
        canvas.via('Metal1', 'Via1', 'Metal2', x, y)
        canvas.wire('Metal2', x, y, x, trunk_y[net])
        canvas.via('Metal2', 'Via2', 'Metal3', x, trunk_y[net])

    for net, y in trunk_y.items():
        low, high = extent[net]
        if net in spines:
            canvas.via('Metal3', 'Via3', 'Metal4', spines[net], y)

            # A spine beside a drop of its own net would leave a notch between the pads.
            for x, _, name in terminals:
                if name == net and abs(x - spines[net]) < PAD + 0.21:
                    canvas.box('Metal3', x, y - PAD / 2, spines[net], y + PAD / 2)
        canvas.wire('Metal3', low, y, high, y)
        trunk_ends.setdefault(net, []).append((low, y))
    return snap(top + TRACK_CLEARANCE + TRACK * (lanes - 1))


def main():
    devices = read_schematic(SCHEMATIC)
    plan = groups(devices)
    rows = segments_by_row(plan)
    sizes = pieces_of(plan, devices)
    canvas = Canvas()

    pieces = {(index, name): segment_pieces(segment, devices, sizes)
              for index, row in enumerate(rows) for name, segment in row}
    widths = {key: segment_width(canvas, found, devices) for key, found in pieces.items()}
    origin = place_groups(rows, widths, X0)

    # Each row's devices are drawn into a cell of their own, so that the spines can be
    # placed from every terminal before the rows are stacked and routed.
    drawn = []
    for index, row in enumerate(rows):
        canvas.cell = canvas.layout.create_cell(f'gm_row{index}')
        terminals, top = [], 0.0
        for name, _ in row:
            found = pieces[index, name]
            if found[0].model == 'cap_cmim':
                found, height = draw_cap_segment(canvas, devices, found, origin[index, name], 0.0)
            else:
                found, height = draw_mos_segment(canvas, found, origin[index, name], 0.0)
            terminals += found
            top = max(top, height)
        drawn.append((canvas.cell, terminals, top))
    canvas.cell = canvas.top
    spines = place_spines([terminals for _, terminals, _ in drawn])

    base, trunk_ends = 0.5, {}
    for cell, terminals, top in drawn:
        canvas.place(cell, 0.0, base)
        terminals = [(x, snap(y + base), net) for x, y, net in terminals]
        last = route_row(canvas, terminals, top + base, spines, trunk_ends)
        base = snap(max(top + base + ROW_GAP, last + 0.5))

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

    # Fill: the Activ and MIM of the schematic's devices over the cell, and the length of
    # the rows that pieces and dummies take over the rows times the widest row.
    box = canvas.top.dbbox()
    device_area = row_length = 0.0
    for found in pieces.values():
        for piece in found:
            if piece.model == 'cap_cmim':
                shape = db.DBox(0, 0, piece.w, piece.l)
            else:
                shape = canvas.shapes(canvas.mos(piece), 'Activ')[0]
            row_length += shape.width()
            if piece.name != 'dummy':
                device_area += shape.area()
    span = box.right - X0
    print(f'{GDS.relative_to(ROOT)}: {box.width():.1f} x {box.height():.1f} um '
          f'({box.area():,.0f} um2), {len(pieces)} segments in {len(rows)} rows, {len(spines)} spines')
    print(f'devices cover {100 * device_area / box.area():.1f}% of the cell, '
          f'pieces fill {100 * row_length / (span * len(rows)):.1f}% of the row length')


if __name__ == '__main__':
    main()
