#!/usr/bin/env python3
"""Waveform figures for the transient benches (thd, function, startup, overdrive, codestep, gm_step)."""

import argparse
import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


def load_wrdata(path):
    """Read an ngspice wrdata file: time and one or more vectors, as (t, [columns])."""
    if not os.path.isfile(path):
        raise MeasureError(f"no waveform file {path}")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number row: {line.strip()[:60]}")
    if len(rows) < 4:
        raise MeasureError(f"{path}: only {len(rows)} rows")
    widths = {len(row) for row in rows}
    if len(widths) != 1 or len(rows[0]) % 2:
        raise MeasureError(f"{path}: ragged or odd column count {sorted(widths)}")
    data = np.array(rows)

    # wrdata writes a time column before every vector
    t = data[:, 0]
    for column in range(2, data.shape[1], 2):
        if not np.allclose(data[:, column], t):
            raise MeasureError(f"{path}: time columns differ")
    if np.any(np.diff(t) <= 0):
        raise MeasureError(f"{path}: time is not increasing")
    return t, [data[:, column] for column in range(1, data.shape[1], 2)]


def window(t, v, start, stop, points):
    """Resample v uniformly on [start, stop), so a DFT of whole periods has no leakage."""
    if start < t[0] - 1e-12 or stop > t[-1] + 1e-12 or stop <= start:
        raise MeasureError(f"window {start:g} to {stop:g} s is outside the record {t[0]:g} to {t[-1]:g} s")
    grid = start + (stop - start) * np.arange(points) / points
    return grid, np.interp(grid, t, v)


def tone_amplitudes(t, v, fundamental, start, periods, harmonics, points_per_period=2000):
    """Peak amplitude of each multiple of the fundamental over a whole number of periods."""
    stop = start + periods / fundamental
    grid, samples = window(t, v, start, stop, periods * points_per_period)
    samples = samples - samples.mean()
    amplitudes = []
    for harmonic in harmonics:
        phase = 2 * math.pi * harmonic * fundamental * grid
        in_phase = 2 * np.mean(samples * np.cos(phase))
        quadrature = 2 * np.mean(samples * np.sin(phase))
        amplitudes.append(math.hypot(in_phase, quadrature))
    return amplitudes


def thd_db(t, v, fundamental, start, periods=1, highest=9):
    amplitudes = tone_amplitudes(t, v, fundamental, start, periods, range(1, highest + 1))
    if amplitudes[0] <= 0:
        raise MeasureError("no fundamental")
    distortion = math.sqrt(sum(a * a for a in amplitudes[1:]))
    return 20 * math.log10(max(distortion, 1e-30) / amplitudes[0])


