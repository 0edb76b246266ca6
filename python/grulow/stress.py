import argparse
import sys
from dataclasses import dataclass


class StressError(ValueError):
    pass


@dataclass
class Stress:
    volts: float
    device: str
    quantity: str
    snapshot: str


def read_snapshots(path):
    """{snapshot name: [(device, vgs, vds)]} from ngspice 'show n : vgs vds' output, each snapshot after a line 'snapshot NAME'.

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
        if not lines or "PSP103VA:" not in lines[0]:
            continue
        if current is None:
            raise StressError(f"{path}: transistors before the first snapshot line")
        rows = {row[0]: row[1:] for row in lines[1:]}
        devices = rows.get("device")
        if not devices or "vgs" not in rows or "vds" not in rows:
            raise StressError(f"{path}: a transistor block lacks its device, vgs or vds line")
        if not len(rows["vgs"]) == len(rows["vds"]) == len(devices):
            raise StressError(f"{path}: a transistor block has {len(devices)} devices but other counts of values")
        try:
            current += [(device, float(vgs), float(vds)) for device, vgs, vds in zip(devices, rows["vgs"], rows["vds"])]
        except ValueError:
            raise StressError(f"{path}: a transistor block holds a value that is not a number") from None
    if not snapshots:
        raise StressError(f"{path}: no snapshot line")
    if empty := [name for name, devices in snapshots.items() if not devices]:
        raise StressError(f"{path}: no transistor in snapshot {empty[0]}")
    return snapshots


def worst(snapshots):
    found = None
    for name, devices in snapshots.items():
        for device, vgs, vds in devices:
            for quantity, volts in (("vgs", vgs), ("vds", vds), ("vgd", vgs - vds)):
                if found is None or abs(volts) > found.volts:
                    found = Stress(abs(volts), device, quantity, name)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="grulow-stress", description="largest terminal voltage of any transistor")
    parser.add_argument("show", help="file written by ngspice's 'show n : vgs vds', one or more snapshots")
    arguments = parser.parse_args(argv)
    try:
        snapshots = read_snapshots(arguments.show)
    except StressError as error:
        print(f"grulow-stress: {error}", file=sys.stderr)
        return 1
    found = worst(snapshots)
    print(f"vgs_max_v = {found.volts:.4f}")
    print(f"worst device: {found.device} |{found.quantity}| at {found.snapshot}, of {len(snapshots)} snapshots")
    return 0


if __name__ == "__main__":
    sys.exit(main())
