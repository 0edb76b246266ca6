import argparse
import dataclasses
import math
import os
import re
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

import numpy as np

from grulow import model as equations
from grulow import noise_shares
from grulow.model import Filter, ModelError
from grulow.probe import ProbeError, joined, probed, subcircuits

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")

# the amplifiers in their levels: gate nets after probe.py's break, and output nets, from the top
OTAS = {"in": ("input_stage_probed", "xdut.xin.in_gate_p", "xdut.xin.in_gate_n", "xdut.stage_p", "xdut.stage_n",
               "v.xdut.xin.vprobep"),
        "bq": ("slp_core_probed", "xdut.xcore.bq_gate_p", "xdut.xcore.bq_gate_n", "outp", "outn",
               "v.xdut.xcore.vprobep")}
SIDES = {"p": 1, "n": -1}
# each capacitor's bank in the 2.5 MHz range: its level, the bank's net and the net that its switch closes onto,
# p side; Ca's halves are switched at opposite sides
BANKS = {"c_f": ("input_stage", "cf_bank", "summing", "p"), "c_a": ("grulow", "ca_bank", "passive", "n"),
         "c_i": ("slp_core", "ci_bank", "virtual", "p"), "c_x": ("slp_core", "cx_bank", "e1", "p")}
# operating levels read from the whole filter, as ngspice names them
LEVELS = {"tm": "xdut.tm", "tmb": "xdut.tmb", "vddl": "xdut.vddl", "rg": "xdut.rg", "rgb": "xdut.rgb",
          "summing_p": "xdut.xin.summing_p", "summing_n": "xdut.xin.summing_n", "passive_n": "xdut.passive_n",
          "virtual_p": "xdut.xcore.virtual_p", "e1_p": "xdut.xcore.e1_p"}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def number(text):
    found = re.fullmatch(rf"({NUMBER})(meg|[fpnumkg])?", text.strip().lower())
    if not found:
        raise ModelError(f"not a number: {text}")
    return float(found.group(1)) * UNITS.get(found.group(2) or "", 1)


# netlist reading

class Device:
    def __init__(self, line):
        words = line.split()
        self.name = words[0].lower()
        self.parameters = {}
        for word in words[1:]:
            if "=" in word:
                key, value = word.split("=", 1)
                self.parameters[key.lower()] = value
        plain = [word for word in words[1:] if "=" not in word]
        if self.name.startswith("c"):
            self.kind, self.nets = "c", plain[:2]
            self.parameters.setdefault("c", plain[2] if len(plain) > 2 else "")
        else:
            self.kind, self.nets = (plain[-1].lower(), plain[:-1]) if plain else ("", [])

    def geometry(self):
        """(kind, w, l) in nm, or (kind, c) in aF."""
        keys, scale = (("w", "l"), 1e9) if self.kind in ("rppd", "cap_cmim") else (("c",), 1e18)
        try:
            return (self.kind,) + tuple(round(number(self.parameters[key]) * scale) for key in keys)
        except KeyError as missing:
            raise ModelError(f"{self.name} has no {missing}") from None

    def count(self):
        return number(self.parameters.get("m", "1"))


def devices(lines):
    return [Device(line) for line in lines[1:-1] if line[:1].lower() in "xc"]


def passives(found):
    return [d for d in found if d.kind in ("rppd", "cap_cmim", "cparasitic", "c")]


def chain(found, start, end):
    """The rppd devices in series from net start to net end, and the nets between them."""
    resistors = [d for d in found if d.kind == "rppd"]
    touching = defaultdict(list)
    for device in resistors:
        for net in device.nets[:2]:
            touching[net.lower()].append(device)
    start, end = start.lower(), end.lower()
    paths = []
    for first in touching[start]:
        path, nets, here, device = [first], [], start, first
        while True:
            ends = [n.lower() for n in device.nets[:2]]
            here = ends[1] if ends[0] == here else ends[0]
            if here == end:
                paths.append((path, nets))
                break
            onward = [d for d in touching[here] if d is not device]
            if len(touching[here]) != 2 or len(onward) != 1 or len(path) > 50:
                break
            nets.append(here)
            device = onward[0]
            path.append(device)
    if len(paths) != 1:
        raise ModelError(f"{len(paths)} rppd chains from {start} to {end}, not one")
    return paths[0]


