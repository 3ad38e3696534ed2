"""Fits of the gm cell's block simulations to the model's parameters."""

import numpy as np
from scipy.optimize import nnls

from model import ModelError

LINEAR_SPAN = 2e-3


def samples(x, y, minimum, dtype=float):
    """Checked 1-D arrays of a sweep x and its response y."""
    try:
        x = np.asarray(x, dtype=float)
        y = np.asarray(y, dtype=dtype)
    except (TypeError, ValueError) as error:
        raise ModelError(f"not a numeric sweep: {error}") from error
    if x.ndim != 1 or y.ndim != 1 or x.size != y.size:
        raise ModelError(f"sweep and response differ in shape: {x.shape} and {y.shape}")
    if x.size < minimum:
        raise ModelError(f"{x.size} points, at least {minimum} needed")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ModelError("NaN or infinite sample")
    if np.any(np.diff(x) <= 0):
        raise ModelError("sweep is not increasing")
    return x, y


def transconductance(v, i, window):
    """Slope gm near zero and cubic g3 over |v| <= window of the current i into outp."""

    # i is half of i(outp) - i(outn), the Gm of gm_dc, because the model's C1 and C2
    # are differential capacitances. The whole difference would put f0 an octave high.
    v, i = samples(v, i, 3)
    if not (np.isfinite(window) and window > 0):
        raise ModelError(f"window {window} V must be positive")

    # the sweep reaches both ends of the window
    margin = 1e-9 * window
    if v[0] > -window + margin or v[-1] < window - margin:
        raise ModelError(f"sweep {v[0]:g} to {v[-1]:g} V does not cover +-{window:g} V")

    # slope
    near = np.abs(v) <= LINEAR_SPAN
    if np.count_nonzero(near) < 3:
        raise ModelError(f"fewer than 3 points within +-{LINEAR_SPAN} V")
    gm = np.polyfit(v[near], i[near], 1)[0]

    # cubic, fitted on v / window to keep the matrix well conditioned
    inside = np.abs(v) <= window
    if np.count_nonzero(inside) < 5:
        raise ModelError(f"fewer than 5 points within +-{window} V")
    a0, a1, a2, a3 = np.polynomial.polynomial.polyfit(v[inside] / window, i[inside], 3)
    return gm, a3 / window**3


def admittance(f, y):
    """Conductance g and capacitance c of y = g + j 2 pi f c."""
    f, y = samples(f, y, 2, complex)
    if f[0] <= 0:
        raise ModelError("frequencies must be positive")
    omega = 2 * np.pi * f
    g = np.mean(y.real)
    c = np.sum(omega * y.imag) / np.sum(omega**2)
    return g, c


def noise_density(f, s):
    """White and flicker parts of s = white + flicker / f, each decade weighted alike."""
    f, s = samples(f, s, 2)
    if f[0] <= 0:
        raise ModelError("frequencies must be positive")
    if np.any(s <= 0):
        raise ModelError("noise density must be positive")

    # relative error, each row divided by s
    rows = np.column_stack([np.ones_like(f), 1 / f]) / s[:, None]
    (white, flicker), _ = nnls(rows, np.ones_like(f))
    return white, flicker


def excess_delay(f, y):
    """Delay tau of y = g (1 - j 2 pi f tau), the excess phase of a transadmittance."""
    f, y = samples(f, y, 2, complex)
    if f[0] <= 0:
        raise ModelError("frequencies must be positive")
    if np.any(np.abs(y.imag) >= np.abs(y.real)):
        raise ModelError("45 degrees or more of excess phase in the band")

    # Im y / Re y = -omega tau, fitted through the origin
    omega = 2 * np.pi * f
    return -np.sum(omega * y.imag / y.real) / np.sum(omega**2)
