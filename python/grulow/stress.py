import argparse
import sys
from dataclasses import dataclass

# shortest rated gate length at 3.3 V of |VGS|, sg13_hv (process specification, sections 2.4 and 2.5)
RATED_LENGTH_M = {"nmos": 0.6e-6, "pmos": 0.5e-6}

MOS_KINDS = {"PSP103VA", "PSPNQS103VA"}
OTHER_KINDS = {"r3_cmc"}
CHANNELS = {1: "nmos", -1: "pmos"}


class StressError(ValueError):
    pass


@dataclass
class Transistor:
    device: str
    vgs: float
    vds: float
    length: float
    channel: str


@dataclass
class Stress:
    volts: float
    device: str
    quantity: str
    snapshot: str


def read_block(path, lines):
    rows = {row[0]: row[1:] for row in lines[1:]}
    devices = rows.get("device")
    missing = [name for name in ("device", "vgs", "vds", "l", "ctype") if name not in rows]
    if missing:
        raise StressError(f"{path}: a transistor block lacks its {', '.join(missing)} line")
    counts = {len(rows[name]) for name in ("vgs", "vds", "l", "ctype")}
    if counts != {len(devices)}:
        raise StressError(f"{path}: a transistor block has {len(devices)} devices but other counts of values")
    found = []
    for device, vgs, vds, length, ctype in zip(devices, rows["vgs"], rows["vds"], rows["l"], rows["ctype"]):
        try:
            vgs, vds, length, ctype = float(vgs), float(vds), float(length), float(ctype)
        except ValueError:
            raise StressError(f"{path}: {device} has a value that is not a number") from None
        if not length > 0:
            raise StressError(f"{path}: {device} has no valid length ({length})")
        if ctype not in CHANNELS:
            raise StressError(f"{path}: {device} is neither nmos nor pmos (ctype {ctype})")
        found.append(Transistor(device, vgs, vds, length, CHANNELS[ctype]))
    return found


def read_snapshots(path):
    """{snapshot name: [Transistor]} from ngspice 'show n : vgs vds l ctype' output, each snapshot after a line
    'snapshot NAME'.

    ngspice cuts long device names to its column width, so a name is only a hint.
    """
    try:
        text = open(path).read()
    except OSError as error:
        raise StressError(f"{path}: {error.strerror}") from None
    snapshots, current = {}, None
    for block in text.split("\n\n"):
        lines = [line.split() for line in block.strip().split("\n") if line.strip()]
        while lines and lines[0][0] == "snapshot":
            current = snapshots.setdefault(" ".join(lines.pop(0)[1:]), [])
        if not lines:
            continue
        kind = lines[0][0].removesuffix(":")
        if kind in OTHER_KINDS:
            continue
        if kind not in MOS_KINDS:
            raise StressError(f"{path}: unknown block '{' '.join(lines[0])}'")
        if current is None:
            raise StressError(f"{path}: transistors before the first snapshot line")
        current += read_block(path, lines)
    if not snapshots:
        raise StressError(f"{path}: no snapshot line")
    if empty := [name for name, devices in snapshots.items() if not devices]:
        raise StressError(f"{path}: no transistor in snapshot {empty[0]}")
    return snapshots


def worst(snapshots):
    found = None
    for name, transistors in snapshots.items():
        for transistor in transistors:
            vgs, vds = transistor.vgs, transistor.vds
            for quantity, volts in (("vgs", vgs), ("vds", vds), ("vgd", vgs - vds)):
                if found is None or abs(volts) > found.volts:
                    found = Stress(abs(volts), transistor.device, quantity, name)
    return found


def short_devices(snapshots):
    """Transistors below their rated length, from the snapshot that holds the most of them."""
    shortest = []
    for transistors in snapshots.values():
        short = [transistor for transistor in transistors
                 if transistor.length < RATED_LENGTH_M[transistor.channel] * (1 - 1e-6)]
        if len(short) > len(shortest):
            shortest = short
    return shortest


def main(argv=None):
    parser = argparse.ArgumentParser(prog="grulow-stress",
                                     description="largest terminal voltage of any transistor, and gate lengths")
    parser.add_argument("show", help="file written by ngspice's 'show n : vgs vds l ctype', one or more snapshots")
    arguments = parser.parse_args(argv)
    try:
        snapshots = read_snapshots(arguments.show)
    except StressError as error:
        print(f"grulow-stress: {error}", file=sys.stderr)
        return 1
    found = worst(snapshots)
    short = short_devices(snapshots)
    print(f"vgs_max_v = {found.volts:.4f}")
    print(f"short_devices = {len(short)}")
    print(f"worst device: {found.device} |{found.quantity}| at {found.snapshot}, of {len(snapshots)} snapshots")
    for transistor in short:
        rated = RATED_LENGTH_M[transistor.channel]
        print(f"short device: {transistor.device} {transistor.channel}, {transistor.length * 1e6:.3g} um long,"
              f" rated from {rated * 1e6:.3g} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