class Values:
    """Resistance and capacitance of each geometry at the corner, from the passives run."""

    def __init__(self, table):
        self.table = table

    def of(self, device):
        if device.kind == "c":
            return number(device.parameters["c"])
        key = device.geometry()
        if key not in self.table:
            raise ModelError(f"no value for {key} from the passives run")
        value = self.table[key]
        return value / device.count() if device.kind == "rppd" else value * device.count()

    def resistance(self, found, start, end):
        path, _ = chain(found, start, end)
        return sum(self.of(d) for d in path)

    def capacitance(self, found, a, b, kinds=("cap_cmim",)):
        total = sum(self.of(d) for d in found if d.kind in kinds
                    and sorted(n.lower() for n in d.nets) == sorted([a.lower(), b.lower()]))
        if not total:
            raise ModelError(f"no capacitor between {a} and {b}")
        return total


def wiring(found, values, names, chains):
    """Lumped wiring capacitance of a level: {node: F} to ground, {(a, b): F} same side and across.

    names maps a net to (node, side). A net inside a resistor chain shares its capacitance between the chain's
    ends by its place along the chain. Every other net is an ac ground."""
    inside = {}
    for (start, end), nets in chains.items():
        for place, net in enumerate(nets, 1):
            weight = place / (len(nets) + 1)
            inside[net] = [(start, 1 - weight), (end, weight)]
    ground, same, cross = defaultdict(float), defaultdict(float), defaultdict(float)
    for device in found:
        if device.kind not in ("c", "cparasitic"):
            continue
        c = values.of(device)
        ends = []
        for net in device.nets:
            net = net.lower()
            spread = inside.get(net, [(net, 1.0)])
            ends.append([(names.get(n.lower()), w) for n, w in spread])
        for a, wa in ends[0]:
            for b, wb in ends[1]:
                part = c * wa * wb
                if a is None and b is None:
                    continue
                if a is None or b is None:
                    node, _ = a or b
                    ground[node] += part / 2
                elif a[0] == b[0] and a[1] == b[1]:
                    continue
                elif a[0] == b[0]:
                    ground[a[0]] += 2 * part
                elif a[1] == b[1]:
                    same[tuple(sorted((a[0], b[0])))] += part / 2
                else:
                    cross[tuple(sorted((a[0], b[0])))] += part / 2
    return ground, same, cross


def merge(*dicts):
    total = defaultdict(float)
    for found in dicts:
        for key, value in found.items():
            total[key] += value
    return dict(total)


