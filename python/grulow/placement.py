import argparse
import dataclasses
import itertools
import math
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from grulow import model
from grulow.model import ModelError
from grulow.model_bench import printed, simulate
from grulow.probe import subcircuits
from grulow.prototype import Placement

LOCKED = ("tt_3v3_27c", "ss_3v0_125c", "ss_3v0_m40c", "ff_3v6_m40c", "ff_3v6_m40c_rhigh_clow")
TYPICAL = "tt_3v3_27c"
FAST = "ff_3v6_m40c"
SLOW = "ss_3v0_125c"
CENTRE = 2.45e6
CENTRE_TOLERANCE = 0.01
STOP_FREQUENCY = 10e6
MIN_ATTENUATION_DB = 38.0
PASSBAND_DB = 0.1
# the noise row's 30 nV/rtHz at 100 kHz, less 3 % for the model's error and the wiring
SPOT_LIMIT_NV = 29.0
REFERENCE = 10e3

# full scale at the input, 1.6 vppd differential, and the band where ota_in's load current peaks
FULL_SCALE = 0.4
CURRENT_BAND = np.logspace(math.log10(0.5e6), math.log10(20e6), 60)

# the drawn core: unit counts of today's elements, and the sides of today's mim squares in um
CORE_UNITS = {"r_b": 2, "r_q": 1, "r_fb": 4, "c_i": 46, "c_x": 54}
UNIT_SIDE = 28.22
CF_SIDE = 124.42
CA_SIDE = 168.52

# the grid: pair q, real poles against the pair, resistor units, rf in ohm
QUALITIES = (1.0, 1.1, 1.2, 1.3, 1.4, 1.5, 1.6)
REAL_RATIOS = (0.9, 1.0, 1.15, 1.3)
FEEDBACK_UNITS = (3, 4, 5)
Q_UNITS = (1, 2)
FEEDBACK_RESISTORS = (1350.0, 1800.0, 2250.0)
SCREENED = 60
NOISE_POINTS = 100


@dataclass
class Corner:
    name: str
    filt: model.Filter
    ota_in: model.Ota
    ota_bq: model.Ota


@dataclass
class Candidate:
    """Element values at tt_3v3_27c; the core's in whole units."""
    r_in: float
    r_f: float
    c_f: float
    r_a: float
    c_a: float
    b_units: int
    q_units: int
    fb_units: int
    i_units: int
    x_units: int
    placement: Placement = None


# the corners

def corner_run(arguments):
    name, runs, out, board = arguments
    folder = Path(runs) / name
    for file in ("cells.spice", "header.spice", "model_netlist.sp"):
        if not (folder / file).is_file():
            raise ModelError(f"{folder / file} is missing: run the model bench at {name} first")

    # Take the levels from the bench's own netlist, not from cells/, so that an edit made since the run
    # can't mix two versions of the filter.
    found = subcircuits((folder / "model_netlist.sp").read_text())
    levels = Path(out) / name / "levels"
    levels.mkdir(parents=True, exist_ok=True)
    for level in ("input_stage", "grulow"):
        if level not in found:
            raise ModelError(f"{folder / 'model_netlist.sp'} holds no {level}")
        (levels / f"{level}.sp").write_text("\n".join(found[level]) + "\n")
    filt, ota_in, ota_bq, _ = simulate(Path(out) / name / "run", folder / "cells.spice", folder / "header.spice",
                                       levels, board, transistors=False)
    # the search places whole capacitors, each bank joined to its always-connected part
    filt = dataclasses.replace(filt, banks={}, **model.with_banks(filt))
    return Corner(name, filt, ota_in, ota_bq)


def transistor_cutoff(runs):
    log = Path(runs) / TYPICAL / "command.log"
    try:
        return printed(log.read_text(), ["f3db_tr_mhz"])[0] * 1e6
    except OSError as error:
        raise ModelError(f"{log}: {error.strerror}") from None


