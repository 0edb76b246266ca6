"""Runs the kit's KLayout antenna deck on a GDS cell and counts the violations in the report database it writes.

The deck is Ruby and runs only in the klayout binary, so the binary on PATH is used and not the klayout Python
package. It runs on one thread. Each item in the report is one violation, counted by its multiplicity.
"""
import argparse
import os
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from grulow.layout_rules import LayoutRulesError, check_netlist

DECK = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/antenna.drc"


class AntennaError(ValueError):
    pass


def kit_deck():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise AntennaError("PDK_ROOT is not set")
    deck = Path(root, DECK)
    if not deck.is_file():
        raise AntennaError(f"{deck}: no such file")
    return deck


def run_deck(gds, cell, report, deck, klayout="klayout"):
    gds, report = Path(gds).resolve(), Path(report).resolve()
    if not gds.is_file():
        raise AntennaError(f"{gds}: no such file")
    if shutil.which(klayout) is None:
        raise AntennaError(f"{klayout}: not on PATH")

    # klayout exits 0 when it can't write the report, so a report left from an earlier run must not be read
    report.unlink(missing_ok=True)
    report.parent.mkdir(parents=True, exist_ok=True)
    log = report.with_suffix(".log")
    command = [klayout, "-b", "-r", str(deck), "-rd", f"input={gds}", "-rd", f"topcell={cell}",
               "-rd", f"report={report}", "-rd", f"log={log}", "-rd", "threads=1"]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        lines = [line for line in (result.stderr + result.stdout).splitlines() if "ERROR" in line]
        raise AntennaError(f"klayout exited with {result.returncode}" + (f" ({lines[0].strip()})" if lines else ""))
    if not report.is_file():
        raise AntennaError(f"{report}: klayout wrote no report")


def violations(report, cell):
    """Returns the count of each rule of the report, every rule of the deck included."""
    try:
        root = ElementTree.parse(report).getroot()
    except FileNotFoundError:
        raise AntennaError(f"{report}: no such file") from None
    except ElementTree.ParseError as error:
        raise AntennaError(f"{report}: not a report database ({error})") from None
    if root.tag != "report-database":
        raise AntennaError(f"{report}: not a report database")
    if root.findtext("top-cell") != cell:
        raise AntennaError(f"{report}: top cell is not {cell}")
    names = [category.findtext("name") for category in root.iterfind("categories/category")]
    if not names or None in names:
        raise AntennaError(f"{report}: no rules")
    items = root.find("items")
    if items is None:
        raise AntennaError(f"{report}: no items section")

    counts = dict.fromkeys(names, 0)
    for item in items.iterfind("item"):
        name = (item.findtext("category") or "").strip("'")
        if name not in counts:
            raise AntennaError(f"{report}: item of unknown rule '{name}'")
        multiplicity = item.findtext("multiplicity", "1")
        if not multiplicity.isdigit() or int(multiplicity) < 1:
            raise AntennaError(f"{report}: multiplicity '{multiplicity}' of a {name} item")
        counts[name] += int(multiplicity)
    return counts


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m grulow.antenna",
                                     description="the kit's antenna deck on a GDS cell, counted")
    parser.add_argument("gds")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--report", required=True, help="report database that the deck writes")
    parser.add_argument("--netlist", help="the simulated netlist, which must hold the cell")
    parser.add_argument("--deck", help="antenna deck, by default the kit's")
    arguments = parser.parse_args(argv)
    try:
        if arguments.netlist:
            check_netlist(arguments.netlist, arguments.cell)
        deck = Path(arguments.deck) if arguments.deck else kit_deck()
        run_deck(arguments.gds, arguments.cell, arguments.report, deck)
        counts = violations(arguments.report, arguments.cell)
    except (AntennaError, LayoutRulesError) as error:
        print(f"antenna: {error}", file=sys.stderr)
        return 1
    print(f"antenna_violations = {sum(counts.values())}")
    print(f"rules in the report: {len(counts)}")
    for name, count in counts.items():
        if count:
            print(f"violations of {name}: {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