def network(cells, values, switches, temperature, board, banked=True):
    """The filter's element values, from the levels and the cells that sign-off supplies; with banked, the
    banks of the 2.5 MHz range behind their switches."""
    stage = devices(cells["input_stage"])
    top = devices(cells["grulow"])
    core = devices(cells["slp_core"])
    source = [line.split() for line in joined(board) if line.lower().startswith("rsourcep ")]
    if len(source) != 1 or len(source[0]) < 4:
        raise ModelError("the board holds no single RSOURCEP")

    # the n side of every element is read as well, and each value is the mean of the two sides
    def mean(function, *pairs):
        return (function(*pairs[0]) + function(*pairs[1])) / 2

    resistance, capacitance = values.resistance, values.capacitance
    filt = Filter(
        r_source=number(source[0][3]),
        r_in=mean(resistance, (stage, "INP", "input_p"), (stage, "INN", "input_n")),
        r_f=mean(resistance, (stage, "OUTP", "feedback_p"), (stage, "OUTN", "feedback_n")),
        c_f=mean(capacitance, (stage, "OUTP", "summing_p"), (stage, "OUTN", "summing_n")),
        r_a=mean(resistance, (top, "stage_p", "passive_p"), (top, "stage_n", "passive_n")),
        c_a=capacitance(top, "passive_p", "passive_n"),
        r_b=mean(resistance, (core, "INP", "e1_p"), (core, "INN", "e1_n")),
        r_q=mean(resistance, (core, "e1_p", "virtual_p"), (core, "e1_n", "virtual_n")),
        r_fb=mean(resistance, (core, "OUTP", "e1_p"), (core, "OUTN", "e1_n")),
        c_i=mean(capacitance, (core, "OUTP", "virtual_p"), (core, "OUTN", "virtual_n")),
        c_x=mean(capacitance, (core, "OUTN", "e1_p"), (core, "OUTP", "e1_n")),
        r_switch_in=switches["in"], r_switch_f=switches["f"], temperature=temperature)
    if banked:
        filt.banks = {
            "c_f": (mean(capacitance, (stage, "OUTP", "cf_bank_p"), (stage, "OUTN", "cf_bank_n")), switches["c_f"]),
            # two halves in parallel, each behind its own switch
            "c_a": (capacitance(top, "passive_p", "ca_bank_p") + capacitance(top, "passive_n", "ca_bank_n"),
                    switches["c_a"] / 2),
            "c_i": (mean(capacitance, (core, "OUTP", "ci_bank_p"), (core, "OUTN", "ci_bank_n")), switches["c_i"]),
            "c_x": (mean(capacitance, (core, "OUTN", "cx_bank_p"), (core, "OUTP", "cx_bank_n")), switches["c_x"])}

    # wiring, level by level
    def named(table):
        return {f"{net}_{side}".lower(): (node, SIDES[side]) for net, node in table.items() for side in "pn"}

    lumps = []
    names = named({"summing": "S"})
    names.update({"outp": ("U", 1), "outn": ("U", -1)})
    lumps.append(wiring(stage, values, names, {}))
    names = named({"stage": "U", "passive": "P"})
    lumps.append(wiring(top, values, names, {}))
    names = named({"e1": "E", "virtual": "V"})
    names.update({"inp": ("P", 1), "inn": ("P", -1), "outp": ("O", 1), "outn": ("O", -1)})
    chains = {}
    for side in "pn":
        for start, end in (("INP" if side == "p" else "INN", f"e1_{side}"), (f"e1_{side}", f"virtual_{side}"),
                           ("OUTP" if side == "p" else "OUTN", f"e1_{side}")):
            chains[(start.lower(), end.lower())] = chain(core, start, end)[1]
    lumps.append(wiring(core, values, names, chains))
    filt.ground = merge(*(lump[0] for lump in lumps))
    filt.same = merge(*(lump[1] for lump in lumps))
    filt.cross = merge(*(lump[2] for lump in lumps))
    return filt


# decks

def deck_head(title, netlist, top, drive=("", ""), range_on=0):
    return (f"* grulow model: {title}\n.include header.sp\n.include board.sp\n.include {netlist}\n"
            f"XDUT inp inn outp outn vocm iref vref test step range tout vdd 0 {top}\n\n"
            "VSUPPLY vdd 0 dc {vdd}\nVTEST test 0 dc 0\nVSTEP step 0 dc 0\n"
            f"VRANGE range 0 dc {{vdd*{range_on}}}\n"
            f"VINP source_p 0 dc {{vdd/2}}{drive[0]}\nVINN source_n 0 dc {{vdd/2}}{drive[1]}\n\n")


FILTER_CONTROL = """* operating points by ngspice's 10 us transient from the supplies switched on alone: on the extracted core its
* iteration, gmin stepping and source stepping fail after minutes, at each reset
.option noopiter gminsteps=0 srcsteps=0
.control
{runs}save {levels}
op
print {printed}
.endc
"""

# noise first: a save list would leave the noise analysis with nothing to keep
FILTER_RUNS = """alter @vinn[acmag] = 0
alter @vinp[acmag] = 1
noise v(outp,outn) vinp lin 3 {spot_low} {spot_high}
setplot noise1
let vn_spot_tr_nv = inoise_spectrum[1]*1e9
print vn_spot_tr_nv
noise v(outp,outn) vinp dec 50 {band_low} {band_high}
setplot noise4
let vout_int_tr_uv = onoise_total*1e6
print vout_int_tr_uv

alter @vinp[acmag] = 0.5
alter @vinn[acmag] = -0.5
save outp outn
ac dec 100 10k 100meg
let gain = db(v(outp) - v(outn))
meas ac gain_ref find gain at={reference}
let gain_rel = gain - gain_ref
meas ac f3db when gain_rel=-3 fall=1
let f3db_tr_mhz = f3db/1e6
print f3db_tr_mhz

"""

AMPLIFIER_CONTROL = """* operating points by ngspice's 10 us transient from the supplies switched on alone: on the extracted core its
* iteration, gmin stepping and source stepping fail after minutes, at each reset
.option noopiter gminsteps=0 srcsteps=0
.control
set wr_vecnames
set wr_singlescale
{runs}.endc
"""