class Units:
    """The core's unit resistor and capacitor, and the mim area of each capacitor, from today's design at tt."""

    def __init__(self, today):
        self.today = today
        self.resistor = np.mean([getattr(today, name) / CORE_UNITS[name] for name in ("r_b", "r_q", "r_fb")])
        self.capacitor = np.mean([getattr(today, name) / CORE_UNITS[name] for name in ("c_i", "c_x")])

    def area(self, candidate):
        """Filter mim of both sides in um2; cf and ca scale from today's squares."""
        return (2 * CF_SIDE ** 2 * candidate.c_f / self.today.c_f + 2 * CA_SIDE ** 2 * candidate.c_a / self.today.c_a
                + 2 * (candidate.i_units + candidate.x_units) * UNIT_SIDE ** 2)

    def candidate_of(self, filt):
        return Candidate(filt.r_in, filt.r_f, filt.c_f, filt.r_a, filt.c_a,
                         round(filt.r_b / self.resistor), round(filt.r_q / self.resistor),
                         round(filt.r_fb / self.resistor), round(filt.c_i / self.capacitor),
                         round(filt.c_x / self.capacitor))


def at_corner(candidate, units, typical, corner):
    """The candidate at a corner: every element by the ratio of today's same element there, the switches,
    the source and the wiring of the corner as they are."""
    f = corner.filt

    def scaled(name, value):
        return value * getattr(f, name) / getattr(typical, name)

    return dataclasses.replace(
        f, r_in=scaled("r_in", candidate.r_in), r_f=scaled("r_f", candidate.r_f), c_f=scaled("c_f", candidate.c_f),
        r_a=scaled("r_a", candidate.r_a), c_a=scaled("c_a", candidate.c_a),
        r_b=scaled("r_b", candidate.b_units * units.resistor), r_q=scaled("r_q", candidate.q_units * units.resistor),
        r_fb=scaled("r_fb", candidate.fb_units * units.resistor),
        c_i=scaled("c_i", candidate.i_units * units.capacitor), c_x=scaled("c_x", candidate.x_units * units.capacitor))


# figures

def gains(filt, ota_in, ota_bq, frequency):
    matrices = [model.Equations(filt, 2j * math.pi * f, ota_in, ota_bq) for f in frequency]
    vectors = np.array([model.drive(equations, filt) for equations in matrices])
    found = np.linalg.solve(np.array([equations.matrix for equations in matrices]), vectors[:, :, None])
    return np.abs(found[:, model.NODES.index("O"), 0])


def cutoff(filt, ota_in, ota_bq):
    """-3 dB frequency against the gain at REFERENCE; a coarse grid, then bisection."""
    level = gains(filt, ota_in, ota_bq, [REFERENCE])[0] / math.sqrt(2)
    grid = np.logspace(math.log10(0.5e6), math.log10(8e6), 80)
    below = np.nonzero(gains(filt, ota_in, ota_bq, grid) < level)[0]
    if not len(below) or below[0] == 0:
        raise ModelError("no -3 dB point between 0.5 and 8 MHz")
    low, high = grid[below[0] - 1], grid[below[0]]
    for _ in range(30):
        middle = math.sqrt(low * high)
        if gains(filt, ota_in, ota_bq, [middle])[0] > level:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def band_noise(filt, ota_in, ota_bq, points=NOISE_POINTS):
    """Integrated output noise in V over the noise band, and each group's share."""
    band = np.logspace(math.log10(model.NOISE_BAND[0]), math.log10(model.NOISE_BAND[1]), points)
    _, noise_gains, psd = model.responses(filt, band, ota_in, ota_bq)
    powers = {group: model.integrated(band, np.abs(gain) ** 2 * psd[group](band)) ** 2
              for group, gain in noise_gains.items()}
    total = sum(powers.values())
    return math.sqrt(total), {group: power / total for group, power in powers.items()}


def attenuation_db(filt, ota_in, ota_bq):
    passband, stop = gains(filt, ota_in, ota_bq, [REFERENCE, STOP_FREQUENCY])
    return 20 * math.log10(passband / stop)


def peak_stage_current(filt, ota_in, ota_bq):
    """ota_in's largest output current per side in A, full scale at the input, over CURRENT_BAND."""
    return FULL_SCALE * np.max(np.abs(model.stage_current(filt, CURRENT_BAND, ota_in, ota_bq)))


def passband_db(filt, ota_in, ota_bq):
    return 20 * math.log10(gains(filt, ota_in, ota_bq, [REFERENCE])[0])


