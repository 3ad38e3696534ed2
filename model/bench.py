"""Command bench of the model: block simulations at the corner, fits, the biquad, and the transistor filter."""

import csv
import math
import os
import sys

import numpy as np

from model import ModelError, fit, spice
from model.biquad import Biquad, Cell, node_capacitances

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BIQUAD = os.path.join(ROOT, "design", "biquad.sp")

# bench conditions of the transistor filter, as in the ac bench
LOAD = 2e-12
CODE = 8

# The cubic term is fitted over twice the peak of the specified 100 mVpp input, where the
# dynamic range of every code ends up (about 60 to 110 mV peak).
CUBIC_WINDOW = 0.1

# Admittances are fitted up to ten times the highest cutoff, because above that the
# cell's own poles bend them and they no longer matter to the filter.
ADMITTANCE_TOP = 20e3

# The translinear loops' poles near 50 kHz delay Gm by about 3 us, which raises Q by 5%
# and the cutoff by 3% at code 8. The delay is fitted up to 2 kHz, the top of the cutoffs,
# above which the loops' resonance near 6 kHz bends the phase.
DELAY_TOP = 2e3

NOISE_LOW = 5.0
THD_TONE = 100.0
# peak levels of the THD plot, up to twice the cubic's fit window
THD_LEVELS = np.geomspace(0.02, 0.2, 11)


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise ModelError(f"{name} is not set; the model runs as a command bench of signoff")
    return value


def band(f, y, top):
    inside = np.asarray(f) <= top
    return np.asarray(f)[inside], np.asarray(y)[inside]


def fitted_cell(record):
    """One transconductor's parameters from its block simulations at one code."""
    gm, g3 = fit.transconductance(record.dc.v, record.dc.i, CUBIC_WINDOW)
    gi, ci = fit.admittance(*band(record.input.f, record.input.y, ADMITTANCE_TOP))
    go, co = fit.admittance(*band(record.output.f, record.output.y, ADMITTANCE_TOP))
    delay = fit.excess_delay(*band(record.forward.f, record.forward.y, DELAY_TOP))
    white, flicker = fit.noise_density(record.noise.f, record.noise.density)
    return Cell(gm=gm, g3=g3, gi=gi, go=go, ci=ci, co=co, white=white, flicker=flicker,
                delay=delay)


def main():
    directory = environment("SIGNOFF_DIR")
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    vdd = float(environment("SIGNOFF_VDD"))

    # block simulations and capacitors at the corner
    records = spice.characterise_cell(directory, header, netlist, vdd)
    if len(records) != 16:
        raise ModelError(f"{len(records)} codes characterised, 16 expected")
    cells = [fitted_cell(record) for record in records]
    capacitors = spice.capacitors(directory, header, BIQUAD)
    c1, c2 = node_capacitances([(a, b, farads) for _, a, b, farads in capacitors], LOAD, LOAD)

    # one biquad a code, four identical cells
    filters = [Biquad([cell] * 4, c1, c2) for cell in cells]

    # transistor filter at code 8
    transistor = spice.filter_response(directory, header, netlist, BIQUAD, CODE)
    fc_transistor = transistor.fc
    fc_model = filters[CODE].cutoff()
    fc_err_pct = abs(fc_model / fc_transistor - 1) * 100

    # dynamic range at every code
    rows = []
    for code, (cell, biquad) in enumerate(zip(cells, filters)):
        peak, noise, dr_db = biquad.dynamic_range(NOISE_LOW)
        rows.append({
            "code": code,
            "gm_ns": cell.gm * 1e9,
            "g3_ua_per_v3": cell.g3 * 1e6,
            "go_ns": cell.go * 1e9,
            "co_ff": cell.co * 1e15,
            "gi_ns": cell.gi * 1e9,
            "ci_ff": cell.ci * 1e15,
            "delay_us": cell.delay * 1e6,
            "white_nv_rthz": math.sqrt(cell.white) * 1e9,
            "flicker_corner_hz": cell.flicker / cell.white if cell.white > 0 else math.inf,
            "fc_hz": biquad.cutoff(),
            "q": biquad.quality(),
            "gain_db": 20 * math.log10(biquad.dc_gain()),
            "noise_uvrms": noise * 1e6,
            "peak_mv": peak * 1e3,
            "dr_db": dr_db,
        })
    write_csv(os.path.join(directory, "model_codes.csv"), rows)

    # THD against input level at code 8, tone of the thd bench
    levels = [{"level_mvpp": 2e3 * level, "thd_db": 20 * math.log10(filters[CODE].thd(level, THD_TONE))}
              for level in THD_LEVELS]
    if not all(math.isfinite(row["thd_db"]) for row in levels):
        raise ModelError("the THD sweep of code 8 runs away inside its range")
    write_csv(os.path.join(directory, "model_thd_level.csv"), levels)
    thd8 = 20 * math.log10(filters[CODE].thd(0.05, THD_TONE))

    # figures
    figures = {
        "c1_pf": c1 * 1e12,
        "c2_pf": c2 * 1e12,
        "fc8_transistor_hz": fc_transistor,
        "fc8_model_hz": fc_model,
        "fc_err_pct": fc_err_pct,
        "q8_model": filters[CODE].quality(),
        "gain8_model_db": rows[CODE]["gain_db"],
        "noise8_model_uvrms": filters[CODE].input_noise_rms(NOISE_LOW, 500.0) * 1e6,
        "thd8_model_db": thd8,
        "dr_min_db": min(row["dr_db"] for row in rows),
        "dr_max_db": max(row["dr_db"] for row in rows),
    }
    for row in rows:
        figures[f"dr{row['code']}_db"] = row["dr_db"]
    for name, value in figures.items():
        if not math.isfinite(value):
            raise ModelError(f"{name} is {value}")
        print(f"{name} = {value:.6g}")


def write_csv(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.6g}" for key, value in row.items()})


if __name__ == "__main__":
    try:
        main()
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
