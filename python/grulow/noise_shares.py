import argparse
import re
import sys
from collections import defaultdict

# per-device totals: onoise_n.<path>.nsg13_hv_nmos, onoise_n.<path>.nr1, or a plain element (onoise_rtester)
DEVICE = re.compile(r"onoise_(?:n\.(?P<path>[\w.]+)\.n(?:sg13_hv_[np]mos|r1)|(?P<element>[a-z]\w*?))$")
SOURCE_SUFFIXES = ("_thermal", "_shot", "_1overf", "_flicker")


class SharesError(ValueError):
    pass


def read_spectra(path, row=1):
    """{column name: value} of one row of an ngspice 'wrdata' file of a noise1 plot, written with wr_vecnames."""
    try:
        lines = [line for line in open(path).read().split("\n") if line.strip()]
    except OSError as error:
        raise SharesError(f"{path}: {error.strerror}") from None
    if len(lines) <= row + 1:
        raise SharesError(f"{path}: {len(lines) - 1} data rows, row {row} asked for")
    # names may hold spaces ('nr1_body thermal noise'), so split before each vector's own prefix
    names = re.split(r"\s+(?=onoise_|inoise_|frequency\b|[a-z]\w*_nv\b|[a-z]\w*_uv\b)", lines[0].strip())
    try:
        values = [float(word) for word in lines[row + 1].split()]
    except ValueError:
        raise SharesError(f"{path}: row {row} holds a word that is not a number") from None
    if len(values) != len(names):
        raise SharesError(f"{path}: {len(names)} names but {len(values)} values in row {row}")
    return dict(zip(names, values))


def device_shares(spectra):
    """[(device, V2/Hz, share of the output noise)], largest first. Densities are summed as powers."""
    if "onoise_spectrum" not in spectra:
        raise SharesError("no onoise_spectrum column")
    total = spectra["onoise_spectrum"] ** 2
    if total <= 0:
        raise SharesError("the output noise is zero")
    powers = defaultdict(float)
    for name, density in spectra.items():
        found = DEVICE.match(name)
        if not found or name == "onoise_spectrum" or name.endswith(SOURCE_SUFFIXES) and not found["path"]:
            continue
        powers[found["path"] or found["element"]] += density ** 2
    if not powers:
        raise SharesError("no device's noise found")
    return sorted(((device, power, power / total) for device, power in powers.items()), key=lambda entry: -entry[1])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="grulow-noise-shares", description="each device's share of the output noise")
    parser.add_argument("spectra", help="wrdata file of the noise1 plot")
    parser.add_argument("--row", type=int, default=1, help="frequency row to read (default: the second)")
    parser.add_argument("--most", type=int, default=30)
    arguments = parser.parse_args(argv)
    try:
        spectra = read_spectra(arguments.spectra, arguments.row)
        shares = device_shares(spectra)
    except SharesError as error:
        print(f"grulow-noise-shares: {error}", file=sys.stderr)
        return 1
    print(f"noise shares at {spectra.get('frequency', float('nan')):.6g} Hz, of {spectra['onoise_spectrum']**2:.4g} V2/Hz at the output")
    for device, power, share in shares[:arguments.most]:
        print(f"share {device:<44} {power:11.4g} V2/Hz {100 * share:6.2f} %")
    print(f"share of the {len(shares)} devices in all {100 * sum(share for _, _, share in shares):.2f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
