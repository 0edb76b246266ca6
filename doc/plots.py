import argparse
import math
import re
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402
from matplotlib.ticker import EngFormatter, NullFormatter  # noqa: E402

root = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(root / "python"))
from grulow import cutoff  # noqa: E402

LOCKED_CORNERS = ("tt_3v3_27c", "ss_3v0_125c", "ss_3v0_m40c", "ff_3v6_m40c", "ff_3v6_m40c_rhigh_clow")
TYPICAL = "tt_3v3_27c"
SIGNOFF_RUNS = root / "build/signoff/grulow/spec"
SIGNOFF_RUN_NAME = "signoff run signoff/grulow.toml"
SWEEPS = root / "build/sweeps"
KICK = root / "build/kick"
PASSIVES = ("typ", "bcs", "wcs")
MAX_PNG_BYTES = 150_000
MIN_ROWS = 10

CORNER_NAME = re.compile(r"(tt|ss|ff|sf|fs)_(\d)v(\d)_(m?)(\d+)c(_\w+)?$")
FIGURE = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
AFTER = re.compile(r"--after\s+(\S+)")
HERTZ = EngFormatter(unit="Hz")


class PlotError(Exception):
    pass


def show(path):
    path = Path(path).resolve()
    return str(path.relative_to(root)) if path.is_relative_to(root) else str(path)


def read_lines(path):
    try:
        return Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise PlotError(f"{show(path)}: missing record") from None
    except OSError as error:
        raise PlotError(f"{show(path)}: cannot read ({error.strerror})") from None


def parse_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{where}: {text} is not finite")
    return value


# records of the runs

def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale, scale first."""
    numbered = [(number, line.split()) for number, line in enumerate(read_lines(path), start=1) if line.strip()]
    if not numbered:
        raise PlotError(f"{show(path)}: empty record")
    number, header = numbered[0]
    if header != list(names):
        raise PlotError(f"{show(path)}:{number}: expected the vectors {' '.join(names)}, found {' '.join(header)}")

    rows = []
    for number, fields in numbered[1:]:
        where = f"{show(path)}:{number}"
        if len(fields) != len(names):
            raise PlotError(f"{where}: expected {len(names)} numbers, found {len(fields)}")
        rows.append([parse_number(field, where) for field in fields])
    if len(rows) < MIN_ROWS:
        raise PlotError(f"{show(path)}: truncated record, {len(rows)} rows")

    columns = np.array(rows).T
    if np.any(np.diff(columns[0]) <= 0):
        raise PlotError(f"{show(path)}: {names[0]} does not increase")
    return dict(zip(names, columns))


def read_figures(path):
    figures = {}
    for line in read_lines(path):
        found = FIGURE.match(line)
        if found:
            try:
                figures[found[1]] = float(found[2])
            except ValueError:
                pass
    return figures


def run_folder(runs, bench, corner):
    folder = runs / bench / corner
    if not folder.is_dir():
        raise PlotError(f"{show(folder)}: missing record, no {bench} run at {corner}")
    return folder


def printed_figure(path, name):
    value = read_figures(path).get(name)
    if value is None:
        raise PlotError(f"{show(path)}: the figure {name} is not printed")
    if not math.isfinite(value):
        raise PlotError(f"{show(path)}: the figure {name} is not finite")
    return value


def ac_curve(runs, corner):
    return read_wrdata(run_folder(runs, "ac", corner) / "ac_curve.txt", ("frequency", "gain", "delay_ns"))


def corner_conditions(corner):
    found = CORNER_NAME.match(corner)
    if not found:
        raise PlotError(f"corner {corner}: supply and temperature cannot be read from its name")
    vdd = int(found[2]) + int(found[3]) / 10
    temperature = -int(found[5]) if found[4] else int(found[5])
    return vdd, temperature


# sweep records

def read_table(path, columns, words=()):
    """Comment lines, then columns by name, of a CSV record with a header line and optional leading # lines."""
    lines = read_lines(path)
    notes = []
    while lines and lines[0].startswith("#"):
        notes.append(lines.pop(0).lstrip("#").strip())
    numbered = [(number, line) for number, line in enumerate(lines, start=len(notes) + 1) if line.strip()]
    if not numbered:
        raise PlotError(f"{show(path)}: empty record")

    number, header = numbered[0]
    names = [name.strip() for name in header.split(",")]
    if sorted(names) != sorted(columns):
        raise PlotError(f"{show(path)}:{number}: expected the columns {','.join(columns)}, found {header.strip()}")

    table = {name: [] for name in columns}
    for number, line in numbered[1:]:
        where = f"{show(path)}:{number}"
        fields = [field.strip() for field in line.split(",")]
        if len(fields) != len(names):
            raise PlotError(f"{where}: expected {len(names)} fields, found {len(fields)}")
        for name, field in zip(names, fields):
            table[name].append(field if name in words else parse_number(field, where))
    if not table[columns[0]]:
        raise PlotError(f"{show(path)}: no rows below the header")
    return notes, {name: values if name in words else np.array(values) for name, values in table.items()}


