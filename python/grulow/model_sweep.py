import argparse
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from grulow import model as equations
from grulow.model import ModelError
from grulow.model_bench import simulate

SUPPLIES = (3.0, 3.3, 3.6)
PASSIVES = ("typ", "bcs", "wcs")
TEMPERATURES = tuple(range(-40, 126, 5))


def header_at(template, vdd, passives, temperature):
    """The typical corner's header with the supply, the temperature and both passive libraries changed."""
    text, count = re.subn(r"(cornerRES\.lib\s+)res_\w+", rf"\g<1>res_{passives}", template)
    text, more = re.subn(r"(cornerCAP\.lib\s+)cap_\w+", rf"\g<1>cap_{passives}", text)
    text, temp = re.subn(r"(?m)^\.temp\s+\S+", f".temp {temperature}", text)
    text, supply = re.subn(r"(?m)^\.param\s+vdd\s*=\s*\S+", f".param vdd={vdd}", text)
    if (count, more, temp, supply) != (1, 1, 1, 1) or not re.search(r"mos_tt\b", text):
        raise ModelError("the header is not a typical corner's, with one res, cap, .temp and vdd line")
    return f"* sweep point vdd {vdd}, passives {passives}, {temperature} C\n" + text


def point(arguments):
    netlist, template, folder, vdd, passives, temperature = arguments
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sweep_header.sp").write_text(header_at(Path(template).read_text(), vdd, passives, temperature))
    filt, ota_in, ota_bq, _ = simulate(folder, netlist, folder / "sweep_header.sp", "cells", "benches/board.sp",
                                       transistors=False)
    return vdd, passives, temperature, equations.f3db(filt, ota_in, ota_bq) / 1e6


def main(argv=None):
    parser = argparse.ArgumentParser(prog="grulow-model-sweep", description="the model's f3db over temperature")
    parser.add_argument("--netlist", required=True, help="the cells of a sign-off run of the model bench")
    parser.add_argument("--header", required=True, help="that run's header at tt_3v3_27c")
    parser.add_argument("--out", default="build/sweeps")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--command", default="", help="the command line to name in the table")
    arguments = parser.parse_args(argv)
    out = Path(arguments.out)
    points = [(arguments.netlist, arguments.header, out / "model_f3db" / f"{vdd}_{passives}_{temperature}",
               vdd, passives, temperature)
              for vdd in SUPPLIES for passives in PASSIVES for temperature in TEMPERATURES]
    try:
        with ProcessPoolExecutor(max_workers=arguments.jobs) as pool:
            rows = list(pool.map(point, points))
    except (OSError, KeyError, ModelError) as error:
        print(f"grulow-model-sweep: {error}", file=sys.stderr)
        return 1
    lines = [f"# {arguments.command or 'python3 -m grulow.model_sweep'}",
             f"# model, block runs at each point, netlist {arguments.netlist}", "vdd,passives,temp_c,f3db_mhz"]
    lines += [f"{vdd},{passives},{temperature},{f3db:.5f}" for vdd, passives, temperature, f3db in rows]
    (out / "model_f3db_temp.csv").write_text("\n".join(lines) + "\n")
    f3db = np.array([row[3] for row in rows])
    print(f"model f3db over {len(rows)} points: {f3db.min():.4f} to {f3db.max():.4f} MHz")
    return 0


if __name__ == "__main__":
    sys.exit(main())