AMPLIFIER_RUN = """
* {ota}: each device's noise at the amplifier's output, then the gain from its gates
alterparam {ota}_vp=0.5
alterparam {ota}_vn=-0.5
reset
noise v({out_p},{out_n}) {source} dec 10 1k 10meg 1
setplot {spectra}
wrdata noise_{ota}.txt all
save {out_p} {out_n} {gate_p} {gate_n}
ac dec 10 1k 10meg
let through = v({out_p}) - v({out_n})
wrdata through_{ota}.txt through
ac dec 20 10 1g
let gain = (v({out_p}) - v({out_n}))/(v({gate_p}) - v({gate_n}))
wrdata open_loop_{ota}.txt gain
alterparam {ota}_vp=0
alterparam {ota}_vn=0
* the next noise analysis keeps nothing under the save list of the ac runs
save all
"""


def amplifier_noise(path, through, level, filter_devices):
    """Input-referred density of one amplifier: the power of its own devices at its output, over the gain
    from a differential source at its gates, where its own input noise sits, to that output."""
    frequency, gain = through
    density = []
    for row in range(len(frequency)):
        try:
            spectra = noise_shares.read_spectra(path, row)
            shares = noise_shares.device_shares(spectra)
        except noise_shares.SharesError as error:
            raise ModelError(str(error)) from None
        if not math.isclose(spectra.get("frequency", -1), frequency[row], rel_tol=1e-6):
            raise ModelError(f"{path}: row {row} is not at {frequency[row]:g} Hz")
        power = 0.0
        for device, value, _ in shares:
            parts = device.lower().split(".")
            if parts[:2] == ["xdut", level] and len(parts) == 3 and parts[2] not in filter_devices:
                power += value
        if not power:
            raise ModelError(f"{path}: no device of xdut.{level} makes noise")
        density.append(math.sqrt(power) / abs(gain[row]))
    return frequency, np.array(density)


def bank_switches(cells):
    """The transistors of each bank switch, p side: {bank: [(Device, the net that drives its gate)]} whose channel
    joins the bank's net to the net that the switch closes onto."""
    found = {}
    for bank, (level, net, onto, side) in BANKS.items():
        ends = {f"{net}_p", f"{onto}_{side}"}
        level_devices = devices(cells[level])
        found[bank] = [(d, driven_by(level_devices, d.nets[1].lower())) for d in level_devices
                       if d.kind in MOS_MODELS and {d.nets[0].lower(), d.nets[2].lower()} == ends]
        if not found[bank]:
            raise ModelError(f"{level} holds no switch from {net}_p to {onto}_{side}")
    return found


def driven_by(level_devices, gate):
    """The net that sets a switch's gate at dc: the gate itself, or the far end of its gate resistor. An
    extracted resistor comes as a chain of its strips, which is followed to its end."""
    resistors = [[n.lower() for n in d.nets[:2]] for d in level_devices if d.kind == "rppd"]
    net, used = gate, set()
    while net not in ("rg", "rgb"):
        steps = [(index, ends) for index, ends in enumerate(resistors) if net in ends and index not in used]
        if len(steps) != 1:
            raise ModelError(f"gate net {gate} reaches {net}, which has {len(steps)} further resistors, not one")
        index, ends = steps[0]
        used.add(index)
        net = ends[1] if ends[0] == net else ends[0]
    return net


