"""Loop-gain probes for the loops and load benches, and the runs of those benches.

Each OTA is flattened into its level (input_stage, slp_core), which is the form that extraction gives the drawn
core, and every loop is broken at the gates that read it: a differential loop at its input pair's gates, a
common-mode loop at the gate of its sense transistor (net xota_sense_cm). A zero-volt source sits between the net
and the gates, and a current source feeds the gate side. Each source takes its ac magnitude from a global
parameter, so that one deck can inject voltage or current at each break in turn by alterparam. Nothing else of
the circuit changes, so the same probes serve the schematic and the extracted core.

The second-stage transistors of ota_bq (NMOS between an output and VSS) are fed through zero-volt sources, which
give their current as i(v.xdut.xcore.vdrivep) and i(v.xdut.xcore.vdriven).
"""
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

# level, amplifier, prefix, differential nets (p side, n side)
LEVELS = [("input_stage", "ota_in", "in", ("summing_p", "summing_n")),
          ("slp_core", "ota_bq", "bq", ("virtual_p", "virtual_n"))]
SENSE = "xota_sense_cm"
MOS = ("sg13_hv_nmos", "sg13_hv_pmos")


class ProbeError(ValueError):
    pass


def joined(text):
    """Netlist lines with continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        line = line.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    return lines


def subcircuits(text):
    found, name = {}, None
    for line in joined(text):
        words = line.split()
        if words[0].lower() == ".subckt":
            name = words[1].lower()
            found[name] = [line]
        elif name:
            found[name].append(line)
            if words[0].lower() == ".ends":
                name = None
    return found


def model(words):
    plain = [word for word in words[1:] if "=" not in word]
    return plain[-1].lower() if plain else ""


def is_mos(words):
    return words[0][:1].lower() in "xm" and model(words) in MOS and len(words) > 5


def flattened(level, amplifier, cells):
    """The level with its one instance of amplifier replaced by the amplifier's devices."""
    lines = cells[level]
    found = [index for index, line in enumerate(lines) if line[:1].lower() == "x" and model(line.split()) == amplifier]
    if not found:
        if any(is_mos(line.split()) for line in lines):
            return list(lines)
        raise ProbeError(f"{level} holds neither an instance of {amplifier} nor transistors")
    if len(found) > 1:
        raise ProbeError(f"{level} holds {len(found)} instances of {amplifier}, not one")
    if amplifier not in cells:
        raise ProbeError(f"no subcircuit {amplifier}")
    instance = lines[found[0]].split()
    body = cells[amplifier]
    ports = body[0].split()[2:]
    nets = [word for word in instance[1:] if "=" not in word][:-1]
    if len(nets) != len(ports):
        raise ProbeError(f"{level} connects {len(nets)} nets to the {len(ports)} ports of {amplifier}")
    mapping = {port.lower(): net for port, net in zip(ports, nets)}
    prefix = instance[0][1:].lower()
    devices = []
    for line in body[1:-1]:
        words = line.split()
        if words[0].startswith("."):
            raise ProbeError(f"{amplifier} holds a control line: {line}")
        terminals = [word for word in words[1:] if "=" not in word][:-1]
        renamed = [mapping.get(net.lower(), f"x{prefix}_{net}") for net in terminals]
        devices.append(" ".join([f"X{prefix}_{words[0][1:]}"] + renamed + words[1 + len(terminals):]))
    return lines[:found[0]] + devices + lines[found[0] + 1:]


def gates_broken(lines, net, gate, source, injections):
    """Moves the gates on net behind a voltage source and a current source; returns the new lines."""
    count = 0
    for index, line in enumerate(lines):
        words = line.split()
        if is_mos(words) and words[2].lower() == net.lower():
            words[2] = gate
            lines[index] = " ".join(words)
            count += 1
    if not count:
        raise ProbeError(f"no transistor has its gate on {net}")
    voltage, current = injections
    lines[-1:-1] = [f"V{source} {gate} {net} dc 0 ac {{{voltage}}}", f"I{source} 0 {gate} dc 0 ac {{{current}}}"]
    return lines


def drivers_fed(lines, output, fed, source):
    """Feeds the NMOS between output and VSS through a zero-volt source."""
    count = 0
    for index, line in enumerate(lines):
        words = line.split()
        if not (is_mos(words) and model(words) == "sg13_hv_nmos"):
            continue
        terminals = [words[1].lower(), words[3].lower()]
        if sorted(terminals) == sorted([output.lower(), "vss"]):
            words[1 if terminals[0] == output.lower() else 3] = fed
            lines[index] = " ".join(words)
            count += 1
    if not count:
        raise ProbeError(f"no nmos lies between {output} and VSS")
    lines[-1:-1] = [f"V{source} {output} {fed} dc 0"]
    return lines