def sweep_name(path, notes):
    made = f" ({notes[0]})" if notes else ""
    return f"sweep record {show(path)}{made}"


# output

def save(figure, path, footnote):
    figure.text(0.01, 0.01, "\n".join(textwrap.wrap(f"{footnote}; {show(__file__)}", 150)),
                fontsize=6, color="0.35", ha="left", va="bottom")
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100, metadata={"Software": None})
    plt.close(figure)
    size = path.stat().st_size
    if size > MAX_PNG_BYTES:
        path.unlink()
        raise PlotError(f"{show(path)}: {size} bytes, over the {MAX_PNG_BYTES} byte budget, removed")
    return size


def frequency_axis(axis):
    axis.set_xscale("log")
    axis.xaxis.set_major_formatter(HERTZ)
    axis.xaxis.set_minor_formatter(NullFormatter())
    axis.set_xlabel("frequency")
    axis.grid(True, which="both", linewidth=0.3)


# plots

def plot_magnitude(options):
    curves = {corner: ac_curve(options.runs, corner) for corner in LOCKED_CORNERS}
    cutoffs = {}
    for corner in LOCKED_CORNERS:
        log = run_folder(options.runs, "ac", corner) / "run.log"
        cutoffs[corner] = (printed_figure(log, "f3db_mhz") * 1e6, printed_figure(log, "passband_db"))

    figure, (whole, passband) = plt.subplots(1, 2, figsize=(9, 4), gridspec_kw={"width_ratios": (3, 2)})
    for corner, curve in curves.items():
        line, = whole.plot(curve["frequency"], curve["gain"], linewidth=1, label=corner)
        passband.plot(curve["frequency"] / 1e6, curve["gain"], linewidth=1, color=line.get_color())
        frequency, gain = cutoffs[corner]
        passband.plot(frequency / 1e6, gain - 3, "o", markersize=4, color=line.get_color())
    frequency_axis(whole)
    whole.set_ylabel("differential gain (dB)")
    whole.legend(fontsize=7)
    whole.set_title("whole filter, transistors", fontsize=9)

    passband.set_xlim(0, 1.5 * max(frequency for frequency, _ in cutoffs.values()) / 1e6)
    passband.set_ylim(-4, 1)
    passband.set_xlabel("frequency (MHz)")
    passband.set_ylabel("differential gain (dB)")
    passband.grid(True, linewidth=0.3)
    passband.set_title("passband and -3 dB points", fontsize=9)

    figure.tight_layout(rect=(0, 0.04, 1, 1))
    path = options.out / "magnitude.png"
    return path, save(figure, path, f"{options.run_name}, ac bench at {', '.join(LOCKED_CORNERS)}")


def plot_noise_density(options):
    spot = {}
    for corner in LOCKED_CORNERS:
        spot[corner] = printed_figure(run_folder(options.runs, "noise", corner) / "run.log", "vn_100k_nv")
    worst = max(spot, key=spot.get)
    shown = [TYPICAL] if worst == TYPICAL else [TYPICAL, worst]

    figure, axis = plt.subplots(figsize=(7, 4))
    for corner in shown:
        folder = run_folder(options.runs, "noise", corner)
        curve = read_wrdata(folder / "noise_curve.txt", ("frequency", "inoise_spectrum"))
        frequency, density = spot_density(folder / "noise_shares_100k.txt")
        line, = axis.plot(curve["frequency"], curve["inoise_spectrum"] * 1e9, linewidth=1.2,
                          label=f"{corner}, {density * 1e9:.1f} nV/rtHz at {HERTZ(frequency)} (dot)")
        axis.plot(frequency, density * 1e9, "o", markersize=5, color=line.get_color())
    frequency_axis(axis)
    axis.set_ylabel("input-referred noise (nV/rtHz)")
    axis.set_ylim(bottom=0)
    axis.legend(fontsize=7)
    axis.set_title("differential input-referred noise density, source excluded", fontsize=9)

    figure.tight_layout(rect=(0, 0.04, 1, 1))
    path = options.out / "noise_density.png"
    note = f"{worst} is the noisiest of {', '.join(LOCKED_CORNERS)} at the spot frequency"
    return path, save(figure, path, f"{options.run_name}, noise bench at {' and '.join(shown)} ({note})")


