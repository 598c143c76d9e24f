"""Capacitor ratios of the drawn array, from the extracted netlist."""

import argparse
import os
import sys
from pathlib import Path

from navrix import model
from navrix.vpp import UNITS

NOMINAL = {"c1_c3": UNITS["C1"] / UNITS["C3"], "c2_c3": UNITS["C2"] / UNITS["C3"]}


def netlist_path():
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path:
        raise model.ModelError("SIGNOFF_NETLIST is not set; run the bench from signoff or set it to the extracted netlist")
    return Path(path)


def read_netlist(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise model.ModelError(f"cannot read the netlist {path}: {error.strerror}") from None


def figures(ratios):
    found = {
        "c1_ff": ratios.c1 * 1e15,
        "c2_ff": ratios.c2 * 1e15,
        "c3_ff": ratios.c3 * 1e15,
        "c1_c3": ratios.c1_c3,
        "c2_c3": ratios.c2_c3,
    }
    for name, nominal in NOMINAL.items():
        found[f"{name}_error_pct"] = 100 * (found[name] / nominal - 1)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cell", default="sc_array", help="subcircuit that holds the plates")
    args = parser.parse_args(argv)
    try:
        ratios = model.read_ratios(read_netlist(netlist_path()), cell=args.cell)
    except model.ModelError as error:
        sys.exit(f"ratios: {error}")
    for name, value in figures(ratios).items():
        places = 4 if name.endswith(("_ff", "_pct")) else 6
        # adding 0.0 turns a rounded -0 into 0
        print(f"{name} = {round(value, places) + 0.0:.{places}f}")


if __name__ == "__main__":
    main()