def renamed(lines, old, new):
    lines = list(lines)
    lines[0] = re.sub(rf"(?i)^(\.subckt\s+){old}\b", rf"\g<1>{new}", lines[0])
    lines[-1] = f".ends {new}"
    return lines


def retargeted(lines, suffix, names):
    """Instances of names take the suffixed copies."""
    out = []
    for line in lines:
        words = line.split()
        if line[:1].lower() == "x" and model(words) in names:
            position = max(index for index, word in enumerate(words) if "=" not in word)
            words[position] += suffix
            line = " ".join(words)
        out.append(line)
    return out


def probed(netlist, levels):
    """The probed copies: each level with its OTA flattened and broken, and grulow_probed above them."""
    cells = subcircuits(netlist)
    for name, text in levels.items():
        cells.update(subcircuits(text))
    for name in ("grulow",) + tuple(level for level, *_ in LEVELS):
        if name not in cells:
            raise ProbeError(f"no subcircuit {name}")
    names = [f"{prefix}_{kind}" for *_, prefix, _ in LEVELS for kind in ("vp", "vn", "ip", "in", "cv", "ci")]
    parts = [".param " + " ".join(f"{name}=0" for name in names)]
    for level, amplifier, prefix, (net_p, net_n) in LEVELS:
        lines = flattened(level, amplifier, cells)
        lines = gates_broken(lines, net_p, f"{prefix}_gate_p", "PROBEP", (f"{prefix}_vp", f"{prefix}_ip"))
        lines = gates_broken(lines, net_n, f"{prefix}_gate_n", "PROBEN", (f"{prefix}_vn", f"{prefix}_in"))
        lines = gates_broken(lines, SENSE, f"{prefix}_sense_gate", "PROBECM", (f"{prefix}_cv", f"{prefix}_ci"))
        if level == "slp_core":
            lines = drivers_fed(lines, "OUTP", "bq_drive_p", "DRIVEP")
            lines = drivers_fed(lines, "OUTN", "bq_drive_n", "DRIVEN")
        parts.append("\n".join(renamed(lines, level, f"{level}_probed")))
    top = retargeted(cells["grulow"], "_probed", [level for level, *_ in LEVELS])
    parts.append("\n".join(renamed(top, "grulow", "grulow_probed")))
    return "\n\n".join(parts) + "\n"


def run(arguments):
    """Writes the probed netlist beside a copy of the deck and runs it in the run folder."""
    folder = Path(arguments.folder)
    folder.mkdir(parents=True, exist_ok=True)
    levels = {name: Path(arguments.cells, f"{name}.sp").read_text() for name in ("grulow", "input_stage")}
    netlist = Path(arguments.netlist).read_text()
    (folder / "grulow_probed.sp").write_text(
        f"* written by python/grulow/probe.py from {arguments.netlist} and the levels in {arguments.cells}\n"
        + netlist + "\n" + probed(netlist, levels))
    shutil.copy(arguments.header, folder / "header.sp")
    deck = Path(arguments.deck)
    shutil.copy(deck.parent / "board.sp", folder / "board.sp")
    shutil.copy(deck, folder / deck.name)
    kit = Path(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    (folder / ".spiceinit").write_text(kit.read_text() + "\nset num_threads=1\n")
    environment = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment, capture_output=True, text=True)
    (folder / f"{deck.stem}.log").write_text(result.stdout + result.stderr)
    failed = [line for line in (result.stdout + result.stderr).splitlines()
              if re.search(r"(?i)\berror\b|simulation interrupted|no such vector|meas.*failed", line)]
    if result.returncode or failed:
        raise ProbeError(f"ngspice failed in {folder}: " + (failed[0] if failed else f"exit {result.returncode}"))
    figures = [line for line in result.stdout.splitlines() if re.match(r"^\s*\w+\s*=\s*[-+0-9.eE]+\s*$", line)]
    if not figures:
        raise ProbeError(f"ngspice printed no figure in {folder}")
    print("\n".join(figures))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="grulow-probe", description="loop-gain probes and the loops bench")
    parser.add_argument("--netlist", required=True, help="the cells as sign-off supplies them")
    parser.add_argument("--header", required=True, help="models, corner and parameters from sign-off")
    parser.add_argument("--cells", default="cells", help="the levels input_stage and grulow")
    parser.add_argument("--deck", default="benches/loops.sp")
    parser.add_argument("folder")
    arguments = parser.parse_args(argv)
    try:
        run(arguments)
    except (OSError, KeyError, ProbeError) as error:
        print(f"grulow-probe: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
