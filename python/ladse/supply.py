"""Post scripts of the pd and power benches: the deck's analog figure plus the logic's OpenSTA figure.

pd:    current_na = analog_current_na + logic_leakage_na
power: power_uw = analog_power_uw + logic_power_uw
"""

import argparse
import os
import re
import sys

from .logic_power import PowerError, logic_power

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SupplyError(Exception):
    """A figure the deck should have printed is missing or garbled."""


def deck_figure(log_text, name):
    """The one value that the deck printed as 'name = number'."""
    found = re.findall(rf"^{re.escape(name)} = ({NUMBER})\s*$", log_text, re.M)
    if len(found) != 1:
        raise SupplyError(f"the deck printed {name} {len(found)} times, not once")
    return float(found[0])


def read(path):
    try:
        with open(path, encoding="utf-8", errors="replace") as f:
            return f.read()
    except OSError as e:
        raise SupplyError(f"cannot read {path}: {e}") from e


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("bench", choices=["pd", "power"])
    ap.add_argument("--dir", help="the bench's folder (default: $SIGNOFF_DIR)")
    a = ap.parse_args(argv)
    d = a.dir or os.environ.get("SIGNOFF_DIR")
    if not d:
        print("supply: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        log = read(os.path.join(d, "run.log"))
        logic = logic_power(os.path.join(d, "logic"))
        if a.bench == "pd":
            analog = deck_figure(log, "analog_current_na")
            fig = {"current_na": analog + logic["logic_leakage_na"],
                   "logic_leakage_na": logic["logic_leakage_na"]}
        else:
            analog = deck_figure(log, "analog_power_uw")
            fig = {"power_uw": analog + logic["logic_power_uw"],
                   "logic_power_uw": logic["logic_power_uw"]}
    except (SupplyError, PowerError) as e:
        print(f"supply {a.bench}: {e}", file=sys.stderr)
        return 1
    for k, v in fig.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