def spot_density(path):
    # second row of the spot run, as the deck reads it, with frequency and inoise_spectrum leading each line
    lines = [line.split() for line in read_lines(path) if line.strip()]
    if len(lines) < 3 or lines[0][:3] != ["frequency", "frequency", "inoise_spectrum"]:
        raise PlotError(f"{show(path)}: expected a header of frequency, frequency, inoise_spectrum and two rows")
    fields = lines[2]
    if len(fields) < 3:
        raise PlotError(f"{show(path)}:3: expected at least three numbers")
    return parse_number(fields[0], f"{show(path)}:3"), parse_number(fields[2], f"{show(path)}:3")


def plot_step_fit(options):
    folder = run_folder(options.runs, "step", TYPICAL)
    command = " ".join(read_lines(folder / "post.log.cmd"))
    found = AFTER.search(command)
    if not found:
        raise PlotError(f"{show(folder / 'post.log.cmd')}: the extractor's --after is not on its command line")
    after = parse_number(found[1], show(folder / "post.log.cmd"))
    printed_mhz = printed_figure(folder / "post.log", "fc_step_mhz")

    try:
        reference_hz = cutoff.read_number(folder / "f3db_ref.txt") * 1e6
        time, value = cutoff.read_record(folder / "tout.txt")
        estimate = cutoff.estimate_cutoff(time, value, after=after)
    except cutoff.CutoffError as error:
        raise PlotError(str(error)) from None
    if round(estimate.cutoff_hz / 1e6, 4) != round(printed_mhz, 4):
        raise PlotError(f"{show(folder / 'post.log')}: the run printed fc_step_mhz = {printed_mhz}, "
                        f"the fit here gives {estimate.cutoff_hz / 1e6:.4f} MHz")

    # the fitted curve is the 1 Hz prototype's step, stretched by the cutoff and shifted by the delay.
    # cutoff.py returns no initial level, so it is taken again as its first sample at or after the toggle
    kept = time >= after
    initial = value[kept][0]
    final = initial + estimate.step_v
    poles = cutoff.prototype_poles()
    stretched = np.clip((time - after - estimate.delay_s) * estimate.cutoff_hz, 0, None)
    fitted = initial + estimate.step_v * cutoff.step_response(poles, stretched)
    crossings = cutoff.record_crossings(time[kept], cutoff.normalise(value[kept], initial, final))
    levels = initial + np.array(cutoff.LEVELS) * estimate.step_v
    settle_start = time[-1] - cutoff.SETTLE_FRACTION * (time[-1] - after)

    microseconds = (time - after) * 1e6
    figure, (whole, edge) = plt.subplots(1, 2, figsize=(9, 4))
    for axis in (whole, edge):
        axis.plot(microseconds[~kept], value[~kept], ".", markersize=1.5, color="0.6", label="TOUT, before the toggle")
        axis.plot(microseconds[kept], value[kept], ".", markersize=1.5, color="C0",
                  label="TOUT samples read by the fit")
        axis.plot(microseconds[kept], fitted[kept], linewidth=1, color="C3",
                  label=f"fitted prototype, fc = {estimate.cutoff_hz / 1e6:.4f} MHz")
        axis.plot((crossings - after) * 1e6, levels, "x", markersize=6, color="k",
                  label=f"crossings at {cutoff.LEVELS[0]:.0%} to {cutoff.LEVELS[-1]:.0%}")
        axis.set_xlabel("time after the STEP toggle (us)")
        axis.set_ylabel("TOUT (V)")
        axis.grid(True, linewidth=0.3)
    whole.axvspan((settle_start - after) * 1e6, microseconds[-1], color="0.9", label="final level window")
    whole.legend(fontsize=7, loc="center right")
    whole.set_title("whole record", fontsize=9)

    # the edge panel spans twice the 90 % crossing, which holds the overshoot
    edge.set_xlim(-0.1 * (crossings[-1] - after) * 1e6, 2 * (crossings[-1] - after) * 1e6)
    error = cutoff.error_percent(estimate.cutoff_hz, reference_hz)
    edge.set_title(f"edge, ac cutoff {reference_hz / 1e6:.4f} MHz, step cutoff off by {error:.2f} %", fontsize=9)

    figure.tight_layout(rect=(0, 0.04, 1, 1))
    path = options.out / "step_fit.png"
    return path, save(figure, path, f"{options.run_name}, step bench at {TYPICAL}, fit by grulow.cutoff")