def mean_gain(filt):
    return filt.r_f / (filt.r_source + filt.r_in) * filt.r_fb / (filt.r_a + filt.r_b)


# synthesis and centring

def synthesised(placement, f3db_hz, typical, units, r_f, fb_units, q_units, b_units):
    """Ideal-amplifier elements of a placement; rin keeps today's offset from rf, and ra + rb = rfb."""
    r_fb = fb_units * units.resistor
    r_b = b_units * units.resistor
    filt = model.synthesised(placement, f3db_hz, typical.r_source, r_f - (typical.r_f - typical.r_in), r_f,
                             r_fb - r_b, r_b, q_units * units.resistor, r_fb, typical.r_switch_in,
                             typical.r_switch_f, typical.temperature)
    candidate = Candidate(filt.r_in, filt.r_f, filt.c_f, filt.r_a, filt.c_a, b_units, q_units, fb_units,
                          even_units(filt.c_i, units.capacitor), even_units(filt.c_x, units.capacitor), placement)
    return candidate


def even_units(capacitance, unit):
    """Whole units in pairs, so that a half turn of the core's array maps each group onto itself."""
    return 2 * max(1, round(capacitance / (2 * unit)))


def centred(candidate, units, corner, target):
    """Cf and Ca scaled together until the model's typical f3db is target, by the secant rule on a log scale."""
    def error(scale):
        trial = dataclasses.replace(candidate, c_f=candidate.c_f * scale, c_a=candidate.c_a * scale)
        return math.log(cutoff(at_corner(trial, units, corner.filt, corner), corner.ota_in, corner.ota_bq) / target)

    points = [(1.0, error(1.0))]
    scale = math.exp(points[0][1])
    points.append((scale, error(scale)))
    for _ in range(6):
        (s0, e0), (s1, e1) = points[-2:]
        if abs(e1) < 1e-4 or e1 == e0:
            break
        scale = math.exp(math.log(s1) - e1 * (math.log(s1) - math.log(s0)) / (e1 - e0))
        points.append((scale, error(scale)))
    scale = points[-1][0]
    return dataclasses.replace(candidate, c_f=candidate.c_f * scale, c_a=candidate.c_a * scale)


# the search

def grid():
    for quality, first, second, fb_units, q_units, r_f in itertools.product(
            QUALITIES, REAL_RATIOS, REAL_RATIOS, FEEDBACK_UNITS, Q_UNITS, FEEDBACK_RESISTORS):
        for b_units in range(1, fb_units):
            yield quality, first, second, fb_units, q_units, b_units, r_f


def screen(arguments):
    """A grid point at the typical corner: synthesis, rounding, centring and its noise, or None."""
    point, corners, units, ideal_target, target, area_limit, spread, current_limit = arguments
    corner = corners[TYPICAL]
    quality, first, second, fb_units, q_units, b_units, r_f = point
    try:
        placement = Placement(real=(first, second), pair_frequency=1.0, pair_q=quality).rescaled()
        candidate = synthesised(placement, ideal_target, corner.filt, units, r_f, fb_units, q_units, b_units)
        if units.area(candidate) > 1.05 * area_limit:
            return None
        candidate = centred(candidate, units, corner, target)
        if units.area(candidate) > area_limit:
            return None
        fast, slow = corners[FAST], corners[SLOW]
        if attenuation_db(at_corner(candidate, units, corner.filt, fast), fast.ota_in, fast.ota_bq) \
                < MIN_ATTENUATION_DB:
            return None
        if cutoff(at_corner(candidate, units, corner.filt, fast), fast.ota_in, fast.ota_bq) \
                > spread * cutoff(at_corner(candidate, units, corner.filt, slow), slow.ota_in, slow.ota_bq):
            return None
        if peak_stage_current(at_corner(candidate, units, corner.filt, corner), corner.ota_in, corner.ota_bq) \
                > current_limit:
            return None
        noise, _ = band_noise(at_corner(candidate, units, corner.filt, corner), corner.ota_in, corner.ota_bq)
    except (ValueError, np.linalg.LinAlgError):
        return None
    return noise, candidate


