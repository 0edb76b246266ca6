import argparse
import math
import re
import sys
from pathlib import Path

COLUMNS = ("tone_hz", "drive_v", "out_vppd", "thd_db")

# ngspice prefixes a printed vector with its plot (const.tone_hz, tran1.thd_db)
FIGURE = re.compile(r"^\s*(?:\w+\.)?(?P<name>" + "|".join(COLUMNS) + r")\s*=\s*(?P<value>\S+)", re.M)


class RecordError(ValueError):
    pass


def read_run(log):
    """{column: value} of one run of the thd_sweep deck, from its ngspice log."""
    try:
        text = Path(log).read_text()
    except OSError as error:
        raise RecordError(f"{log}: {error.strerror}") from None
    found = {}
    for match in FIGURE.finditer(text):
        name = match["name"]
        if name in found:
            raise RecordError(f"{log}: {name} is printed more than once")
        try:
            found[name] = float(match["value"])
        except ValueError:
            raise RecordError(f"{log}: {name} = {match['value']} is not a number") from None
        if not math.isfinite(found[name]):
            raise RecordError(f"{log}: {name} is {match['value']}")
    if missing := [name for name in COLUMNS if name not in found]:
        raise RecordError(f"{log}: no line for {', '.join(missing)}")
    return found


def read_runs(folder, count):
    """Every run under the bench's folder, by tone and then drive. Exactly count runs must be there."""
    folder = Path(folder)
    if not folder.is_dir():
        raise RecordError(f"{folder}: no such folder of runs")
    runs = sorted(path for path in folder.iterdir() if path.is_dir())
    if not runs or len(runs) != count:
        raise RecordError(f"{folder}: {len(runs)} runs, {count} expected")
    rows = [read_run(path / "run.log") for path in runs]
    return sorted(rows, key=lambda row: (row["tone_hz"], row["drive_v"]))


def write_table(rows, path, command):
    lines = [f"# {command}", ",".join(COLUMNS)]
    lines += [f"{row['tone_hz']:.0f},{row['drive_v']:.5f},{row['out_vppd']:.4f},{row['thd_db']:.2f}" for row in rows]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="grulow-thd-record", description="table of THD against output level from the thd_sweep runs")
    parser.add_argument("runs", help="the bench's folder of runs, one subfolder a run with its run.log")
    parser.add_argument("--count", type=int, required=True, help="number of runs that the sweep made")
    parser.add_argument("--command", required=True, help="the command that made the runs, for the table's first line")
    parser.add_argument("--out", required=True, help="csv file to write")
    arguments = parser.parse_args(argv)
    try:
        rows = read_runs(arguments.runs, arguments.count)
    except RecordError as error:
        print(f"grulow-thd-record: {error}", file=sys.stderr)
        return 1
    write_table(rows, arguments.out, arguments.command)
    print(f"{len(rows)} runs written to {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