def plot_thd_level(options):
    source = options.sweeps / "thd_level.csv"
    notes, table = read_table(source, ("tone_hz", "drive_v", "out_vppd", "thd_db"))

    figure, axis = plt.subplots(figsize=(7, 4))
    for tone in sorted(set(table["tone_hz"])):
        rows = table["tone_hz"] == tone
        order = np.argsort(table["out_vppd"][rows])
        axis.plot(table["out_vppd"][rows][order], table["thd_db"][rows][order], "o-", markersize=4, linewidth=1,
                  label=HERTZ(tone))
    axis.set_xlabel("output level (Vppd, measured)")
    axis.set_ylabel("THD (dBc)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, title="tone", title_fontsize=7)
    axis.set_title("THD against output level, transistors", fontsize=9)

    figure.tight_layout(rect=(0, 0.04, 1, 1))
    path = options.out / "thd_level.png"
    return path, save(figure, path, sweep_name(source, notes))


def plot_f3db_temperature(options):
    source = options.sweeps / "model_f3db_temp.csv"
    notes, table = read_table(source, ("vdd", "passives", "temp_c", "f3db_mhz"), words=("passives",))
    passives = np.array(table["passives"])
    unknown = sorted(set(passives) - set(PASSIVES))
    if unknown:
        raise PlotError(f"{show(source)}: passives must be one of {', '.join(PASSIVES)}, found {', '.join(unknown)}")

    points = {}
    for corner in LOCKED_CORNERS:
        log = run_folder(options.runs, "ac", corner) / "run.log"
        points[corner] = (*corner_conditions(corner), printed_figure(log, "f3db_mhz"))

    figure, axis = plt.subplots(figsize=(9, 4.5))
    supplies = sorted(set(table["vdd"]))
    styles = ("-", "--", ":", "-.")
    for colour, corner_passives in zip(("C0", "C1", "C2"), PASSIVES):
        for index, vdd in enumerate(supplies):
            style = styles[index % len(styles)]
            rows = (passives == corner_passives) & (table["vdd"] == vdd)
            if not rows.any():
                continue
            order = np.argsort(table["temp_c"][rows])
            axis.plot(table["temp_c"][rows][order], table["f3db_mhz"][rows][order], style, color=colour,
                      linewidth=1, label=f"model, {vdd:g} V, {corner_passives} passives")
    for corner, (vdd, temperature, f3db) in points.items():
        axis.plot(temperature, f3db, "o", color="k", markersize=4)
        axis.annotate(corner, (temperature, f3db), xytext=(4, 3), textcoords="offset points", fontsize=6)
    axis.plot([], [], "o", color="k", markersize=4, label="transistors, locked corners")
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("-3 dB frequency (MHz)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.02, 1))
    axis.set_title("-3 dB frequency against temperature", fontsize=9)

    figure.tight_layout(rect=(0, 0.05, 1, 1))
    path = options.out / "f3db_temperature.png"
    return path, save(figure, path, f"{sweep_name(source, notes)}; points from {options.run_name}, ac bench")


def plot_model_response(options):
    models = {}
    for corner in LOCKED_CORNERS:
        source = options.sweeps / f"model_response_{corner}.csv"
        _, models[corner] = read_table(source, ("freq_hz", "gain_db", "delay_ns"))
        if len(models[corner]["freq_hz"]) < MIN_ROWS:
            raise PlotError(f"{show(source)}: truncated record, {len(models[corner]['freq_hz'])} rows")
        if np.any(np.diff(models[corner]["freq_hz"]) <= 0):
            raise PlotError(f"{show(source)}: freq_hz does not increase")
    curves = {corner: ac_curve(options.runs, corner) for corner in LOCKED_CORNERS}

    figure, (magnitude, delay) = plt.subplots(2, 1, figsize=(7, 6), sharex=True)
    for colour, corner in zip((f"C{index}" for index in range(10)), LOCKED_CORNERS):
        model, curve = models[corner], curves[corner]
        magnitude.plot(model["freq_hz"], model["gain_db"], "-", color=colour, linewidth=1.2, label=corner)
        magnitude.plot(curve["frequency"], curve["gain"], "--", color=colour, linewidth=0.9)
        delay.plot(model["freq_hz"], model["delay_ns"], "-", color=colour, linewidth=1.2)
        delay.plot(curve["frequency"], curve["delay_ns"], "--", color=colour, linewidth=0.9)
    for axis in (magnitude, delay):
        frequency_axis(axis)
    magnitude.set_xlabel("")
    magnitude.set_ylabel("differential gain (dB)")
    delay.set_ylabel("group delay (ns)")
    styles = [Line2D([], [], color="0.3", linestyle="-", label="model"),
              Line2D([], [], color="0.3", linestyle="--", label="transistors")]
    magnitude.legend(handles=magnitude.get_legend_handles_labels()[0] + styles, fontsize=7)
    magnitude.set_title("model against transistors", fontsize=9)

    figure.tight_layout(rect=(0, 0.04, 1, 1))
    path = options.out / "model_response.png"
    source = show(options.sweeps / "model_response_CORNER.csv")
    return path, save(figure, path, f"model sweep records {source}; transistors from {options.run_name}, ac bench")


def mismatch_folders(runs, bench):
    folders = sorted((runs / bench).glob(f"{TYPICAL}_sample_*"))
    if not folders:
        raise PlotError(f"{show(runs / bench)}: missing record, no mismatch samples at {TYPICAL}")
    return folders


def finish_pair(figure, panels, ylabel, titles, path, footnote, log=False):
    """Frequency axes, labels and titles of a two-panel figure, then the file."""
    for axis, title in zip(panels, titles):
        frequency_axis(axis)
        if log:
            axis.set_yscale("log")
        axis.set_ylabel(ylabel)
        axis.legend(fontsize=6)
        axis.set_title(title, fontsize=9)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    return path, save(figure, path, footnote)


def plot_supply_rejection(options):
    samples = {}
    for folder in mismatch_folders(options.runs, "rejection"):
        samples[folder] = printed_figure(folder / "run.log", "psrr_int_10k_db")
    ranked = sorted(samples, key=samples.get)
    worst, middle = ranked[0], ranked[len(ranked) // 2]

    figure, (differential, common) = plt.subplots(1, 2, figsize=(9, 4))
    for folder, label in ((middle, "median sample"), (worst, "worst sample")):
        internal = read_wrdata(folder / "psrr_int.txt", ("frequency", "psrr", "psrr_cm"))
        driven = read_wrdata(folder / "psrr_ext.txt", ("frequency", "psrr", "psrr_cm"))
        line, = differential.plot(internal["frequency"], internal["psrr"], linewidth=1.2,
                                  label=f"{label} ({folder.name}), internal divider")
        differential.plot(driven["frequency"], driven["psrr"], "--", linewidth=1, color=line.get_color(),
                          label=f"{label}, VOCM driven")
        common.plot(internal["frequency"], internal["psrr_cm"], linewidth=1.2, color=line.get_color(),
                    label=f"{label}, internal divider")
        common.plot(driven["frequency"], driven["psrr_cm"], "--", linewidth=1, color=line.get_color(),
                    label=f"{label}, VOCM driven")
    differential.axhline(50, color="0.5", linewidth=0.8, linestyle=":")
    note = f"{len(samples)} mismatch samples at {TYPICAL}, ranked by the rejection at 10 kHz with the internal divider"
    return finish_pair(figure, (differential, common), "rejection (dB)",
                       ("supply to differential output, 2.5 MHz range", "supply to output common mode, 2.5 MHz range"),
                       options.out / "supply_rejection.png", f"{options.run_name}, rejection bench ({note})")


def plot_output_impedance(options):
    names = ("frequency", "zout_dm_ohm", "zout_cm_ohm", "zout_dm_real")
    corners = LOCKED_CORNERS + ("ss_3v6_m40c",)
    folders = {corner: run_folder(options.runs, "load", corner) for corner in corners}
    worst = max(corners, key=lambda corner: printed_figure(folders[corner] / "load.log", "zdm_2m5_ohm"))

    figure, (differential, common) = plt.subplots(1, 2, figsize=(9, 4))
    for corner, record, label, style in ((TYPICAL, "zout.txt", "2.5 MHz range", "-"),
                                         (worst, "zout.txt", "2.5 MHz range", "-"),
                                         (TYPICAL, "zout_10m.txt", "10 MHz range", "--"),
                                         (worst, "zout_10m.txt", "10 MHz range", "--")):
        curve = read_wrdata(folders[corner] / record, names)
        keep = curve["frequency"] <= 40e6
        color = "C0" if corner == TYPICAL else "C3"
        differential.plot(curve["frequency"][keep], curve["zout_dm_ohm"][keep], style, color=color, linewidth=1.1,
                          label=f"{label}, {corner}")
        common.plot(curve["frequency"][keep], curve["zout_cm_ohm"][keep], style, color=color, linewidth=1.1,
                    label=f"{label}, {corner}")
    note = "the filter's own impedance with the loads taken out; worst corner by the differential impedance at 2.5 MHz"
    return finish_pair(figure, (differential, common), "impedance (ohm)",
                       ("differential, between OUTP and OUTN", "common mode, per side"),
                       options.out / "output_impedance.png", f"{options.run_name}, load bench ({note})", log=True)


def plot_kick_track(options):
    runs = options.kick / "track/spec/sampling_sweep"
    tracks = ("10n", "20n", "40n", "80n", "160n")
    figure, axis = plt.subplots(figsize=(6, 4))
    for corner, color in ((TYPICAL, "C0"), ("ss_3v0_125c", "C3")):
        for precharge, style, label in (("0.0", "-o", "discharged to VSS"), ("1.0", "--s", "re-referenced to VDD/2")):
            errors = [printed_figure(runs / f"{corner}_precharge_{precharge}_track_{track}" / "run.log", "kick_lsb")
                      for track in tracks]
            axis.plot([float(track[:-1]) for track in tracks], errors, style, color=color, linewidth=1, markersize=3,
                      label=f"{corner}, {label}")
    axis.axhline(1, color="0.5", linewidth=0.8, linestyle=":")
    axis.set_xscale("log")
    axis.set_yscale("log")
    axis.set_xlabel("track time (ns), half the sampling period")
    axis.set_ylabel("error at the end of track (12-bit LSB)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=6)
    axis.set_title("2 pF per side through 50 ohm, no rc, full-scale level, 2.5 MHz range", fontsize=9)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    path = options.out / "kick_track.png"
    return path, save(figure, path, f"make kick, records in {show(runs)}")


PLOTS = {
    "magnitude": plot_magnitude,
    "noise_density": plot_noise_density,
    "step_fit": plot_step_fit,
    "thd_level": plot_thd_level,
    "f3db_temperature": plot_f3db_temperature,
    "model_response": plot_model_response,
    "supply_rejection": plot_supply_rejection,
    "output_impedance": plot_output_impedance,
    "kick_track": plot_kick_track,
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="doc/plots.py",
                                     description="the datasheet's typical curves, from run records")
    parser.add_argument("plots", nargs="*", metavar="PLOT", help=f"any of {', '.join(PLOTS)} (default: all)")
    parser.add_argument("--runs", type=Path, default=SIGNOFF_RUNS,
                        help="spec folder of a sign-off run or of a signoff sim --out folder, BENCH/CORNER below it "
                             f"(default: {show(SIGNOFF_RUNS)})")
    parser.add_argument("--run-name", help=f"how the footnotes name the run (default: '{SIGNOFF_RUN_NAME}' for the "
                                           "default folder, else the folder)")
    parser.add_argument("--sweeps", type=Path, default=SWEEPS, help=f"sweep records (default: {show(SWEEPS)})")
    parser.add_argument("--kick", type=Path, default=KICK, help=f"records of make kick (default: {show(KICK)})")
    parser.add_argument("--out", type=Path, default=root / "doc", help="folder of the PNG files (default: doc)")
    options = parser.parse_args(argv)

    unknown = [name for name in options.plots if name not in PLOTS]
    if unknown:
        parser.error(f"unknown plot {', '.join(unknown)}, choose from {', '.join(PLOTS)}")
    if (options.runs / "spec").is_dir():
        options.runs = options.runs / "spec"
    if options.run_name is None:
        signoff = options.runs.resolve() == SIGNOFF_RUNS.resolve()
        options.run_name = SIGNOFF_RUN_NAME if signoff else f"runs in {show(options.runs)}"

    failed = []
    for name in options.plots or PLOTS:
        try:
            path, size = PLOTS[name](options)
        except PlotError as error:
            print(f"doc/plots.py: {name} failed: {error}", file=sys.stderr)
            failed.append(name)
            continue
        print(f"{show(path)}: {size / 1000:.0f} kB")
    if failed:
        print(f"doc/plots.py: {len(failed)} plot(s) failed: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
