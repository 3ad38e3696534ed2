"""Differential half circuit of the biquad, built from four fitted gm cells."""

import math
from dataclasses import dataclass, fields

import numpy as np
from scipy.integrate import quad, solve_ivp
from scipy.optimize import brentq

from model import ModelError

NODES = {"n1p": 0, "n1n": 0, "outp": 1, "outn": 1}
GROUND = {"vss", "0"}

# node that each of gm1 to gm4 drives
OUTPUT_NODE = (0, 0, 1, 0)

SETTLE_TIME_CONSTANTS = 30
SETTLE_PERIODS = 3
MEASURED_PERIODS = 2
SAMPLES_PER_PERIOD = 128
HARMONICS = 9
BISECTIONS = 13

# The cubic of gm2 turns into negative damping at large swings and the state then runs
# off to infinity. We stop the integration there and count it as unbounded distortion.
RUNAWAY = 10.0


@dataclass
class Cell:
    """One transconductor: i into outp = gm (v - delay dv/dt) + g3 v^3, Yi = gi + s ci, Yo = go + s co,
    S = white + flicker / f."""

    gm: float
    g3: float = 0.0
    gi: float = 0.0
    go: float = 0.0
    ci: float = 0.0
    co: float = 0.0
    white: float = 0.0
    flicker: float = 0.0
    delay: float = 0.0

    def __post_init__(self):
        for field in fields(self):
            if not math.isfinite(getattr(self, field.name)):
                raise ModelError(f"cell {field.name} is {getattr(self, field.name)}")

    def current(self, v):
        """Differential output current at differential input v."""
        return self.gm * v + self.g3 * v**3

    def forward(self, s):
        """Small-signal transadmittance gm (1 - s delay) at complex s."""
        return self.gm * (1 - s * self.delay)

    def slope(self, v):
        """Small-signal transconductance at differential input v."""
        return self.gm + 3 * self.g3 * v**2

    def noise(self, f):
        """Input-referred noise density at f."""
        return self.white + self.flicker / f


def node_capacitances(capacitors, load_p=0.0, load_n=0.0):
    """Differential capacitances (c1, c2) of node 1 and node 2, with the output loads."""
    total = [0.0, 0.0]
    for capacitor in [*capacitors, ("outp", "0", load_p), ("outn", "0", load_n)]:
        try:
            net_a, net_b, farads = capacitor
            farads = float(farads)
        except (TypeError, ValueError) as error:
            raise ModelError(f"capacitor {capacitor!r}: {error}") from error
        net_a, net_b = str(net_a).lower(), str(net_b).lower()
        if not (math.isfinite(farads) and farads >= 0):
            raise ModelError(f"capacitor {net_a} {net_b} of {farads} F")
        node_a, node_b = NODES.get(net_a), NODES.get(net_b)

        # off the signal path, such as vcm
        if node_a is None and node_b is None:
            continue

        # across a node counts in full, to ground a quarter
        if node_a is not None and node_b is not None:
            if node_a != node_b or net_a == net_b:
                raise ModelError(f"capacitor from {net_a} to {net_b}")
            total[node_a] += farads
        elif net_a in GROUND or net_b in GROUND:
            total[node_a if node_a is not None else node_b] += farads / 4
        else:
            raise ModelError(f"capacitor from {net_a} to {net_b}")
    return total[0], total[1]


def static_thd(gm, g3, amplitude):
    """THD of i = gm v + g3 v^3 driven by a sine of the given peak."""
    third = abs(g3) * amplitude**3 / 4
    fundamental = abs(gm * amplitude + 3 * g3 * amplitude**3 / 4)
    return third / fundamental