def passives_deck(geometries, bias, switches=None):
    """One instance of each geometry; resistors at 1 kHz, capacitors at 1 MHz, the switches at their bias."""
    lines = ["* grulow model: passives and switches at the corner", ".include header.sp", ".include model_netlist.sp"]
    names = []
    for index, key in enumerate(sorted(geometries)):
        kind = key[0]
        if kind == "rppd":
            lines.append(f"XP{index} n{index} 0 0 rppd w={key[1]}n l={key[2]}n b=0")
        elif kind == "cap_cmim":
            lines.append(f"XP{index} n{index} 0 cap_cmim w={key[1]}n l={key[2]}n")
        else:
            lines.append(f"XP{index} n{index} 0 cparasitic c={key[1]}a")
        lines.append(f"VP{index} n{index} 0 dc 0 ac 1")
        names.append((key, f"value{index}"))

    # the switches of the input stage, both ends at the summing node's level
    lines += [f"VCOMMON common 0 dc {bias['summing']:.6g}",
              "VSIN sin_a common dc 0 ac 1", "XSIN sin_a common sin_en sin_enb vdd 0 tgate",
              "VSFB sfb_a common dc 0 ac 1", "XSFB sfb_a common sfb_en 0 vdd 0 tgate",
              f"VSINEN sin_en 0 dc {bias['tmb']:.6g}", f"VSINENB sin_enb 0 dc {bias['tm']:.6g}",
              f"VSFBEN sfb_en 0 dc {bias['vddl']:.6g}", "VSUPPLY vdd 0 dc {vdd}"]

    # each bank switch's transistors, copied with their gates at RG and RGB and both ends at the level of the
    # net that they close onto
    banks = sorted(switches or {})
    if banks:
        lines += [f"VRG bank_rg 0 dc {bias['rg']:.6g}", f"VRGB bank_rgb 0 dc {bias['rgb']:.6g}"]
    for bank in banks:
        _, _, onto, side = BANKS[bank]
        lines += [f"VLEVEL_{bank} level_{bank} 0 dc {bias[f'{onto}_{side}']:.6g}",
                  f"VB_{bank} bank_{bank} level_{bank} dc 0 ac 1"]
        for index, (device, gate_net) in enumerate(switches[bank]):
            gate = {"rg": "bank_rg", "rgb": "bank_rgb"}.get(gate_net)
            bulk = {"vss": "0", "0": "0", "vdd": "vdd"}.get(device.nets[3].lower())
            if gate is None or bulk is None:
                raise ModelError(f"{device.name} has its gate from {gate_net} and its bulk on {device.nets[3]}")
            parameters = " ".join(f"{key}={value}" for key, value in device.parameters.items())
            lines.append(f"XB_{bank}_{index} bank_{bank} {gate} level_{bank} {bulk} {device.kind} {parameters}")

    lines += [".control", "ac lin 1 1k 1k"]
    for index, (key, name) in enumerate(names):
        if key[0] == "rppd":
            lines.append(f"let {name} = -1/real(i(vp{index}))")
    lines.append("let switch_in = -1/real(i(vsin))")
    lines.append("let switch_f = -1/real(i(vsfb))")
    for bank in banks:
        lines.append(f"let switch_{bank} = -1/real(i(vb_{bank}))")
    lines.append("print " + " ".join(name for key, name in names if key[0] == "rppd") + " switch_in switch_f")
    if banks:
        lines.append("print " + " ".join(f"switch_{bank}" for bank in banks))
    lines.append("ac lin 1 1meg 1meg")
    for index, (key, name) in enumerate(names):
        if key[0] != "rppd":
            lines.append(f"let {name} = -imag(i(vp{index}))/(2*pi*1e6)")
    lines.append("print " + " ".join(name for key, name in names if key[0] != "rppd"))
    lines += [".endc", ""]
    return "\n".join(lines), names


# running

class Runner:
    def __init__(self, folder):
        self.folder = Path(folder)
        kit = Path(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
        (self.folder / ".spiceinit").write_text(kit.read_text() + "\nset num_threads=1\n")

    def run(self, name, deck):
        (self.folder / f"{name}.sp").write_text(deck)
        environment = dict(os.environ, PDK="ihp-sg13g2")
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=self.folder, env=environment,
                                capture_output=True, text=True)
        output = result.stdout + result.stderr
        (self.folder / f"{name}.log").write_text(output)
        failed = [line for line in output.splitlines()
                  if re.search(r"(?i)\berror\b|simulation interrupted|no such vector|meas.*failed", line)]
        if result.returncode or failed:
            raise ModelError(f"ngspice failed in {self.folder}/{name}.sp: "
                             + (failed[0] if failed else f"exit {result.returncode}"))
        return output


def printed(output, names):
    """Values of 'name = number' lines; each name must be there once, as a number."""
    found = {}
    for line in output.splitlines():
        match = re.match(rf"^\s*([^=\s][^=]*?)\s*=\s*({NUMBER})\s*$", line)
        if match:
            found.setdefault(match.group(1).strip().lower(), []).append(float(match.group(2)))
    values = []
    for name in names:
        if len(found.get(name.lower(), [])) != 1:
            raise ModelError(f"ngspice printed {name} {len(found.get(name.lower(), []))} times, not once")
        values.append(found[name.lower()][0])
    return values