def judged(candidate, units, corners, today):
    """Every figure of a candidate over the corners, and the constraints it misses."""
    typical = corners[TYPICAL].filt
    found = {"cutoff": {}, "passband": {}, "current": {}}
    for name, corner in corners.items():
        filt = at_corner(candidate, units, typical, corner)
        found["cutoff"][name] = cutoff(filt, corner.ota_in, corner.ota_bq)
        found["passband"][name] = passband_db(filt, corner.ota_in, corner.ota_bq)
        found["current"][name] = peak_stage_current(filt, corner.ota_in, corner.ota_bq)
    corner = corners[TYPICAL]
    filt = at_corner(candidate, units, typical, corner)
    noise = model.noise_figures(filt, corner.ota_in, corner.ota_bq)
    found["noise"], found["shares"], found["spot"] = noise["vout_int_uv"], noise["shares"], noise["vn_spot_nv"]
    found["ideal"] = model.pole_pairs(model.poles(filt))
    found["poles"] = model.pole_pairs(model.poles(filt, corner.ota_in, corner.ota_bq))
    fast = corners[FAST]
    found["attenuation"] = attenuation_db(at_corner(candidate, units, typical, fast), fast.ota_in, fast.ota_bq)
    found["area"] = units.area(candidate)
    slow = corners[SLOW]
    found["slow_spot"] = model.noise_figures(at_corner(candidate, units, typical, slow), slow.ota_in,
                                             slow.ota_bq)["vn_spot_nv"]

    misses = []
    if today is not None:
        if min(found["cutoff"].values()) < min(today["cutoff"].values()):
            misses.append("slow end")
        if max(found["cutoff"].values()) > max(today["cutoff"].values()):
            misses.append("fast end")
        if abs(found["cutoff"][TYPICAL] / today["target"] - 1) > CENTRE_TOLERANCE:
            misses.append("centre")
        if found["area"] > today["area"] * (1 + 1e-9):
            misses.append("mim area")
        if max(found["current"].values()) > max(today["current"].values()) * (1 + 1e-9):
            misses.append("stage current")
    if candidate.i_units % 2 or candidate.x_units % 2:
        misses.append("odd units")
    if found["attenuation"] < MIN_ATTENUATION_DB:
        misses.append("attenuation")
    if max(abs(value) for value in found["passband"].values()) > PASSBAND_DB:
        misses.append("passband")
    if found["slow_spot"] > SPOT_LIMIT_NV:
        misses.append("spot noise")
    found["misses"] = misses
    return found


def balanced(candidate, units, corners, today):
    """The candidate judged, and moved within the centring tolerance to the middle of today's cutoff window
    where its spread over the corners fits that window."""
    found = judged(candidate, units, corners, today)
    low = min(today["cutoff"].values()) / min(found["cutoff"].values())
    high = max(today["cutoff"].values()) / max(found["cutoff"].values())
    if low > high or not {"slow end", "fast end"} & set(found["misses"]):
        return candidate, found
    shift = math.sqrt(low * high)
    moved = centred(candidate, units, corners[TYPICAL], found["cutoff"][TYPICAL] * shift)
    return moved, judged(moved, units, corners, today)