def harmonics(samples, periods, count=HARMONICS):
    """Amplitudes of harmonics 1 to count in a uniform record of whole periods."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size <= 2 * count * periods:
        raise ModelError(f"{samples.size} samples over {periods} periods can't resolve harmonic {count}")
    if not np.all(np.isfinite(samples)):
        raise ModelError("NaN or infinite sample")
    spectrum = np.fft.rfft(samples)
    return 2 * np.abs(spectrum[periods * np.arange(1, count + 1)]) / samples.size


def distortion(amplitudes):
    """THD ratio of harmonic amplitudes, the fundamental first."""
    return math.sqrt(np.sum(np.square(amplitudes[1:]))) / amplitudes[0]


class Biquad:
    """The filter as two coupled nodes, with gm1 to gm4 in that order."""

    def __init__(self, cells, c1, c2):
        self.cells = list(cells)
        if len(self.cells) != 4 or not all(isinstance(cell, Cell) for cell in self.cells):
            raise ModelError("the biquad takes four cells, gm1 to gm4")
        if not (math.isfinite(c1) and math.isfinite(c2) and c1 > 0 and c2 > 0):
            raise ModelError(f"node capacitances {c1} and {c2} F must be positive")
        gm1, gm2, gm3, gm4 = self.cells

        # passive load of each node, without the damping gm2
        self.g1 = gm1.go + gm2.go + gm4.go + gm2.gi + gm3.gi
        self.c1 = c1 + gm1.co + gm2.co + gm4.co + gm2.ci + gm3.ci
        self.g2 = gm3.go + gm4.gi
        self.c2 = c2 + gm3.co + gm4.ci

    # small signal

    def matrix(self, s):
        """Nodal admittance matrix [[Y11, Y12], [Y21, Y22]] at complex s."""
        gm1, gm2, gm3, gm4 = self.cells
        s = np.asarray(s, dtype=complex)
        y = np.empty(s.shape + (2, 2), dtype=complex)
        y[..., 0, 0] = gm2.forward(s) + self.g1 + s * self.c1
        y[..., 0, 1] = gm4.forward(s)
        y[..., 1, 0] = -gm3.forward(s)
        y[..., 1, 1] = self.g2 + s * self.c2
        return y

    def transimpedance(self, f):
        """Node voltages per current injected at each node, the inverse of the matrix."""
        return np.linalg.inv(self.matrix(2j * np.pi * np.asarray(f, dtype=float)))

    def response(self, f):
        """Transfer function V2 / Vin at frequencies f."""
        s = 2j * np.pi * np.asarray(f, dtype=float)
        return self.cells[0].forward(s) * self.transimpedance(f)[..., 1, 0]

    def coefficients(self):
        """Coefficients (a2, a1, a0) of the determinant a2 s^2 + a1 s + a0."""
        gm1, gm2, gm3, gm4 = self.cells
        g1 = gm2.gm + self.g1

        # gm2's delay takes capacitance off node 1, the integrators' delays take damping off
        c1 = self.c1 - gm2.gm * gm2.delay
        loop = gm3.gm * gm4.gm
        a2 = c1 * self.c2 + loop * gm3.delay * gm4.delay
        a1 = g1 * self.c2 + self.g2 * c1 - loop * (gm3.delay + gm4.delay)
        a0 = g1 * self.g2 + loop
        return a2, a1, a0

    def stable_coefficients(self):
        """Coefficients of the determinant, which must all be positive."""
        a2, a1, a0 = self.coefficients()
        if a1 <= 0 or a0 <= 0:
            raise ModelError(f"the filter is unstable (a1 {a1:g}, a0 {a0:g})")
        return a2, a1, a0

    def dc_gain(self):
        """V2 / Vin at DC."""
        gm1, gm2, gm3, gm4 = self.cells
        return gm1.gm * gm3.gm / self.coefficients()[2]

    def natural_frequency(self):
        """f0 in Hz."""
        a2, a1, a0 = self.stable_coefficients()
        return math.sqrt(a0 / a2) / (2 * math.pi)

    def quality(self):
        """Quality factor Q."""
        a2, a1, a0 = self.stable_coefficients()
        return math.sqrt(a0 * a2) / a1

    def second_order_cutoff(self):
        """-3 dB frequency of the second-order section alone, from f0 and Q."""
        inverse = 2 - 1 / self.quality() ** 2
        x2 = (inverse + math.sqrt(inverse**2 + 4)) / 2
        return self.natural_frequency() * math.sqrt(x2)

    def cutoff(self):
        """Frequency at which |H| is 3 dB under the DC gain."""

        # The delays add zeros far above the cutoff, so the second-order value brackets it.
        estimate = self.second_order_cutoff()
        level = abs(self.dc_gain()) / math.sqrt(2)

        def excess(f):
            return abs(complex(self.response(f))) - level

        low, high = estimate / 2, estimate * 2
        if not excess(low) > 0 > excess(high):
            raise ModelError(f"no -3 dB point between {low:.4g} and {high:.4g} Hz")
        return brentq(excess, low, high, xtol=1e-9 * estimate, rtol=1e-12, maxiter=200)

    # noise

    def input_noise_density(self, f):
        """Input-referred noise density of the four cells at f, in V^2/Hz."""
        f = np.asarray(f, dtype=float)
        if np.any(f <= 0):
            raise ModelError("noise frequencies must be positive")
        z = self.transimpedance(f)
        s = 2j * np.pi * f
        output = sum(np.abs(cell.forward(s)) ** 2 * cell.noise(f) * np.abs(z[..., 1, node]) ** 2
                     for cell, node in zip(self.cells, OUTPUT_NODE))
        return output / np.abs(self.response(f)) ** 2

    def input_noise_rms(self, f_low, f_high):
        """Input-referred rms noise from f_low to f_high."""
        if not 0 < f_low < f_high:
            raise ModelError(f"noise band {f_low} to {f_high} Hz")

        # integrate over ln f, where flicker noise is flat
        def density(u):
            return float(self.input_noise_density(math.exp(u))) * math.exp(u)

        power, error = quad(density, math.log(f_low), math.log(f_high), epsrel=1e-7, limit=200)
        if not (math.isfinite(power) and power > 0 and error < 1e-4 * power):
            raise ModelError(f"noise integral {power:g} V^2 with error {error:g} from {f_low} to {f_high} Hz")
        return math.sqrt(power)

    # distortion

    def mass(self):
        """Capacitance matrix of the state equations, in which the delays couple the nodes."""
        gm1, gm2, gm3, gm4 = self.cells
        return np.array([[self.c1 - gm2.gm * gm2.delay, -gm4.gm * gm4.delay],
                         [gm3.gm * gm3.delay, self.c2]])

    def derivative(self, t, v, amplitude, frequency):
        """Nonlinear state equations of the node voltages, solved for dv/dt."""
        gm1, gm2, gm3, gm4 = self.cells
        v1, v2 = v
        omega = 2 * math.pi * frequency
        vin = amplitude * math.sin(omega * t)
        slew = amplitude * omega * math.cos(omega * t)
        currents = [gm1.current(vin) - gm1.gm * gm1.delay * slew - gm2.current(v1) - gm4.current(v2)
                    - self.g1 * v1,
                    gm3.current(v1) - self.g2 * v2]
        return np.linalg.solve(self.mass(), currents)

    def jacobian(self, t, v, amplitude, frequency):
        """Jacobian of the state equations."""
        gm1, gm2, gm3, gm4 = self.cells
        v1, v2 = v
        slopes = [[-(gm2.slope(v1) + self.g1), -gm4.slope(v2)],
                  [gm3.slope(v1), -self.g2]]
        return np.linalg.solve(self.mass(), slopes)

    def time_constant(self):
        """Decay time of the slowest pole."""
        poles = np.roots(self.stable_coefficients())
        return 1 / np.min(-poles.real)

    def steady_state(self, amplitude, frequency):
        """V2 over the last whole periods of Vin = amplitude sin(2 pi f t), or None if it runs away."""
        if not (math.isfinite(amplitude) and math.isfinite(frequency) and amplitude > 0 and frequency > 0):
            raise ModelError(f"tone of {amplitude} V at {frequency} Hz")
        period = 1 / frequency
        settle = max(SETTLE_TIME_CONSTANTS * self.time_constant(), SETTLE_PERIODS * period)
        start = math.ceil(settle / period) * period
        samples = MEASURED_PERIODS * SAMPLES_PER_PERIOD
        t = start + period * np.arange(samples) / SAMPLES_PER_PERIOD

        def runaway(t, v, amplitude, frequency):
            return RUNAWAY - max(abs(v[0]), abs(v[1]))

        runaway.terminal = True

        # LSODA goes over to BDF where the cubics make the state stiff. It ran 30 times
        # faster than Radau here with the same harmonics.
        solution = solve_ivp(self.derivative, (0, t[-1]), [0.0, 0.0], method="LSODA", t_eval=t,
                             args=(amplitude, frequency), jac=self.jacobian, events=runaway,
                             rtol=1e-10, atol=1e-15)
        if solution.status == 1:
            return None
        if solution.status != 0:
            raise ModelError(f"THD run at {amplitude} V, {frequency} Hz: {solution.message}")
        return solution.y[1]

    def thd(self, amplitude, frequency):
        """THD ratio of V2 for Vin = amplitude sin(2 pi f t), harmonics 2 to 9."""
        output = self.steady_state(amplitude, frequency)
        if output is None:
            return math.inf
        return distortion(harmonics(output, MEASURED_PERIODS))

    def max_amplitude(self, frequency, thd_db=-40.0):
        """Largest peak input whose THD is still thd_db."""
        target = 10 ** (thd_db / 20)
        low, high = 1e-3, 2.0
        if self.thd(low, frequency) > target:
            raise ModelError(f"THD is above {thd_db} dB at {low} V")
        if self.thd(high, frequency) < target:
            raise ModelError(f"THD stays under {thd_db} dB up to {high} V")

        # 13 halvings of the log span bring 2000:1 under 0.1%
        for _ in range(BISECTIONS):
            middle = math.sqrt(low * high)
            if self.thd(middle, frequency) > target:
                high = middle
            else:
                low = middle
        return math.sqrt(low * high)

    def dynamic_range(self, f_low=5.0):
        """(peak input at -40 dB THD, input noise up to the cutoff, their ratio in dB with the peak in rms)."""
        cutoff = self.cutoff()

        # a tone at an eighth of the cutoff puts code 8 near 100 Hz
        peak = self.max_amplitude(cutoff / 8)
        noise = self.input_noise_rms(f_low, cutoff)
        return peak, noise, 20 * math.log10(peak / math.sqrt(2) / noise)

    def dynamic_range_db(self, f_low=5.0):
        """Peak input at -40 dB THD in rms over the input noise up to the cutoff."""
        return self.dynamic_range(f_low)[2]