def read_table(path, columns):
    """Rows of an ngspice wrdata file: pairs of (scale, value) columns, complex values as two columns."""
    try:
        rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror}") from None
    if rows and rows[0][0] == "frequency":
        rows = rows[1:]
    if len(rows) < 10:
        raise ModelError(f"{path}: {len(rows)} rows")
    try:
        data = np.array([[float(word) for word in row] for row in rows])
    except ValueError:
        raise ModelError(f"{path}: a word that is not a number") from None
    if data.ndim != 2 or data.shape[1] != columns or not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: not {columns} finite columns on every row")
    return data


def complex_table(path):
    data = read_table(path, 3)
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def simulate(folder, netlist, header, cells_folder, board, transistors=True, span=equations.RANGES["2m5"]):
    """Every block run at the corner of header in one range; returns the filter, both amplifiers and, unless left
    out, the whole filter's own figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.sp").write_text(Path(header).read_text())
    (folder / "board.sp").write_text(Path(board).read_text())
    text = Path(netlist).read_text()
    levels = {name: Path(cells_folder, f"{name}.sp").read_text() for name in ("grulow", "input_stage")}
    try:
        probe_text = probed(text, levels)
    except ProbeError as error:
        raise ModelError(str(error)) from None
    cells = subcircuits(text)
    for name, level in levels.items():
        cells.update(subcircuits(level))
    plain = "\n\n".join("\n".join(cells[name]) for name in ("input_stage", "grulow"))
    (folder / "model_netlist.sp").write_text(f"* from {netlist} and the levels in {cells_folder}\n{text}\n{plain}\n")
    runner = Runner(folder)
    banked = span is equations.RANGES["2m5"]
    range_on = 0 if banked else 1

    # the whole filter
    deck = deck_head("the whole filter" + (", ac and noise" if transistors else ", operating point"),
                     "model_netlist.sp", "grulow", (" ac 0.5", " ac -0.5"), range_on)
    runs = FILTER_RUNS.format(spot_low=0.99 * span.spot, spot_high=1.01 * span.spot, band_low=span.band[0],
                              band_high=span.band[1], reference=span.reference)
    deck += FILTER_CONTROL.format(runs=runs if transistors else "", levels=" ".join(LEVELS.values()),
                                  printed=" ".join(f"v({net})" for net in LEVELS.values()))
    output = runner.run("filter", deck)
    bias = dict(zip(LEVELS, printed(output, [f"v({net})" for net in LEVELS.values()])))
    bias["summing"] = (bias["summing_p"] + bias["summing_n"]) / 2
    figures = {}
    if transistors:
        figures = dict(zip(("f3db_tr_mhz", "vn_spot_tr_nv", "vout_int_tr_uv"),
                           printed(output, ["f3db_tr_mhz", "vn_spot_tr_nv", "vout_int_tr_uv"])))

    # the amplifiers in their places
    (folder / "model_probed.sp").write_text(text + "\n" + probe_text)
    # each noise analysis makes two plots, spectra first
    runs = "".join(AMPLIFIER_RUN.format(ota=ota, out_p=out_p, out_n=out_n, gate_p=gate_p, gate_n=gate_n, source=source,
                                        spectra=f"noise{2 * index + 1}")
                   for index, (ota, (_, gate_p, gate_n, out_p, out_n, source)) in enumerate(OTAS.items()))
    runner.run("amplifiers", deck_head("both amplifiers in their places, loops broken at their gates",
                                       "model_probed.sp", "grulow_probed", range_on=range_on)
               + AMPLIFIER_CONTROL.format(runs=runs))
    ends = {"in": ("input_stage", [("INP", "input_p"), ("INN", "input_n"), ("OUTP", "feedback_p"),
                                   ("OUTN", "feedback_n"), ("STP", "step_p"), ("STN", "step_n")]),
            "bq": ("slp_core", [("INP", "e1_p"), ("INN", "e1_n"), ("e1_p", "virtual_p"), ("e1_n", "virtual_n"),
                                ("OUTP", "e1_p"), ("OUTN", "e1_n")])}
    amplifiers = {}
    for ota, (level, pairs) in ends.items():
        level_devices = devices(cells[level])
        filter_devices = {d.name for start, end in pairs for d in chain(level_devices, start, end)[0]}
        noise_frequency, density = amplifier_noise(folder / f"noise_{ota}.txt",
                                                   complex_table(folder / f"through_{ota}.txt"),
                                                   {"in": "xin", "bq": "xcore"}[ota], filter_devices)
        frequency, gain = complex_table(folder / f"open_loop_{ota}.txt")
        # the outputs read inverted against the gates: the amplifier's gain is the negative of the ratio
        amplifiers[ota] = equations.fitted_ota(frequency, -gain, noise_frequency, density, fit=span.fit)

    # passives and switches
    geometries = {d.geometry() for name in ("input_stage", "grulow", "slp_core")
                  for d in devices(cells[name]) if d.kind in ("rppd", "cap_cmim", "cparasitic")}
    banks = bank_switches(cells) if banked else None
    deck, names = passives_deck(geometries, bias, banks)
    output = runner.run("passives", deck)
    bank_names = [f"switch_{bank}" for bank in sorted(banks or {})]
    numbers = printed(output, [name for _, name in names] + ["switch_in", "switch_f"] + bank_names)
    if not all(value > 0 for value in numbers):
        raise ModelError("the passives run gave a value at or below zero")
    values = Values({key: value for (key, _), value in zip(names, numbers)})
    switches = dict(zip(["in", "f"] + sorted(banks or {}), numbers[len(names):]))
    temperature = number(re.search(r"(?im)^\.temp\s+(\S+)", Path(header).read_text()).group(1))
    filt = network(cells, values, switches, temperature, Path(board).read_text(), banked)
    return filt, amplifiers["in"], amplifiers["bq"], figures


UNITS_LAST = ("mhz", "pct", "nv", "uv", "db", "pf", "ohm")


def named(name, span):
    """A figure's name in a range: the range's suffix goes before the unit, where the name ends in one."""
    if not span.suffix:
        return name
    stem, _, unit = name.rpartition("_")
    return f"{stem}{span.suffix}_{unit}" if unit in UNITS_LAST else name + span.suffix


def figures(filt, ota_in, ota_bq, transistors, span=equations.RANGES["2m5"]):
    """Every figure of the model bench in one range, in order, as (name, value)."""
    f3db = equations.f3db(filt, ota_in, ota_bq, span.reference) / 1e6
    ideal = equations.f3db(filt, reference=span.reference) / 1e6
    reference = transistors["f3db_tr_mhz"]
    noise = equations.noise_figures(filt, ota_in, ota_bq, span.spot, span.band)
    spot = f"vn_{span.spot / 1e3:.0f}k"
    # the amplifiers' share of the window: their shift of f3db, and their lift of the response below it
    below = np.logspace(math.log10(span.reference), math.log10(min(f3db, ideal) * 1e6), 200)
    lift = 20 * np.log10(np.abs(equations.transfer(filt, below, ota_in, ota_bq)) / np.abs(equations.transfer(filt, below)))
    found = [("f3db_model_mhz", f3db), ("f3db_ideal_mhz", ideal), ("f3db_tr_mhz", reference),
             ("f3db_err_pct", abs(f3db / reference - 1) * 100),
             ("ota_f3db_shift_pct", (f3db / ideal - 1) * 100), ("ota_lift_db", float(np.max(lift))),
             (f"{spot}_model_nv", noise["vn_spot_nv"]), (f"{spot}_tr_nv", transistors["vn_spot_tr_nv"]),
             ("vout_int_model_uv", noise["vout_int_uv"]), ("vout_int_tr_uv", transistors["vout_int_tr_uv"])]
    for name, ota in (("in", ota_in), ("bq", ota_bq)):
        found += [(f"ota_{name}_gain_db", 20 * math.log10(ota.gain)), (f"ota_{name}_ugf_mhz", ota.unity / 1e6),
                  (f"ota_{name}_gbw_mhz", ota.bandwidth / 1e6), (f"ota_{name}_pole2_mhz", ota.pole2 / 1e6),
                  (f"ota_{name}_en_{spot[3:]}_nv", float(ota.density(span.spot)) * 1e9)]
    for group, share in noise["shares"].items():
        found.append((f"noise_share_{group}_pct", share * 100))
    scale = 2 * math.pi * span.fit
    pairs = equations.pole_pairs(equations.poles(filt, ota_in, ota_bq, scale))
    ideal_pairs = equations.pole_pairs(equations.poles(filt, scale=scale))
    for label, found_pairs in (("model", pairs), ("ideal", ideal_pairs)):
        real = [f for f, q in found_pairs if q is None and f < 4 * span.fit]
        pair = [(f, q) for f, q in found_pairs if q is not None and f < 4 * span.fit]
        if len(real) != 2 or len(pair) != 1:
            raise ModelError(f"the {label} filter has {len(real)} real poles and {len(pair)} pairs below "
                             f"{4 * span.fit / 1e6:g} MHz")
        found += [(f"pole1_{label}_mhz", real[0] / 1e6), (f"pole2_{label}_mhz", real[1] / 1e6),
                  (f"pair_{label}_mhz", pair[0][0] / 1e6), (f"pair_q_{label}", pair[0][1])]
    r = filt
    totals = equations.with_banks(r)
    found += [("r_in_ohm", r.r_in), ("r_switch_in_ohm", r.r_switch_in), ("r_f_ohm", r.r_f),
              ("r_switch_f_ohm", r.r_switch_f), ("c_f_pf", totals["c_f"] * 1e12), ("r_a_ohm", r.r_a),
              ("c_a_pf", totals["c_a"] * 1e12), ("r_b_ohm", r.r_b), ("r_q_ohm", r.r_q), ("r_fb_ohm", r.r_fb),
              ("c_i_pf", totals["c_i"] * 1e12), ("c_x_pf", totals["c_x"] * 1e12),
              ("c_wiring_pf", (sum(r.ground.values()) + sum(r.same.values()) + sum(r.cross.values())) * 1e12)]
    for bank, (_, r_switch) in sorted(r.banks.items()):
        found.append((f"bank_switch_{bank[2:]}_ohm", r_switch * (2 if bank == "c_a" else 1)))
    if r.banks:
        # what the bank switches cost the 2.5 MHz range: the same filter with every switch at zero ohm
        ideal_switches = dataclasses.replace(r, banks={bank: (c, 0.0) for bank, (c, _) in r.banks.items()})
        unswitched = equations.f3db(ideal_switches, ota_in, ota_bq, span.reference) / 1e6
        unswitched_q = pair_q(ideal_switches, ota_in, ota_bq, scale)
        found += [("bank_f3db_shift_pct", abs(f3db / unswitched - 1) * 100),
                  ("bank_q_shift_pct", abs(pair_q(r, ota_in, ota_bq, scale) / unswitched_q - 1) * 100)]
    return [(named(name, span), value) for name, value in found]


def pair_q(filt, ota_in, ota_bq, scale):
    pairs = [q for f, q in equations.pole_pairs(equations.poles(filt, ota_in, ota_bq, scale))
             if q is not None and f < 2 * scale / math.pi]
    if len(pairs) != 1:
        raise ModelError(f"the model filter has {len(pairs)} pole pairs, not one")
    return pairs[0]


def write_response(path, filt, ota_in, ota_bq):
    """The model's magnitude and group delay, 10 kHz to 100 MHz, for the datasheet's plots."""
    frequency = np.logspace(4, 8, 401)
    gain, delay = equations.response_table(filt, ota_in, ota_bq, frequency)
    rows = ["freq_hz,gain_db,delay_ns"] + [f"{f:.6g},{g:.5f},{d:.4f}" for f, g, d in zip(frequency, gain, delay)]
    Path(path).write_text("\n".join(rows) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="grulow-model", description="the filter model against the transistors")
    parser.add_argument("--netlist", required=True, help="the cells as sign-off supplies them")
    parser.add_argument("--header", required=True, help="models, corner and parameters from sign-off")
    parser.add_argument("--cells", default="cells", help="the levels input_stage and grulow")
    parser.add_argument("--board", default="benches/board.sp")
    parser.add_argument("folder")
    arguments = parser.parse_args(argv)
    found = []
    try:
        # both ranges in one command, each in a folder of its own; the 2.5 MHz range's files stay where the
        # datasheet's plots read them
        for key, folder in (("2m5", Path(arguments.folder)), ("10m", Path(arguments.folder) / "range_10m")):
            span = equations.RANGES[key]
            filt, ota_in, ota_bq, transistors = simulate(folder, arguments.netlist, arguments.header,
                                                         arguments.cells, arguments.board, span=span)
            found += figures(filt, ota_in, ota_bq, transistors, span)
            write_response(folder / "model_response.csv", filt, ota_in, ota_bq)
    except (OSError, KeyError, ModelError) as error:
        print(f"grulow-model: {error}", file=sys.stderr)
        return 1
    for name, value in found:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
