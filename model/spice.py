"""ngspice runs for the model: the gm cell over its codes, the capacitors and the transistor filter."""

import math
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model import ModelError

ROOT = Path(__file__).resolve().parents[1]
DECKS = Path(__file__).resolve().parent / 'decks'

CODES = range(16)

# cell sweeps
DC_SPAN = 0.25
DC_STEP = 2e-3
POINTS_PER_DECADE = 10
AC_START, AC_STOP = 1.0, 1e5
NOISE_START, NOISE_STOP = 1.0, 1e4

# filter sweep, as the ac bench
FILTER_POINTS_PER_DECADE = 50
FILTER_START, FILTER_STOP = 1.0, 1e5

# free outputs close enough to balance for the output admittance
FREE_OFFSET_MAX = 0.02

# reference in a sane state
RATIO_MIN, RATIO_MAX = 0.8, 1.25
IREF_MIN = 1e-9

# capacitor measurement
CAP_FREQUENCY = 1e3

# A guard only: the cell decks take a few minutes, and a hung run must not hold a corner forever.
TIMEOUT = 1800

FAILURE = re.compile(r'\berror\b|timestep too small|aborted|not available|no such vector', re.IGNORECASE)


# Running ngspice

def run(deck, name, directory, outputs=(), timeout=TIMEOUT):
    """Write directory/name.sp, run it in batch mode and return the log text."""
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    deck_path = directory / f'{name}.sp'
    log_path = directory / f'{name}.log'

    # Outputs of an earlier run must never stand in for this one's.
    for output in outputs:
        (directory / output).unlink(missing_ok=True)
    deck_path.write_text(deck)

    # Line-buffered output, so that the models' warnings on stderr do not split a line of the log.
    command = ['ngspice', '-b', deck_path.name]
    if shutil.which('stdbuf'):
        command = ['stdbuf', '-oL'] + command
    with open(log_path, 'w') as log:
        try:
            result = subprocess.run(command, cwd=directory, stdin=subprocess.DEVNULL,
                                    stdout=log, stderr=subprocess.STDOUT, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise ModelError(f'{name}: ngspice still running after {timeout} s\n{tail(log_path)}')
        except OSError as error:
            raise ModelError(f'{name}: ngspice did not start: {error}')

    text = log_path.read_text(errors='replace')
    if result.returncode != 0:
        raise ModelError(f'{name}: ngspice exited with {result.returncode}\n{tail(log_path)}')
    failures = [line.strip() for line in text.splitlines() if FAILURE.search(line)]
    if failures:
        raise ModelError(f'{name}: {failures[0]}\n{tail(log_path)}')
    missing = [output for output in outputs if not (directory / output).is_file()]
    if missing:
        raise ModelError(f'{name}: no {", ".join(missing)}\n{tail(log_path)}')
    return text


def tail(path, lines=20):
    try:
        text = Path(path).read_text(errors='replace')
    except OSError:
        return f'(no log {path})'
    return '\n'.join(text.splitlines()[-lines:])


def fill(template, **values):
    """Replace each {{name}} of a deck template; a name left over or a value not used is an error."""
    text = template
    for key, value in values.items():
        if '{{' + key + '}}' not in text:
            raise ModelError(f'deck has no placeholder {key}')
        text = text.replace('{{' + key + '}}', str(value))
    left = re.findall(r'\{\{(\w*)\}\}', text)
    if left:
        raise ModelError(f'deck placeholders without a value: {", ".join(sorted(set(left)))}')
    return text


def deck_template(name):
    path = DECKS / name
    if not path.is_file():
        raise ModelError(f'no deck {path}')
    return path.read_text()


def include_path(path, what):
    path = Path(path).resolve()
    if not path.is_file():
        raise ModelError(f'no {what} {path}')
    if '"' in str(path):
        raise ModelError(f'{what} path {path} holds a quote')
    return str(path)


def number(value):
    return f'{value:.12g}'


# Reading wrdata files

def read_wrdata(path, names, rows=None):
    """Read a wrdata file written with wr_vecnames: (scale, [one array a name]).

    Each vector comes after its own copy of the scale, as one column when real and as two
    (real, imaginary) when complex. Every copy of the scale must agree.
    """
    path = Path(path)
    if len(set(names)) != len(names):
        raise ModelError(f'{path}: a vector is named twice in {", ".join(names)}')
    if not path.is_file():
        raise ModelError(f'no wrdata file {path}')
    lines = [line.split() for line in path.read_text(errors='replace').splitlines()]
    lines = [line for line in lines if line]
    if len(lines) < 2:
        raise ModelError(f'{path}: empty')

    # column layout from the header
    header = [word.lower() for word in lines[0]]
    scale_name = header[0]
    layout = []
    position = 0
    for name in names:
        name = name.lower()
        if header[position:position + 2] != [scale_name, name]:
            raise ModelError(f'{path}: header {" ".join(lines[0])} does not hold {name} after the scale')
        width = 2 if header[position + 2:position + 3] == [name] else 1
        layout.append((position, width))
        position += 1 + width
    if position != len(header):
        raise ModelError(f'{path}: header {" ".join(lines[0])} holds more than {", ".join(names)}')

    values = []
    for line_number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(header):
            raise ModelError(f'{path}:{line_number}: {len(fields)} fields, the header has {len(header)}')
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise ModelError(f'{path}:{line_number}: not a number row: {" ".join(fields)[:80]}')
        if not all(math.isfinite(value) for value in row):
            raise ModelError(f'{path}:{line_number}: not a finite number: {" ".join(fields)[:80]}')
        values.append(row)
    data = np.array(values)
    if rows is not None and len(data) != rows:
        raise ModelError(f'{path}: {len(data)} rows, {rows} expected')

    scale = data[:, 0]
    vectors = []
    for position, width in layout:
        if not np.array_equal(data[:, position], scale):
            raise ModelError(f'{path}: scale columns disagree')
        if width == 2:
            vectors.append(data[:, position + 1] + 1j * data[:, position + 2])
        else:
            vectors.append(data[:, position + 1])
    return scale, vectors


def decade_grid(start, stop, points_per_decade):
    decades = round(math.log10(stop / start))
    return start * 10 ** (np.arange(decades * points_per_decade + 1) / points_per_decade)


def check_scale(path, scale, expected):
    if len(scale) != len(expected) or not np.allclose(scale, expected, rtol=1e-6, atol=1e-12):
        raise ModelError(f'{path}: scale from {scale[0]:g} to {scale[-1]:g} in {len(scale)} points, '
                         f'expected {expected[0]:g} to {expected[-1]:g} in {len(expected)}')


def read_reference(path, extra=()):
    """Reference current and branch ratio of an operating point, then the extra values named."""
    _, (iref, ratio, *others) = read_wrdata(path, ['iref', 'ratio', *extra], rows=1)
    iref, ratio = float(iref[0]), float(ratio[0])
    if not iref >= IREF_MIN:
        raise ModelError(f'{path}: reference current {iref:.4g} A is under {IREF_MIN:g} A, a false state')
    if not RATIO_MIN <= ratio <= RATIO_MAX:
        raise ModelError(f'{path}: branch ratio {ratio:.4g} is outside {RATIO_MIN} to {RATIO_MAX}, a false state')
    return (iref, ratio, *(float(value[0]) for value in others))


def reference_probes(instance):
    """The two branch currents of the beta multiplier at instance path (xbias, xdut.xbias)."""
    return tuple(f'@n.{instance}.{device}.nsg13_lv_pmos[ids]' for device in ('xpa', 'xpb'))


def reference_replica(prefix):
    """Deck lines of the reference's copies on the nets of the bias cell at prefix ('' or 'xdut.').

    The extracted bias cell renumbers its devices, so the branch currents are read from
    copies outside it (benches/reference_replicas.sp).
    """
    path = include_path(ROOT / 'benches/reference_replicas.sp', 'reference replicas')
    nets = ' '.join(f'{prefix}{net}' for net in ('vbp', 'vbn'))
    inner = ' '.join(f'{prefix}xbias.{net}' for net in ('rs', 'fold', 'mb', 'start'))
    return f'.include "{path}"\nxreplica vdd {nets} {inner} reference_replicas'


# Cell characterisation

@dataclass
class Transfer:
    v: np.ndarray
    i: np.ndarray


@dataclass
class Admittance:
    f: np.ndarray
    y: np.ndarray


@dataclass
class Noise:
    f: np.ndarray
    density: np.ndarray


@dataclass
class CellRecord:
    code: int
    dc: Transfer
    input: Admittance
    forward: Admittance
    output: Admittance
    noise: Noise
    iref: float
    branch_ratio: float


def characterise_cell(directory, header, netlist, vdd, reference=None):
    """Run the gm cell with the real bias and dac at every code: a CellRecord a code."""
    directory = Path(directory)
    vdd = float(vdd)
    if not (math.isfinite(vdd) and vdd > 0):
        raise ModelError(f'supply {vdd} V is not a positive number')
    probe_a, probe_b = reference or reference_probes('xreplica')
    replica = '' if reference else reference_replica('')
    common = dict(header=include_path(header, 'header'), netlist=include_path(netlist, 'netlist'), replica=replica,
                  vdd=number(vdd), reference_a=probe_a, reference_b=probe_b, points=POINTS_PER_DECADE,
                  ac_start=number(AC_START), ac_stop=number(AC_STOP))

    short_outputs = [f'short_{kind}_{code}.txt' for code in CODES
                     for kind in ('op', 'dc_up', 'dc_down', 'input', 'noise')]
    deck = fill(deck_template('cell_short.sp'), dc_span=number(DC_SPAN), dc_step=number(DC_STEP),
                noise_start=number(NOISE_START), noise_stop=number(NOISE_STOP), **common)
    run(deck, 'cell_short', directory, short_outputs)

    free_outputs = [f'free_{kind}_{code}.txt' for code in CODES for kind in ('op', 'output')]
    run(fill(deck_template('cell_free.sp'), **common), 'cell_free', directory, free_outputs)

    steps = round(DC_SPAN / DC_STEP)
    up = np.arange(steps + 1) * DC_STEP
    admittance_grid = decade_grid(AC_START, AC_STOP, POINTS_PER_DECADE)
    noise_grid = decade_grid(NOISE_START, NOISE_STOP, POINTS_PER_DECADE)

    records = []
    for code in CODES:
        iref, ratio = read_reference(directory / f'short_op_{code}.txt')
        path = directory / f'free_op_{code}.txt'
        _, _, outp_dc, outn_dc = read_reference(path, extra=('outp_dc', 'outn_dc'))
        # With mismatch, the open-loop gain takes free outputs to the rails.
        if abs(outp_dc - outn_dc) > FREE_OFFSET_MAX:
            raise ModelError(f'{path}: free outputs {1e3 * (outp_dc - outn_dc):.1f} mV apart, '
                             f'so the output admittance would be taken off balance')

        # transfer curve, the two halves joined at zero
        path = directory / f'short_dc_up_{code}.txt'
        v_up, (i_up,) = read_wrdata(path, ['i(vshort)'])
        check_scale(path, v_up, up)
        path = directory / f'short_dc_down_{code}.txt'
        v_down, (i_down,) = read_wrdata(path, ['i(vshort)'])
        check_scale(path, v_down, -up)
        if abs(i_up[0] - i_down[0]) > 1e-4 * max(np.max(np.abs(i_up)), np.max(np.abs(i_down))) + 1e-12:
            raise ModelError(f'code {code}: the two halves of the transfer curve disagree at zero')
        v = np.concatenate([v_down[:0:-1], v_up])
        # i(vshort) flows from outp through the short, so it is the current the cell drives into outp.
        i = np.concatenate([i_down[:0:-1], i_up])

        # input admittance and transadmittance per volt of differential input
        path = directory / f'short_input_{code}.txt'
        f_input, (i_meter, i_short) = read_wrdata(path, ['i(vmeter)', 'i(vshort)'])
        check_scale(path, f_input, admittance_grid)
        if not (np.iscomplexobj(i_meter) and np.iscomplexobj(i_short)):
            raise ModelError(f'{path}: i(vmeter) or i(vshort) is not complex')

        # output admittance, current into outp over the differential output voltage
        path = directory / f'free_output_{code}.txt'
        f_output, (v_outp, v_outn) = read_wrdata(path, ['v(outp)', 'v(outn)'])
        check_scale(path, f_output, admittance_grid)
        v_out = v_outp - v_outn
        if not (np.iscomplexobj(v_out) and np.all(np.abs(v_out) > 0)):
            raise ModelError(f'{path}: no complex differential output voltage')

        path = directory / f'short_noise_{code}.txt'
        f_noise, (spectrum,) = read_wrdata(path, ['inoise_spectrum'])
        check_scale(path, f_noise, noise_grid)
        if np.iscomplexobj(spectrum) or np.any(spectrum <= 0):
            raise ModelError(f'{path}: inoise_spectrum is not a positive real density')

        records.append(CellRecord(code=code, dc=Transfer(v=v, i=i), input=Admittance(f=f_input, y=i_meter),
                                  forward=Admittance(f=f_input, y=i_short),
                                  output=Admittance(f=f_output, y=1 / v_out),
                                  noise=Noise(f=f_noise, density=spectrum ** 2), iref=iref, branch_ratio=ratio))
    return records


# Capacitors of the filter

# known kinds and the parameters each must have
CAPACITOR_KINDS = {'cap_cmim': ('w', 'l'), 'cparasitic': ('c',)}
CELLS = {'gm', 'bias', 'dac'}

SUFFIXES = {'f': 1e-15, 'p': 1e-12, 'n': 1e-9, 'u': 1e-6, 'm': 1e-3, 'k': 1e3, 'meg': 1e6, 'g': 1e9, 't': 1e12}
SPICE_NUMBER = re.compile(r'([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?', re.IGNORECASE)


def spice_number(text):
    match = SPICE_NUMBER.fullmatch(text)
    if not match:
        raise ModelError(f'{text!r} is not a number')
    value, suffix = match.groups()
    return float(value) * (SUFFIXES[suffix.lower()] if suffix else 1.0)


def subcircuit_lines(path, name):
    """Instance lines of subcircuit name in path, continuation lines joined, as (line number, text)."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f'no netlist {path}')
    lines = []
    for line_number, raw in enumerate(path.read_text().splitlines(), 1):
        text = raw.strip()
        if not text or text.startswith('*'):
            continue
        if text.startswith('+'):
            if not lines:
                raise ModelError(f'{path}:{line_number}: continuation with nothing before it')
            lines[-1] = (lines[-1][0], lines[-1][1] + ' ' + text[1:].strip())
        else:
            lines.append((line_number, text))

    body = None
    found = []
    for line_number, text in lines:
        words = text.split()
        keyword = words[0].lower()
        if keyword == '.subckt':
            if len(words) < 2:
                raise ModelError(f'{path}:{line_number}: .subckt without a name')
            if body is not None:
                raise ModelError(f'{path}:{line_number}: nested .subckt')
            body = words[1].lower() == name
            continue
        if keyword == '.ends':
            body = None
            continue
        if body:
            found.append((line_number, text))
        elif body is None and not keyword.startswith('.'):
            raise ModelError(f'{path}:{line_number}: a line outside any subcircuit: {text}')
    if not found:
        raise ModelError(f'{path}: no subcircuit {name}')
    return found


def file_parameters(path):
    """Numeric .param values given outside every subcircuit of path, by lower-case name."""
    parameters = {}
    depth = 0
    for line_number, raw in enumerate(Path(path).read_text().splitlines(), 1):
        words = raw.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == '.subckt':
            depth += 1
        elif keyword == '.ends':
            depth -= 1
        elif keyword == '.param' and depth == 0:
            for word in words[1:]:
                key, _, value = word.partition('=')
                if not value or key.lower() in parameters:
                    raise ModelError(f'{path}:{line_number}: parameter {word} unreadable or repeated')
                parameters[key.lower()] = spice_number(value)
    return parameters


def parameter_value(text, parameters, where):
    """A number, or {name} of a file parameter."""
    if text.startswith('{') and text.endswith('}'):
        name = text[1:-1].strip().lower()
        if name not in parameters:
            raise ModelError(f'{where}: no .param {name} outside the subcircuits')
        return parameters[name]
    return spice_number(text)


@dataclass
class Capacitor:
    instance: str
    node_a: str
    node_b: str
    kind: str
    parameters: tuple


def parse_capacitors(path, subcircuit='biquad'):
    """Every capacitor instance of the subcircuit; any line that is neither one nor a known cell fails."""
    found = []
    file_values = None
    for line_number, text in subcircuit_lines(path, subcircuit):
        words = text.split()
        where = f'{path}:{line_number}'
        if words[0].startswith('.'):
            raise ModelError(f'{where}: {words[0]} inside {subcircuit}')
        if words[0][0].lower() != 'x':
            raise ModelError(f'{where}: {words[0]} is not a subcircuit instance')
        positional = [word for word in words[1:] if '=' not in word]
        named = [word for word in words[1:] if '=' in word]
        if not positional:
            raise ModelError(f'{where}: no nodes or model in {text}')
        if words.index(positional[-1]) > min((words.index(word) for word in named), default=len(words)):
            raise ModelError(f'{where}: nodes after parameters in {text}')
        kind = positional[-1].lower()
        nodes = positional[:-1]
        if kind in CELLS:
            continue
        if kind not in CAPACITOR_KINDS:
            raise ModelError(f'{where}: {kind} is neither a capacitor kind the model knows nor one of its cells')
        if len(nodes) != 2:
            raise ModelError(f'{where}: {kind} with {len(nodes)} nodes')
        parameters = {}
        for word in named:
            key, _, value = word.partition('=')
            key = key.lower()
            if key in parameters or not value:
                raise ModelError(f'{where}: parameter {word} unreadable or repeated')
            if file_values is None:
                file_values = file_parameters(path)
            parameters[key] = parameter_value(value, file_values, where)
        if sorted(parameters) != sorted(CAPACITOR_KINDS[kind]):
            raise ModelError(f'{where}: {kind} with parameters {", ".join(sorted(parameters)) or "none"}, '
                             f'the model reads {", ".join(CAPACITOR_KINDS[kind])} exactly')
        if any(not value > 0 for value in parameters.values()):
            raise ModelError(f'{where}: {kind} with a parameter that is not positive')
        size = tuple(parameters[key] for key in CAPACITOR_KINDS[kind])
        found.append(Capacitor(words[0], nodes[0], nodes[1], kind, size))
    if not found:
        raise ModelError(f'{path}: no capacitor in {subcircuit}')
    return found


def capacitors(directory, header, biquad_path):
    """(instance, node_a, node_b, farads) for every capacitor of the biquad, measured at the corner."""
    found = parse_capacitors(biquad_path)
    sizes = sorted({(capacitor.kind, capacitor.parameters) for capacitor in found})

    lines = ['mahogany-biquad model: capacitors at the corner', f'.include "{include_path(header, "header")}"', '']
    for index, (kind, size) in enumerate(sizes):
        values = ' '.join(f'{key}={number(value)}' for key, value in zip(CAPACITOR_KINDS[kind], size))
        lines += [f'vcap{index} top{index} 0 dc 0 ac 1', f'xcap{index} top{index} 0 {kind} {values}']
    lines += ['', '.control', 'set num_threads=1', 'set wr_vecnames',
              f'ac lin 1 {number(CAP_FREQUENCY)} {number(CAP_FREQUENCY)}',
              'wrdata capacitors.txt ' + ' '.join(f'i(vcap{index})' for index in range(len(sizes))),
              '.endc', '.end', '']
    run('\n'.join(lines), 'capacitors', directory, ['capacitors.txt'])

    path = Path(directory) / 'capacitors.txt'
    frequency, currents = read_wrdata(path, [f'i(vcap{index})' for index in range(len(sizes))], rows=1)
    check_scale(path, frequency, [CAP_FREQUENCY])
    measured = {}
    for (kind, size), current in zip(sizes, currents):
        # The source supplies the current that charges the capacitor, so i(vcap) is -jwC.
        farads = float(-np.imag(current[0])) / (2 * math.pi * CAP_FREQUENCY)
        if not farads > 0:
            raise ModelError(f'{path}: {kind} {size} reads {farads:.4g} F')
        measured[kind, size] = farads
    return [(capacitor.instance, capacitor.node_a, capacitor.node_b, measured[capacitor.kind, capacitor.parameters])
            for capacitor in found]


# Transistor filter

@dataclass
class FilterResponse:
    f: np.ndarray
    h: np.ndarray
    fc: float
    gain_db: float
    iref: float
    branch_ratio: float


def cutoff(f, h):
    """Last -3 dB crossing against the level at the first frequency, linear in frequency between points."""
    level = 20 * np.log10(np.abs(h))
    target = level[0] - 3
    above = level > target
    crossings = np.nonzero(above[:-1] != above[1:])[0]
    if not len(crossings):
        raise ModelError(f'no -3 dB crossing from {f[0]:g} to {f[-1]:g} Hz')
    index = crossings[-1]
    share = (target - level[index]) / (level[index + 1] - level[index])
    return float(f[index] + share * (f[index + 1] - f[index]))


def filter_response(directory, header, netlist, biquad_path, code=8, reference=None):
    """The transistor filter under the ac bench's conditions at one code."""
    if code not in CODES:
        raise ModelError(f'code {code} is outside 0 to 15')
    probe_a, probe_b = reference or reference_probes('xreplica')
    replica = '' if reference else reference_replica('xdut.')
    deck = fill(deck_template('filter.sp'), header=include_path(header, 'header'), replica=replica,
                netlist=include_path(netlist, 'netlist'), biquad=include_path(biquad_path, 'filter netlist'),
                code=int(code), reference_a=probe_a, reference_b=probe_b)
    run(deck, 'filter', directory, ['filter_op.txt', 'filter_ac.txt'])

    directory = Path(directory)
    iref, ratio = read_reference(directory / 'filter_op.txt')
    path = directory / 'filter_ac.txt'
    f, (v_outp, v_outn, v_inp, v_inn) = read_wrdata(path, ['v(outp)', 'v(outn)', 'v(inp_src)', 'v(inn_src)'])
    check_scale(path, f, decade_grid(FILTER_START, FILTER_STOP, FILTER_POINTS_PER_DECADE))
    h = (v_outp - v_outn) / (v_inp - v_inn)
    if not np.all(np.abs(h) > 0):
        raise ModelError(f'{path}: the response is zero at some frequency')
    return FilterResponse(f=f, h=h, fc=cutoff(f, h), gain_db=float(20 * np.log10(np.abs(h[0]))),
                          iref=iref, branch_ratio=ratio)
