"""Centres each range of the filter on its own from the model at tt_3v3_27c.

The 10 MHz range has only the always-connected parts of Cf and Ca, and the 2.5 MHz range adds their banks, so
the fixed parts are scaled first for the 10 MHz range and the banks then for the 2.5 MHz range. Ci and Cx are
whole units of the core's array, so their always-connected counts are chosen among even counts near a quarter,
by the model's peaking and attenuation in the 10 MHz range. Each target is corrected by the model's own error
against the transistors at the same corner.
"""
import argparse
import dataclasses
import math
import sys
from pathlib import Path

import numpy as np

from grulow import model
from grulow.model import ModelError
from grulow.model_bench import simulate

# window centres: the specification's window about the typical corner, and the 10 mhz range's window
TARGETS = {"2m5": 2.45e6, "10m": math.sqrt(7.6e6 * 12.8e6)}
STOP = {"2m5": 10e6, "10m": 40e6}
CORE_TOTALS = {"c_i": 46, "c_x": 54}
# even counts near a quarter of each group
UNIT_CHOICES = {"c_i": (10, 12, 14), "c_x": (12, 14, 16)}


def scaled_to(filt, ota_in, ota_bq, names, target, reference):
    """The factor on the capacitors named that puts the model's f3db at target, by the secant rule on a log
    scale; names hold fields of the filter or ("bank", field) for a bank."""
    def trial(scale):
        changes, banks = {}, dict(filt.banks)
        for name in names:
            if isinstance(name, tuple):
                c, r = banks[name[1]]
                banks[name[1]] = (c * scale, r)
            else:
                changes[name] = getattr(filt, name) * scale
        return dataclasses.replace(filt, banks=banks, **changes)

    def error(scale):
        return math.log(model.f3db(trial(scale), ota_in, ota_bq, reference) / target)

    points = [(1.0, error(1.0))]
    points.append((math.exp(points[0][1]), error(math.exp(points[0][1]))))
    for _ in range(8):
        (s0, e0), (s1, e1) = points[-2:]
        if abs(e1) < 1e-5 or e1 == e0:
            break
        step = e1 * (math.log(s1) - math.log(s0)) / (e1 - e0)
        if abs(step) > 2:
            break
        scale = math.exp(math.log(s1) - step)
        points.append((scale, error(scale)))
    if abs(points[-1][1]) > 1e-3:
        raise ModelError(f"no scale of {names} puts f3db at {target / 1e6:.3f} MHz")
    return points[-1][0]


def shape(filt, ota_in, ota_bq, span, stop):
    """f3db in Hz, the largest rise below it in dB, and the attenuation at stop in dB."""
    f3db = model.f3db(filt, ota_in, ota_bq, span.reference)
    below = np.logspace(math.log10(span.reference), math.log10(f3db), 200)
    gain = np.abs(model.transfer(filt, below, ota_in, ota_bq))
    stop_gain = abs(model.transfer(filt, stop, ota_in, ota_bq)[0])
    return f3db, 20 * math.log10(gain.max() / gain[0]), 20 * math.log10(gain[0] / stop_gain)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m grulow.centring", description=__doc__.splitlines()[0])
    parser.add_argument("--run", required=True, help="the model bench's folder at tt_3v3_27c")
    parser.add_argument("--out", required=True)
    parser.add_argument("--board", default="benches/board.sp")
    arguments = parser.parse_args(argv)
    run, out = Path(arguments.run), Path(arguments.out)
    try:
        measured = {}
        for line in (run / "command.log").read_text().splitlines():
            name, _, value = line.partition(" = ")
            if name in ("f3db_tr_mhz", "f3db_tr_10m_mhz"):
                measured[name] = float(value) * 1e6
        if len(measured) != 2:
            raise ModelError(f"{run / 'command.log'} holds no transistor f3db of both ranges")
        found = {}
        for key in ("10m", "2m5"):
            span = model.RANGES[key]
            filt, ota_in, ota_bq, _ = simulate(out / key, run / "cells.spice", run / "header.spice",
                                               "cells", arguments.board, transistors=False, span=span)
            transistors = measured["f3db_tr_mhz" if key == "2m5" else "f3db_tr_10m_mhz"]
            target = TARGETS[key] * model.f3db(filt, ota_in, ota_bq, span.reference) / transistors
            found[key] = (filt, ota_in, ota_bq, span, target)
    except (OSError, ModelError) as error:
        print(f"grulow-centring: {error}", file=sys.stderr)
        return 1

    # the 10 mhz range: ci and cx counts, then the fixed cf and ca
    filt, ota_in, ota_bq, span, target = found["10m"]
    unit = {name: getattr(filt, name) / count for name, count in (("c_i", 12), ("c_x", 14))}
    print("ci_units cx_units scale f3db_mhz peak_db atten_40m_db")
    for ci, cx in ((ci, cx) for ci in UNIT_CHOICES["c_i"] for cx in UNIT_CHOICES["c_x"]):
        trial = dataclasses.replace(filt, c_i=ci * unit["c_i"], c_x=cx * unit["c_x"])
        try:
            scale = scaled_to(trial, ota_in, ota_bq, ("c_f", "c_a"), target, span.reference)
        except ModelError:
            continue
        result = dataclasses.replace(trial, c_f=trial.c_f * scale, c_a=trial.c_a * scale)
        f3db, peak, attenuation = shape(result, ota_in, ota_bq, span, STOP["10m"])
        print(f"{ci} {cx} {scale:.4f} {f3db / 1e6:.3f} {peak:.3f} {attenuation:.1f}")
    scale_10m = scaled_to(filt, ota_in, ota_bq, ("c_f", "c_a"), target, span.reference)

    # the 2.5 mhz range: the banks of cf and ca, with the fixed parts as scaled
    filt, ota_in, ota_bq, span, target = found["2m5"]
    fixed = dataclasses.replace(filt, c_f=filt.c_f * scale_10m, c_a=filt.c_a * scale_10m)
    scale_2m5 = scaled_to(fixed, ota_in, ota_bq, (("bank", "c_f"), ("bank", "c_a")), target, span.reference)
    # a square's side goes with the root of its scale
    print(f"fixed_scale = {scale_10m:.5f}")
    print(f"bank_scale = {scale_2m5:.5f}")
    for name, value in (("c_f_fixed_pf", filt.c_f * scale_10m), ("c_a_fixed_pf", filt.c_a * scale_10m),
                        ("c_f_bank_pf", filt.banks["c_f"][0] * scale_2m5),
                        ("c_a_bank_pf", filt.banks["c_a"][0] * scale_2m5)):
        print(f"{name} = {value * 1e12:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