def rejection_db(t, v, low, high, start, duration):
    """Pass-band tone over stop-band tone, in dB, for two tones of equal input amplitude."""
    base = math.gcd(int(round(low)), int(round(high)))
    periods = int(round(duration * base))
    if base <= 0 or periods < 1:
        raise MeasureError("tones need a common whole-hertz base inside the window")
    harmonics = [int(round(low)) // base, int(round(high)) // base]
    amplitudes = tone_amplitudes(t, v, base, start, periods, harmonics,
                                 points_per_period=max(2000, 40 * harmonics[1]))
    # a filter gives far less than 120 dB here, so more means a tone never reached the output
    if min(amplitudes) <= 1e-6 * max(amplitudes):
        raise MeasureError("a tone is missing")
    return 20 * math.log10(amplitudes[0] / amplitudes[1])


def settle_time(t, x, target, tolerance):
    """First time after which x stays within tolerance of target to the end of the record."""
    outside = np.nonzero(np.abs(x - target) > tolerance)[0]
    if len(outside) == 0:
        return float(t[0])
    last = outside[-1]
    if last == len(t) - 1:
        raise MeasureError("still outside the tolerance at the end of the record")
    return float(t[last + 1])


def startup_ms(path, cm_tolerance=0.010, reference_tolerance=0.05):
    """Columns: output common mode, vcm, reference current. Time from t = 0 (ramp start)."""
    t, columns = load_wrdata(path)
    if len(columns) != 3:
        raise MeasureError(f"{path}: expected 3 vectors, found {len(columns)}")
    common_mode, vcm, reference = columns
    final = reference[-1]
    if final <= 0:
        raise MeasureError(f"{path}: reference current is {final:g} at the end")
    cm_settled = settle_time(t, common_mode - vcm, 0.0, cm_tolerance)
    reference_settled = settle_time(t, reference, final, reference_tolerance * final)
    return 1e3 * max(cm_settled, reference_settled)


def recovery_ms(path, reference_path, end, tolerance=0.5e-3):
    """Time from the end of the burst until the output stays within tolerance of the reference run."""
    t, columns = load_wrdata(path)
    reference_t, reference_columns = load_wrdata(reference_path)
    if reference_t[0] > t[0] + 1e-9 or reference_t[-1] < t[-1] - 1e-9:
        raise MeasureError(f"{reference_path}: reference covers {reference_t[0]:g} to {reference_t[-1]:g} s, "
                           f"not the record's {t[0]:g} to {t[-1]:g} s")
    if not t[0] < end < t[-1]:
        raise MeasureError(f"burst end {end:g} s is outside the record {t[0]:g} to {t[-1]:g} s")
    error = columns[0] - np.interp(t, reference_t, reference_columns[0])

    # a burst that never reached the output leaves nothing to recover from
    if np.max(np.abs(error[t <= end])) <= tolerance:
        raise MeasureError(f"{path}: the output never left the reference during the burst")
    after = t >= end
    return 1e3 * (settle_time(t[after], error[after], 0.0, tolerance) - end)


def common_mode_error_mv(path, period):
    """Largest distance of the n1 and output common modes from vcm over the last period."""
    t, columns = load_wrdata(path)
    if len(columns) != 4:
        raise MeasureError(f"{path}: expected 4 vectors, found {len(columns)}")
    if t[-1] - t[0] < period:
        raise MeasureError(f"{path}: record is shorter than one period")
    n1_cm, out_cm, vcm = columns[1:]
    last = t >= t[-1] - period
    return 1e3 * max(np.max(np.abs(n1_cm[last] - vcm[last])), np.max(np.abs(out_cm[last] - vcm[last])))


def code_settle_ms(path, edge, floor=10e-6, fraction=0.01):
    """Time from the code edge until the output stays within 1% of its shift, or the floor if larger."""
    t, columns = load_wrdata(path)
    if len(columns) != 1:
        raise MeasureError(f"{path}: expected 1 vector, found {len(columns)}")
    if not t[0] < edge < t[-1]:
        raise MeasureError(f"code edge {edge:g} s is outside the record {t[0]:g} to {t[-1]:g} s")
    output = columns[0]
    final = output[-1]
    shift = final - np.interp(edge, t, output)
    tolerance = max(fraction * abs(shift), floor)
    after = t >= edge
    return 1e3 * (settle_time(t[after], output[after], final, tolerance) - edge)


def step_overshoot_pct(path, edge):
    """Largest excursion past the final value of a step starting at edge, as a share of the step."""
    t, columns = load_wrdata(path)
    if len(columns) != 1:
        raise MeasureError(f"{path}: expected 1 vector, found {len(columns)}")
    if not t[0] < edge < t[-1]:
        raise MeasureError(f"edge {edge:g} s is outside the record {t[0]:g} to {t[-1]:g} s")
    x = columns[0]
    start = np.interp(edge, t, x)
    final = x[-1]
    if final == start:
        raise MeasureError(f"{path}: the step never moved the signal")
    response = (x[t >= edge] - start) / (final - start)
    return max(0.0, 100 * (np.max(response) - 1))


def excursion_overshoot_pct(path, edge, step):
    """Largest distance from the value at edge, beyond a step of known size, as a share of it."""
    t, columns = load_wrdata(path)
    if len(columns) != 1:
        raise MeasureError(f"{path}: expected 1 vector, found {len(columns)}")
    if not t[0] < edge < t[-1] or step <= 0:
        raise MeasureError(f"edge {edge:g} s is outside the record {t[0]:g} to {t[-1]:g} s, or the step is not positive")
    x = columns[0]
    start = np.interp(edge, t, x)
    return max(0.0, 100 * (np.max(np.abs(x[t >= edge] - start)) - step) / step)


def ring_overshoot_pct(path, edge, start, hysteresis=0.02):
    """Overshoot of the ring left in a step response after start, as a second-order loop shows it.

    The record is split into lobes on either side of its late mean, a lobe ending when the
    signal passes the other side by the hysteresis (a share of the largest excursion after
    the edge). The lobes cut by the window's ends are dropped, and the geometric mean of the
    ratios of successive lobes is returned. It is exp(-pi zeta / sqrt(1 - zeta^2)) for a
    damped sine and 0 when fewer than two whole lobes remain.
    """
    t, columns = load_wrdata(path)
    if len(columns) != 1:
        raise MeasureError(f"{path}: expected 1 vector, found {len(columns)}")
    if not t[0] <= edge < start < t[-1]:
        raise MeasureError(f"edge {edge:g} s and start {start:g} s do not fit the record {t[0]:g} to {t[-1]:g} s")
    late = t >= start
    x = columns[0] - np.mean(columns[0][late])
    pulse = np.max(np.abs(x[t >= edge]))
    if pulse <= 0:
        raise MeasureError(f"{path}: the step never moved the signal")
    band = hysteresis * pulse

    lobes = []
    side = 0
    for value in x[late]:
        if value > band and side <= 0:
            side = 1
            lobes.append(0.0)
        elif value < -band and side >= 0:
            side = -1
            lobes.append(0.0)
        if lobes:
            lobes[-1] = max(lobes[-1], abs(value))
    whole = lobes[1:-1]
    if len(whole) < 2:
        return 0.0
    return 100 * (whole[-1] / whole[0]) ** (1 / (len(whole) - 1))


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("figure", choices=["thd", "reject", "startup", "overdrive", "settle", "gm_step"])
    parser.add_argument("files", nargs="+", help="wrdata files, relative to $SIGNOFF_DIR when set")
    parser.add_argument("--f0", type=float, default=100.0)
    parser.add_argument("--f1", type=float, default=8000.0)
    parser.add_argument("--start", type=float, default=2e-3)
    parser.add_argument("--duration", type=float, default=10e-3)
    parser.add_argument("--end", type=float, help="end of the overdrive burst (s)")
    parser.add_argument("--period", type=float, default=10e-3, help="window of the common-mode error (s)")
    parser.add_argument("--edge", type=float, help="start of the code edge, or of the step (s)")
    parser.add_argument("--cm-edge", type=float, help="gm_step: start of the common-mode step (s)")
    parser.add_argument("--cm-step", type=float, help="gm_step: size of the common-mode step (V)")
    parser.add_argument("--ring-edge", type=float, help="gm_step: start of the vb2 step (s)")
    parser.add_argument("--after", type=float, help="gm_step: start of the window of the ring (s)")
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    paths = [os.path.join(folder, name) for name in args.files]
    try:
        if args.figure == "overdrive":
            if len(paths) != 2 or args.end is None:
                raise MeasureError("overdrive needs the burst and reference files and --end")
            recovery = recovery_ms(paths[0], paths[1], args.end)
            common_mode = common_mode_error_mv(paths[0], args.period)
            print(f"recovery_ms = {recovery:.6g}")
            print(f"cm_error_mv = {common_mode:.6g}")
            return 0
        if args.figure == "settle":
            if args.edge is None:
                raise MeasureError("settle needs --edge")
            for path in paths:
                print(f"settle_ms = {code_settle_ms(path, args.edge):.6g}")
            return 0
        if args.figure == "gm_step":
            # files in threes: differential step, common-mode step, vb2 step
            if None in (args.edge, args.cm_edge, args.cm_step, args.ring_edge, args.after) or len(paths) % 3:
                raise MeasureError("gm_step needs files in threes, --edge, --cm-edge, --cm-step, --ring-edge and --after")
            figures = []
            for index in range(0, len(paths), 3):
                differential, common_mode, ring = paths[index:index + 3]
                figures.append(step_overshoot_pct(differential, args.edge))
                figures.append(excursion_overshoot_pct(common_mode, args.cm_edge, args.cm_step))
                figures.append(ring_overshoot_pct(ring, args.ring_edge, args.after))
            for figure in figures:
                print(f"overshoot_pct = {figure:.6g}")
            return 0
        for path in paths:
            if args.figure == "startup":
                print(f"startup_ms = {startup_ms(path):.6g}")
                continue
            t, columns = load_wrdata(path)
            if len(columns) != 1:
                raise MeasureError(f"{path}: expected 1 vector, found {len(columns)}")
            if args.figure == "thd":
                periods = int(round(args.duration * args.f0))
                print(f"thd_db = {thd_db(t, columns[0], args.f0, args.start, periods):.6g}")
            else:
                print(f"reject_db = {rejection_db(t, columns[0], args.f0, args.f1, args.start, args.duration):.6g}")
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
