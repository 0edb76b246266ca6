"""Merges the parallel fingers of an extracted netlist, for the whole filter's benches.

Magic gives every finger of a transistor and every unit of a capacitor array as a device of its own, which
makes the drawn core some twenty times slower to simulate than its schematic. Transistors of one model and
length on the same gate, bulk and pair of source and drain nets become one device whose width, junction
areas and perimeters are the sums and whose ng is the count; capacitors of one size between the same nets
become one instance with m. Every other line, the wiring capacitance among them, is kept as it is.
"""
import argparse
import re
import sys
from pathlib import Path

MOS = ("sg13_hv_nmos", "sg13_hv_pmos")
CAPACITOR = "cap_cmim"
SUM = ("w", "as", "ad", "ps", "pd")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class ParallelError(ValueError):
    pass


def number(text):
    found = re.fullmatch(r"([-+0-9.eE]+?)(meg|[fpnum]?)", text.lower())
    if not found:
        raise ParallelError(f"not a number: {text}")
    return float(found[1]) * (1e6 if found[2] == "meg" else SCALE[found[2]])


def parsed(line):
    words = line.split()
    nets = [word for word in words[1:] if "=" not in word]
    parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
    return words[0], nets[:-1], nets[-1].lower(), parameters


def merged_mos(group):
    """One transistor for fingers that share gate, bulk and the pair of source and drain nets."""
    name, (drain, gate, source, bulk), model, _ = group[0]
    total = dict.fromkeys(SUM, 0.0)
    fingers = 0
    for _, nets, _, parameters in group:
        swapped = nets[0] != drain
        for key in SUM:
            side = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}.get(key, key) if swapped else key
            total[key] += number(parameters.get(side, "0"))
        fingers += int(number(parameters.get("ng", "1")))
    sizes = " ".join(f"{key}={total[key]:.6g}" for key in SUM)
    others = " ".join(f"{key}={value}" for key, value in group[0][3].items() if key not in SUM + ("ng",))
    return f"{name} {drain} {gate} {source} {bulk} {model} {sizes} {others} ng={fingers}"


def merged(text):
    lines, groups, order = [], {}, []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped.lower().startswith("x"):
            lines.append(line)
            continue
        name, nets, model, parameters = parsed(stripped)
        if model in MOS:
            if len(nets) != 4 or "l" not in parameters or "w" not in parameters:
                raise ParallelError(f"a transistor without four nets, w and l: {stripped}")
            drain, gate, source, bulk = nets
            key = (model, gate, bulk, frozenset((drain, source)), parameters["l"])
        elif model == CAPACITOR:
            if len(nets) != 2 or "m" in parameters:
                raise ParallelError(f"a capacitor without two nets, or with m: {stripped}")
            key = (model, nets[0], nets[1], parameters.get("w"), parameters.get("l"))
        else:
            lines.append(line)
            continue
        if key not in groups:
            groups[key] = []
            order.append(key)
            lines.append(key)
        groups[key].append((name, nets, model, parameters))
    out, mos, capacitors = [], 0, 0
    for line in lines:
        if not isinstance(line, tuple):
            out.append(line)
            continue
        group = groups[line]
        if line[0] in MOS:
            out.append(merged_mos(group))
            mos += len(group)
        else:
            name, (plus, minus), model, parameters = group[0]
            out.append(f"{name} {plus} {minus} {model} w={parameters['w']} l={parameters['l']} m={len(group)}")
            capacitors += len(group)
    if not mos:
        raise ParallelError("no transistor found")
    return "\n".join(out) + "\n", mos, capacitors, len(groups)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="grulow-parallel", description="merge the parallel fingers of an extracted netlist")
    parser.add_argument("extracted")
    parser.add_argument("output")
    arguments = parser.parse_args(argv)
    try:
        text, mos, capacitors, devices = merged(Path(arguments.extracted).read_text())
    except (OSError, ParallelError) as error:
        print(f"grulow-parallel: {error}", file=sys.stderr)
        return 1
    header = f"* written by python/grulow/parallel.py from {arguments.extracted}: {mos} transistors and {capacitors} capacitors in {devices} devices\n"
    Path(arguments.output).write_text(header + text)
    print(header.strip())
    return 0


if __name__ == "__main__":
    sys.exit(main())