def report(label, candidate, units, found):
    lines = [f"{label}: model noise {found['noise']:.2f} uV, {found['spot']:.2f} nV/rtHz at 100 kHz "
             f"({found['slow_spot']:.2f} at {SLOW}), "
             f"misses: {', '.join(found['misses']) or 'none'}"]
    r = units.resistor
    lines.append(f"  rin {candidate.r_in:.0f} ohm, rf {candidate.r_f:.0f} ohm, cf {candidate.c_f * 1e12:.2f} pF, "
                 f"ra {candidate.r_a:.0f} ohm, ca {candidate.c_a * 1e12:.2f} pF (across the sides)")
    lines.append(f"  rb {candidate.b_units} x {r:.1f}, rq {candidate.q_units} x {r:.1f}, rfb {candidate.fb_units} x "
                 f"{r:.1f} ohm, ci {candidate.i_units} x, cx {candidate.x_units} x {units.capacitor * 1e12:.4f} pF")
    for title, pairs in (("ideal", found["ideal"]), ("model", found["poles"])):
        real = [f"{f / 1e6:.3f}" for f, q in pairs if q is None and f < 10e6]
        pair = [f"{f / 1e6:.3f} MHz Q {q:.3f}" for f, q in pairs if q is not None and f < 10e6]
        lines.append(f"  {title} poles at tt: real {', '.join(real)} MHz, pair {', '.join(pair)}")
    if candidate.placement is not None:
        p = candidate.placement
        lines.append(f"  synthesised from: real {p.real[0]:.3f} and {p.real[1]:.3f}, pair {p.pair_frequency:.3f} "
                     f"Q {p.pair_q:.2f} (relative to f3db), before rounding and centring")
    lines.append("  shares: " + ", ".join(f"{group} {share * 100:.1f} %" for group, share in
                                          sorted(found["shares"].items(), key=lambda item: -item[1])))
    lines.append("  f3db: " + ", ".join(f"{name} {value / 1e6:.4f}" for name, value in found["cutoff"].items())
                 + " MHz")
    lines.append(f"  attenuation at 10 MHz, {FAST}: {found['attenuation']:.2f} dB; passband "
                 f"{min(found['passband'].values()):.3f} to {max(found['passband'].values()):.3f} dB; "
                 f"filter mim {found['area']:.0f} um2")
    lines.append("  ota_in's peak output current at full scale: " + ", ".join(
        f"{name} {value * 1e3:.3f}" for name, value in found["current"].items()) + " mA")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m grulow.placement",
                                     description="the model's search of the pole placement for the least noise")
    parser.add_argument("--runs", required=True, help="the model bench's run folders, one for each locked corner")
    parser.add_argument("--out", default="build/placement/search")
    parser.add_argument("--board", default="benches/board.sp")
    parser.add_argument("--best", type=int, default=5)
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args(argv)

    try:
        with ProcessPoolExecutor(max_workers=arguments.jobs) as pool:
            found = list(pool.map(corner_run, [(name, arguments.runs, arguments.out, arguments.board)
                                               for name in LOCKED]))
        corners = {corner.name: corner for corner in found}
        typical = corners[TYPICAL]
        units = Units(typical.filt)
        today_candidate = units.candidate_of(typical.filt)

        # today's design, the reference of every constraint
        today = judged(today_candidate, units, corners, None)
        target = today["cutoff"][TYPICAL] * CENTRE / transistor_cutoff(arguments.runs)
        today["target"] = target
        ideal_target = target * model.f3db(typical.filt) / model.f3db(typical.filt, typical.ota_in, typical.ota_bq)
        print(report("today", today_candidate, units, today))
        print(f"model target at {TYPICAL}: {target / 1e6:.4f} MHz\n")

        points = list(grid())
        # the screen keeps what meets the attenuation and fits today's spread from the slow to the fast corner
        spread = today["cutoff"][FAST] / today["cutoff"][SLOW]
        # and holds ota_in's full-scale output current to today's, since a larger peak against its
        # second-stage bias raises the stage's distortion just above the cutoff
        current_limit = today["current"][TYPICAL]
        jobs = [(point, corners, units, ideal_target, target, today["area"], spread, current_limit)
                for point in points]
        with ProcessPoolExecutor(max_workers=arguments.jobs) as pool:
            screened = [found for found in pool.map(screen, jobs, chunksize=16) if found is not None]
        screened.sort(key=lambda item: item[0])
        print(f"{len(points)} grid points, {len(screened)} placed within today's mim area, attenuation, spread "
              f"and stage current; "
              f"the {min(SCREENED, len(screened))} quietest judged at every corner\n")

        kept = []
        misses = {}
        for noise, candidate in screened[:SCREENED]:
            candidate, figures = balanced(candidate, units, corners, today)
            for miss in figures["misses"]:
                misses[miss] = misses.get(miss, 0) + 1
            if not figures["misses"]:
                kept.append((candidate, figures))
        print("misses among them: " + (", ".join(f"{miss} {count}" for miss, count in misses.items()) or "none"))
        print(f"{len(kept)} meet every constraint\n")
        kept.sort(key=lambda item: item[1]["noise"])
        if not kept:
            print("no candidate meets every constraint")
            return 1
        for rank, (candidate, figures) in enumerate(kept[:arguments.best], 1):
            print(report(f"candidate {rank}", candidate, units, figures) + "\n")
    except (OSError, KeyError, ModelError) as error:
        print(f"grulow-placement: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
